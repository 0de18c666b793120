# ginger-burst datasheet

ginger-burst is a 2.44 GHz class-AB power amplifier driver IP on IHP SG13G2 for a duty-cycled short-range transceiver. It delivers at least 6 dBm into 50 ohm from a 1.14 to 1.26 V supply over -40 to 85 C with -4 dBm available at its input, and it is within 1 dB of full output power 200 ns after enable. A synthesised sequencer on the transceiver's 32 MHz reference clock switches the bias, the driver and a start-up kick, and reports ready.

The output stage is a 700 um thick-oxide NMOS (sg13_hv_nmos, L = 0.6 um) in common source, fed by a choke and matched to 50 ohm by a high-pass L network. Its gate is AC-coupled from a three-inverter driver, resonated at 2.44 GHz by an interstage inductor to a MIM DC block, and biased through 1 kohm from a replica of the output device, so the quiescent current (13 mA at tt) tracks process and temperature. The device and its load line were sized with an on-resistance-aware Fourier model of the drain waveforms (Gogineni, del Alamo and Valdes-Garcia, "Analytical Model for RF Power Performance of Deeply Scaled CMOS Devices", IEEE RFIC 2011, section II), which is compared with the transistors at every corner in every sign-off run.

## Pins

| Pin | Direction | Description |
|---|---|---|
| rfin | input | RF input, 50 ohm source, AC-coupled inside |
| rfout | output | RF output into a 50 ohm load, AC-coupled inside |
| en | input | enable, asynchronous, active high |
| clk | input | 32 MHz reference clock of the sequencer |
| rst_n | input | reset of the sequencer, asynchronous, active low |
| ready | output | asserted one clock cycle after the start-up kick ends |
| vdd | supply | 1.2 V core supply of the driver, bias, start-up and sequencer |
| vdd_pa | supply | 1.2 V supply of the output stage, through the choke only |
| vss | ground | common ground |

## Operating conditions

| Parameter | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| vdd, vdd_pa | 1.14 | 1.20 | 1.26 | V |
| temperature | -40 | 27 | 85 | C |
| carrier frequency | | 2.44 | | GHz |
| available input power | | -4 | | dBm |
| source and load impedance | | 50 | | ohm |
| clk frequency | | 32 | | MHz |

The corners of sign-off are tt (1.20 V, 27 C), ss_cold and ss_hot (ss devices, worst-case passives, 1.14 V, -40 and 85 C), and ff_cold and ff_hot (ff devices, best-case passives, 1.26 V, -40 and 85 C).

## Electrical characteristics

