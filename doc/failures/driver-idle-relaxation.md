# Relaxation of the idle driver

Seen: with the RF input idle and the amplifier enabled, the idle bench at tt read -35.0 dBm at the load and a late-window power 29.7 dB above the early one. The driver output x3 crept from 0 V to the supply over about 50 ns and then snapped back, every 75 ns, dragging the output gate and vgb with it.

Cause: the middle inverter of the taper was DC-coupled to the self-biased input inverter and had the same n/p ratio, so its trip point sat on the input stage's operating point. With no input, x2 and x3 rested in the high-gain region, the last stage drew crowbar current, and the droop of the header-fed vdrv moved the trip points. That supply feedback closed a slow loop.

First fix, withdrawn: the middle stage was skewed (22/84 um) so that x3 rested low at idle. The idle bench then read -108.9 dBm at tt, but the skew narrowed the drive pulses where the input stage's swing is small, and the gate swing at ss_hot fell to 0.29 V amplitude (2.6 dBm output).

Fix: the middle inverter is AC-coupled through a 1 pF MIM and self-biased through its own 20 kohm rppd, so it rests at its own trip point whatever the input stage does, and no DC path joins the stages. The idle bench reads -122.8 dBm at tt with no growth, and the rf bench gives 5.95 dBm at ss_hot.

Runs: `signoff sim signoff/pa.toml idle --corner tt` and `signoff sim signoff/pa.toml rf --corner ss_hot`.
