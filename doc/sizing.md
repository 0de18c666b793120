# Output device sizing

The output device of pa_out is a single sg13_hv_nmos with L = 0.6 um and 5 um fingers. Its width and drain load are chosen with the on-resistance-aware power model in model/pa_model.py, which follows section II of "Analytical Model for RF Power Performance of Deeply Scaled CMOS Devices" (Gogineni, del Alamo and Valdes-Garcia, IEEE RFIC 2011). The model's inputs come from DC simulations of the schematic device with the kit's models at each corner. Every figure below comes from the model with those inputs. None comes from a transient of the amplifier.

The sizing is rebuilt by `make sizing`, which writes build/sizing/sizing.json and prints the tables below.

## Method

A 140-finger device (700 um) is simulated at tt and ss_hot. The gate is swept at a drain voltage equal to the supply, and vgb is read where the drain current is 5.71 uA/um (4 mA in 700 um). The threshold is the zero of the square root of the drain current, extrapolated from its steepest point. The peak gate voltage is vgb plus the 0.55 V gate swing amplitude. At that gate voltage the saturation current is taken with the drain at the supply, and Ron is the drain voltage over the drain current with the drain at 50 mV.

The conduction angle follows from vgb, the threshold and the gate swing. Equation 1 is anchored at the saturation current as its unclipped peak, and its intercept follows from continuity at the conduction angle. The knee current is the smaller of 2 V_DQ / (R_L + 2 Ron) and the saturation current, and it sets the clipping angle. When the saturation current is the smaller, the drain stops short of the on-resistance line and V_min is V_DQ - I_knee R_L / 2. V_DQ is the supply less the choke's DC drop, solved together with I_DC.

Ron is scaled as 1/W and the saturation current as W from the 140-finger device. vgb and the threshold depend only on current density, so they hold for every width.

The choke is taken as the shunt inductor of the high-pass L match from 50 ohm up to R_L, with Q = 12 at 2.44 GHz. Its series resistance sets the DC drop. The output network loses a fixed 0.6 dB, which includes the choke's own RF loss of 0.2 to 0.45 dB over the loads below.

The width is swept in even finger counts, and for each width the drain load that gives the most output power at ss_hot is kept. The chosen device is the narrowest whose output power at ss_hot is at least 7.2 dBm, because gate capacitance costs driver power.

## Simulated inputs

Values for the 140-finger (700 um) device.

| Corner | Supply (V) | Temp (C) | vgb (V) | Threshold (V) | Peak gate (V) | Ron (ohm) | Saturation current (mA) | Conduction angle (deg) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.20 | 27 | 0.862 | 0.628 | 1.412 | 7.05 | 42.4 | 231 |
| ss_hot | 1.14 | 85 | 0.908 | 0.629 | 1.458 | 9.17 | 33.9 | 241 |

## Chosen design

The model gives 112 fingers (560 um) and a drain load of 71.75 ohm. The plan's first cut of 140 fingers reaches 7.92 dBm at ss_hot with its best load of 64.25 ohm, so it holds 0.7 dB more than the row needs.

| Figure | tt | ss_hot |
|---|---|---|
| Ron at 560 um (ohm) | 8.82 | 11.46 |
| Saturation current at 560 um (mA) | 33.9 | 27.1 |
| V_DQ after the choke drop (V) | 1.096 | 1.047 |
| Knee current (mA) | 24.5 | 22.1 |
| V_min (V) | 0.216 | 0.253 |
| Drain fundamental (dBm) | 8.96 | 7.85 |
| P_out after 0.6 dB network loss (dBm) | 8.36 | 7.25 |
| Drain efficiency (%) | 62.3 | 56.8 |

Both corners are limited by the on-resistance, not by the saturation current.

## Textbook comparison

With Ron = 0 and V_DSsat = 0, the same sweep picks a narrower device and a higher load. The on-resistance-aware model then predicts what that textbook design delivers.

| Design | Fingers | R_L (ohm) | P_out at ss_hot, own prediction (dBm) | P_out at ss_hot, model (dBm) | P_out at tt, model (dBm) |
|---|---|---|---|---|---|
| On-resistance-aware | 112 | 71.75 | 7.25 | 7.25 | 8.36 |
| Textbook, zero Ron | 80 | 119.25 | 7.27 | 5.84 | 6.85 |

The textbook design misses 7.2 dBm at ss_hot by 1.4 dB and the 6 dBm row itself.

## Caveats

The model's current is linear in the gate voltage between the threshold and the peak, while the simulated device bends upward. With the sine gate drive and no clipping, the model's I_1 is 11% above the quasi-static I_1 of the simulated device at both corners, and its I_DC is 27% above. The P_out above is therefore optimistic by up to about 1 dB where the current limits, and less where Ron does. Both ratios are written to sizing.json for every run. Harmonics are assumed shorted at the drain, and the drain's higher-harmonic impedance depends on the tank's loaded Q, which is set later. The choke as modelled has no drain MIM, so its DC drop of about 0.1 V is an upper bound.

## Design as built

The amplifier keeps the plan's 140 fingers (700 um) rather than the model's 112, with a drain load of about 73 ohm. The output network has since become a low-pass section with harmonic traps, which presents 52 to 58 ohm at the drain (see the RF path reference, Output network). The margin matters because the transistor runs fall well short of the model. The model assumes a 0.55 V sine at the gate, while the inverter driver gives a trapezoid of about 0.45 V amplitude, and at the plan's 4 mA quiescent current the RF path gave 4.3 dBm at ss_hot against the model's 7.9 dBm for the same device. The quiescent current was therefore raised to about 13 mA at tt, and the driver enlarged, which brought the schematic to 6.62 dBm at ss_hot and 8.26 dBm at tt (`signoff run signoff/pa.toml`, rf bench, schematic, before the finger form of the simulation reference of the drawn core). The figures on the extraction are in the results table of the README. The model bench now feeds the model with the measured gate waveform, bias point, drain load and network loss at every corner, and compares it with the transistors (see the power model against the transistors).
