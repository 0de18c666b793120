# ginger-burst datasheet

ginger-burst is a 2.44 GHz class-AB power amplifier driver IP on IHP SG13G2 for a duty-cycled short-range transceiver. It delivers at least 6 dBm into 50 ohm from a 1.14 to 1.26 V supply over -40 to 85 C with -4 dBm available at its input, and it is within 1 dB of full output power 200 ns after enable. A synthesised sequencer on the transceiver's 32 MHz reference clock switches the bias, the driver and a start-up kick, and reports ready.

The output stage is a 700 um thick-oxide NMOS (sg13_hv_nmos, L = 0.6 um) in common source, fed by a choke and matched to 50 ohm by a high-pass L network. Its gate is AC-coupled from a three-inverter driver and biased through 1 kohm from a replica of the output device, so the quiescent current (13 mA at tt) tracks process and temperature. The device and its load line were sized with an on-resistance-aware Fourier model of the drain waveforms (Gogineni, del Alamo and Valdes-Garcia, "Analytical Model for RF Power Performance of Deeply Scaled CMOS Devices", IEEE RFIC 2011, section II), which is compared with the transistors at every corner in every sign-off run.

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

Every figure comes from `signoff run signoff/pa.toml` in `bash .ci/run` on a fresh clone of commit 3616ecc. pa_out and pa_driver are simulated from their extracted layout (Magic's netlist with parallel fingers merged), and pa_match, pa_bias, pa_startup and the kit's logic cells from their schematics. signoff labels these rows "on the schematic" because some cells stay schematic. The model row comes from the power model fed by block simulations on the same netlists. The sequencer rows come from Icarus and from the stock OpenROAD flow.

| Parameter | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Worst | Source |
|---|---|---|---|---|---|---|---|---|
| P_out at -4 dBm available (dBm) | at least 6 | 9.32 | 9.02 | 7.71 | 10.33 | 9.39 | 7.71 | extracted core |
| power gain (dB) | at least 8 | 13.32 | 13.02 | 11.71 | 14.33 | 13.39 | 11.71 | extracted core |
| drain efficiency, inductor losses included (%) | at least 25 | 46.9 | 46.1 | 39.2 | 50.7 | 46.9 | 39.2 | extracted core |
| drain efficiency, stretch (%) | at least 35 at tt | 46.9 | | | | | 46.9 | extracted core |
| DC power while transmitting (mW) | at most 32 at tt | 29.2 | | | | | 29.2 | extracted core |
| device voltage over its rating | at most 1 | 0.73 | 0.69 | 0.68 | 0.77 | 0.77 | 0.77 | extracted core |
| enable to within 1 dB of final P_out (ns) | at most 200 | 44.7 | 56.1 | 61.1 | 32.8 | 33.6 | 61.1 | extracted core, sequencer RTL |
| final P_out after enable by the sequencer (dBm) | at least 6 | 9.31 | 9.02 | 7.72 | 10.31 | 9.37 | 7.72 | extracted core, sequencer RTL |
| power-down current, clock running (uA) | at most 3 at ff_hot | | | | | 1.94 | 1.94 | extracted core, sequencer kit cells |
| load power with the input idle (dBm) | at most -40 | -125.5 | -112.9 | -123.0 | -129.0 | -127.0 | -112.9 | extracted core |
| growth of the idle load power (dB) | at most 1 | 0.00 | -0.40 | -0.01 | 0.00 | -0.01 | 0.00 | extracted core |
| reference start-up (ns) | at most 50 | 12.7 | 6.7 | 16.0 | 8.2 | 8.9 | 16.0 | schematic |
| P_out moved by a 1 nH, 0.2 ohm vdd_pa lead (dB) | at most 0.3 at tt | 0.002 | | | | | 0.002 | extracted core |
| P_out, ten mismatch samples (dBm) | at least 6 | 9.28 to 9.34 | | | | | 9.28 | extracted core |
| drain efficiency, ten mismatch samples (%) | at least 25 | 46.7 to 47.2 | | | | | 46.7 | extracted core |
| P_out, low bound with the gate overlap put back (dBm) | at least 6 | 8.87 | 7.54 | 6.10 | 10.08 | 9.03 | 6.10 | extracted core, pre_layout=1 |
| DC power, high bound with the gate overlap put back (mW) | at most 32 at tt | 30.7 | | | | | 30.7 | extracted core, pre_layout=1 |
| model P_out against the transistors (dB) | at most 1.5 | 0.12 | 0.19 | 0.37 | 0.39 | 0.15 | 0.39 | model and extracted core |
| sequencer testbench failures | at most 0 | 0 | | | | | 0 | RTL, Icarus |
| sequencer outputs unknown after reset | at most 0 | 0 | | | | | 0 | RTL, Icarus |
| sequencer routing and DRC violations | at most 0 | 0 | | | | | 0 | stock flow |
| sequencer slack, slow corner, 5% derate (ns) | at least 0 | 0.387 | | | | | 0.387 | stock flow |
| sequencer slack, fast corner, 5% derate (ns) | at least 0 | 0.133 | | | | | 0.133 | stock flow |

Magic writes pre_layout=0 on every device of the extraction, so the kit's device cards leave out part of their gate overlap and fringe capacitance, which Magic does not extract back. The extracted figures can therefore read optimistic, and this stays open in signoff/pending as a limit of the sign-off's extraction. The overlap bound rows put the cards' own overlap back on top of Magic's capacitance, which counts some of it twice, and every limit holds there too. The sequencer's DRC count leaves out the global density and coverage rules of the flow's KLayout deck (15 findings), which hold for the filled chip, not for the 110 um block.

## Output power and efficiency against drive

![P_out and drain efficiency against available input power](plots/drive_sweep.png)

P_out and drain efficiency from the rf bench at -12 to 0 dBm of available input power, at tt and the two extreme corners for output power (ss_hot and ff_cold), on the extracted core. The curves were recorded by `make drive-sweep` (scripts/sweep_drive.py) on the circuits, layout and benches of commit 3616ecc, outside CI, and the figures are in doc/drive_sweep.csv. At tt and ff_cold the output stays within 0.5 dB of its -4 dBm value down to -12 dBm. At ss_hot it is 7.71 dBm at -4 dBm, 6.58 dBm at -8 dBm and 4.97 dBm at -10 dBm, so there the 6 dBm limit is met with 4 dB less drive than specified but not with 6 dB less.

## Enable

![Output power per carrier cycle after enable](plots/enable.png)

Output power of each carrier cycle after en rises, for both bursts of the enable bench at tt, ss_hot and ff_cold, from the same CI run on the extracted core, with the sequencer as its RTL in ngspice's d_cosim. The first burst starts from power-down with en just before a clock edge, and the second after 100 ns of power-down with en just after one. The plot is drawn by `make plots` (scripts/plot_enable.py).

bias_on and drv_on follow en without a clock, so the bias and driver start at once. kick rises with en and falls K = 2 clock cycles after en has passed a two-flop synchroniser, which is three to four clock periods (94 to 125 ns) after en, and ready rises one cycle later. While en is low or rst_n is asserted, the sequencer's state is cleared, so every burst starts from the same state.

## Power model

![Model, textbook and transistors at every corner](plots/model.png)

The model's P_out beside the transistors' at every corner, from the model bench of the same CI run, with the zero-Ron textbook model beside it. The model is fed with the measured gate waveform, bias point, device currents, drain load and network loss of each corner, and stays within 0.39 dB of the transistors. The textbook model reads 0.61 to 2.41 dB high. The plot is drawn by `make plots` (scripts/plot_model.py).

## Layout

![Drawn core, pa_driver left and pa_out right](plots/core.png)

The drawn core is pa_driver (378 x 218 um) and pa_out (153 x 17 um). Both pass DRC and LVS in their own sign-off (`signoff run signoff/pa_out.toml` and `signoff run signoff/pa_driver.toml`, SIGNOFF PASS in the same CI run). The inductors and matching capacitors of pa_match stay outside the drawn core. The plot is drawn by `make layout-plot` (scripts/plot_layout.py) from the GDS.

## Planted faults

Each fault is a patch that signoff applies to a copy of the project. All four were caught in the CI run.

| Fault | Block | Caught by |
|---|---|---|
| choke series resistance ten times too large | pa_match | output_power, 1.78 dBm at ss_hot |
| reference resistor of pa_bias ten times too short, read by the model too | pa_bias | dc_power, 34.6 mW at tt |
| kick counter started from the first synchroniser stage | pa_ctrl | logic_bench, 1413 failures |
| one kick replica drain left without its via to kick_rep | pa_out layout | LVS in pa_out's own sign-off |
