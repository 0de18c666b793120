# RF path

The RF path runs from the 50 ohm input through the input network and the inverter driver to the gate of the output device, which an interstage inductor resonates, and from its drain through the choke and the output network to the 50 ohm load. The output device and its replicas are described with the bias. The amplifier's figures come from `signoff run signoff/pa.toml` and are listed in the results table of the README.

## Input network

A 2.4 pF MIM blocks DC at rfin. A 5 nH inductor (Q = 12 at 2.44 GHz, 6.39 ohm series) and a 0.2 pF MIM to ground, together with the input capacitance of the first inverter, raise the 50 ohm source to the driver input.

## Driver

| Stage | n / p width (um), L 0.13 um | Bias | Load |
|---|---|---|---|
| input inverter | 9 / 18 | self-biased through 20 kohm rppd | middle stage through 1 pF |
| middle inverter | 22 / 49 | AC-coupled, self-biased through its own 20 kohm rppd | last inverter |
| last inverter | 70 / 148 | DC-coupled | Cc, 7.3 pF MIM, to the output gate |

The first two stages are fed from vfront and the last from vdrv. Each has its own thin-oxide PMOS header to vdd (360 um and 1200 um, L = 0.2 um), the first on while drv_on is high and the second while the main slice is on (slice_on3), and its own MIM decoupling (7.5 pF and 30 pF) for the carrier-frequency current peaks. The longer header channel keeps the power-down leakage at ff_hot near a quarter of what L = 0.13 um would give. In power-down the headers are off and the stages discharge toward ground.

The middle stage is AC-coupled because a DC-coupled chain has no defined idle state. With the input idle it rests on a trip point, and the last stage's crowbar current through a shared supply closes a slow relaxation loop. The separate vfront keeps that current away from the first two stages (see the failure notes on the idle driver and on the driver supply loop).

The inverter drive gave a trapezoid of about 0.45 V amplitude at the output gate before the gate was resonated, less than the 0.55 V sine that the first sizing assumed. The output stage therefore runs at about 13 mA of quiescent current at tt, which lifts the whole gate waveform (see the failure note on the gate swing).

## Interstage network

```
[pa_driver]--Cc--+--gate--[pa_out]
                 |
                 Rb---vgb
                 |
                 Lg 2.0 nH, 2.56 ohm (Q = 12, pa_match)
                 |
                 Cblk 10 pF MIM (pa_match)
                 |
                vss
```

A shunt inductor from the output gate to an RF ground resonates the gate's capacitance at 2.44 GHz, so the last inverter supplies only the tank's loss instead of the gate's charge. The inductor is a lumped model with Q = 12 in pa_match, outside the drawn core like the other inductors, and pa_match has the port gate for it. Its RF ground is a 82 x 82 um MIM (10 pF) to vss that blocks DC, so the gate still sits at vgb through Rb and the replica still sets the quiescent current. The block returns to vss. Returned to vgb it would sit in series with vgb's 2 pF filter (-33 ohm at 2.44 GHz), and the branch would turn capacitive and add about 8 pF to the gate.

With the tank the driver was made smaller and Cc was halved. The slow corners were drive-limited before, because the last inverter could not swing the gate's capacitance, and the extraction's missing gate overlap (see the simulation reference of the drawn core) fell almost entirely on them. The values were chosen from rf runs at tt, ss_hot and the crossing ss_bcs_hot (ss devices, bcs passives, 1.14 V, 85 C), each on the merged extraction as signed off and on the overlap bound. The runs used the decks that `signoff sim signoff/pa.toml rf` wrote at each corner before the change, with the branch added and the driver's finger counts or Cc changed in the merged netlist, in development runs that are not kept.

