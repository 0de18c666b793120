# ginger-burst datasheet

ginger-burst is a 2.44 GHz class-AB power amplifier driver IP on IHP SG13G2 for a duty-cycled short-range transceiver. It delivers at least 6 dBm into 50 ohm from a 1.14 to 1.26 V supply over -40 to 85 C with -4 dBm available at its input, and it is within 1 dB of full output power 200 ns after enable. A synthesised sequencer on the transceiver's 32 MHz reference clock switches the bias, the driver and a start-up kick, and reports ready.

The output stage is a 700 um thick-oxide NMOS (sg13_hv_nmos, L = 0.6 um) in common source, fed by a 4.6 nH feed inductor and matched to 50 ohm by a low-pass L-section with a second-harmonic trap at the drain and a third-harmonic trap after its series inductor, so both harmonics at the load stay below -30 dBc. Its gate is AC-coupled from a three-inverter driver, resonated at 2.44 GHz by an interstage inductor to a MIM DC block, and biased through 1 kohm from a replica of the output device, so the quiescent current (13 mA at tt) tracks process and temperature. Three auxiliary slices of the same array, 80, 80 and 160 um with their own gates and drive, give the three lower output power levels that pwr[1:0] selects, and the main slice is off at those levels. The device and its load line were sized with an on-resistance-aware Fourier model of the drain waveforms (Gogineni, del Alamo and Valdes-Garcia, "Analytical Model for RF Power Performance of Deeply Scaled CMOS Devices", IEEE RFIC 2011, section II), which is compared with the transistors at every corner in every sign-off run.

## Pins

| Pin | Direction | Description |
|---|---|---|
| rfin | input | RF input, 50 ohm source, AC-coupled inside |
| rfout | output | RF output into a 50 ohm load, AC-coupled inside |
| en | input | enable, asynchronous, active high |
| pwr[1:0] | input | output power level, 3 full power to 0 the lowest, latched while en is low and held while en is high, stable from 3 ns before en rises until 3 ns after |
| clk | input | 32 MHz reference clock of the sequencer |
| rst_n | input | reset of the sequencer, asynchronous, active low |
| ready | output | asserted one clock cycle after the start-up kick ends |
| vdd | supply | 1.2 V core supply of the driver, bias, start-up and sequencer |
| vdd_pa | supply | 1.2 V supply of the output stage, through the feed inductor only |
| vss | ground | common ground |

## Operating conditions

| Parameter | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| vdd, vdd_pa | 1.14 | 1.20 | 1.26 | V |
| temperature | -40 | 27 | 85 | C |
| carrier frequency | | 2.44 | | GHz |
| available input power | | -4 | -4 | dBm |
| source and load impedance | | 50 | | ohm |
| clk frequency | | 32 | | MHz |

The corners of sign-off are tt (1.20 V, 27 C), ss_cold and ss_hot (ss devices, worst-case passives, 1.14 V, -40 and 85 C), and ff_cold and ff_hot (ff devices, best-case passives, 1.26 V, -40 and 85 C).

## Electrical characteristics

