# DC power at tt over its budget in the finger form

Seen: with every multi-finger device of pa_out and pa_driver written as its finger with the kit's m, the rf bench at tt on the schematic gave 30.95 mW of DC power, above the 30 mW budget of the drawn core (the specification's limit is 32 mW). P_out rose to 9.27 dBm at tt and 7.17 dBm at ss_hot. The driver drew 12.7 mW of it, 8.8 mW in the last inverter and 3.7 mW in the first two stages (header currents measured in a development copy of the rf bench).

Cause: the finger form removes the lumped 35 ohm of gate resistance that one ng = 140 instance carried, so the output device shows its full input capacitance (about 1.74 pF against 0.90 pF at 2.44 GHz). The driver charges that capacitance through Cc every cycle.

Fix: the driver now has drive to spare at ss_hot, so the last inverter went from 130/286 um to 105/230 um and the middle inverter from 45/98 um to 34/76 um. The quiescent current and Cc are unchanged. In development copies of the blocks (not kept), on the schematic at a 10 ps step:

| Change | DC power at tt (mW) | P_out at ss_hot (dBm) |
|---|---|---|
| none | 30.99 | 7.12 |
| replica and kick feeds at 3/4 | 29.34 | 6.73 |
| Cc at 2/3 | 30.49 | 7.00 |
| last inverter at 0.8 | 30.16 | 7.05 |
| last inverter at 0.8, middle at 0.78 (taken) | 29.88 | 7.11 |
| as taken, middle at 0.67 | 29.63 | 7.06 |
| as taken, input inverter at 0.67 | 29.13 | 5.78 |

Run: on the merged extraction, `signoff sim signoff/pa.toml rf` gave 29.2 mW at tt and 7.71 dBm at ss_hot. The figures of the last CI run are in the results table of the README.