Every figure comes from `signoff run signoff/pa.toml` in `bash .ci/run` on a fresh clone of commit ecf849a. The drawn core (pa_driver, pa_out, pa_bias and pa_startup with the wires between them) is simulated from its extracted layout (Magic's netlist of the whole core with parallel fingers merged), and pa_match and the kit's logic cells from their schematics. signoff labels these rows "on the schematic" because pa_match stays schematic. The model row comes from the power model fed by block simulations on the same netlists. The sequencer rows come from Icarus and from the stock OpenROAD flow.

| Parameter | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Worst | Source |
|---|---|---|---|---|---|---|---|---|
| P_out at -4 dBm available (dBm) | at least 6 | 9.61 | 9.44 | 8.39 | 10.50 | 9.72 | 8.39 | extracted core |
| power gain (dB) | at least 8 | 13.61 | 13.44 | 12.39 | 14.50 | 13.72 | 12.39 | extracted core |
| drain efficiency, inductor losses included (%) | at least 25 | 49.6 | 49.7 | 44.4 | 52.7 | 49.5 | 44.4 | extracted core |
| drain efficiency, stretch (%) | at least 35 at tt | 49.6 | | | | | 49.6 | extracted core |
| DC power while transmitting (mW) | at most 32 at tt | 24.5 | 22.2 | 20.1 | 29.2 | 26.8 | 24.5 | extracted core |
| device voltage over its rating | at most 1 | 0.77 | 0.72 | 0.72 | 0.81 | 0.81 | 0.81 | extracted core |
| enable to within 1 dB of final P_out (ns) | at most 200 | 46.7 | 61.5 | 69.3 | 32.4 | 32.8 | 69.3 | extracted core, sequencer RTL |
| final P_out after enable by the sequencer (dBm) | at least 6 | 9.60 | 9.43 | 8.39 | 10.48 | 9.70 | 8.39 | extracted core, sequencer RTL |
| power-down current, clock running (uA) | at most 3 at ff_hot | | | | | 1.93 | 1.93 | extracted core, sequencer kit cells |
| load power with the input idle (dBm) | at most -40 | -129.7 | -112.6 | -123.4 | -130.0 | -129.8 | -112.6 | extracted core |
| growth of the idle load power (dB) | at most 1 | 0.00 | -0.21 | -0.02 | 0.00 | 0.00 | 0.00 | extracted core |
| reference start-up (ns) | at most 50 | 9.7 | 6.1 | 13.1 | 3.6 | 5.2 | 13.1 | extracted core |
| P_out moved by a 1 nH, 0.2 ohm vdd_pa lead (dB) | at most 0.3 at tt | 0.012 | | | | | 0.012 | extracted core |
| P_out, ten mismatch samples (dBm) | at least 6 | 9.55 to 9.64 | | | | | 9.55 | extracted core |
| drain efficiency, ten mismatch samples (%) | at least 25 | 49.5 to 49.8 | | | | | 49.5 | extracted core |
| P_out, low bound with the gate overlap put back (dBm) | at least 6 | 9.35 | 8.99 | 7.83 | 10.33 | 9.48 | 7.83 | extracted core, pre_layout=1 |
| drain efficiency, low bound with the gate overlap put back (%) | at least 25 | 45.4 | 43.8 | 38.7 | 48.9 | 45.9 | 38.7 | extracted core, pre_layout=1 |
| DC power, high bound with the gate overlap put back (mW) | at most 32 at tt | 25.7 | 22.7 | 20.3 | 31.0 | 28.2 | 25.7 | extracted core, pre_layout=1 |
| model P_out against the transistors (dB) | at most 1.5 | 0.07 | 0.21 | 0.36 | 0.12 | 0.08 | 0.36 | model and extracted core |
| sequencer testbench failures | at most 0 | 0 | | | | | 0 | RTL, Icarus |
| sequencer outputs unknown after reset | at most 0 | 0 | | | | | 0 | RTL, Icarus |
| sequencer routing and DRC violations | at most 0 | 0 | | | | | 0 | stock flow |
| sequencer slack, slow corner, 5% derate (ns) | at least 0 | 0.387 | | | | | 0.387 | stock flow |
| sequencer slack, fast corner, 5% derate (ns) | at least 0 | 0.133 | | | | | 0.133 | stock flow |

The DC power limit and the bound's DC power row apply at tt only, and the other corners are given for information. Magic writes pre_layout=0 on every device of the extraction, so the kit's device cards leave out part of their gate overlap and fringe capacitance, which Magic does not extract back. The extracted figures can therefore read optimistic, and this stays open in signoff/pending as a limit of the sign-off's extraction. The overlap bound rows put the cards' own overlap back on top of Magic's capacitance, which counts some of it twice, and every limit holds there too, at the five corners in CI and at the crossings of the ranges in doc/crossings.md (at least 7.69 dBm and 36.8% drain efficiency, at ss devices, bcs passives, 1.14 V and 85 C). The sequencer's DRC count leaves out the global density and coverage rules of the flow's KLayout deck (15 findings), which hold for the filled chip, not for the 110 um block.

## Output power and efficiency against drive

![P_out and drain efficiency against available input power](plots/drive_sweep.png)

P_out and drain efficiency from the rf bench at -12 to 0 dBm of available input power, at tt and the two extreme corners for output power (ss_hot and ff_cold), on the extracted core. The curves were recorded by `make drive-sweep` (scripts/sweep_drive.py) on a fresh clone of commit ecf849a, outside CI, and the figures are in doc/drive_sweep.csv. At tt and ff_cold the output stays within 0.2 dB of its -4 dBm value down to -12 dBm. At ss_hot it is 8.39 dBm at -4 dBm, 8.19 dBm at -8 dBm and 7.35 dBm at -12 dBm, so with the resonated gate the 6 dBm limit is met with 8 dB less drive than specified at every corner of the sweep.

## Band, load mismatch and harmonics

The rf bench at the band edges, into a load of 2:1 VSWR at four phases of its reflection coefficient, and for the harmonics of the load voltage, at tt, ss_hot and ff_cold on the extracted core. The figures were recorded by `make datasheet-rf` (scripts/datasheet_rf.py) on a fresh clone of commit ecf849a, outside CI, and are in doc/datasheet_rf.csv. Under mismatch P_out is the power delivered into the load's resistance, and the stress ratio is the rf bench's own (largest terminal voltage over its rating).

| Point | Load (ohm) | tt P_out (dBm) | tt drain efficiency (%) | ss_hot P_out (dBm) | ss_hot drain efficiency (%) | ff_cold P_out (dBm) | ff_cold drain efficiency (%) | Stress ratio, worst of the three |
|---|---|---|---|---|---|---|---|---|
| 2.400 GHz | 50 | 9.59 | 50.0 | 8.39 | 44.8 | 10.47 | 53.0 | 0.81 |
| 2.440 GHz | 50 | 9.61 | 49.6 | 8.39 | 44.4 | 10.50 | 52.7 | 0.81 |
| 2.4835 GHz | 50 | 9.63 | 49.0 | 8.38 | 43.7 | 10.53 | 52.1 | 0.81 |
| 2:1, 0 degrees | 100 | 9.09 | 57.8 | 8.06 | 52.3 | 9.93 | 61.5 | 0.86 |
| 2:1, 90 degrees | 40 + j30 | 10.58 | 50.4 | 8.91 | 43.2 | 11.95 | 56.2 | 0.82 |
| 2:1, 180 degrees | 25 | 8.87 | 35.7 | 7.49 | 31.3 | 9.70 | 37.5 | 0.81 |
| 2:1, 270 degrees | 40 - j30 | 7.49 | 35.1 | 6.52 | 32.2 | 8.17 | 36.4 | 0.85 |

Across the band P_out moves by less than 0.07 dB at each corner, because the interstage tank and the output network are broad. Into a 2:1 load the output stays above 6 dBm at every phase and corner, lowest at 270 degrees at ss_hot, and no device comes nearer than 0.86 of its rating.

| Harmonic of the load voltage, 50 ohm, 2.44 GHz | tt | ss_hot | ff_cold |
|---|---|---|---|
| second (dBc) | -17.1 | -20.1 | -14.4 |
| third (dBc) | -14.6 | -17.4 | -12.9 |

The high-pass L match passes the harmonics, and the drain is not tuned for them (see the RF path reference, Output network), so a transceiver that must meet an emission mask filters the output.

## Enable

![Output power per carrier cycle after enable](plots/enable.png)

Output power of each carrier cycle after en rises, for both bursts of the enable bench at tt, ss_hot and ff_cold, from the same CI run on the extracted core, with the sequencer as its RTL in ngspice's d_cosim. The first burst starts from power-down with en just before a clock edge, and the second after 100 ns of power-down with en just after one. The plot is drawn by `make plots` (scripts/plot_enable.py).

bias_on and drv_on follow en without a clock, so the bias and driver start at once. kick rises with en and falls K = 2 clock cycles after en has passed a two-flop synchroniser, which is three to four clock periods (94 to 125 ns) after en, and ready rises one cycle later. While en is low or rst_n is asserted, the sequencer's state is cleared, so every burst starts from the same state.

## Power model

![Model, textbook and transistors at every corner](plots/model.png)

The model's P_out beside the transistors' at every corner, from the model bench of the same CI run, with the zero-Ron textbook model beside it. The model is fed with the measured gate waveform, bias point, device currents, drain load and network loss of each corner, and stays within 0.36 dB of the transistors. The textbook model reads 0.72 to 2.22 dB high. The plot is drawn by `make plots` (scripts/plot_model.py).

## Layout

![Drawn core](plots/core.png)

The drawn core is one cell of 531 x 183 um (97,060 um2): pa_driver (361 x 183 um) on the left, pa_out (153 x 17 um) along the top right, pa_bias (90 x 71 um) below the centre of pa_out and pa_startup (15 x 19 um) beside it, joined by straight metal drawn by layout/pa_core.py. Each block and the core pass DRC and LVS in their own sign-off (`signoff run` on signoff/pa_out.toml, pa_driver.toml, pa_bias.toml, pa_startup.toml and pa_core.toml, SIGNOFF PASS in the same CI run). The inductors and matching capacitors of pa_match, the interstage inductor and its DC block among them, stay outside the drawn core, which they join at its in, gate and drain ports. The plot is drawn by `make layout-plot` (scripts/plot_layout.py) from the GDS.

| Core port | Layer | Connects to |
|---|---|---|
| in | Metal3, left edge | pa_match, after the input network |
| gate | TopMetal1, top edge | pa_match, the interstage inductor |
| drain | TopMetal1, top edge | pa_match, the choke and the output network |
| bias_on, drv_on, kick | Metal3, bottom edge, and Metal1, left edge (drv_on) | pa_ctrl, through kit buffers |
| vdd, vss | Metal3, left edge (vdd), top edge at both ends of pa_out (vss) | supply and ground |

## Planted faults

Each fault is a patch that signoff applies to a copy of the project. All five were caught in the CI run.

| Fault | Block | Caught by |
|---|---|---|
| choke series resistance ten times too large | pa_match | output_power, 2.37 dBm at ss_hot |
| reference resistor of pa_bias ten times too short in its schematic and its layout script, read by the model too | pa_bias | model_agreement, 2.66 dB at ff_hot |
| kick counter started from the first synchroniser stage | pa_ctrl | logic_bench, 1413 failures |
| one kick replica drain left without its via to kick_rep | pa_out layout | LVS in pa_out's own sign-off |
| vgb wire from pa_bias left short of pa_out | pa_core layout | LVS in the core's own sign-off |
