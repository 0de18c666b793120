# Output power below 6 dBm on the overlap bound at a crossing

Seen: with the drawn core signed off, `signoff sim crossings/pa_crossings.toml overlap_bound --corner ss_bcs_hot` (ss devices, bcs passives, 1.14 V, 85 C) gave 5.77 dBm and 24.2% drain efficiency, below the specification's 6 dBm and 25%. At ss_hot the bound was 6.10 dBm. The extraction as signed off gave 7.59 and 7.71 dBm at the same corners.

Cause: the slow corners were drive-limited. The last inverter swung the output gate's whole capacitance through Cc at 2.44 GHz, so every femtofarad on the gate cost output power there, and the gate overlap that the extraction leaves out (about 120 fF to the drain and the same to the source) fell almost entirely on those corners. A drive sweep at ss_hot gained only 0.12 dB from 4 dB more input.

Fix: a shunt inductor of 2.0 nH (Q = 12) from the gate to a 10 pF MIM to vss resonates the gate, so the driver supplies only the tank's loss. The saving was spent on DC power: the driver's last stage went from 105/230 to 70/148 um and Cc from 14.7 to 7.3 pF (see the RF path reference, Interstage network).

Run: overlap_bound at every corner in CI, and at every crossing in the crossings record, both named in the README.
