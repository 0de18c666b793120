# Relaxation of the idle driver

Seen: with the RF input idle and the amplifier enabled, the idle bench at tt read -35.0 dBm at the load and a late-window power 29.7 dB above the early one. The driver output x3 crept from 0 V to the supply over about 50 ns and then snapped back, every 75 ns, dragging the output gate and vgb with it.

Cause: the middle inverter of the taper had the same n/p ratio as the self-biased input inverter, so its trip point sat on the input stage's operating point. With no input, x2 and x3 rested in the high-gain region, the last stage drew crowbar current, and the droop of the header-fed vdrv moved the trip points. That supply feedback closed a slow loop.

Fix: the middle stage was skewed (22/84 um instead of 30/65 um), which moves its trip point above the input stage's, so x3 rests low when the input is idle. At -4 dBm drive the skew costs 0.06 dB of output power at tt. A schematic run of the RF path with the gate bias taken from an ideal 0.86 V source (a development deck that is not kept) gave 6.52 dBm before and 6.46 dBm after.

Run: `signoff sim signoff/pa.toml idle --corner tt` gives out_dbm = -108.9 and growth_db = 0.02.
