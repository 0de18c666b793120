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

The gate swing is measured with the drain held at the supply, so the driver sees no Miller feedback through the gate-drain capacitance. In the model bench at tt of the CI run named below the gate spans 1.557 V peak to peak in the drive deck and 1.358 V in its rf run, so with the resonated gate the drive deck reads about 15% high (5% before the gate was resonated).

The model's drain current (equation 1) is linear in the gate voltage and its harmonics are shorted at the drain. The network deck gives the drain's real impedance at the second and third harmonics as well (model.zr_h2, model.zr_h3, 22.7 and 13.4 ohm at tt in the same run), so neither is a short.

## Agreement

The figures come from the model bench of `bash .ci/run` in the fresh clone named in the README (`signoff run signoff/pa.toml`), with the core as its merged extraction and pa_match as its schematic. P_out is in the 50 ohm load, after the network loss.

| Corner | v_gb (V) | Gate swing (V) | Threshold (V) | Ron (ohm) | Saturation current (mA) | Quiescent current (mA) | Drain load (ohm) | Network loss (dB) | Transistors (dBm) | Model (dBm) | Error (dB) | Textbook (dBm) | Textbook error (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.061 | 0.752 | 0.628 | 4.69 | 88.3 | 13.0 | 55.6 | 0.79 | 9.61 | 9.68 | 0.07 | 10.99 | 1.37 |
| ss_cold | 1.106 | 0.683 | 0.727 | 3.89 | 89.5 | 12.6 | 52.7 | 0.77 | 9.44 | 9.65 | 0.21 | 10.79 | 1.35 |
| ss_hot | 1.107 | 0.661 | 0.629 | 6.65 | 60.2 | 11.3 | 53.3 | 0.70 | 8.39 | 8.75 | 0.36 | 10.61 | 2.22 |
| ff_cold | 0.999 | 0.843 | 0.623 | 3.12 | 132.3 | 14.4 | 58.5 | 0.93 | 10.50 | 10.39 | 0.12 | 11.22 | 0.72 |
| ff_hot | 0.993 | 0.822 | 0.528 | 5.37 | 86.3 | 12.3 | 59.6 | 0.81 | 9.72 | 9.79 | 0.08 | 11.18 | 1.47 |

No corner is current-limited in the model, so the on-resistance sets the knee at every corner.

The textbook model leaves out the on-resistance, so its drain swings to 0 V and it reads 0.7 to 2.2 dB high, most at ss_hot where Ron is largest. The on-resistance-aware model stays within 0.36 dB of the transistors. The aim of 0.25 dB is met at four corners and missed at ss_hot, where the model reads 0.36 dB high.

The network deck holds the gate port at AC ground. Before the core was drawn, the deck put Cc from the gate to vss in place of the driver's last stage and left the gate on the interstage branch. In the core the far end of Cc is the idle last inverter, a linear amplifier at its trip point, and with the gate on the resonant branch the small-signal drain impedance became active (see the failure note on the idle driver in the network deck). The gate held at AC ground is one of the two decks that had been tried before (`signoff sim signoff/pa.toml model` on copies of the design before the core was drawn, not kept), and the CI run above gives the same errors as that trial to within 0.01 dB.

| Network deck, design before the core was drawn | tt | ss_cold | ss_hot | ff_cold | ff_hot | Largest error (dB) |
|---|---|---|---|---|---|---|
| gate on Cc and the interstage branch (the deck then) | 0.20 | 0.03 | 0.15 | 0.48 | 0.23 | 0.48 |
| gate held at AC ground by 96 pF of MIM, branch off the gate (the deck now) | 0.07 | 0.21 | 0.36 | 0.12 | 0.07 | 0.36 |
| gate on Cc alone, branch off the gate | 0.13 | 0.03 | 0.21 | 0.37 | 0.13 | 0.37 |

![Model, textbook and transistors at every corner](plots/model.png)

The plot is drawn by `make plots` (scripts/plot_model.py) from the model bench's output of the same run.

## Planted fault

The planted bias fault (a decimal slip in the reference resistor of pa_bias, typed into its schematic and its layout script alike, so that the drawn core still matches) is read by the model too. The reference and replica currents grow, vgb rises toward the supply and the quiescent current with it, and the bias point leaves the model's range. In the CI run the fault was caught by the model row, which missed at two corners, by up to 2.66 dB at ff_hot.
