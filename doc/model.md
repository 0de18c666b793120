# Power model against the transistors

The power model of model/pa_model.py (section II of "Analytical Model for RF Power Performance of Deeply Scaled CMOS Devices", Gogineni, del Alamo and Valdes-Garcia, IEEE RFIC 2011) is compared with the transistors at every corner by the model bench of signoff/pa.toml. The bench, benches/power_model.py, runs its own block simulations through signoff's header and netlist at the corner, feeds the model from them, and runs the rf bench of the same corner beside it. It prints the model's P_out in the 50 ohm load, the magnitude of its difference from the rf bench (model.pout_error_db, at most 1.5 dB at every corner), and the same two figures for the zero-Ron textbook model, which is the same model with Ron = 0.

## Model inputs

Each input comes from a block simulation on the netlists of the run, so pa_out and pa_driver are their merged extraction and the other blocks their schematics.

| Input | Deck | Taken as |
|---|---|---|
| gate DC level (v_gb) | benches/model/drive.sp | mean of the pa_out gate over the last 20 carrier cycles of a 100 ns transient, with pa_driver, pa_match (its input network and the interstage inductor with its DC block on the gate), pa_bias and pa_startup at -4 dBm available from 50 ohm |
| gate swing (v_swing) | benches/model/drive.sp | amplitude of the 2.44 GHz Fourier component of the gate over the same window |
| threshold (v_th) | benches/model/device.sp | zero of the square root of the drain current, extrapolated from its steepest point, with the drain at the supply |
| saturation current (i_sat) | benches/model/device.sp | drain current at the peak gate voltage v_gb + v_swing, drain at the supply |
| on-resistance (r_on) | benches/model/device.sp | 50 mV over the drain current at the peak gate voltage, drain at 50 mV |
| choke resistance (r_choke) | benches/model/network.sp | DC drop across the choke over the quiescent current |
| drain load (r_load) | benches/model/network.sp | real part of the drain impedance at 2.44 GHz, with pa_out at its bias point, its gate on Cc and the interstage branch as built |
| network loss | benches/model/network.sp | power into 50 ohm over the power into the drain, both at 2.44 GHz |

The gate swing is measured with the drain held at the supply, so the driver sees no Miller feedback through the gate-drain capacitance. In the model bench at tt the gate spans 1.554 V peak to peak in the drive deck and 1.357 V in its rf run, so with the resonated gate the drive deck reads about 15% high (5% before the gate was resonated).

The model's drain current (equation 1) is linear in the gate voltage and its harmonics are shorted at the drain. The network deck gives the drain's real impedance at the second and third harmonics as well (model.zr_h2, model.zr_h3, about 23 and 14 ohm at tt), so neither is a short.

## Agreement

The figures come from the model bench of `bash .ci/run` in a fresh clone of commit ef90b93 (`signoff run signoff/pa.toml`), with pa_out and pa_driver as their merged extraction and the other blocks as schematics. P_out is in the 50 ohm load, after the network loss.

| Corner | v_gb (V) | Gate swing (V) | Threshold (V) | Ron (ohm) | Saturation current (mA) | Quiescent current (mA) | Drain load (ohm) | Network loss (dB) | Transistors (dBm) | Model (dBm) | Error (dB) | Textbook (dBm) | Textbook error (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.061 | 0.751 | 0.628 | 4.70 | 88.2 | 13.0 | 52.0 | 1.25 | 9.61 | 9.41 | 0.20 | 10.79 | 1.17 |
| ss_cold | 1.106 | 0.682 | 0.727 | 3.90 | 89.4 | 12.6 | 49.6 | 1.19 | 9.44 | 9.41 | 0.03 | 10.61 | 1.17 |
| ss_hot | 1.107 | 0.661 | 0.629 | 6.66 | 60.1 | 11.3 | 51.1 | 1.00 | 8.39 | 8.55 | 0.15 | 10.45 | 2.06 |
| ff_cold | 0.999 | 0.843 | 0.623 | 3.12 | 132.2 | 14.4 | 52.6 | 1.62 | 10.50 | 10.02 | 0.48 | 10.94 | 0.43 |
| ff_hot | 0.993 | 0.822 | 0.528 | 5.37 | 86.2 | 12.3 | 55.6 | 1.31 | 9.72 | 9.49 | 0.23 | 10.96 | 1.24 |

No corner is current-limited in the model, so the on-resistance sets the knee at every corner.

The textbook model leaves out the on-resistance, so its drain swings to 0 V and it reads 0.4 to 2.1 dB high, most at ss_hot where Ron is largest. The on-resistance-aware model stays within 0.48 dB of the transistors. It reads 0.15 dB high at ss_hot, the corner that sets the output power margin, and 0.48 dB low at ff_cold. The aim of 0.25 dB is met at four corners and missed at ff_cold.

With the gate resonated, the network deck's loss rose from 0.95 to 1.25 dB at tt, because at the bias point the device's gain returns part of the drain's power through its gate-drain capacitance into the interstage tank. Two other network decks were tried at every corner (`signoff sim signoff/pa.toml model` on copies that differ only in benches/model/network.sp, not kept). Neither met 0.25 dB at every corner, and the deck as built was kept, because its largest error reads low, where the output power has margin, and it reads the slow corners best.

| Network deck | tt | ss_cold | ss_hot | ff_cold | ff_hot | Largest error (dB) |
|---|---|---|---|---|---|---|
| as built, gate on Cc and the interstage branch | 0.20 | 0.03 | 0.15 | 0.48 | 0.23 | 0.48 |
| gate held at AC ground by 96 pF of MIM, branch off the gate | 0.07 | 0.21 | 0.36 | 0.12 | 0.07 | 0.36 |
| gate on Cc alone, branch off the gate | 0.13 | 0.03 | 0.21 | 0.37 | 0.13 | 0.37 |

![Model, textbook and transistors at every corner](plots/model.png)

The plot is drawn by `make plots` (scripts/plot_model.py) from the model bench's output of the same run.

## Planted fault

The planted bias fault (a decimal slip in the reference resistor of pa_bias) is read by the model too. It drives vgb to the supply, 1.20 V at tt against 1.06 V, and the quiescent current to 22.7 mA (`signoff sim` of the model bench on a patched copy of the working tree before commit ef90b93, the same circuits). The model then reads 1.57 dB below the transistors at tt and 2.91 dB at ff_cold, at a conduction angle near 280 degrees, outside the 233 to 273 degrees of the corners above. With the gate resonated the DC power at tt stays at 28.7 mW, under its limit, so the fault is caught by the model row, which missed at three corners in the CI run (2.95 dB at ff_hot).
