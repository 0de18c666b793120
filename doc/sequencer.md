# Sequencer

pa_ctrl (rtl/pa_ctrl.sv) sequences the amplifier through a burst. The enables bias_on and drv_on follow en through gates only, so power-down and enable never wait for clk. The bias kick rises with en and is ended by a short counter that runs from the 32 MHz reference clock after en has passed a two-flop synchroniser. ready is asserted one clock cycle after the kick ends. The block contains five flops for the default K = 2.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | 32 MHz reference clock, its only load is the clock gate |
| rst_n | input | asynchronous clear, active low |
| en | input | burst enable, asynchronous to clk |
| bias_on | output | enables the bias reference and start-up, follows en |
| drv_on | output | enables the driver, follows en |
| kick | output | charges vgb and the output gate through the kick replica |
| ready | output | asserted when the amplifier has settled |
| vdd, vss | supply | SPICE views only |

The parameter K (default 2, at least 1) sets the kick length in clock cycles after the synchroniser.

## Timing

The clock edges are numbered from the first rising edge of clk after en rises, which is edge 1. The synchroniser samples en on edges 1 and 2, the counter runs for K cycles, and kick falls on edge K + 2. ready rises on edge K + 3. Because edge 1 comes 0 to 31.25 ns after en, the events fall in the following windows.

| Event | Time after en, K = 2, 32 MHz |
|---|---|
| bias_on, drv_on and kick rise | gate delay only |
| kick falls | 94 to 125 ns |
| ready rises | 125 to 156 ns |

When en falls, or while rst_n is low, the synchroniser, the counter, kick and ready are cleared asynchronously, so every burst starts from the same state. bias_on and drv_on are not affected by rst_n.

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

