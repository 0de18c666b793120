# Power model against the transistors

The power model of model/pa_model.py (section II of "Analytical Model for RF Power Performance of Deeply Scaled CMOS Devices", Gogineni, del Alamo and Valdes-Garcia, IEEE RFIC 2011) is compared with the transistors at every corner by the model bench of signoff/pa.toml. The bench, benches/power_model.py, runs its own block simulations through signoff's header and netlist at the corner, feeds the model from them, and runs the rf bench of the same corner beside it. It prints the model's P_out in the 50 ohm load, the magnitude of its difference from the rf bench (model.pout_error_db, at most 1.5 dB at every corner), and the same two figures for the zero-Ron textbook model, which is the same model with Ron = 0.

## Model inputs

Each input comes from a block simulation on the netlists of the run, so the drawn core is its merged extraction and pa_match its schematic.

| Input | Deck | Taken as |
|---|---|---|
| gate DC level (v_gb) | benches/model/drive.sp | mean of the output gate over the last 20 carrier cycles of a 100 ns transient, with the core and pa_match (its input network and the interstage inductor with its DC block on the gate) at -4 dBm available from 50 ohm |
| gate swing (v_swing) | benches/model/drive.sp | amplitude of the 2.44 GHz Fourier component of the gate over the same window |
| threshold (v_th) | benches/model/device.sp | zero of the square root of the drain current, extrapolated from its steepest point, with the drain at the supply, the core in power-down and its gate port swept |
| saturation current (i_sat) | benches/model/device.sp | drain current at the peak gate voltage v_gb + v_swing, drain at the supply |
| on-resistance (r_on) | benches/model/device.sp | 50 mV over the drain current at the peak gate voltage, drain at 50 mV |
| choke resistance (r_choke) | benches/model/network.sp | DC drop across the choke over the quiescent current |
| drain load (r_load) | benches/model/network.sp | real part of the drain impedance at 2.44 GHz, with the core enabled at its bias point, the RF input idle and the gate port held at AC ground by 96 pF of MIM |
| network loss | benches/model/network.sp | power into 50 ohm over the power into the drain, both at 2.44 GHz |

The gate swing is measured with the drain held at the supply, so the driver sees no Miller feedback through the gate-drain capacitance. In the model bench at tt of the CI run named below the gate spans 1.546 V peak to peak in the drive deck and 1.360 V in its rf run, so with the resonated gate the drive deck reads about 14% high (5% before the gate was resonated).

The model's drain current (equation 1) is linear in the gate voltage and its harmonics are shorted at the drain. The second-harmonic trap of the output network now shorts the drain at 4.88 GHz, and the third harmonic sees a capacitive drain behind the series inductor. The network deck prints the drain impedance at both harmonics (model.zr_h2 and model.zm_h2, the real part and the magnitude at 4.88 GHz, and model.zr_h3 and model.zm_h3 at 7.32 GHz). In the run named below (level 3, with the 64 auxiliary fingers off on the drain and the drain MIM at 0.39 pF), the real part at 7.32 GHz rose to 10.5 and 11.6 ohm at the ff corners, from at most 7.57 ohm before the slices:

| Corner | 4.88 GHz, real (ohm) | 4.88 GHz, magnitude (ohm) | 7.32 GHz, real (ohm) | 7.32 GHz, magnitude (ohm) |
|---|---|---|---|---|
| tt | 3.22 | 3.24 | 6.92 | 48.2 |
| ss_cold | 4.23 | 8.76 | 5.21 | 41.7 |
| ss_hot | 4.23 | 8.81 | 4.77 | 41.6 |
| ff_cold | 2.99 | 7.74 | 11.55 | 58.7 |
| ff_hot | 2.97 | 7.72 | 10.46 | 59.1 |

With the earlier high-pass network the drain saw 22.7 and 13.4 ohm real at the two harmonics at tt, so neither was a short.

## Agreement

