# Power model against the transistors

The power model of model/pa_model.py (section II of "Analytical Model for RF Power Performance of Deeply Scaled CMOS Devices", Gogineni, del Alamo and Valdes-Garcia, IEEE RFIC 2011) is compared with the transistors at every corner by the model bench of signoff/pa.toml. The bench, benches/power_model.py, runs its own block simulations through signoff's header and netlist at the corner, feeds the model from them, and runs the rf bench of the same corner beside it. It prints the model's P_out in the 50 ohm load, the magnitude of its difference from the rf bench (model.pout_error_db, at most 1.5 dB at every corner), and the same two figures for the zero-Ron textbook model, which is the same model with Ron = 0.

## Model inputs

Each input comes from a block simulation on the netlists of the run, so pa_out and pa_driver are their merged extraction and the other blocks their schematics.

| Input | Deck | Taken as |
|---|---|---|
| gate DC level (v_gb) | benches/model/drive.sp | mean of the pa_out gate over the last 20 carrier cycles of a 100 ns transient, with pa_driver, the input network of pa_match, pa_bias and pa_startup at -4 dBm available from 50 ohm |
| gate swing (v_swing) | benches/model/drive.sp | amplitude of the 2.44 GHz Fourier component of the gate over the same window |
| threshold (v_th) | benches/model/device.sp | zero of the square root of the drain current, extrapolated from its steepest point, with the drain at the supply |
| saturation current (i_sat) | benches/model/device.sp | drain current at the peak gate voltage v_gb + v_swing, drain at the supply |
| on-resistance (r_on) | benches/model/device.sp | 50 mV over the drain current at the peak gate voltage, drain at 50 mV |
| choke resistance (r_choke) | benches/model/network.sp | DC drop across the choke over the quiescent current |
| drain load (r_load) | benches/model/network.sp | real part of the drain impedance at 2.44 GHz, with pa_out at its bias point |
| network loss | benches/model/network.sp | power into 50 ohm over the power into the drain, both at 2.44 GHz |

The gate swing is measured with the drain held at the supply, so the driver sees no Miller feedback through the gate-drain capacitance. In the model bench at tt the gate spans 1.086 V peak to peak in the drive deck and 1.031 V in its rf run, so the drive deck reads about 5% high.

The model's drain current (equation 1) is linear in the gate voltage and its harmonics are shorted at the drain. The network deck gives the drain's real impedance at the second and third harmonics as well (model.zr_h2, model.zr_h3, about 23 and 14 ohm at tt), so neither is a short.

## Agreement

The figures come from the model bench of `bash .ci/run` in a fresh clone of commit 3616ecc (`signoff run signoff/pa.toml`), with pa_out and pa_driver as their merged extraction and the other blocks as schematics. P_out is in the 50 ohm load, after the network loss.

| Corner | v_gb (V) | Gate swing (V) | Threshold (V) | Ron (ohm) | Saturation current (mA) | Quiescent current (mA) | Drain load (ohm) | Network loss (dB) | Transistors (dBm) | Model (dBm) | Error (dB) | Textbook (dBm) | Textbook error (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.060 | 0.614 | 0.628 | 5.27 | 71.4 | 13.0 | 54.5 | 0.95 | 9.32 | 9.20 | 0.12 | 10.70 | 1.38 |
| ss_cold | 1.102 | 0.554 | 0.727 | 4.42 | 71.5 | 12.6 | 51.7 | 0.92 | 9.02 | 9.21 | 0.19 | 10.54 | 1.51 |
| ss_hot | 1.103 | 0.536 | 0.629 | 7.47 | 48.8 | 11.3 | 52.6 | 0.81 | 7.71 | 8.08 | 0.37 | 10.12 | 2.41 |
| ff_cold | 0.999 | 0.666 | 0.623 | 3.59 | 102.2 | 14.4 | 56.7 | 1.17 | 10.33 | 9.94 | 0.39 | 10.93 | 0.61 |
| ff_hot | 0.992 | 0.653 | 0.528 | 6.13 | 67.5 | 12.3 | 58.4 | 0.98 | 9.39 | 9.24 | 0.15 | 10.86 | 1.47 |

No corner is current-limited in the model, so the on-resistance sets the knee at every corner.

The textbook model leaves out the on-resistance, so its drain swings to 0 V and it reads 0.6 to 2.4 dB high, most at ss_hot where Ron is largest. The on-resistance-aware model stays within 0.39 dB of the transistors. It reads 0.37 dB high at ss_hot and 0.39 dB low at ff_cold. The cause of the remaining error was not separated further.

![Model, textbook and transistors at every corner](plots/model.png)

The plot is drawn by `make plots` (scripts/plot_model.py) from the model bench's output of the same run.

## Planted fault

The planted bias fault (a decimal slip in the reference resistor of pa_bias) is read by the model too. At tt it moves the model's v_gb from 1.06 V to 1.20 V and the quiescent current from 13.0 to 22.7 mA (`signoff sim` of the model bench on a patched copy, schematic blocks with the extracted core). The model then reads 2.1 dB below the transistors, at a conduction angle of 321 degrees, far from the 249 to 304 degrees of the corners above. The fault is caught by the DC power row (34.6 mW at tt).
