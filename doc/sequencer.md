# Sequencer

pa_ctrl (rtl/pa_ctrl.sv) sequences the amplifier through a burst and sets its output power. The enables bias_on and drv_on follow en through gates only, so power-down and enable never wait for clk. The bias kick rises with en and is ended by a short counter that runs from the 32 MHz reference clock after en has passed a two-flop synchroniser. ready is asserted one clock cycle after the kick ends. The power level pwr is held in latches while en is high and decoded to the enables of the four output slices. The block contains five flops for the default K = 2 and two latches.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | 32 MHz reference clock, its only load is the clock gate |
| rst_n | input | asynchronous clear, active low |
| en | input | burst enable, asynchronous to clk |
| pwr[1:0] | input | output power level, 3 is full power, taken as en rises |
| bias_on | output | enables the bias reference and start-up, follows en |
| drv_on | output | enables the driver, follows en |
| kick | output | charges vgb and the output gate through the kick replica |
| ready | output | asserted when the amplifier has settled |
| slice_on[3:0] | output | enables of the main slice (bit 3) and the auxiliary slices c (bit 2), b (bit 1) and a (bit 0), zero while en is low |
| vdd, vss | supply | SPICE views only |

The parameter K (default 2, at least 1) sets the kick length in clock cycles after the synchroniser.

## Timing

The clock edges are numbered from the first rising edge of clk after en rises, which is edge 1. The synchroniser samples en on edges 1 and 2, the counter runs for K cycles, and kick falls on edge K + 2. ready rises on edge K + 3. Because edge 1 comes 0 to 31.25 ns after en, the events fall in the following windows.

| Event | Time after en, K = 2, 32 MHz |
|---|---|
| bias_on, drv_on, kick and slice_on rise | gate delay only |
| kick falls | 94 to 125 ns |
| ready rises | 125 to 156 ns |

When en falls, or while rst_n is low, the synchroniser, the counter, kick and ready are cleared asynchronously, so every burst starts from the same state. bias_on and drv_on are not affected by rst_n.

## Power level

The output device is split into a main slice and three auxiliary slices a, b and c, each with its own gate bias and driver segment. Only the main gate is resonated. The auxiliary gates have no tank and run far out of phase with the main gate, so the main slice is never combined with them. Level 3 is the main slice alone, and the lower levels enable the auxiliary slices as a thermometer code.

| pwr | slice_on[3:0] | Slices enabled |
|---|---|---|
| 3 | 1000 | main |
| 2 | 0111 | c, b and a |
| 1 | 0011 | b and a |
| 0 | 0001 | a |

slice_on is the AND of en with the decode of the latched level, so it is zero in power-down and rises with en together with drv_on. A slice's driver segment and gate bias are therefore switched with the driver.

The level is held in two level-sensitive latches (always_latch), not in flops, because clk may be stopped while en is low. The latches are transparent while en is low and hold while it is high. pwr is therefore taken as en rises, and a change of pwr during a burst waits for the next burst. pwr must be stable from 3 ns before en rises until 3 ns after. A low pulse on en is a power-down, so the burst after it takes the level that pwr has as en rises again.

The latch enable is the clear (en AND rst_n), so the latches are also transparent while rst_n is low. Without this, a sequencer whose en was high from power-up would hold an undefined level. A reset during a burst therefore loads pwr, and the level at the release of rst_n is kept until en next falls. The sequencer restarts its kick on that release in any case.

## Clock gate and clearing

A single kit clock gate (sg13g2_lgcp_1) enabled by en is the only load on clk, and every flop, the synchroniser included, is clocked from its output. In power-down only the clock pin of that cell toggles. The gate must open from en directly rather than from the synchronised en, because the synchroniser can only clock en in once the gate is open. The latch in the gate is transparent while clk is low, so an en edge during the high phase is held off until clk falls. An en edge close to a rising clock edge can still leave the latch undecided for a moment, and the synchroniser covers that case as well.

The clear is en AND rst_n. When it is released near a clock edge only the first synchroniser flop can go metastable, because the other flops still see their clear value on D at that edge.

For Icarus, rtl/pa_ctrl_clock_gate.sv models the gate as a latch and an AND gate. For synthesis (SYNTHESIS defined) it instantiates sg13g2_lgcp_1.

An RTL testbench must give rst_n or en a value change after time zero, for example by assigning them in an initial block. A declaration initialiser creates no event, so the flops do not see the clear and ready stays unknown until en first falls. The d_cosim view is not affected, because ngspice writes the inputs after the simulation has started.

