# Simulation of the drawn core

The core is drawn (see the layout reference): pa_out, pa_driver, pa_bias and pa_startup, each signed off on its own, placed and wired by layout/pa_core.py. Every bench of the amplifier simulates the whole core from its extraction, so no wire inside the IP is an estimate. `signoff extract` on signoff/pa_core.toml writes Magic's netlist of the flattened core, one device a finger (647 devices). scripts/merge_fingers.py then merges parallel fingers with equal nets and parameters into one instance of the same form (ng = 1, the finger's w and l, the kit's m), keeps every extracted capacitor and resistor line as it is, and keeps the junction totals. This leaves 69 devices. signoff/pa.toml names the merged netlist as the core's extracted key, so the header of each run's cells.spice reads "pa_core, extracted by the project". The blocks' and the core's own configurations carry no extracted key, so their DRC, LVS and benches run on Magic's netlist.

The core's extraction is flat, so a node inside a block is xcore.xdrv_x1 on it and xcore.xdrv.x1 on the schematic. signoff rewrites such probes in a plain deck for every instance of a listed cell that the deck itself holds, so the rf and startup benches instantiate pa_core and pa_match directly instead of through pa_analog. The command benches (model and overlap_bound) make their decks themselves and apply the same rewrite (benches/spice_log.py) to a cell whose subcircuit in the netlist holds no other subcircuit.

| Make target | Output |
|---|---|
| `make gds` | build/layout/CELL.gds for the four blocks and pa_core |
| `make extract` | build/extracted/pa_core.spice, Magic's netlist through `signoff extract` |
| `make merge` | build/merged/pa_core.spice, the netlist that the amplifier's benches simulate |
| `make layout-plot` | doc/plots/core.png |

## Device form

The thick-oxide card adds a gate resistance rgo of 35 ohm to each instance, whatever its finger count, and divides its fringe capacitance by ng. One instance with ng = 140 therefore has a lumped gate resistance that a drawn array with a contact on every finger does not have. Every multi-finger device of pa_out and pa_driver is written as its finger with the kit's m, which is also the form that Magic's netlist and the merge give. The thin-oxide card has no such resistance outside its RF mode, but the driver follows the same form so that schematic, extraction and merge agree.

The two forms side by side, rf bench at tt on the schematic with estimated wire loads and a 2 ps step (the first column is the design before the change, the second the same design with every multi-finger device of both blocks in the finger form):

| Figure | ng = N, one instance | finger with m |
|---|---|---|
| P_out (dBm) | 8.26 | 9.27 |
| drain efficiency (%) | 38.0 | 46.3 |
| DC power (mW) | 27.7 | 31.0 |
| gate swing, peak to peak (V) | 1.02 | 1.01 |
| gate peak (V) | 1.57 | 1.55 |

The stronger gate drive of the finger form raised the output power at every corner, but the larger input capacitance of the output device raised the driver's power, and the DC power at tt came within 1 mW of its limit. The driver was therefore resized (see the failure note on DC power in the finger form).

## Time step

Every RF bench (rf, enable, idle, supply_lead) runs with an explicit maximum step of 10 ps, 41 points a carrier period. At tt on the schematic the figures moved as below against the earlier steps. The runs were `signoff sim` on copies of the benches that differ only in the step.

| Bench | Figure | Earlier step | 10 ps | Change |
|---|---|---|---|---|
| rf (2 ps) | P_out (dBm) | 9.2688 | 9.2593 | 0.010 dB |
| | drain efficiency (%) | 46.252 | 46.111 | 0.14 points |
| | DC power (mW) | 30.953 | 30.985 | 0.03 mW |
| | run time (s) | 55 | 25 | |
| enable (4 ps) | settle_ns | 46.311 | 46.311 | 0 ns |
| | P_out (dBm) | 9.265 | 9.251 | 0.014 dB |
| | run time (s) | 281 | 300 | |
| idle (5 ps) | out_dbm | -123.98 | -123.98 | 0 dB |
| | run time (s) | 31 | 16 | |

The enable bench is not faster at 10 ps, because its steps are set by the clock and logic edges of the sequencer, not by the limit.

## Merged against Magic's netlist

The rf bench at tt was run once on Magic's netlist of the whole core and once on the merged one, with pa_match on its schematic (`signoff sim` with a copy of signoff/pa.toml that names build/extracted/pa_core.spice as the core's extracted key, and `signoff sim signoff/pa.toml rf --corner tt`). Both ran outside CI on the layout whose driver strips, n-well ties and output gate bus were redrawn for current density (see the layout reference, Current density), with the earlier high-pass output network of pa_match (commit 4139cf6). The header of the copy's cells.spice also reads "pa_core, extracted by the project", because signoff labels every named extracted file so, but the cells it lists are Magic's, one device a finger.

| Netlist | P_out (dBm) | drain efficiency (%) | DC power (mW) | run time (s) |
|---|---|---|---|---|
| Magic, one device a finger (647 devices) | 9.5930 | 49.278 | 24.567 | 356 |
| merged (69 devices) | 9.5968 | 49.362 | 24.554 | 36 |