The synthesis script stops if clk drives anything other than exactly one sg13g2_lgcp_1, or if there are more than 12 flops. Yosys writes the SPICE netlist itself (write_spice, scripts/verilog_to_spice.tcl). It takes the pin order of every cell from the kit SPICE library, read as blackboxes, adds the output buffers and ties VDD and VSS to vdd and vss. Yosys gives an instance no parameters, so scripts/spice_wire_loads.py adds the estimated 3 fF load (the kit's cparasitic) on every net with two or more pins. The two steps stop on an unknown cell, an unconnected pin, a constant on a pin, an undriven output or any line that they cannot parse. Yosys numbers the instances, so they do not keep their Verilog names. `make test-logic` runs its tests.

The synthesised netlist contains the following cells.

| Cell | Count | Use |
|---|---|---|
| sg13g2_lgcp_1 | 1 | clock gate |
| sg13g2_dfrbpq_1 | 5 | synchroniser (2), counter, kick end, ready |
| sg13g2_and2_1 | 2 | clear, kick |
| sg13g2_a21o_1 | 2 | counter and kick end logic |
| sg13g2_inv_1 | 1 | kick end inverted |
| sg13g2_buf_4 | 3 | bias_on, drv_on and kick outputs |
| sg13g2_buf_2 | 1 | ready output |

## Verification

The testbench benches/logic/pa_ctrl_tb.sv runs pa_ctrl with K = 1 and K = 2 side by side in Icarus, each beside the reference model benches/logic/pa_ctrl_model.sv, and compares every output 0.5 ns after each clock edge and each input change. It enables on both clock phases, powers down for less than a clock period, asserts rst_n in every state on both phases, and drives en glitches, high and low, shorter than a clock period. It prints the number of failed checks. The reset test benches/logic/pa_ctrl_reset_tb.sv counts outputs that are X or Z after reset. benches/logic.py compiles and runs both and prints logic.failures and logic.unknown_outputs for the rows logic_bench and logic_reset. A missing tool, a failed compile or run, or a missing or garbled figure line stops it without a figure.

The planted logic fault starts the kick counter from the first synchroniser stage, so kick falls and ready rises one clock cycle early. On a patched copy, benches/logic.py reports 1413 failed checks.

## Physical flow

benches/flow.py runs the kit's stock OpenROAD flow ($FLOW_HOME, platform ihp-sg13g2) on pa_ctrl with the design configuration in flow/pa_ctrl, up to the final GDS and the flow's KLayout DRC. The flow's `make lvs` fails as installed and is not called. The flow repairs at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners with a hold margin of 0.1 ns. The die is 110 x 110 um, because the stock power grid fails on TopMetal1 (PDN-0185) in a core narrower than about 54 um. clk must reach only the clock pin of sg13g2_lgcp_1 in the final netlist, so the tree is built behind the gate.

| Constraint | Value |
|---|---|
| clock | 31.25 ns, uncertainty 0.2 ns setup and 0.05 ns hold |
| derate | 0.95 early, 1.05 late |
| inputs | driven by sg13g2_buf_4 |
| outputs | 20 fF |
| en, rst_n | asynchronous, at most 5 ns to any flop, no hold check |
| en, rst_n to bias_on, drv_on, kick | at most 1.5 ns |
| ready | 5 ns output delay |

flow.violations is the sum of the detailed router's DRC errors, the nets that fail the antenna check, and the items of the flow's KLayout DRC. The minimal deck's global density and 800 um coverage rules (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2) hold for the filled chip, not for a 110 um block, so their findings are printed apart as flow.density_findings and not counted, as signoff itself leaves density out for a block that is not a finished tile. There are 15 such findings. The flow's own metal fill cleared only the two TopMetal rules. The slack figures are the worst of setup and hold at each corner, timed by flow/pa_ctrl/slack.tcl with one corner's Liberty loaded at a time on the final database and its parasitics.

## Views

Both views have the same ports: `.subckt pa_ctrl clk rst_n en bias_on drv_on kick ready vdd vss`.

| View | File | Used in |
|---|---|---|
| RTL in d_cosim | circuits/pa_ctrl_cosim.spice | benches with RF (enable) |
| kit cells at transistor level | build/pa_ctrl/pa_ctrl.spice | powerdown, where the clock pin current counts |

In the d_cosim view each input passes a kit buffer (sg13g2_buf_1), so it loads its source like a gate, and then an adc_bridge with its threshold at vdd/2. Icarus runs build/pa_ctrl/pa_ctrl.vvp, and dac_bridge outputs at vdd levels drive the same kit output buffers as in the synthesised netlist. Bridge and d_cosim delays are 100 ps instead of the 1 ns default, to keep bias_on and drv_on within 2 ns of en. The d_cosim vectors follow the port order of module pa_ctrl, and the .vvp must be rebuilt with `make logic` after an RTL change. d_cosim runs it in the libvvp.so of ngspice's own install, which refuses a file from another Icarus version, so the build compiles it with the iverilog beside ngspice and fails when the versions differ.

## Results

The figures below come from development runs with `signoff sim` of a testbench that is not part of the repository. en is driven from a PWL with 100 ps edges through 1 kohm, and clk at 32 MHz with 200 ps edges through 100 ohm. rst_n is released after 20 ns. The outputs are loaded with estimated gate loads of 20 fF (bias_on), 200 fF (drv_on), 50 fF (kick) and 10 fF (ready). The first burst starts 1 ns before a rising clock edge and the second 1 ns after one, after 100 ns of power-down. Times are taken at vdd/2 from the en pin.

| Figure | RTL in d_cosim, tt | Kit cells, tt |
|---|---|---|
| bias_on rise after en | 0.41 ns | 0.10 ns |
| drv_on rise after en | 0.54 ns | 0.23 ns |
| kick rise after en | 0.43 ns | 0.41 ns |
| kick fall, burst 1 | 95.1 ns | 95.3 ns |
| kick fall, burst 2 | 124.4 ns | 124.5 ns |
| ready rise, burst 1 | 126.4 ns | 126.4 ns |
| ready rise, burst 2 | 155.6 ns | 155.6 ns |

With en low, rst_n high and clk running, the kit-cell netlist draws a mean vdd current of 0.67 uA over the last 250 ns of a 500 ns transient at ff_hot. About 0.21 uA of it is leakage at the operating point, and the rest is the clock pin of sg13g2_lgcp_1.
