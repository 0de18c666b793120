# ginger-burst

ginger-burst is a 2.44 GHz class-AB power amplifier driver on IHP SG13G2 for a duty-cycled short-range transceiver. It delivers at least 6 dBm into 50 ohm from a 1.14 to 1.26 V supply over -40 to 85 C with -4 dBm available at its input, which is also the largest drive of its operating conditions, and it is back within 1 dB of full power 200 ns after enable. The output device and its load line are sized with an on-resistance-aware Fourier model of the drain waveforms (Gogineni, del Alamo and Valdes-Garcia, "Analytical Model for RF Power Performance of Deeply Scaled CMOS Devices", IEEE RFIC 2011, section II), because at 1.2 V the on-resistance, not the supply, sets the knee.

```
                      +------------------ pa_core, drawn and extracted -----------------+
        vdd           |                                                                 |
         |            |                                                                 |
rfin --[input   ]-- in --[pa_driver]--Cc--+-- gate --[pa_out]-- drain --------------------+--+
        [network]     | three inverters   |          main slice, 140 x 5 um HV NMOS     |  |
                      |   |               Rb---vgb   slices a, b, c: 16, 16, 32 fingers |  |
                      |   +--segments a, b, c--Cc--- their own gates, Rb and switches   |  |
                      |                   |         [pa_bias: reference, replica servo] |  |
                      |                   |         [pa_startup: start-up, clamps]      |  |
                      +-------------------|------------------^--------------------------+  |
                                       gate port             | bias_on, drv_on, kick,      |
                               Lg, Cblk to vss               | slice_on[3:0]               |
 clk, en, rst_n, pwr[1:0] ----------------------------[pa_ctrl]-- ready                    |
                                                                                           |
            vdd_pa --Lch--+-------+-------+------------------------------------------------+
                          |       |       |
                          Cd     Lt2      +--Ls--+--Cb-- rfout (50 ohm)
                          |      Ct2             |
                         vss     (2f0)          Lt3
                                 vss            Ct3 (3f0)
                                                vss
```

pwr[1:0] selects one of four output power levels for each burst. Level 3 is the full-power amplifier, the main slice with its resonated gate, and levels 2, 1 and 0 switch it off and turn on auxiliary slices of the same output array with their own drive segments, 64, 32 and 16 fingers, about 5 to 6 dB apart (see the RF path reference, Output power control).

The passive networks (input network, interstage inductor Lg and its block, and the output network: the feed Lch, Cd, the second-harmonic trap Lt2-Ct2 at the drain, the series inductor Ls, the third-harmonic trap Lt3-Ct3 after it and the DC block Cb) are pa_match, outside the drawn core, and pa_analog joins the two.

## Results