| Lg, block, driver, Cc | tt P_out (dBm), extraction / bound | tt DC power (mW), extraction / bound | ss_hot P_out on the bound (dBm) | ss_bcs_hot on the bound (dBm, %) |
|---|---|---|---|---|
| none, 105/230 um, 14.7 pF | 9.32 / 8.87 | 29.20 / 30.67 | 6.10 | 5.77, 24.2 |
| 1.6 nH, 10 pF, 105/230 um, 14.7 pF | 9.64 / 9.46 | 26.51 / 27.71 | 7.89 | 7.66, 36.9 |
| 2.0 nH, 10 pF, 105/230 um, 14.7 pF | 9.69 / 9.45 | 25.67 / 27.27 | 7.92 | 7.77, 37.4 |
| 2.4 nH, 10 pF, 105/230 um, 14.7 pF | 9.69 / 9.41 | 25.82 / 27.59 | 7.84 | 7.67, 36.6 |
| 1.8 nH, 20 pF, 105/230 um, 14.7 pF | 9.71 / 9.46 | 25.56 / 27.20 | 7.95 | 7.80, 37.5 |
| 2.0 nH, 10 pF, 85/184 um, 14.7 pF | 9.64 / 9.40 | 24.94 / 26.44 | 7.87 | 7.73, 37.1 |
| 2.0 nH, 10 pF, 70/148 um, 14.7 pF | 9.57 / 9.32 | 24.25 / 25.61 | 7.77 | 7.63, 36.4 |
| 2.0 nH, 10 pF, 50/112 um, 14.7 pF | 9.44 / 9.17 | 23.53 / 24.61 | 7.53 | 7.37, 34.5 |
| 2.0 nH, 10 pF, 70/148 um, 7.3 pF | 9.60 / 9.32 | 24.51 / 25.71 | 7.79 | 7.64, 36.4 |
| 2.0 nH, 10 pF, 70/148 um, 5.2 pF | 9.63 / 9.32 | 24.73 / 25.78 | 7.79 | 7.64, 36.4 |
| 2.6 nH, 6.5 pF, 70/148 um, 9.6 pF | 9.57 / 9.25 | 24.41 / 25.89 | 7.64 | 7.50, 35.3 |

The tank is broad, so P_out moves by at most 0.11 dB between 1.6 and 2.4 nH at the three corners swept and on both netlists, and the inductor sits at 2.0 nH, the peak on the bound at ss_hot. A 20 pF block gains nothing on 10 pF but doubles the charge at enable. The driver's last stage went from 105/230 to 70/148 um and the middle stage in proportion, the smallest of the sizes tried that keeps drain efficiency at the crossing above 35% on the bound. Halving Cc costs nothing at 2.44 GHz, because the inductor now carries the gate's current, and it shortens the enable time.

At enable and at the servo's frequencies the inductor is a short and the last inverter holds Cc's far end, so Cc, the block and the gate all charge through Rb, about 19 ns a time constant with 7.3 pF and 10 pF (an estimate from Rb of about 1 kohm and the gate's 2 pF, not a simulation). The enable bench on the design before the driver change, with 14.7 pF and the 10 pF block, settled in 79.1 ns at ss_hot (`signoff sim signoff/pa.toml enable --corner ss_hot`), and 70.5 ns with 7.3 pF and the smaller driver in a development run. A smaller block with a larger inductor (6.5 pF and 2.6 nH) would have shortened the charge further, but lost about 0.14 dB at ss_hot and at the crossing on the bound (against the same driver with a 9.6 pF Cc), which the enable time did not need.

## Output network

| Element | Value | Function |
|---|---|---|
| feed lch, rch | 4.6 nH, 5.88 ohm series | DC feed from vdd_pa and part of the drain's shunt arm |
| supply decoupling | 20 pF (four 58 x 58 um MIMs) | AC ground at the feed's supply end, so the network does not depend on the supply lead |
| drain MIM xcd | 0.39 pF (16 x 16 um) | shunt arm at the drain, 0.68 pF before the 64 auxiliary fingers added about 0.3 pF |
| second-harmonic trap lt2, rt2, xct2 | 2.5 nH, 3.19 ohm, 0.425 pF (16.84 x 16.84 um) | series resonant at 4.88 GHz from the drain to vss, capacitive at 2.44 GHz |
| series inductor ls, rls | 3.30 nH, 4.22 ohm | series arm toward the load |
| third-harmonic trap lt3, rt3, xct3 | 1.0 nH, 1.28 ohm, 0.473 pF (17.75 x 17.75 um) | series resonant at 7.32 GHz from the node after ls to vss |
| DC block | 20 pF (four 58 x 58 um MIMs) | to rfout |

The network is a low-pass L-section that steps the 50 ohm load up to the drain. Its shunt arm is the device's output capacitance, the feed, the drain MIM and the second-harmonic trap, and its series arm is ls with the DC block. Without the device it presents 55 + j18 ohm at 2.44 GHz (a hand calculation with the kit's MIM model and the Q = 12 resistances). With the device at its bias point the network deck of the model bench reads 52.4 to 58.4 ohm real at the drain over the corners, and the network's loss from the drain to the load is 1.13 to 1.23 dB (0.70 to 0.93 dB with the earlier high-pass L, which passed the harmonics). Every inductor is a lumped model with its Q = 12 resistance at 2.44 GHz, so the feed's DC drop (about 70 mV at 12 mA) counts against the drain swing, and every capacitor is a kit MIM.