They agree within 0.004 dB and 0.013 mW, inside the 0.05 dB and 0.2 mW that the merge is held to.

The driver changed again when its lower n-well tie strips were strapped for the peak current, with pa_out's vss bus raised to 10 um and the low-pass output network in pa_match. The comparison was repeated once at tt on that layout, with `signoff sim` on the same kind of copy of signoff/pa.toml and `signoff sim signoff/pa.toml rf --corner tt --samples 0`, both outside CI.

| Netlist | P_out (dBm) | drain efficiency (%) | DC power (mW) | run time (s) |
|---|---|---|---|---|
| Magic, one device a finger (647 devices) | 9.3321 | 46.211 | 24.345 | 480 |
| merged (69 devices) | 9.3351 | 46.256 | 24.338 | 42 |

They agree within 0.003 dB and 0.007 mW. The merged run shared the machine with two other benches. Before the redraw the same comparison gave 9.6107 and 9.6118 dBm and 24.491 and 24.479 mW (384 and 40 s), and on the design before the output gate was resonated, with only pa_out and pa_driver drawn, 9.3147 and 9.3157 dBm and 29.211 and 29.199 mW (296 and 32 s).

## Gate overlap after extraction

Magic writes pre_layout=0 on every device. The kit's cards then drop their own fringe capacitance and shorten the gate overlap (lov) by 9 nm on thin-oxide devices and 10 nm on thick-oxide ones, on the assumption that the extraction puts that capacitance back between the gate and the contacts. Magic extracts wiring capacitance, but not the overlap under the gate edge. On the output device the 10 nm come to about 120 fF from gate to drain (an estimate from the card's overlap oxide, toxovdo = 2 nm, and the 700 um width, not a simulation), against the 33 fF that Magic lists between the two nets, so the extracted amplifier can read optimistic. This is a limit of the sign-off's extraction, and it stands in signoff/pending.

The command bench overlap_bound stands in for it. It takes the netlist that signoff gives the rf bench, sets pre_layout=1 on every extracted device, and runs the rf bench on it. The cards' own overlap and fringe then come on top of Magic's capacitance, part of which is counted twice, so the bench reads low on power and high on DC power. Its rows hold the bound to the specification's limits (P_out at least 6 dBm and drain efficiency at least 25% at every corner, DC power at most 32 mW at tt).

Before the output gate was resonated, the bound met those limits at the five corners but not at every crossing. At ss devices, bcs passives, 1.14 V and 85 C it gave 5.77 dBm and 24.2% (see the failure note on the overlap bound at a crossing). The gate is now resonated by an interstage inductor in pa_match (see the RF path reference, Interstage network), and the table compares the two netlists in the CI run of commit 6cbcd31 at power level 3, on the drawing with the auxiliary slices of output power control (the CI run of f77e040 gave the same figures).

| Corner | P_out (dBm), extraction as signed off | P_out (dBm), bound | drain efficiency (%), extraction | drain efficiency (%), bound | DC power (mW), extraction | DC power (mW), bound |
|---|---|---|---|---|---|---|
| tt | 9.31 | 9.10 | 46.7 | 43.5 | 24.2 | 25.1 |
| ss_cold | 8.99 | 8.67 | 44.5 | 41.4 | 22.1 | 22.0 |
| ss_hot | 7.98 | 7.52 | 40.5 | 36.7 | 19.8 | 19.7 |
| ff_cold | 10.44 | 10.27 | 52.6 | 49.0 | 28.9 | 30.4 |
| ff_hot | 9.61 | 9.42 | 49.0 | 46.3 | 26.4 | 27.6 |

The revision set its own design targets, which ease no limit of the specification. Each is met in that run and in the crossing record (doc/crossings.md, `make crossings` on a clone of commit f77e040, outside CI).

| Target | Value | Figure | Source |
|---|---|---|---|
| P_out on the bound, every corner | at least 7.0 dBm | 7.52 dBm (ss_hot) | CI run |
| P_out on the bound, every crossing | at least 6.5 dBm | 7.64 dBm (ss devices, bcs passives, 1.14 V, 85 C) | crossing record |
| drain efficiency on the bound, every corner and crossing | at least 35% | 36.7% (ss_hot), 36.9% at the same crossing | CI run, crossing record |
| DC power at tt, extraction as signed off | at most 25 mW | 24.2 mW | CI run |
| DC power at tt, bound | at most 27 mW | 25.1 mW | CI run |
| enable, every corner, extraction | at most 100 ns | 82.4 ns (ss_hot) | CI run |

## Supply decoupling

The choke's supply end is decoupled inside pa_match by four 58 um MIMs (20 pF), so the output match does not depend on the supply lead. The bench supply_lead runs two amplifiers in one transient, one on the ideal vdd_pa and one behind 1 nH and 0.2 ohm, and prints the magnitude of the difference in P_out (row supply_lead, at most 0.3 dB at tt). On the schematic at tt the difference was 0.126 dB without the MIMs and 0.0001 dB with them (`signoff sim` on development copies of the blocks, the same bench).