Every figure below comes from one run of `bash .ci/run` in a fresh clone of commit 6cbcd31, with /usr/bin (the distribution's python3) first on PATH and an empty HOME. A second such run, of commit f77e040, which changes only how the model and levels benches start ngspice, ended the same way and gave the same worst figure in every row of the tables below. Each run's `signoff run signoff/pa.toml` writes the same figures to build/signoff/pa/spec/table.md. Every analog block but the passive networks is drawn and extracted: the core (pa_driver, pa_out, pa_bias and pa_startup with the wires between them) is simulated from its extracted layout, Magic's netlist of the whole core with parallel fingers merged (see the simulation reference of the drawn core), and only pa_match and the kit's logic cells from their schematics. signoff labels every row "on the schematic" because pa_match stays schematic; the header of each run's cells.spice names pa_core as "extracted by the project". The corners are tt (1.20 V, 27 C), ss_cold and ss_hot (1.14 V, -40 and 85 C) and ff_cold and ff_hot (1.26 V, -40 and 85 C).

| Figure | Limit | Worst | Corner | Range over the corners |
|---|---|---|---|---|
| P_out at 2.44 GHz, -4 dBm available from 50 ohm (rf.pout_dbm) | at least 6 dBm | 7.98 dBm | ss_hot | 7.98 to 10.44 dBm |
| power gain (rf.gain_db) | at least 8 dB | 11.98 dB | ss_hot | 11.98 to 14.44 dB |
| drain efficiency, inductor losses included (rf.de_pct) | at least 25% | 40.5% | ss_hot | 40.5 to 52.6% |
| drain efficiency, stretch (rf.de_pct) | at least 35% at tt | 46.7% | tt | |
| DC power while transmitting (rf.pdc_mw) | at most 32 mW at tt | 24.2 mW | tt | |
| device stress in steady transmission, over the process specification's gate-source rating (rf.stress_ratio) | at most 1 | 0.83 | ff_cold | 0.75 to 0.83 |
| second harmonic of the load voltage (rf.h2_dbc) | at most -30 dBc | -36.6 dBc | ff_cold | -46.2 to -36.6 dBc |
| third harmonic of the load voltage (rf.h3_dbc) | at most -30 dBc | -39.8 dBc | ss_cold | -45.6 to -39.8 dBc |
| enable to within 1 dB of final P_out (enable.settle_ns) | at most 200 ns | 82.4 ns | ss_hot | 35.7 to 82.4 ns |
| final P_out after enable by the sequencer (enable.pout_dbm) | at least 6 dBm | 7.99 dBm | ss_hot | 7.99 to 10.46 dBm, 9.32 dBm at tt |
| power-down current, clock running (powerdown.idd_ua) | at most 3 uA at ff_hot | 2.21 uA | ff_hot | |
| load power with the input idle (idle.out_dbm) | at most -40 dBm | -79.3 dBm | ss_cold | -127.0 to -79.3 dBm |
| growth of the idle load power (idle.growth_db) | at most 1 dB | -0.004 dB | ff_cold | -3.97 to -0.004 dB |
| reference start-up (startup.start_ns) | at most 50 ns | 13.1 ns | ss_hot | 3.6 to 13.1 ns |
| P_out, ten mismatch samples at tt | at least 6 dBm | 9.28 dBm | tt | 9.28 to 9.32 dBm |
| drain efficiency, ten mismatch samples at tt | at least 25% | 46.6% | tt | 46.6 to 47.2% |
| P_out moved by 1 nH and 0.2 ohm in the vdd_pa lead (supply_lead.shift_db) | at most 0.3 dB at tt | 0.049 dB | tt | |
| P_out, low bound with the cards' gate overlap put back (overlap_bound.pout_dbm) | at least 6 dBm | 7.52 dBm | ss_hot | 7.52 to 10.27 dBm |
| drain efficiency, low bound with the gate overlap put back (overlap_bound.de_pct) | at least 25% | 36.7% | ss_hot | 36.7 to 49.0% |
| DC power, high bound with the cards' gate overlap put back (overlap_bound.pdc_mw) | at most 32 mW at tt | 25.1 mW | tt | |
| model P_out against the transistors (model.pout_error_db) | at most 1.5 dB | 0.28 dB | ff_cold | 0.08 to 0.28 dB |
| zero-Ron textbook model against the transistors (model.textbook_error_db), printed only | | 2.02 dB | ss_hot | 0.59 to 2.02 dB |
| sequencer testbench failures against its reference model (logic.failures) | at most 0 | 0 | | run once |
| sequencer outputs unknown after reset, Icarus (logic.unknown_outputs) | at most 0 | 0 | | run once |
| sequencer routing and DRC violations after the stock flow (flow.violations) | at most 0 | 0 | | run once |
| sequencer worst setup or hold slack, 5% derate (flow.slack_slow_ns, flow.slack_fast_ns) | at least 0 ns | 0.131 ns | fast | 0.382 ns at slow |

The power levels, on the same run and netlists. Their rows are the project's own, not locked, and gate CI like the others.

| Figure | Limit | Worst | Corner | Range over the corners |
|---|---|---|---|---|
| P_out at levels 2, 1 and 0 (rf_l2, rf_l1, rf_l0 .pout_dbm) | | | | 0.64 to 7.07, -5.43 to 1.98 and -11.77 to -3.94 dBm, 4.37, -1.33 and -7.44 dBm at tt |
| step from level 3 to 2 (levels.step_32_db) | 2 to 8 dB | 7.34 dB | ss_hot | 3.38 to 7.34 dB |
| step from level 2 to 1 (levels.step_21_db) | 2 to 8 dB | 6.06 dB | ss_hot | 5.09 to 6.06 dB |
| step from level 1 to 0 (levels.step_10_db) | 2 to 8 dB | 6.35 dB | ss_hot | 5.91 to 6.35 dB |
| level 3 over level 0 (levels.range_db) | at least 12 dB | 14.38 dB | ff_cold | 14.38 to 19.75 dB |
| DC power falling with each level (levels.pdc_fall_32_mw, _21_mw, _10_mw) | above 0 at tt | 3.91 mW | tt | 24.16, 17.63, 10.18 and 6.27 mW at tt |
| stress ratio at every level, on the same basis (rf, rf_l2, rf_l1, rf_l0 .stress_ratio) | at most 0.9 | 0.83 | ff_cold | 0.70 to 0.83 |
| enable at level 0 (enable_l0.settle_ns) | at most 200 ns | 73.0 ns | ss_hot | 11.5 to 73.0 ns |
| model against the transistors at levels 2, 1, 0 (model_l2, model_l1, model_l0 .pout_error_db) | at most 1.5 dB | 0.65 dB | ff_cold, level 2 | 0.01 to 0.65 dB |

The two harmonic rows are the project's own, not locked, and gate CI like the others.

The drawn blocks and the core pass their own sign-off in the same run, each SIGNOFF PASS on Magic's netlist with zero DRC errors and an LVS match. Each has one row on itself alone, met at the five corners.

| Configuration | Row | Limit | Range over the corners |
|---|---|---|---|
| signoff/pa_out.toml | saturation current of the output device at a 1.48 V gate (pa_out_dc.id_out_ma) | at least 28 mA | 35.6 to 72.7 mA |
| signoff/pa_driver.toml | gate fundamental at 2.44 GHz, the output gate biased by pa_bias and pa_startup (swing.gate_v) | at least 0.36 V | 0.561 to 0.711 V |
| signoff/pa_bias.toml | replica feed into rep held at 0.5 V (pa_bias_feed.rep_ua) | 68 to 102 uA | 76.3 to 92.2 uA |
| signoff/pa_startup.toml | worst power-down clamp error on pb, nb and vgb (pa_startup_clamp.clamp_mv) | at most 50 mV | 8.2 to 11.2 mV |
| signoff/pa_core.toml | quiescent drain current of the core, enabled with no RF (pa_core_bias.iq_ma) | 9 to 17 mA | 11.3 to 14.4 mA |

The output network in pa_match is a low-pass L-section with a second-harmonic trap at the drain and a third-harmonic trap after its series inductor (see the RF path reference, Output network). Its budgets, which are the project's own and ease no limit, are met at level 3: on the overlap bound P_out is at least 7.52 dBm and drain efficiency at least 36.7% at every corner (budgets 7.0 dBm and 35%); on the extraction as signed off DC power at tt is 24.2 mW (budget 25 mW) and the stress ratio at most 0.83 (budget 0.9). The output power control budgets (steps of 2 to 8 dB, at least 12 dB from level 3 to level 0, stress at most 0.9 and enable within 200 ns at every level, the model within 1.5 dB at every level) are the level rows above. The slice widths were chosen with the model's four-level table on the schematic before the layout (doc/level_table.md, `make level-table`, outside CI), where every step and range holds at the five corners and the eight crossings, in the model and in the transistors.

Outside CI, on clones of commit f77e040 at power level 3: into a 2:1 load at eight phases at tt, ss_hot and ff_cold (`make datasheet-rf`) P_out is at least 6.61 dBm (budget 6.0 dBm), H2 and H3 at most -30.3 and -36.6 dBc (budget -25 dBc) and the stress ratio at most 0.84, P_out moves by at most 0.09 dB across 2.400 to 2.4835 GHz (budget 0.3 dB), and the idle bench into the same eight loads grows at no point. The drive sweep (`make drive-sweep`) gives 6.62 dBm at ss_hot with 8 dB less drive than specified. At the crossings of the ranges (`make crossings`) the bound gives at least 7.64 dBm and 36.9%, and the replica feed of pa_bias misses its own row at one crossing (see signoff/pending). `make servo-step` was rerun on the same commit; `make metal1-current` was not (see signoff/pending).

The planted faults are all caught in the same run: in signoff/pa.toml the feed's series resistance by output_power (2.08 dBm at ss_hot), a decimal slip in the reference resistor of pa_bias, typed into its schematic and its layout script alike, by model_agreement (2.59 dB at ff_hot, because the bias point leaves the model's range), the kick counter started a cycle early by logic_bench (1640 failures) and the enables of slices a and b swapped in the level decode by logic_bench (2306 failures); a kick replica drain left open in pa_out by LVS of signoff/pa_out.toml, and the vgb wire left short of pa_out by LVS of signoff/pa_core.toml. The model rows compare the power model, fed from block simulations on the same netlists at each corner and level, with the rf bench of that corner and level, and are the model's figures. The sequencer rows come from Icarus and from the kit's stock OpenROAD flow, whose DRC count leaves out the 15 global density and coverage findings of a 110 um block (see the sequencer reference).

