# RF path

The RF path runs from the 50 ohm input through the input network and the inverter driver to the gate of the output device, and from its drain through the choke and the output network to the 50 ohm load. The output device and its replicas are described with the bias. The amplifier's figures come from `signoff run signoff/pa.toml` and are listed in the results table of the README.

## Input network

A 2.4 pF MIM blocks DC at rfin. A 5 nH inductor (Q = 12 at 2.44 GHz, 6.39 ohm series) and a 0.2 pF MIM to ground, together with the input capacitance of the first inverter, raise the 50 ohm source to the driver input.

## Driver

| Stage | n / p width (um), L 0.13 um | Bias | Load |
|---|---|---|---|
| input inverter | 9 / 18 | self-biased through 20 kohm rppd | middle stage through 1 pF |
| middle inverter | 34 / 76 | AC-coupled, self-biased through its own 20 kohm rppd | last inverter |
| last inverter | 105 / 230 | DC-coupled | Cc, 14.7 pF MIM, to the output gate |

The first two stages are fed from vfront and the last from vdrv. Each has its own thin-oxide PMOS header to vdd (360 um and 1200 um, L = 0.2 um), on while drv_on is high, and its own MIM decoupling (7.5 pF and 30 pF) for the carrier-frequency current peaks. The longer header channel keeps the power-down leakage at ff_hot near a quarter of what L = 0.13 um would give. In power-down the headers are off and the stages discharge toward ground.

The middle stage is AC-coupled because a DC-coupled chain has no defined idle state. With the input idle it rests on a trip point, and the last stage's crowbar current through a shared supply closes a slow relaxation loop. The separate vfront keeps that current away from the first two stages (see the failure notes on the idle driver and on the driver supply loop).

The inverter drive gives a trapezoid of about 0.45 V amplitude at the output gate, less than the 0.55 V sine that the first sizing assumed. The output stage therefore runs at about 13 mA of quiescent current at tt, which lifts the whole gate waveform (see the failure note on the gate swing).

## Output network

| Element | Value | Function |
|---|---|---|
| choke | 4.6 nH, 5.88 ohm series | DC feed from vdd_pa, shunt element of the match |
| supply decoupling | 20 pF (four 58 x 58 um MIMs) | AC ground at the choke's supply end, so the match does not depend on the supply lead |
| drain MIM | 0.29 pF (14 x 14 um) | trims the drain reactance |
| series MIM | 1.68 pF (33.5 x 33.5 um) | DC block and series element |

The network is designed for about 73 ohm at the drain at 2.44 GHz. A development deck with a current probe at the drain (not kept) read 73.0 ohm with a reactance under 1 ohm, with the output device at 4 mA of quiescent current. The rf bench does not print this impedance. The choke's series resistance is the Q = 12 model's, so its DC drop (about 70 mV at 12 mA) counts against the drain swing. A smaller choke that would short the second harmonic costs more in choke loss than it gains, with Q = 12 inductors, so the tank is not tuned for harmonics (design review finding 7).