Every figure comes from `signoff run signoff/pa.toml` in `bash .ci/run` on a fresh clone of commit 6cbcd31, at power level 3 unless a row names another level. The drawn core (pa_driver, pa_out, pa_bias and pa_startup with the wires between them) is simulated from its extracted layout (Magic's netlist of the whole core with parallel fingers merged), and pa_match and the kit's logic cells from their schematics. signoff labels these rows "on the schematic" because pa_match stays schematic. The model row comes from the power model fed by block simulations on the same netlists. The sequencer rows come from Icarus and from the stock OpenROAD flow.

| Parameter | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Worst | Source |
|---|---|---|---|---|---|---|---|---|
| P_out at -4 dBm available (dBm) | at least 6 | 9.31 | 8.99 | 7.98 | 10.44 | 9.61 | 7.98 | extracted core |
| power gain (dB) | at least 8 | 13.31 | 12.99 | 11.98 | 14.44 | 13.61 | 11.98 | extracted core |
| drain efficiency, inductor losses included (%) | at least 25 | 46.7 | 44.5 | 40.5 | 52.6 | 49.0 | 40.5 | extracted core |
| drain efficiency, stretch (%) | at least 35 at tt | 46.7 | | | | | 46.7 | extracted core |
| DC power while transmitting (mW) | at most 32 at tt | 24.2 | 22.1 | 19.8 | 28.9 | 26.4 | 24.2 | extracted core |
| device voltage over its rating | at most 1 | 0.79 | 0.76 | 0.75 | 0.83 | 0.82 | 0.83 | extracted core |
| second harmonic of the load voltage (dBc) | at most -30 | -46.2 | -39.4 | -43.4 | -36.6 | -39.5 | -36.6 | extracted core |
| third harmonic of the load voltage (dBc) | at most -30 | -45.6 | -39.8 | -41.6 | -41.8 | -43.3 | -39.8 | extracted core |
| enable to within 1 dB of final P_out (ns) | at most 200 | 52.9 | 71.3 | 82.4 | 35.7 | 38.9 | 82.4 | extracted core, sequencer RTL |
| final P_out after enable by the sequencer (dBm) | at least 6 | 9.32 | 8.99 | 7.99 | 10.46 | 9.62 | 7.99 | extracted core, sequencer RTL |
| power-down current, clock running (uA) | at most 3 at ff_hot | | | | | 2.21 | 2.21 | extracted core, sequencer kit cells |
| load power with the input idle (dBm) | at most -40 | -107.0 | -79.3 | -86.1 | -127.0 | -126.0 | -79.3 | extracted core |
| growth of the idle load power (dB) | at most 1 | -1.23 | -2.80 | -3.97 | -0.004 | -0.01 | -0.004 | extracted core |
| reference start-up (ns) | at most 50 | 9.4 | 6.0 | 13.1 | 3.6 | 5.0 | 13.1 | extracted core |
| P_out moved by a 1 nH, 0.2 ohm vdd_pa lead (dB) | at most 0.3 at tt | 0.049 | | | | | 0.049 | extracted core |
| P_out, ten mismatch samples (dBm) | at least 6 | 9.28 to 9.32 | | | | | 9.28 | extracted core |
| drain efficiency, ten mismatch samples (%) | at least 25 | 46.6 to 47.2 | | | | | 46.6 | extracted core |
| P_out, low bound with the gate overlap put back (dBm) | at least 6 | 9.10 | 8.67 | 7.52 | 10.27 | 9.42 | 7.52 | extracted core, pre_layout=1 |
| drain efficiency, low bound with the gate overlap put back (%) | at least 25 | 43.5 | 41.4 | 36.7 | 49.0 | 46.3 | 36.7 | extracted core, pre_layout=1 |
| DC power, high bound with the gate overlap put back (mW) | at most 32 at tt | 25.1 | 22.0 | 19.7 | 30.4 | 27.6 | 25.1 | extracted core, pre_layout=1 |
| model P_out against the transistors (dB) | at most 1.5 | 0.09 | 0.08 | 0.15 | 0.28 | 0.08 | 0.28 | model and extracted core |
| sequencer testbench failures | at most 0 | 0 | | | | | 0 | RTL, Icarus |
| sequencer outputs unknown after reset | at most 0 | 0 | | | | | 0 | RTL, Icarus |
| sequencer routing and DRC violations | at most 0 | 0 | | | | | 0 | stock flow |
| sequencer slack, slow corner, 5% derate (ns) | at least 0 | 0.382 | | | | | 0.382 | stock flow |
| sequencer slack, fast corner, 5% derate (ns) | at least 0 | 0.131 | | | | | 0.131 | stock flow |

Device voltage over its rating is the largest voltage between any two of gate, drain and source of a transistor, over the SG13G2 Process Specification's maximum gate-source voltage: 1.65 V for thin-oxide devices (sections 2.1 and 2.2) and 3.3 V for thick-oxide devices of L = 0.6 um or more (section 2.4). The rf bench takes the output array's drain against vss, every slice's gate against vss and the drain's height above every slice's gate, over 3.3 V, and every thin-oxide node of the driver against both rails, over 1.65 V. Junction voltages to the bulk are not counted as a limit of their own, and the model cards' lower safe-operating-area limits are not used: 1.6 V on every terminal pair of the thin-oxide cards, bulk included, and on the thick-oxide card 3.0 V between gate, drain and source and 1.6 V from drain or source to bulk. The rows are taken in steady transmission, over the last 20 carrier cycles of the rf bench, and do not cover the first nanoseconds of a burst, when the driver's input is still at its power-down level while its supply has risen.

The DC power limit and the bound's DC power row apply at tt only, and the other corners are given for information. Magic writes pre_layout=0 on every device of the extraction, so the kit's device cards leave out part of their gate overlap and fringe capacitance, which Magic does not extract back. The extracted figures can therefore read optimistic, and this stays open in signoff/pending as a limit of the sign-off's extraction. The overlap bound rows put the cards' own overlap back on top of Magic's capacitance, which counts some of it twice, and every limit holds there too at the five corners in CI. At the crossings of the ranges, run by `make crossings` on a clone of commit f77e040 outside CI, the bound gives at least 7.64 dBm and 36.9% drain efficiency at level 3 (ss devices, bcs passives, 1.14 V, 85 C; doc/crossings.md). The sequencer's DRC count leaves out the global density and coverage rules of the flow's KLayout deck (15 findings), which hold for the filled chip, not for the 110 um block.

## Power levels

pwr[1:0] selects one of four output power levels for each burst. Level 3 is the full-power amplifier of the table above, and levels 2, 1 and 0 turn on auxiliary slices of 64, 32 and 16 fingers with their own drive in place of the main slice. Every figure comes from the same CI run on the extracted core: P_out, drain efficiency and DC power (both supplies) from the rf bench at each level (rf, rf_l2, rf_l1, rf_l0), and the model's P_out from the model bench at that level.

| Corner | Level | P_out (dBm) | Drain efficiency (%) | DC power (mW) | Model P_out (dBm) | Model error (dB) |
|---|---|---|---|---|---|---|
| tt | 3 | 9.31 | 46.7 | 24.16 | 9.23 | 0.09 |
| tt | 2 | 4.37 | 25.8 | 17.63 | 4.30 | 0.07 |
| tt | 1 | -1.33 | 13.6 | 10.18 | -1.39 | 0.06 |
| tt | 0 | -7.44 | 6.6 | 6.27 | -7.40 | 0.03 |
| ss_cold | 3 | 8.99 | 44.5 | 22.05 | 9.08 | 0.08 |
| ss_cold | 2 | 3.74 | 24.3 | 15.40 | 3.46 | 0.27 |
| ss_cold | 1 | -2.04 | 12.6 | 8.80 | -2.10 | 0.06 |
| ss_cold | 0 | -8.23 | 6.1 | 5.36 | -8.10 | 0.12 |
| ss_hot | 3 | 7.98 | 40.5 | 19.82 | 8.13 | 0.15 |
| ss_hot | 2 | 0.64 | 15.4 | 12.89 | 0.41 | 0.23 |
| ss_hot | 1 | -5.43 | 7.6 | 7.46 | -5.33 | 0.09 |
| ss_hot | 0 | -11.77 | 3.6 | 4.68 | -11.30 | 0.47 |
| ff_cold | 3 | 10.44 | 52.6 | 28.86 | 10.17 | 0.28 |
| ff_cold | 2 | 7.07 | 35.6 | 22.59 | 7.72 | 0.65 |
| ff_cold | 1 | 1.98 | 20.3 | 13.37 | 2.03 | 0.05 |
| ff_cold | 0 | -3.94 | 10.3 | 8.09 | -3.95 | 0.01 |
| ff_hot | 3 | 9.61 | 49.0 | 26.40 | 9.52 | 0.08 |
| ff_hot | 2 | 4.27 | 25.1 | 18.78 | 4.08 | 0.20 |
| ff_hot | 1 | -1.42 | 13.1 | 11.02 | -1.75 | 0.32 |
| ff_hot | 0 | -7.52 | 6.5 | 6.89 | -7.85 | 0.33 |

| Parameter | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Worst | Source |
|---|---|---|---|---|---|---|---|---|
| step, level 3 to 2 (dB) | 2 to 8 | 4.94 | 5.26 | 7.34 | 3.38 | 5.33 | 7.34 | extracted core |
| step, level 2 to 1 (dB) | 2 to 8 | 5.69 | 5.77 | 6.06 | 5.09 | 5.70 | 5.09 to 6.06 | extracted core |
| step, level 1 to 0 (dB) | 2 to 8 | 6.11 | 6.19 | 6.35 | 5.91 | 6.09 | 5.91 to 6.35 | extracted core |
| level 3 over level 0 (dB) | at least 12 | 16.75 | 17.22 | 19.75 | 14.38 | 17.13 | 14.38 | extracted core |
| DC power, level 3 less level 2 (mW) | above 0 at tt | 6.54 | 6.65 | 6.94 | 6.28 | 7.62 | 6.54 | extracted core |
| DC power, level 2 less level 1 (mW) | above 0 at tt | 7.44 | 6.60 | 5.43 | 9.22 | 7.76 | 7.44 | extracted core |
| DC power, level 1 less level 0 (mW) | above 0 at tt | 3.91 | 3.43 | 2.78 | 5.28 | 4.13 | 3.91 | extracted core |
| stress ratio, level 2 | at most 0.9 | 0.74 | 0.70 | 0.70 | 0.79 | 0.78 | 0.79 | extracted core |
| stress ratio, level 1 | at most 0.9 | 0.79 | 0.76 | 0.75 | 0.83 | 0.83 | 0.83 | extracted core |
| stress ratio, level 0 | at most 0.9 | 0.80 | 0.76 | 0.76 | 0.83 | 0.83 | 0.83 | extracted core |
| enable to within 1 dB of final P_out, level 0 (ns) | at most 200 | 45.5 | 72.5 | 73.0 | 32.0 | 11.5 | 73.0 | extracted core, sequencer RTL |
| model P_out against the transistors, level 2 (dB) | at most 1.5 | 0.07 | 0.27 | 0.23 | 0.65 | 0.20 | 0.65 | model and extracted core |
| model P_out against the transistors, level 1 (dB) | at most 1.5 | 0.06 | 0.06 | 0.09 | 0.05 | 0.32 | 0.32 | model and extracted core |
| model P_out against the transistors, level 0 (dB) | at most 1.5 | 0.03 | 0.12 | 0.47 | 0.01 | 0.33 | 0.47 | model and extracted core |

Level 3's stress ratio is held to 0.9 as well, and is at most 0.83. Every stress row is taken on the basis given under Electrical characteristics: steady transmission, over the process specification's gate-source rating. The lower levels' stress stays near level 3's because the figure takes every thin-oxide node of the driver against both rails, and the idle nodes of the off main slice sit near vss. The DC power rows apply at tt only. The lower levels keep the driver's first two stages running, so at level 0 the core supply (driver, bias and start-up) draws 3.55 mW of the 6.27 mW at tt. Into 50 ohm the harmonics at the lower levels are at most -43.2 dBc (H2) and -42.4 dBc (H3), both at level 2, ff_cold, in the runs above.

![P_out against power level, model and transistors](plots/levels.png)

The plot is drawn by `make plots` (scripts/plot_levels.py) from the model benches of the same run.

## Output power and efficiency against drive

![P_out and drain efficiency against available input power](plots/drive_sweep.png)

P_out and drain efficiency from the rf bench at -12 to 0 dBm of available input power, at tt and the two extreme corners for output power (ss_hot and ff_cold), on the extracted core at power level 3. The curves were recorded by `make drive-sweep` (scripts/sweep_drive.py) on a clone of commit f77e040, outside CI, and the figures are in doc/drive_sweep.csv. At -4 dBm each corner gives the figures of the CI run. At tt the output stays within 0.19 dB of its -4 dBm value down to -12 dBm, and at ff_cold within 0.05 dB. At ss_hot it is 7.98 dBm at -4 dBm, 7.72 dBm at -8 dBm and 6.62 dBm at -12 dBm, so with the resonated gate the 6 dBm limit is met with 8 dB less drive than specified at every corner of the sweep. Drives above -4 dBm are shown for P_out and drain efficiency only and lie outside the operating conditions, whose maximum drive is -4 dBm.

## Band, load mismatch and harmonics

The rf bench at the band edges and into a load of 2:1 VSWR at eight phases of its reflection coefficient, at tt, ss_hot and ff_cold on the extracted core, with the second and third harmonics of the load voltage at every point. The figures were recorded by `make datasheet-rf` (scripts/datasheet_rf.py) at power level 3 on a clone of commit f77e040, outside CI, and are in doc/datasheet_rf.csv. The files name that commit 'with local changes': the one change was the name of the rf bench's stress measure in scripts/datasheet_rf.py, which the commit after it carries. At 2.44 GHz into 50 ohm each corner gives the figures of the CI run. Under mismatch P_out is the power delivered into the load's resistance, and the stress ratio is the rf bench's own, in steady transmission over the process specification's gate-source rating (see the notes under Electrical characteristics). Every point ran to its end.

| Point | Load (ohm) | tt P_out (dBm) | tt drain efficiency (%) | ss_hot P_out (dBm) | ss_hot drain efficiency (%) | ff_cold P_out (dBm) | ff_cold drain efficiency (%) | Stress ratio, worst of the three |
|---|---|---|---|---|---|---|---|---|
| 2.400 GHz | 50 | 9.38 | 47.5 | 8.02 | 40.9 | 10.53 | 53.6 | 0.83 |
| 2.440 GHz | 50 | 9.31 | 46.7 | 7.98 | 40.5 | 10.44 | 52.6 | 0.83 |
| 2.4835 GHz | 50 | 9.24 | 45.7 | 7.94 | 39.9 | 10.35 | 51.2 | 0.83 |
| 2:1, 0 degrees | 100 | 9.47 | 42.1 | 7.87 | 34.6 | 10.50 | 47.0 | 0.84 |
| 2:1, 45 degrees | 69.5 + j36.8 | 8.51 | 41.6 | 7.39 | 36.1 | 9.33 | 45.8 | 0.84 |
| 2:1, 90 degrees | 40 + j30 | 7.78 | 41.4 | 6.84 | 37.0 | 8.62 | 46.2 | 0.83 |
| 2:1, 135 degrees | 28.1 + j14.9 | 7.59 | 41.6 | 6.61 | 37.1 | 8.57 | 47.4 | 0.83 |
| 2:1, 180 degrees | 25 | 8.02 | 42.0 | 6.83 | 36.5 | 9.19 | 48.3 | 0.83 |
| 2:1, 225 degrees | 28.1 - j14.9 | 8.84 | 41.2 | 7.34 | 35.0 | 10.28 | 48.1 | 0.83 |
| 2:1, 270 degrees | 40 - j30 | 9.69 | 41.2 | 7.83 | 33.8 | 11.32 | 48.5 | 0.83 |
| 2:1, 315 degrees | 69.5 - j36.8 | 9.99 | 42.0 | 8.00 | 33.6 | 11.45 | 48.6 | 0.83 |

Across the band P_out moves by at most 0.09 dB from its value at 2.44 GHz (ff_cold, 2.4835 GHz). Into a 2:1 load the output stays at or above 6.61 dBm at every phase and corner, lowest at 135 degrees at ss_hot, and no device comes nearer than 0.84 of its rating (0.836 at 0 degrees at ff_cold). The budgets of the output network (ginger-burst architecture, Harmonics at the load) are at least 6.0 dBm into 2:1, a stress ratio of at most 0.9 and P_out within 0.3 dB across the band, and all three are met.

| Point | Load (ohm) | tt H2 (dBc) | tt H3 (dBc) | ss_hot H2 (dBc) | ss_hot H3 (dBc) | ff_cold H2 (dBc) | ff_cold H3 (dBc) |
|---|---|---|---|---|---|---|---|
| 2.400 GHz | 50 | -47.1 | -48.9 | -46.0 | -43.4 | -34.1 | -38.8 |
| 2.440 GHz | 50 | -46.2 | -45.6 | -43.4 | -41.6 | -36.6 | -41.8 |
| 2.4835 GHz | 50 | -42.5 | -42.4 | -40.5 | -40.4 | -40.1 | -45.9 |
| 2:1, 0 degrees | 100 | -46.8 | -48.0 | -40.3 | -46.5 | -39.4 | -43.8 |
| 2:1, 45 degrees | 69.5 + j36.8 | -40.7 | -45.9 | -34.8 | -43.1 | -33.0 | -42.0 |
| 2:1, 90 degrees | 40 + j30 | -37.6 | -43.4 | -31.2 | -39.8 | -30.4 | -39.7 |
| 2:1, 135 degrees | 28.1 + j14.9 | -37.4 | -41.9 | -31.1 | -37.1 | -30.3 | -37.8 |
| 2:1, 180 degrees | 25 | -38.9 | -42.6 | -33.3 | -36.6 | -31.2 | -37.9 |
| 2:1, 225 degrees | 28.1 - j14.9 | -42.8 | -44.4 | -38.6 | -38.0 | -35.3 | -43.2 |
| 2:1, 270 degrees | 40 - j30 | -47.4 | -49.0 | -42.7 | -43.5 | -39.8 | -46.3 |
| 2:1, 315 degrees | 69.5 - j36.8 | -52.5 | -49.5 | -44.4 | -46.8 | -53.3 | -46.4 |

Into 50 ohm both harmonics stay at or below -34.1 dBc at every point of the three corners (H2 at 2.400 GHz at ff_cold), against -30 dBc. Into 2:1 the worst is H2 at -30.3 dBc (135 degrees at ff_cold), against the -25 dBc budget. The second-harmonic trap at the drain and the third-harmonic trap after the series inductor set these figures (see the RF path reference, Output network). At the five corners in CI the rows second_harmonic and third_harmonic hold H2 and H3 at 2.44 GHz to -30 dBc.

With the RF input terminated, the idle bench was run into the same eight loads at tt and ff_cold (doc/datasheet_idle.csv, same run). The growth is the change of the load power over the last 50 ns against the 50 ns before, so a point that oscillated would show a positive growth.

| Load (ohm) | tt growth (dB) | tt load power (dBm) | ff_cold growth (dB) | ff_cold load power (dBm) |
|---|---|---|---|---|
| 100 | -3.762 | -100.2 | -0.024 | -122.6 |
| 69.5 + j36.8 | 0.000 | -129.7 | 0.000 | -130.0 |
| 40 + j30 | 0.000 | -129.9 | 0.000 | -130.0 |
| 28.1 + j14.9 | 0.000 | -130.0 | 0.000 | -130.0 |
| 25 | -0.322 | -113.3 | -0.001 | -129.1 |
| 28.1 - j14.9 | -0.663 | -110.0 | -0.002 | -128.3 |
| 40 - j30 | -1.836 | -104.8 | -0.007 | -125.9 |
| 69.5 - j36.8 | -3.210 | -101.3 | -0.018 | -123.5 |

No point grows. The load power stays at or below -100.2 dBm (tt, 100 ohm, where it falls by 3.8 dB from one 50 ns window to the next), and at several phases it is at the bench's floor of -130 dBm.

## Enable

![Output power per carrier cycle after enable](plots/enable.png)

Output power of each carrier cycle after en rises, for both bursts of the enable bench at tt, ss_hot and ff_cold, from the same CI run on the extracted core, with the sequencer as its RTL in ngspice's d_cosim. The first burst starts from power-down with en just before a clock edge, and the second after 100 ns of power-down with en just after one. The plot is drawn by `make plots` (scripts/plot_enable.py).

bias_on and drv_on follow en without a clock, so the bias and driver start at once. kick rises with en and falls K = 2 clock cycles after en has passed a two-flop synchroniser, which is three to four clock periods (94 to 125 ns) after en, and ready rises one cycle later. While en is low or rst_n is asserted, the sequencer's state is cleared, so every burst starts from the same state.

## Power model

![Model, textbook and transistors at every corner](plots/model.png)

The model's P_out beside the transistors' at every corner, from the model bench of the same CI run, with the zero-Ron textbook model beside it. The model is fed with the measured gate waveform, bias point, device currents, drain load and network loss of each corner, and stays within 0.28 dB of the transistors at level 3. The textbook model reads 0.59 to 2.02 dB high. At the lower levels, where the stage is limited by its current, the textbook model equals the model, and both stay within 0.65 dB of the transistors (see Power levels). The plot is drawn by `make plots` (scripts/plot_model.py).

## Layout

![Drawn core](plots/core.png)

The drawn core is one cell of 618 x 230 um (142,300 um2): pa_driver (361 x 230 um) on the left, pa_out (215 x 29 um) along the top right, pa_bias (90 x 71 um) below the centre of pa_out and pa_startup (15 x 19 um) beside it, joined by straight metal drawn by layout/pa_core.py. Each block and the core pass DRC and LVS in their own sign-off (`signoff run` on signoff/pa_out.toml, pa_driver.toml, pa_bias.toml, pa_startup.toml and pa_core.toml, SIGNOFF PASS in the same CI run). The inductors and matching capacitors of pa_match, the interstage inductor and its DC block among them, stay outside the drawn core, which they join at its in, gate and drain ports. The plot is drawn by `make layout-plot` (scripts/plot_layout.py) from the GDS.

| Core port | Layer | Connects to |
|---|---|---|
| in | Metal3, left edge | pa_match, after the input network |
| gate | TopMetal1, top edge | pa_match, the interstage inductor |
| drain | TopMetal1, top edge | pa_match, the feed inductor and the output network |
| bias_on, drv_on, kick | Metal3, bottom edge, and Metal1, left edge (drv_on) | pa_ctrl, through kit buffers |
| slice_on3 to slice_on0 | Metal2, left edge | pa_ctrl, through kit buffers |
| vdd, vss | Metal3, left edge (vdd), top edge at both ends of pa_out (vss) | supply and ground |

## Planted faults

Each fault is a patch that signoff applies to a copy of the project. All six were caught in the CI run.

| Fault | Block | Caught by |
|---|---|---|
| feed inductor's series resistance ten times too large | pa_match | output_power, 2.08 dBm at ss_hot |
| reference resistor of pa_bias ten times too short in its schematic and its layout script, read by the model too | pa_bias | model_agreement, 2.59 dB at ff_hot |
| kick counter started from the first synchroniser stage | pa_ctrl | logic_bench, 1640 failures |
| slice enables of slices a and b swapped in the level decode | pa_ctrl | logic_bench, 2306 failures |
| one kick replica drain left without its via to kick_rep | pa_out layout | LVS in pa_out's own sign-off |
| vgb wire from pa_bias left short of pa_out | pa_core layout | LVS in the core's own sign-off |