![Output power per carrier cycle after enable](doc/plots/enable.png)

The plot shows the output power of each carrier cycle after en rises, for both bursts of the enable bench at tt, ss_hot and ff_cold, from the same run (extracted core). It is generated by `make plots` (scripts/plot_enable.py) from the waveforms that the run leaves in build/.

![Drawn core](doc/plots/core.png)

The drawn core, 618 x 230 um: pa_driver on the left with its decoupling and coupling MIMs and the auxiliary segments along its top, pa_out at the top right, pa_bias below it and pa_startup at its right, with the wires between them. It is generated by `make layout-plot` (scripts/plot_layout.py) from the GDS of the same commit.

In that run all six configurations end in SIGNOFF PASS. signoff/pending, which CI prints, holds these rows:
- the extraction's missing gate overlap, a limit of the sign-off's extraction, for which the overlap bound rows stand in
- the peak current in the Metal2 and Metal3 fingers of the driver's inverters, over the kit's limit at the peak though within it on the mean on the drawing before output power control (`make metal1-current`, outside CI, not rerun on this drawing)
- the peak current in the auxiliary slices' rf leads at pa_out's gate stubs and the driver's out_a, out_b and out_c, a few percent to three times over the kit's limit at level 2, ff_cold
- the replica feed of pa_bias below its own row at one crossing, outside CI
- the drain impedance at 3f0, over the budget of 10 ohm on its magnitude at every corner and on its real part at the ff corners (10.5 and 11.6 ohm)
- the second band, which the specification names for later and which is not built yet