The second-harmonic trap shorts the drain at 4.88 GHz, which the power model's Fourier terms assume. The third-harmonic trap sits after ls, so the third harmonic is kept from the load while the drain sees ls at 7.32 GHz. A third-harmonic trap at the drain flattens less of the drain's knee and costs efficiency. The traps are sized for the MIM corners. A 10% shift of a trap's MIM moves its resonance by 5%, which leaves about 0.1 of the inductor's reactance at the harmonic, so the third-harmonic trap uses a small inductor (about 5 ohm left at 7.32 GHz against 150 ohm of ls). The second-harmonic trap's inductor is set by the drain's third-harmonic impedance. Below about 2 nH, the trap's inductive reactance at 7.32 GHz brought the drain near a parallel resonance a little below 3f0 (see the failure note on the drain resonance near the third harmonic). Above 2.5 nH its residual at the MIM corners approaches 10 ohm at 4.88 GHz.

The drain impedance at the harmonics comes from the network deck of the model bench, with the core at its bias point and the gate port at AC ground, in the run named in the README.

| Corner | 4.88 GHz, real (ohm) | 4.88 GHz, magnitude (ohm) | 7.32 GHz, real (ohm) | 7.32 GHz, magnitude (ohm) |
|---|---|---|---|---|
| tt | 3.23 | 3.24 | 4.32 | 39.2 |
| ss_cold | 4.50 | 9.04 | 3.13 | 33.3 |
| ss_hot | 4.50 | 9.09 | 2.85 | 33.3 |
| ff_cold | 2.89 | 7.61 | 7.57 | 48.6 |
| ff_hot | 2.87 | 7.59 | 6.75 | 48.8 |

The budget of at most 10 ohm at both harmonics (ginger-burst architecture, Harmonics at the load) is met at 4.88 GHz on the magnitude and at 7.32 GHz on the real part only. The magnitude at 7.32 GHz is that of the capacitive drain behind ls, as the trap's place after ls intends, and this stays in signoff/pending.

### Tuning

The values were tuned on copies of pa_match with the rf bench, the overlap bound and the network deck on the core's merged extraction (development runs before the Metal1 repairs of the layout reference, not kept). The section's impedance at the drain, the second-harmonic trap's inductor and the third-harmonic trap's inductor were moved together, with the drain MIM and ls solved for the impedance. The figures that decided it:

| Traps (nH) | Section (ohm) | tt P_out (dBm) | tt drain efficiency (%) | tt DC power (mW) | Bound, ss_hot (%) | Stress into 2:1, ff_cold | Worst H3 (dBc) | Outcome |
|---|---|---|---|---|---|---|---|---|
| 2.0 and 2.0, the architecture's untuned trial | 53 + j13 | 9.85 | 50.9 | 24.8 | | | -27.7 (ff devices, wcs MIMs, -40 C) | H3 missed at the MIM corners |
| 1.5 and 1.0 | 53 + j13 | 9.85 | 51.8 | 24.5 | | 0.92 (45 degrees) | -34.5 | stress budget missed into 2:1 |
| 1.8 and 1.0 | 53 + j21 | 9.52 | 50.5 | 23.5 | 38.9 | 0.88 (135 degrees) | -35.4 | drain at 7.32 GHz 94 + j147 ohm |
| 1.8 and 1.0 | 45 + j21 | 10.01 | 54.4 | 24.1 | | 0.97 (135 degrees) | | stress budget missed into 2:1 |
| 2.5 and 1.0 | 53 + j13 | 9.57 | 46.8 | 25.1 | 37.6 | | | DC power budget missed at tt |
| 2.5 and 1.0, as built | 55 + j18 | 9.36 | 46.7 | 24.2 | 38.1 | 0.82 (225 degrees) | -37.4 | every budget met |

