# Drain impedance made active by the idle driver

Seen: with the core drawn, the model bench's network deck was moved from the separate blocks to the core, with the driver enabled and its input idle behind 50 ohm. At tt on the schematic the model bench then stopped with "drain load 19.1 ohm with 22.2 in the load is not passive": the real part of the drain impedance at 2.44 GHz was smaller than the power that reached the load for 1 A into the drain.

Cause: the earlier deck took the driver's last stage as an AC ground and put Cc from the gate to vss. In the core the far end of Cc is the output of the idle last inverter, which sits at its trip point as a linear amplifier with an output resistance of some hundred ohms, far from the low impedance that the switching stage gives at full drive. The gate then hangs on the interstage tank, which is resonant at 2.44 GHz, and the output device's gain returns drain power through its gate-drain capacitance, so the small-signal drain impedance is active. The amplifier at full drive has no such path.

Fix: the network deck holds the gate port at AC ground with about 96 pF of kit MIM (-j0.7 ohm), the form that had been tried before as one of the two alternative decks of the power model reference. The model bench at tt on the schematic then read 0.08 dB from the transistors.

Run: `signoff sim` of the model bench at tt on a configuration with the core as a schematic, and the model row at every corner in the CI run named in the README.