The datasheet (doc/datasheet.md) gives every row at every corner, the curves against input drive, the band edges, the 2:1 load at eight phases with the harmonics and the idle runs, the enable transient, the model against the transistors and the power levels.

## Running it

The machine needs the IHP SG13G2 kit under $PDK_ROOT, ngspice 45 with d_cosim and the Icarus Verilog of its own install (the sequencer's vvp file is compiled by the iverilog beside ngspice), Yosys with read_slang, KLayout with its Python module in $PYTHON_EXE, Magic and Netgen, the OpenROAD flow scripts with the ihp-sg13g2 platform in $FLOW_HOME, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff` is a sign-off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

`make setup` makes one venv, build/venv, from $PYTHON_EXE and installs requirements.txt (NumPy, pytest, Matplotlib, gdstk) into it, so it works where the first python3 on PATH is a distribution's own, which refuses pip outside a venv. Every make target, test and command bench of the sign-off runs that venv's python. Set up, build, and run the whole amplifier with its sequencer at the typical corner:

    make setup all typical

Run the tests, which are the model and script tests and the whole sign-off at every corner (signoff/pa_out.toml, pa_driver.toml, pa_bias.toml, pa_startup.toml and pa_core.toml on Magic's netlist, then signoff/pa.toml on the merged extraction of the core):

    make test

Outside CI, `make crossings` runs each block's shortest bench and the overlap bound at the crossings of the ranges and writes doc/crossings.md, `make datasheet-rf` runs the rf bench at the band edges and into a 2:1 load at eight phases at tt, ss_hot and ff_cold, and the idle bench into the same loads at tt and ff_cold, and writes doc/datasheet_rf.csv and doc/datasheet_idle.csv (a point whose run stops is written as failed and fails the target), `make servo-step` plots vgb after the servo's load step at tt, ss_hot and ff_cold into doc/plots/servo_step.png, `make metal1-current` computes the current in every metal element, contact and via of the drawn core from probed rf runs at ff_hot and ff_cold and fails on any peak over the kit's limit, `make drive-sweep` runs the rf bench against available input power at tt, ss_hot and ff_cold and writes doc/drive_sweep.csv and doc/plots/drive_sweep.png, `make level-table` runs the model benches at every power level at the five corners and the eight crossings and writes doc/level_table.md, `make level-decks` writes the rf benches at levels 2, 1 and 0 and the enable bench at level 0 from benches/rf.sp and benches/enable.sp (a test fails when they are out of date), `make plots` draws the enable, model and power level plots from the last sign-off run in build/, and `make layout-plot` draws doc/plots/core.png from the GDS.

`bash .ci/run` does both on a fresh clone.

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: pa_out, pa_driver, pa_bias, pa_startup, pa_match, the drawn core pa_core, the analog top pa_analog that joins the core to pa_match, the top ginger_burst, and the d_cosim view of pa_ctrl |
| layout/ | one gdstk script a drawn block (pa_out, pa_driver, pa_bias, pa_startup), the assembly of the core (pa_core), and the helper that draws one kit PCell in its own process |
| rtl/ | pa_ctrl in SystemVerilog |
| benches/ | ngspice benches rf, enable, powerdown, idle, startup and supply_lead, the rf benches at power levels 2, 1 and 0 (rf_l2, rf_l1, rf_l0) and the enable bench at level 0 (enable_l0), written from rf and enable, the levels bench (levels.py) and the power levels' slice settings (power_levels.py), the block benches pa_out_dc, pa_driver_swing, pa_bias_feed and pa_startup_clamp, the core bench pa_core_bias, the settling script of the enable bench, the model bench (power_model.py with its block decks in benches/model/), the overlap bound, the sequencer's testbench and reset test (logic.py, benches/logic/) and the flow script (flow.py) |
| flow/pa_ctrl/ | design configuration, constraints and timing script of the stock OpenROAD flow on the sequencer |
| model/ | the power model |
| scripts/ | device tables, output sizing, sequencer synthesis and its SPICE netlist (Yosys write_spice and the wire loads), the finger merge of the extraction, the plots, the drive sweep, the datasheet rf and idle figures, the servo step, the metal current check, the crossing runs, the level decks and the power level table |
| signoff/ | the configurations (pa for the amplifier, pa_out, pa_driver, pa_bias and pa_startup for the drawn blocks, pa_core for the assembled core), the locked limits and the pending list |
| crossings/ | the crossing corners and the configurations that `make crossings` runs, outside CI |
| tests/faults/ | the planted faults, each a patch that signoff applies to a copy |
| doc/ | reference text for the blocks, the sizing, the design review and the design failures |

## Documents

| Document | Subject |
|---|---|
| doc/rf_path.md | input network, driver, interstage network, the output network with its harmonic traps, and output power control |
| doc/bias.md | reference, replica servo, kick and start-up |
| doc/sequencer.md | pa_ctrl, its timing, synthesis, testbench, stock flow and the two SPICE views |
| doc/datasheet.md | the IP's pins, operating conditions, every row at every corner, and its main curves |
| doc/sizing.md | output device sizing with the model, beside the zero-on-resistance textbook result |
| doc/model.md | the power model fed from block simulations and compared with the transistors at every corner |
| doc/layout.md | floorplans, finger order, matching, metal and current densities of the four blocks, and the core's floorplan, wires and supply straps |
| doc/extraction.md | the core's extraction, device form, time step, the merged extraction against Magic's netlist, supply decoupling |
| doc/crossings.md | each block's shortest bench at the crossings of the ranges, written by `make crossings` |
| doc/level_table.md | the power model's four-level table at the five corners and the eight crossings, written by `make level-table` |
| doc/design_review.rst | faults found in the plan and in the first simulations, with their fixes and runs |
| doc/failures/ | one note for each design failure met, with cause and fix |