## Build

`make logic` writes the following files to build/pa_ctrl/:

| File | Contents |
|---|---|
| pa_ctrl_synth.v | Yosys netlist of kit standard cells, typical Liberty at 1.2 V and 25 C |
| pa_ctrl_synth.stat | cell count and area |
| pa_ctrl.spice | the same netlist as a SPICE subcircuit of kit cells with output buffers |
| pa_ctrl.vvp | Icarus object of the RTL for d_cosim |

The synthesis script stops if clk drives anything other than exactly one sg13g2_lgcp_1, if there are more than 12 flops, or if the level is not held in exactly two latches. Yosys writes the SPICE netlist itself (write_spice, scripts/verilog_to_spice.tcl). It takes the pin order of every cell from the kit SPICE library, read as blackboxes, adds the output buffers and ties VDD and VSS to vdd and vss. A vector port is split into one port for each bit, named without brackets (pwr1, pwr0) and listed from its left index to its right, which is the order in which d_cosim maps it. An output buffer given for a vector applies to each of its bits. Yosys gives an instance no parameters, so scripts/spice_wire_loads.py adds the estimated 3 fF load (the kit's cparasitic) on every net with two or more pins. The two steps stop on an unknown cell, an unconnected pin, a constant on a pin, an undriven output or any line that they cannot parse. Yosys numbers the instances, so they do not keep their Verilog names. `make test-logic` runs its tests.

The synthesised netlist contains the following cells.

| Cell | Count | Use |
|---|---|---|
| sg13g2_lgcp_1 | 1 | clock gate |
| sg13g2_dfrbpq_1 | 5 | synchroniser (2), counter, kick end, ready |
| sg13g2_dlhq_1 | 2 | level latches |
| sg13g2_nand2_1 | 2 | inverted clear, one for each latch enable |
| sg13g2_inv_1 | 4 | clear, kick end, en and level bit 1 inverted |
| sg13g2_nor2_1 | 3 | kick, level 0, slice a |
| sg13g2_a21o_1 | 2 | counter and kick end logic |
| sg13g2_and2_1 | 2 | level 3, main slice |
| sg13g2_nor3_1 | 2 | slices b and c |
| sg13g2_buf_4 | 7 | bias_on, drv_on, kick and slice_on outputs |
| sg13g2_buf_2 | 1 | ready output |

## Verification

The testbench benches/logic/pa_ctrl_tb.sv runs pa_ctrl with K = 1 and K = 2 side by side in Icarus, each beside the reference model benches/logic/pa_ctrl_model.sv, and compares every output 0.5 ns after each clock edge and each input change. It enables on both clock phases, powers down for less than a clock period, asserts rst_n in every state on both phases, and drives en glitches, high and low, shorter than a clock period. These scenarios run at the four levels in turn. Further scenarios run each level, change pwr during power-down and during a burst in both directions, change it 3 ns before and 3 ns after en rises, and change it before an en low glitch and before a reset. They also check slice_on against the decode table directly. The model takes the level as en rises, or while rst_n is low, rather than modelling a latch. The testbench prints the number of failed checks. The reset test benches/logic/pa_ctrl_reset_tb.sv counts outputs that are X or Z after reset, slice_on included, in nine instances with en low, high or rising during reset and clk held low, held high or running. A level that stays unknown keeps slice_on unknown, so an undefined latch is counted. benches/logic.py compiles and runs both and prints logic.failures and logic.unknown_outputs for the rows logic_bench and logic_reset. A missing tool, a failed compile or run, or a missing or garbled figure line stops it without a figure.

On the current RTL, `signoff sim signoff/pa.toml logic` gives the following figures.

| Figure | Value |
|---|---|
| logic.failures | 0 (3594 checks) |
| logic.unknown_outputs | 0 |

Two planted faults were applied to a copy of the checkout with `patch -p1`, and benches/logic.py was run on each copy. tests/test_logic_bench.py repeats this on a copy of rtl/ and benches/logic/ and fails if a patch no longer applies without an offset or if the bench does not fail.

| Fault | Patch | logic.failures |
|---|---|---|
| kick counter started from the first synchroniser stage, so kick falls and ready rises a clock cycle early | tests/faults/ctrl_kick_early.patch | 1640 |
| bits 0 and 1 of the slice decode swapped, so level 0 enables slice b instead of slice a (levels 3, 2 and 1 set both bits alike) | tests/faults/ctrl_slice_swap.patch | 2306 |

## Physical flow

benches/flow.py runs the kit's stock OpenROAD flow ($FLOW_HOME, platform ihp-sg13g2) on pa_ctrl with the design configuration in flow/pa_ctrl, up to the final GDS and the flow's KLayout DRC. The flow's `make lvs` fails as installed and is not called. The flow repairs at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners with a hold margin of 0.1 ns. The die is 110 x 110 um, because the stock power grid fails on TopMetal1 (PDN-0185) in a core narrower than about 54 um. clk must reach only the clock pin of sg13g2_lgcp_1 in the final netlist, so the tree is built behind the gate.

| Constraint | Value |
|---|---|
| clock | 31.25 ns, uncertainty 0.2 ns setup and 0.05 ns hold |
| derate | 0.95 early, 1.05 late |
| inputs | driven by sg13g2_buf_4 |
| outputs | 20 fF |
| en, rst_n | asynchronous, at most 5 ns to any flop, no hold check |
| en, rst_n to bias_on, drv_on, kick, slice_on | at most 1.5 ns |
| pwr to the level latches | at most 1.5 ns, latch setup included |
| ready | 5 ns output delay |

en is a data input and has no clock, so STA sees the level latches as unclocked. It ends pwr's paths at their D pins and times neither their enable nor their Q. The bound on pwr takes half of the 3 ns for which pwr must be stable before en rises, and leaves the rest to the latch and the decode. flow/pa_ctrl/slack.tcl stops if the final netlist does not hold exactly two latches, and reports the pwr and slice_on paths. The flow's own latch map places sg13g2_dllrq_1 with RESET_B tied high, where the project's synthesis uses sg13g2_dlhq_1.

flow.violations is the sum of the detailed router's DRC errors, the nets that fail the antenna check, and the items of the flow's KLayout DRC. The minimal deck's global density and 800 um coverage rules (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2) hold for the filled chip, not for a 110 um block, so their findings are printed apart as flow.density_findings and not counted, as signoff itself leaves density out for a block that is not a finished tile. There are 15 such findings. The flow's own metal fill cleared only the two TopMetal rules. The slack figures are the worst of setup and hold at each corner, timed by flow/pa_ctrl/slack.tcl with one corner's Liberty loaded at a time on the final database and its parasitics.

The figures below come from `signoff sim signoff/pa.toml flow` on the current RTL. Both corners are timed on the final layout with the parasitics that the flow extracts from it.

| Figure | Slow corner | Fast corner |
|---|---|---|
| worst slack, setup and path delays (en to kick) | 0.6012 ns | 1.1196 ns |
| worst slack, hold (counter flop) | 0.3820 ns | 0.1312 ns |
| slack of pwr to the level latches | 1.2553 ns | 1.3936 ns |
| slack of en to slice_on (slice_on[2]) | 0.7556 ns | 1.1945 ns |
| flow.slack_slow_ns, flow.slack_fast_ns | 0.3820 ns | 0.1312 ns |

The same run gives flow.violations = 0 and flow.density_findings = 15.

## Views

Both views have the same ports: `.subckt pa_ctrl clk rst_n en pwr1 pwr0 bias_on drv_on kick ready slice_on3 slice_on2 slice_on1 slice_on0 vdd vss`. ngspice takes brackets in a node name for an XSPICE vector, so the bits of pwr and slice_on are named without them.

| View | File | Used in |
|---|---|---|
| RTL in d_cosim | circuits/pa_ctrl_cosim.spice | benches with RF (enable) |
| kit cells at transistor level | build/pa_ctrl/pa_ctrl.spice | powerdown, where the clock pin current counts |

circuits/ginger_burst.spice instantiates pa_ctrl with these ports and takes pwr1 and pwr0 at the top level, so the enable, enable_l0 and powerdown benches of signoff/pa.toml run on these views. The figures below come from the views alone.

In the d_cosim view each input, pwr1 and pwr0 included, passes a kit buffer (sg13g2_buf_1), so it loads its source like a gate, and then an adc_bridge with its threshold at vdd/2. Icarus runs build/pa_ctrl/pa_ctrl.vvp, and dac_bridge outputs at vdd levels drive the same kit output buffers as in the synthesised netlist. Bridge and d_cosim delays are 100 ps instead of the 1 ns default, to keep bias_on and drv_on within 2 ns of en. The d_cosim vectors follow the port order of module pa_ctrl, and d_cosim maps a vector port from its left index to its right, so pwr[1] comes before pwr[0] and slice_on[3] directly follows ready. The .vvp must be rebuilt with `make logic` after an RTL change. d_cosim runs it in the libvvp.so of ngspice's own install, which refuses a file from another Icarus version, so the build compiles it with the iverilog beside ngspice and fails when the versions differ.

## Results

The figures below come from development runs of ngspice by hand, one thread a run, with decks that are not part of the repository. They are taken on the two schematic views, the RTL in d_cosim and the synthesised kit-cell netlist with its estimated wire loads, and not on an extracted layout. en is driven from a PWL with 100 ps edges through 1 kohm, and clk at 32 MHz with 200 ps edges through 100 ohm. rst_n is released after 20 ns, and pwr1 and pwr0 are driven with 100 ps edges through 1 kohm. The outputs are loaded with estimated gate loads of 20 fF (bias_on), 200 fF (drv_on), 50 fF (kick) and 10 fF (ready). Each slice_on output is loaded with 200 fF. The main slice's enable inverter in pa_driver has the size of the driver's enable inverter, so slice_on3 takes the estimate of drv_on. The inverters of the auxiliary slices are a quarter of that size, so 200 fF is an upper estimate for them. The first burst starts at level 3, 1 ns before a rising clock edge, and pwr changes to 1 during it. The second burst starts 1 ns after a rising clock edge, after 100 ns of power-down. pwr changes to 0 3 ns before it and to 2 3 ns after it, so the second burst must run at level 0. The third burst starts in the high phase of clk and runs at level 2. pwr changes to 1 in the power-down that follows, and the fourth burst runs at level 1. Times are taken at vdd/2 from the rise of en in the burst named, and slice_on is read at the end of each burst and in the power-down after it.

| Figure | RTL in d_cosim, tt | Kit cells, tt | Kit cells, ss_hot | Kit cells, ff_cold |
|---|---|---|---|---|
| bias_on rise after en | 0.41 ns | 0.11 ns | 0.14 ns | 0.09 ns |
| drv_on rise after en | 0.53 ns | 0.24 ns | 0.32 ns | 0.18 ns |
| kick rise after en | 0.43 ns | 0.34 ns | 0.47 ns | 0.25 ns |
| slice_on3 (main) rise after en, burst 1 | 0.53 ns | 0.33 ns | 0.45 ns | 0.24 ns |
| slice_on2 (c) rise after en, burst 3 | 0.54 ns | 0.45 ns | 0.63 ns | 0.32 ns |
| slice_on1 (b) rise after en, burst 3 | 0.54 ns | 0.48 ns | 0.67 ns | 0.34 ns |
| slice_on0 (a) rise after en, burst 2 | 0.54 ns | 0.40 ns | 0.56 ns | 0.29 ns |
| kick fall, burst 1 | 95.2 ns | 95.3 ns | 95.5 ns | 95.1 ns |
| kick fall, burst 2 | 124.4 ns | 124.5 ns | 124.7 ns | 124.4 ns |
| ready rise, burst 1 | 126.4 ns | 126.4 ns | 126.6 ns | 126.3 ns |
| ready rise, burst 2 | 155.7 ns | 155.7 ns | 155.8 ns | 155.5 ns |
| slice_on, burst 1 (level 3) | 1000 | 1000 | 1000 | 1000 |
| slice_on, burst 2 (level 0) | 0001 | 0001 | 0001 | 0001 |
| slice_on, burst 3 (level 2) | 0111 | 0111 | 0111 | 0111 |
| slice_on, burst 4 (level 1) | 0011 | 0011 | 0011 | 0011 |
| slice_on, power-down after each burst | 0000 | 0000 | 0000 | 0000 |

The corners are tt (1.2 V, 27 C), ss_hot (ss devices, wcs passives, 1.14 V, 85 C) and ff_cold (ff devices, bcs passives, 1.26 V, -40 C).

With en low, rst_n high, pwr at level 3 and clk running, the kit-cell netlist draws a mean vdd current of 0.81 uA over the last 250 ns of a 500 ns transient at ff_hot (ff devices, bcs passives, 1.26 V, 85 C). With clk held low it draws 0.35 uA, which is the leakage, and the rest is the clock pin of sg13g2_lgcp_1.
