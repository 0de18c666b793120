# Drain resonance near the third harmonic

Seen: while the low-pass output network was tuned on copies of pa_match (rf bench and network deck on the core's merged extraction, development runs), a second-harmonic trap of 1.5 nH with the section tuned to 53 + j13 ohm gave the best efficiency at tt (51.8%), but the drain peaked at 0.92 of the output device's rating into a 2:1 load at 45 and 135 degrees at ff_cold, over the 0.9 of the plan's budget. With 1.8 nH and the section tuned to 53 + j21 ohm, the network deck read 94 + j147 ohm at the drain at 7.32 GHz at tt.

Cause: the trap is inductive above 2f0, and at 3f0 its reactance, the series inductor's path to the third-harmonic trap and the small drain MIM left the drain near a parallel resonance a little below 3f0, together with the device's own capacitance. The drain then carries a large third-harmonic voltage. It flattens the knee, which is where the efficiency came from, but it adds to the peak, and into a mismatched load the peak rose past the budget. The third-harmonic trap after the series inductor still kept the third harmonic from the load.

Fix: the trap went to 2.5 nH with 0.425 pF and the drain MIM to 0.68 pF, with the section tuned to 55 + j18 ohm. The drain is then capacitive at 3f0 (at most 8.6 ohm real at every corner), the peak into 2:1 at ff_cold stays at 0.82 of the rating, and drain efficiency at tt falls from 51.8% to 46.7%. The overlap bound at ss_hot, where the efficiency budget binds, gave 38.1% against 38.9% for the more efficient tuning.

Run: the rf bench, the overlap bound and the network deck on copies of pa_match at the corners and crossings named in the RF path reference, Output network, and the final network in the CI run named in the README.