The worst H3 of each row is over the five corners and the crossings of device and MIM corners (ff devices with wcs MIMs, ss devices with bcs MIMs, tt with either), at 50 ohm. In those development runs the values as built gave H2 of at most -34.9 dBc and H3 of at most -37.4 dBc over those crossings, both at ff devices, wcs MIMs, 1.26 V and -40 C.

The architecture's trial reported that two rf runs into 2:1 loads (40 + j30 ohm at tt and 100 ohm at ff_cold) stopped with 'timestep too small' at the gate node. Both were rerun on a copy with the trial's values and the datasheet's load form (a resistor with a parallel inductor or capacitor, which keeps rfout's DC path) and both finished (8.2 and 10.0 dBm into the load's resistance, stress 0.76 and 0.84), so the cause of the trial's stops was not reproduced here. Every point of the datasheet's rf and idle runs finishes on the network as built.

## Output power control

The amplifier has four output power levels, set by pwr[1:0] and held by pa_ctrl for each burst (see the sequencer reference). Level 3 is the full-power amplifier described above. The lower levels switch the main slice off and turn on auxiliary slices of the same output array, which share its drain, with their own gates and drive:

| Level (pwr) | Slices on | Fingers of 5/0.6 um | slice_on[3:0] |
|---|---|---|---|
| 3 | main | 140 | 1000 |
| 2 | a, b, c | 64 | 0111 |
| 1 | a, b | 32 | 0011 |
| 0 | a | 16 | 0001 |

At full power the stage is limited by its on-resistance, so removing width at full drive moves P_out by only about 1 dB. Each lower level therefore removes both the width and its drive, and its P_out follows the slices' current, about 20 log of the finger ratio from one level to the next. The slice widths were chosen with the power model before the layout (see the model reference, Power levels, and the power level table).

Each auxiliary slice has its own gate, a 1 kohm gate resistor, a coupling MIM of about four times its gate capacitance (1.05 pF for a and b, 2.1 pF for c) and a drive segment in pa_driver fed from the middle inverter's output x2: a pre-inverter and a last inverter (10/25.5 um for a and b, 20/51 um for c) on a supply of its own behind a PMOS header, with 2.4 to 4.9 pF of decoupling. The auxiliary gates have no tank, so their waveform is flat-topped, about 0.41 V above its mean at tt against a fundamental of 0.51 V.

A slice is off with its gate at 0 V. Its segment's header is off, an NMOS clamps the segment's output to vss, and its gate bias switch returns the gate resistor to vss in place of vgb. Each switch is a PMOS from vgb and an NMOS to vss with a MIM on the resistor's far end, and the replica sets vgb for every slice that is on, so the quiescent current falls with the level. The main slice's bias switch and header follow slice_on3, and a 10-finger thick-oxide device on the main gate, switched by main_off, damps the main gate's tank while the main slice is off. Without it the tank rang from the drain through Cgd, and the idle last inverter's output followed it to -0.25 V at level 2, ff_cold, which put 1.51 V across a thin oxide (see the failure note on the idle slices).

The plan had level 3 as all the slices together. The auxiliary gates, driven without a tank, run about 100 degrees from the resonated main gate, and with them on at level 3 the schematic gave 8.14 dBm and 29.8% at tt against 9.32 dBm and 46.6% without them (see the failure note on the slice phase). Level 3 is therefore the main slice alone, with the 140 fingers, driver and gate of the amplifier before output power control, and the 64 auxiliary fingers are added to the array. Off at level 3 they add about 0.3 pF to the drain, and the drain MIM is cut from 0.68 to 0.39 pF for them.
