# Auxiliary slices out of phase with the resonated gate

Seen: with the auxiliary slices on at full power beside the main slice, as the plan had level 3, the rf bench at tt on the schematic gave 8.14 dBm, 29.8% drain efficiency and 29.7 mW, against 9.32 dBm, 46.6% and 24.3 mW for the amplifier without slices. The fundamental of an auxiliary gate led the main gate's by 105 degrees at tt, 127 degrees at ss_hot and 85 degrees at ff_cold.

Cause: the main gate is resonated by the interstage inductor, so the last inverter drives a current through Cc into a tank and the gate voltage sits near quadrature with the inverter's output. An auxiliary gate has no tank and follows its own segment's output through the Cc divider. A segment fed from x2 through two inverters lagged by 46 to 107 degrees instead, so neither polarity lines up, and a delay that does moves with the corner. The slices that are out of phase draw drain current that does not reach the load.

Fix: level 3 is the main slice alone, with its 140 fingers, driver and gate as before, and the auxiliary slices are 64 further fingers that only the lower levels use. Off at level 3, they add about 0.3 pF to the drain, which the drain MIM gives back (0.68 pF to 0.39 pF). On the schematic, level 3 then reads 9.33 dBm, 47.6% and 24.0 mW at tt.

Runs: the rf bench on copies of the schematic with the slices at 36 fingers in the array and on at level 3, at tt, ss_hot and ff_cold (`signoff sim` on a work copy of the configuration), and `signoff sim signoff/pa.toml rf --corner tt --schematic` on the slices as built.