The figures come from the model bench of `bash .ci/run` in the fresh clone named in the README (`signoff run signoff/pa.toml`), with the core as its merged extraction and pa_match as its schematic. P_out is in the 50 ohm load, after the network loss.

| Corner | v_gb (V) | Gate swing (V) | Threshold (V) | Ron (ohm) | Saturation current (mA) | Quiescent current (mA) | Drain load (ohm) | Network loss (dB) | Transistors (dBm) | Model (dBm) | Error (dB) | Textbook (dBm) | Textbook error (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.060 | 0.737 | 0.628 | 4.75 | 86.2 | 13.0 | 56.3 | 1.19 | 9.31 | 9.23 | 0.09 | 10.54 | 1.22 |
| ss_cold | 1.104 | 0.655 | 0.727 | 3.99 | 85.6 | 12.6 | 54.0 | 1.22 | 8.99 | 9.08 | 0.08 | 10.22 | 1.23 |
| ss_hot | 1.106 | 0.636 | 0.629 | 6.80 | 57.9 | 11.3 | 54.7 | 1.16 | 7.98 | 8.13 | 0.15 | 10.00 | 2.02 |
| ff_cold | 0.997 | 0.828 | 0.623 | 3.16 | 129.4 | 14.4 | 56.7 | 1.24 | 10.44 | 10.17 | 0.28 | 11.03 | 0.59 |
| ff_hot | 0.991 | 0.808 | 0.528 | 5.43 | 84.5 | 12.3 | 57.9 | 1.14 | 9.61 | 9.52 | 0.08 | 10.96 | 1.36 |

No corner is current-limited in the model, so the on-resistance sets the knee at every corner.

The textbook model leaves out the on-resistance, so its drain swings to 0 V and it reads 0.6 to 2.0 dB high, most at ss_hot where Ron is largest. The on-resistance-aware model stays within 0.28 dB of the transistors. Its aim of 0.25 dB is met at four corners and missed at ff_cold, where the model reads 0.28 dB low. These figures are for level 3, the main slice alone, in the CI run of commit 6cbcd31. With the earlier high-pass network, whose drain was not shorted at the second harmonic, the same bench missed the aim at ss_hot (0.36 dB high) in the CI run of commit ecf849a, and with the network deck before the core was drawn it had missed it at ff_cold (0.48 dB, first row of the table below).

The network deck holds the gate port at AC ground. Before the core was drawn, the deck put Cc from the gate to vss in place of the driver's last stage and left the gate on the interstage branch. In the core the far end of Cc is the idle last inverter, a linear amplifier at its trip point, and with the gate on the resonant branch the small-signal drain impedance became active (see the failure note on the idle driver in the network deck). The gate held at AC ground is one of the two decks that had been tried before (`signoff sim signoff/pa.toml model` on copies of the design before the core was drawn, not kept), and the CI run of commit ecf849a gave the same errors as that trial to within 0.01 dB.

| Network deck, design before the core was drawn | tt | ss_cold | ss_hot | ff_cold | ff_hot | Largest error (dB) |
|---|---|---|---|---|---|---|
| gate on Cc and the interstage branch (the deck then) | 0.20 | 0.03 | 0.15 | 0.48 | 0.23 | 0.48 |
| gate held at AC ground by 96 pF of MIM, branch off the gate (the deck now) | 0.07 | 0.21 | 0.36 | 0.12 | 0.07 | 0.36 |
| gate on Cc alone, branch off the gate | 0.13 | 0.03 | 0.21 | 0.37 | 0.13 | 0.37 |

![Model, textbook and transistors at every corner](plots/model.png)

The plot is drawn by `make plots` (scripts/plot_model.py) from the model bench's output of the same run.

## Power levels

The output device is split into slices (see the RF path reference, Output power control): level 3 is the 140-finger main slice with its resonated gate, and levels 2, 1 and 0 are 64, 32 and 16 fingers of auxiliary slices, each driven by its own inverter segment without a tank. The model takes a level as a conducting width and its drive. The device deck sweeps the main slice's 140 fingers, so at a level with N fingers on, the saturation current is scaled by N/140 and the on-resistance by 140/N at the same gate voltage, since every finger is the same 5/0.6 um device in the same array.

The auxiliary gates are driven through their coupling capacitors by square edges, so their waveform is flat-topped. Its fundamental (0.51 V at tt) is 25% larger than its peak above the mean (0.41 V), and a cosine gate of that fundamental would reach a current the device never sees. The drive is therefore two figures of the drive deck: the fundamental sets the conduction angle and the unclipped peak, and the gate's own peak sets a clip current i_clip, the saturation current at that peak. The knee current becomes the smaller of the on-resistance line's value and i_clip, so a square drive enters equation 1 as a cosine pulse clipped flat at i_clip. For the resonated main gate, whose waveform is a sine, i_clip equals the saturation current at v_gb + v_swing and the model is unchanged. With the fundamental alone the model read 1.42 dB high at level 2 and 1.45 dB high at level 0 at tt on the schematic, and with the peak alone 0.83 dB low at level 2. With both it reads 0.27 and 0.31 dB high.

The model bench runs at each level as its own bench (model_l2, model_l1, model_l0, from benches/power_model.py with --level), with the drive deck reading slice a's gate, which is on at every lower level, and the network deck and the rf bench set to the level.

### Four-level table

The table in the power level table reference (doc/level_table.md, written by `make level-table`) was made on the schematic of the core before the slices were drawn, at the five corners and the eight crossings, and the slice widths were taken from it. The model ranks thermometer slices in fours by the smallest distance of any step from its 2 to 8 dB window, or of the range from its 12 dB floor, over all thirteen corners. Level 2 at 64 fingers is the best width: its worst margin, 0.32 dB, is set by the model's step from level 3 to level 2, 2.32 dB at ff_cold and 7.12 dB at ss_hot, and no width moves one end without the other. Among the splits of 64 fingers, 16, 16 and 32 gives steps of 20 log(64/32) and 20 log(32/16), both 6 dB in the model's scaling, with 1.98 dB to the top of the window. The split 20, 16 and 28 would leave 2.89 dB, and was not taken because the transistors' lower steps at 16, 16 and 32 already sit 2 dB or more inside it (4.9 to 6.0 dB). On the schematic the model and the transistors agree within 0.92 dB at every level, corner and crossing, and every step and range holds in both. On the extraction, in the CI run of commit 6cbcd31, the model benches at levels 2, 1 and 0 agree with the transistors within 0.65, 0.32 and 0.47 dB (aim 0.5 dB, missed at level 2, ff_cold), and there the model finds every lower level limited by its current except level 1 at ff_cold. At the lower levels the zero-Ron textbook model gives the same P_out as the model, because a current-limited stage does not reach its on-resistance line. The model's drain DC current reads 20 to 30% above the transistors' at level 3, so its efficiency in the power level table reads low; the table's P_out is the figure the widths were chosen on.

The plan wanted every level below 3 limited by its current at every corner. With the square drive the model puts the knee on the on-resistance line at level 2 at ss_hot, at levels 2 and 1 at ss_hv_cold, at level 0 at ff_cold and at levels 1 and 0 at ff_wcs_cold, because the slices' on-resistance at their lower peak gate voltage brings the on-resistance line's knee below i_clip there. The steps hold at those corners too.

## Planted fault

The planted bias fault (a decimal slip in the reference resistor of pa_bias, typed into its schematic and its layout script alike, so that the drawn core still matches) is read by the model too. The reference and replica currents grow, vgb rises toward the supply and the quiescent current with it, and the bias point leaves the model's range. In the CI run the fault was caught by the model row, which missed at two corners, by up to 2.49 dB at ff_hot.
