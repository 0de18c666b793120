# Layout

The core is drawn as four blocks and one assembly. layout/ holds one gdstk script for each block (pa_out, pa_driver, pa_bias and pa_startup) and layout/pa_core.py, which places the four blocks' GDS and draws the wires between them. Every device is the kit's PCell, flattened into a cell of its own name, and each block script draws the gate contacts, wiring, vias, ties and port labels in its top cell. Only the passive networks of pa_match stay outside the drawing. Dimensions below are in um.

## pa_out

pa_out is one row of 217 fingers of 5 um at L = 0.6 um, 215.5 um long and 29.3 um high, made by `make gds-pa_out` into build/layout/pa_out.gds. The gate wiring, the gate resistors, the hold device and the replica drains lie below the row. The source and drain are collected above it, the vss bus on Metal1 to Metal4 over a substrate tie row and the drain on a TopMetal1 plate over the vss bus. Drain and gate therefore meet only at the fingers themselves.

### Finger order

From left to right, at a finger pitch of 0.98 um:

| Island | Fingers | Device | Gate |
|---|---|---|---|
| 1 (108 fingers) | 1 | xmdum1 | vss |
| | 70 | xmout, main slice | gate |
| | 16 | xmoutc, slice c | gate_c |
| | 8 | xmoutb, slice b | gate_b |
| | 8 | xmouta, slice a | gate_a |
| | 5 | xmkick | vgb |
| 2 (1 finger) | 1 | xmrep | vgb |
| 3 (108 fingers) | 5 | xmkick | vgb |
| | 8 | xmouta, slice a | gate_a |
| | 8 | xmoutb, slice b | gate_b |
| | 16 | xmoutc, slice c | gate_c |
| | 70 | xmout, main slice | gate |
| | 1 | xmdum2 | vss |

Adjacent fingers share a source or drain strip. Each auxiliary slice is split into two equal halves mirrored about the replica, so a gradient along the row moves every slice alike, and each half has an even finger count. The plan put the slice boundaries on drain strips. With the dummy's vss strips at both ends and even halves, every boundary falls on a source strip instead, which keeps each slice's drain strips its own and shares only vss. Each output half starts and ends on a source strip, but a group of five kick replica fingers ends on a kick_rep strip, and the single replica finger cannot share its rep strip with anything. The row is therefore cut into three diffusion islands, with the replica alone in the middle one. The breaks are 0.68 um of field, so every gate stays on the 0.98 um grid with one position left empty on each side of the replica. Each dummy has both strips on vss and its gate contacted to its outer source strip.

### Gate, Rb and replica wiring

Every finger has its own gate contact on a poly bar (0.46 um high) below the row, covered by a Metal1 bus 0.6 um high. Each slice's half has its own bar and bus, and the replica and kick replica gates share one across the centre, which is vgb. The two halves of each slice meet in nested Metal1 lanes 0.6 um high under the centre, without crossings: a at y = -3.9, b at -4.9, c at -5.9 and the main slice at -6.9. The main gate port is labelled at both outer ends, so its bus is fed from both ends. The thick-oxide marker covers the row and the gate contacts.

Each end of the main bus takes half of the gate's 2.44 GHz current, 18.8 mA peak and 8.6 mA rms at ff_cold, far beyond what 0.6 um of Metal1 may carry. Each main half's bus is therefore strapped by a sheet of Metal2, Metal3 and Metal4 under the whole half. One Via1 between each pair of gate contacts joins the bus to the strap, and Via2 and Via3 arrays stitch the three levels, so the bus carries only the current of its own fingers between two vias. The core lands the gate on the strap's Metal4 at each outer end (see pa_core, Output gate).

The hold device xmhold (10 fingers, five under the outer end of each main half) has its drains on 0.5 um Metal2 straight up into the main strap and its gates on a Metal1 main_off lane at y = -13.5. Its sources return through a Metal1 drop at each dummy and the outer source strip to the vss bus. The four gate resistors (rppd, w = 1 um, l = 3.6 um) stand upright below the lanes, outside the thick-oxide marker, with the gate end on Metal2 up to its lane and the bias end to its port. The rep and kick_rep strips leave downward on Metal2 strips 0.38 um wide, and the six kick_rep strips are joined by a Metal3 bar under them.

### Substrate ties

One ptap1 runs along the top of the row, 1 um from the fingers, under the vss bus and tied to it. Every N+ diffusion of the row is within 6 um of it, and the hold device's within 16.8 um, inside the 20 um of LU.b.

### Source and drain metal

Each strip serves at most two output fingers. Its current is the device's drain or source terminal current over 140 fingers, times two. The source terminal carries the channel current and the gate-to-source charging current together, so its peak is well above that of the drain (see Currents below). The current density limits are those of the SG13G2 Process Specification, section 2.15, Maximum Current Densities, for 11 years at 105 C. They are 1 mA/um for Metal1 wider than 0.36 um (0.36 mA for 0.16 to 0.36 um), 2 mA/um for Metal2 to Metal5 wider than 0.3 um (0.6 mA for 0.2 to 0.3 um), 15 mA/um for TopMetal1, 0.3 mA a contact, 0.4 mA a via from Via1 to Via4, and 1.4 mA a TopVia1. Every metal element, contact and via of the drawn core is sized for the peak current of the probed rf run at the worst corner, not only for the mean.

The strips, their contacts and Via1 are computed along each strip by the current density check (see Current density below). The other elements are listed here, from the probed rf run at ff_cold on the core's merged extraction.

| Element | Drawn | Carries, mean / peak (mA) | Limit (mA) |
|---|---|---|---|
| Drain strip, Metal4 | 0.6 um, to 1.4 um past the fingers | 0.14 / 0.65 | 1.2 |
| Drain strip, Via4 and TopVia1 | 3 and 1 at the strip's top end | 0.24 / 0.60 | 1.2 and 1.4 |
| Drain plate, TopMetal1 | 6.3 um by 152.2 um, drain port at its centre | 8.5 / 21.1 each side | 94 |
| vss bus, Metal1 to Metal3 | 10 um by 152.2 um, vss port at both ends | 8.5 / 38.8 each end | Metal1 share 10 |
| vss bus, Metal4 | 8.65 um by 152.2 um, from y = 6.65 um | same | |

The levels of the vss bus share its current in proportion to width over sheet resistance (110 milliohm for Metal1 and 88 milliohm for Metal2 to Metal5, SG13G2 Process Specification, section 2.13). Metal1 has the lowest limit for its share, so it sets the size of the bus. Metal1 takes 22% of the current, 1.86 mA mean and 8.47 mA peak against its 10 mA, and Metal2 to Metal4 carry 10.6, 10.6 and 9.2 mA peak against 20, 20 and 17.3 mA. Metal4 starts 0.25 um above the top of the drain strips' Metal4, so it lies under the drain plate but clear of the drain risers. The bus holds its currents only when the levels above tie vss at both ends, which the core's risers do.

The drain strips are kept at 0.21 um on Metal2 and Metal3 and the source strips end at Metal2, because the coupling between the stacked drain and source strips is the largest part of the drain capacitance. The Metal2 of each source strip is 0.5 um wide, which holds the 0.77 mA peak that it carries into the bus. The two outer source strips serve only the dummies and stay at 0.38 um, clear of the core's vss spine. The drain plate sits over the vss bus, and only 1.1 um of each Metal4 strip crosses it.

### Currents

The currents that the metal must carry. The probed runs are copies of the rf bench with a 0 V source in series with each probed device terminal of the core's merged extraction, over the same last 20 carrier cycles (`make metal1-current`, see Current density below). The first two rows come from the redrawn core with the low-pass output network and its second and third harmonic traps. The next two are the same runs on the previous drawing with the previous output network, and the earlier runs on the schematics probed the drain alone.

| Case | Drain, mean / peak (mA) | Source, mean / peak (mA) | Gate, peak / rms (mA) | Source |
|---|---|---|---|---|
| Design requirement, 85 C | 20 | 20 | | budget of the drawn core |
| rf, ff_cold | 17.04 / 42.2 | 17.04 / 77.6 | 38.2 / 17.6 | probed rf bench, merged extraction of the redrawn core |
| rf, ff_hot | 15.01 / 35.2 | 15.00 / 59.3 | 34.4 / 16.5 | same |
| rf, ff_cold | 16.95 / 45.3 | 16.94 / 81.3 | 37.7 / 17.2 | probed rf bench, merged extraction of the previous drawing and output network |
| rf, ff_hot | 15.05 / 34.9 | 15.03 / 62.5 | 34.0 / 16.0 | same |
| rf, ff_cold | 16.6 / 50.7 | | | rf bench on the schematic, drain current probe |
| rf, tt | 14.9 / 38.2 | | | same |
| rf, ss_hot | 12.9 / 29.0 | | | same |

The mean channel current agrees with the supply current of vdd_pa within 0.5% in each schematic run.

### Extracted capacitance

`signoff extract signoff/pa_out.toml pa_out` gives Magic's netlist, one device a finger, with these wiring capacitances. Magic writes pre_layout=0 on every device, so part of the gate and drain figures replaces the fringe capacitance that the model then leaves out.

| Net | Drawing with the slices, total (fF) | Drawing before the slices, total (fF) |
|---|---|---|
| drain | 270.9 | 188.9 |
| gate | 189.1 | 173.1 |

The figures come from the pex step of `signoff run signoff/pa_out.toml -j 2` on each drawing. The 64 auxiliary fingers and the longer drain plate add 82 fF to the drain, and the drain MIM of pa_match was cut from 0.68 to 0.39 pF for them and for the devices' own capacitance (see the RF path reference, Output power control).

The currents above were probed on the drawing before the slices. `make metal1-current` was not rerun on the redrawn blocks (see signoff/pending, driver_finger_current).

### Ports

| Port | Layer | Place |
|---|---|---|
| drain | TopMetal1 | centre of the drain plate |
| gate | Metal1 | both outer ends of the main gate bus |
| gate_a, gate_b, gate_c | Metal3 | 1 um stubs to the bottom edge |
| main_off, vgb_m, vgb_a, vgb_b, vgb_c | Metal3 | 1 um stubs to the bottom edge |
| rep | Metal2 | lower end of the replica strip |
| kick_rep | Metal3 | left end of the kick_rep bar |
| vgb | Metal1 | left end of the vgb bus |
| vss | Metal3 | both ends of the vss bus |

## pa_driver

pa_driver is drawn as one signal row of inverters along the bottom of the block, with the two supply headers above the row, their decoupling MIMs above the headers and the coupling capacitor Cc as a column at the right-hand edge. The input enters at the left, and the port out is the top plate of Cc on the right-hand edge, which faces pa_out. The block is 360.6 um wide and 230.3 um tall, with the slice control row and the three auxiliary segments above the decoupling. layout/pa_driver.py writes it (`make gds-pa_driver`). Every device is the kit's PCell, and the script draws the gate contacts, wiring, ties and port labels in the top cell.

### Floorplan

The rows are listed from the bottom up. The resistors and the AC coupling capacitor sit below the substrate tie under the front end.

| Row | y (um) | Contents |
|---|---|---|
| front-end passives | -40.9 to -1.3 | xrf, xc12, xrf2 |
| substrate tie | 0 to 1 | ptap1 strip under the whole row (vss) |
| NMOS | 2 to 7.6 | xmen_n, xm1n, xm2n, xm3n |
| gate channel | 6.2 to 9.8 | Metal1 joining the two gate bars of each inverter, under each inverter's drain plate |
| PMOS | 10 to 15.4 | xmen_p, xm1p, xm2p, xm3p |
| n-well tie | 16.5 to 17.5 | ntap1 strip (vdd) |
| header row A | 18.5 to 23.5 | first half of xmhdr2 and xmhdr |
| header gate channel | 23.7 to 25.3 | Metal1 gate lines, drv_off for xmhdr2 and main_off (fed from its right end at x = 315.4) for xmhdr |
| header row B | 25.5 to 30.5 | second half of xmhdr2 and xmhdr |
| n-well tie | 31.5 to 32.5 | ntap1 strip (vdd) |
| supply bus | 34 to 37.6 | Metal2 to TopMetal1 stack, one for vfront and one for vdrv |
| decoupling | 38.6 to 142 | vfront array (2 x 1) on the left, vdrv array (4 x 2) on the right |
| slice control | 92 to 141.5, left | the four slice enable inverters, each beside its gate bias switch, and the four bias MIMs below them |
| auxiliary segments | 143 to 189.4 | tiles a (x = 1 to 92.8), b (93.8 to 185.6) and c (186.6 to 339.3), each with its decoupling MIM, a device column and its coupling MIM |

In the signal row the devices are placed from left to right in signal order: the enable inverter at x = 3 um, the input inverter at 9 um, the middle inverter at 47.5 um and the last inverter at 298.8 um, at the right-hand end of the row, under the end of the vdrv header and next to Cc. x2 runs on Metal2 along the gate channel height from the middle inverter to the last one, about 245 um. xrf lies below the input inverter, xc12 between the two resistors and xrf2 below the middle inverter.

Each segment's device column holds, from the bottom, a substrate tie, an NMOS row (pre-inverter, last inverter, clamp), a PMOS row (pre-inverter, last inverter and the header), an n-well tie and the segment's supply plate. The segments use the last inverter's finger style, with Via1 columns on every strip and Metal3 on the NMOS, and each output goes up on Metal4 and Metal5 into its coupling MIM's bottom plate, as x3 does. x2 rises on Metal4 at x = 120 to the three pre-inverters, which doubles its wiring to 140 fF, and vdd rises on Metal4 at x = 228 to 232 from the upper n-well tie. The gate bias switches' PMOS sources share a Metal4 vgb bar. The main coupling capacitor's TopMetal1 sheet has a 6 um strip at its right-hand edge up to the block's top, so that the core's gate band can land at any height.

### Devices

Each multi-finger device is one PCell of the schematic's finger width, with w the total width and ng the finger count. Magic extracts one device per finger. The finger counts and widths are constants at the top of the script.

| Device | PCell | Fingers x width (um) | l (um) |
|---|---|---|---|
| xmen_n, xmen_p | nmos, pmos | 1 x 4.0, 2 x 4.0 | 0.13 |
| xm1n, xm1p | nmos, pmos | 2 x 4.5, 4 x 4.5 | 0.13 |
| xm2n, xm2p | nmos, pmos | 4 x 5.6, 9 x 5.44 | 0.13 |
| xm3n, xm3p | nmos, pmos | 14 x 5.0, 29 x 5.1 | 0.13 |
| xmhdr2 | pmos, two rows | 36 + 36 x 5.0 | 0.2 |
| xmhdr | pmos, two rows | 120 + 120 x 5.0 | 0.2 |
| xrf, xrf2 | rppd, straight (b = 0) | w = 0.5 | 37 |
| xc12 | cmim | 26 x 26 | |
| xcdec1 to xcdec8, xcfront1, xcfront2 | cmim | 50 x 50 | |
| xcc1 to xcc3 | cmim | 40 x 40 | |

The MOS PCells draw no gate contacts. Each device gets a poly bar along the Activ edge that faces its partner, one contact per finger and the Metal1 channel over the contacts. The source and drain strips are widened to 0.21 um for Via1. Sources are the even strips, counted from the left, and drains the odd ones. The pmos PCell draws some strips twice, so the strips are merged before they are counted. The resistors are drawn straight, so the PCell's l equals the schematic's 37 um and Magic extracts the same l.

In the three signal inverters every strip has a column of Via1 at 0.41 um pitch along its whole length (0.22 um space, the single-column rule), under a Metal2 finger of the strip's own width. A strip therefore carries in Metal1 only the current between two vias, and the finger carries the strip's current to a plate that lies clear of the diffusion. The drain fingers of both rows run to a drain plate between the NMOS and the PMOS, 0.3 um from each Activ. The NMOS source fingers run down to a vss zone over the substrate tie, which drops onto the tie through two rows of Via1, and the PMOS source fingers run up to the supply plate, 0.3 um above the PMOS. Every NMOS strip has a Metal3 finger stitched over the Metal2 one by a Via2 column, because the NMOS strips carry about twice the current of the PMOS ones. The drain plate and the vss zone are Metal2 and Metal3 with Via2 arrays. The middle inverter's vss zone reaches to x = 53.5 um, over the start of the core's vss rail, and x2 reaches the top pad of xrf2 on Metal4 over that inverter. The enable inverter keeps its sources on Metal1 to the ties, because it carries no RF current. The resistors are drawn straight, so the PCell's l equals the schematic's 37 um and Magic extracts the same l.

### Supplies and decoupling

The inverter PMOS sources are not on vdd. xm1p and xm2p take vfront and xm3p takes vdrv, while all PMOS wells are on vdd. Each supply is one Metal2 plate that starts 0.3 um above its inverter PMOS and covers the n-well tie, both header rows and the supply bus, with the inverter source fingers running into it and Via1 on the header drains. The header sources are carried on Metal1 to the n-well tie beside their row. The bus stacks Metal2 to Metal5 and lands the TopMetal1 of its MIM array through TopVia1, outside the bottom plates.

Each decoupling array has its bottom plates joined into one Metal5 sheet and its top plates strapped into one TopMetal1 sheet over the gaps. Both Metal5 sheets (vss) join a 4 um Metal5 strap between the two arrays, which drops through a Metal1 to Metal5 stack onto the substrate tie at the bottom of the row. xmhdr2 sits under the vfront array and xmhdr under the right-hand end of the vdrv array, above xm3p.

### Coupling capacitor

Cc is a column of three 40 um MIMs from x = 320 to 361.2 um and from y = 0 to 125.6 um, with the plate order of the schematic: the top plates (TopMetal1, reached through the PCell's own vias) are out, and the bottom plates (Metal5) are x3. Both plates are joined into sheets in the same way as the decoupling arrays. x3 carries the drive current of the output gate, so it leaves the last inverter's drain plate (Metal2 to Metal5 between the two rows) on a stack of Metal2 to Metal5 that is 7 um wide, starting 0.26 um right of the PMOS, and runs about 21 um straight into the Metal5 sheet of Cc. Because the interstage inductor of pa_match resonates the gate, this current is only the loss of the tank. In the sign-off run below (Magic's netlist), the fundamental across Cc is at most 0.092 V (ff_hot), which is about 10 mA peak through 7.3 pF against 14 mA for each 7 um Metal level.

### Ties

A ptap1 strip 1 um wide runs under every NMOS, and the NMOS sources reach it on Metal1, so every N+ Activ is within 7 um of a substrate tie (LU.b). Two ntap1 strips 1 um wide run the full length of the n-well, one between the inverter PMOS and header row A and one above header row B, so that every P+ Activ in the well is within 7 um of an n-well tie (LU.a). The n-well extends 1.3 um past the Activ of each ntap1 (NBL.a). The two ntap strips are joined on Metal2 at x = 60 um and x = 236 um, so vdd does not depend on the well.

Each header row takes vdd along its own tie strip from the last via that the core places on it (see pa_core, Supplies), so the strip carries the row's whole current, half of its header's. The Metal1 of both tie strips is therefore widened over the header and 16 um into the core's via rows, where the current has gone up: the lower strip to y = 15.4 to 18.2 um beside xmhdr (2.8 um) and 15.74 to 18.2 um beside xmhdr2 (2.46 um, clear of the middle inverter's PMOS), and the upper strip to y = 30.8 to 37.3 um (6.5 um). The widened metal keeps 0.3 um from the PMOS strips below and the header drains above.

Beside each header the lower strip is also strapped in vdd. The supply plate is cut back to y = 18.45 um over the strip, and a Metal2 strap runs along the strip with a Via1 array onto it and a Via2 array up to a Metal3 strap that reaches y = 23.0 um over header row A. The cut keeps the plate's Metal2 only where the inverter PMOS sources land on it (xm1p on the left and xm2p on the right beside xmhdr2, xm3p at the right-hand end of xmhdr). Beside xmhdr the straps run from x = 237.8 um to 0.3 um short of xm3p, and the Metal3 strap lands on the Metal2 join at x = 236 um through its own Via2 array. Beside xmhdr2 they run from x = 24 um to 0.3 um short of xm2p, and the core's vdd port strap on Metal3 overlaps the Metal3 strap. The Metal2 strap ends 0.6 um below the plate, the space that the kit asks for beside a plate wider than 5 um over a run longer than 10 um (M2.f). The Metal3 strap has under a third of the strip's resistance along the header, so the strip carries only the current between two of its own vias, except over the 15 um of xm3p, where the plate keeps its place.

### Ports

| Port | Layer | Shape |
|---|---|---|
| in | Metal1 | gate channel of the input inverter, at its left end |
| out | TopMetal1 | top-plate sheet of Cc, at the right-hand edge |
| drv_on | Metal1 | gate channel of the enable inverter |
| slice_on3, slice_on2, slice_on1, slice_on0 | Metal2 | 0.5 um lanes to the left-hand edge |
| vgb, vgb_m, vgb_a, vgb_b, vgb_c | Metal3 | 0.8 um lanes to the right-hand edge |
| main_off | Metal4 | right-hand edge |
| out_a, out_b, out_c | Metal4 | right-hand edge, from each coupling MIM's top plate |
| vdd | Metal1 | lower ntap1 strip |
| vss | Metal1 | ptap1 strip |

### Extraction

`signoff extract signoff/pa_driver.toml pa_driver` lists 393 devices: 21 NMOS and 356 PMOS fingers, 14 MIMs and the two resistors, plus one floating net for each resistor body. The extracted capacitance on the main nets is listed below (Magic's netlist of this layout with the strips redrawn for current density, coupling to every other net included). The PMOS fingers beside one another on Metal2 raised the coupling between x3 and vdrv from 22.4 to 42.5 fF.

| Net | Total (fF) | Largest parts |
|---|---|---|
| out | 25.4 | x3 12.7, vss 9.1, vdrv 3.5 |
| x3 | 144.5 | vss 81.7, vdrv 42.5, out 12.7, x2 6.5 |
| vdrv | 371.1 | vdd 193.7, vss 94.7, x3 42.5, drv_off 34.3 |
| vfront | 142.7 | vdd 75.3, vss 33.2, drv_off 14.2, x2 13.8 |

The block testbench drives pa_driver from the input network with -4 dBm available from 50 ohm and loads it with the output stage, whose gate, replica and kick replica are biased by pa_bias and pa_startup (both as schematics) connected as the core connects them, and with the core's wiring around the driver, taken from the core's extraction less the driver's own (193 fF on the gate and 1 fF on in, where the estimate before the core was drawn had 40 and 20 fF). bias_on and drv_on are held on from the operating point through sg13g2_buf_2 cells driven through 1 kohm and kick is held low through its own buffer, so the gate sits where the replica servo puts it (0.99 to 1.11 V over the corners), not at a fixed level. A reference that has not started prints no gate figure, which fails the row. It prints the fundamental at the output gate over the last ten carrier cycles of a 50 ns transient. The row asks for at least 0.36 V at every corner. The values for Magic's netlist come from `signoff run signoff/pa_driver.toml` in the CI run named in the README, which simulates Magic's netlist of the extracted layout and ends in SIGNOFF PASS with zero DRC errors and an LVS match, and those of the previous drawing from the CI run of commit 76c461e.

| Corner | Gate fundamental, Magic's netlist (V) | Drawing before output power control, Magic's netlist (V) |
|---|---|---|
| tt | 0.643 | 0.653 |
| ss_cold | 0.561 | 0.582 |
| ss_hot | 0.562 | 0.578 |
| ff_cold | 0.711 | 0.719 |
| ff_hot | 0.707 | 0.714 |

The bench now loads the driver with pa_out's own schematic, so the auxiliary gates, the hold device and the gate resistors sit on their ports as in the core, with slice_on3 high and the other enables low through kit buffers. Most of the drop comes from the three pre-inverters on x2 and their wiring, which doubles x2's wiring capacitance to 140 fF. The bench's estimated gate wiring (193 fF) is still the previous core's.


## pa_bias

pa_bias is drawn with its PMOS mirror as one row of 5/0.5 um units along the top of the block, the NMOS devices in a row below it, and the two MIMs, the reference resistor and the boost device in the lower part. The block is 90.0 um wide and 71.3 um tall (6,417 um2), with its outline from (0, 0) to (90.0, 71.3), and `make gds-pa_bias` writes it to build/layout/pa_bias.gds. Every device is the kit's PCell, flattened into a cell whose name starts with pa_bias, and layout/pa_bias.py draws the gate contacts, wiring, ties and port labels in the top cell. Dimensions below are in um.

### Floorplan

The rows are listed from the bottom up.

| Row | y | Contents |
|---|---|---|
| vss rail | 0 to 2.5 | Metal2 rail over a ptap1 strip |
| capacitors and resistors | 4.0 to 41.7 | Cf (x 1.0 to 38.7) and Cc (x 40.0 to 67.0), then xr with its dummies, xrz and xmg |
| substrate tie | 42.2 to 43.2 | ptap1 strip, split at x 69.6 to 70.75 where nr comes up from xr |
| NMOS row | 44.0 to 49.5 | xmkn, xmtn, xmsw, xmcr, xmnw, xmn1 and xmn2, gates on top |
| routing channel | 52.0 to 58.7 | ten Metal2 tracks, reached by Metal3 verticals |
| mirror row | 59.15 to 65.0 | the mirror array with its gate buses below it, xmpw and the kick PMOS to its left, xmf to its right |
| drain tracks | 65.6 to 68.1 | Metal3 tracks for kick_rep, vgb and rep |
| well tie and vdd rail | 68.8 to 71.3 | ntap1 strip under the Metal2 rail |

The Metal2 tracks of the channel are, from the bottom up, kick_rep, nr, down, kickb, kick, nb, rep, pull, pkick and pb. Every device pin outside the mirror reaches its channel track on its own Metal3 vertical, so tracks run horizontally on Metal2 and connections vertically on Metal3 throughout the lower part. Above the mirror the drains rise on Metal2 to the Metal3 drain tracks. kick_rep comes down from its drain track to xmsw on Metal4 at x = 30.5, over the array.

### Mirror array

The seven PMOS mirror devices are one diffusion of 61 fingers of 5/0.5 um at a pitch of 0.88 um, from x = 20.0 to 73.98, with a dummy unit at each end. Adjacent fingers share a strip. Every source strip is on vdd, and each drain strip joins two fingers of the same drain net. From left to right:

| Fingers | Device | Drain | Gate |
|---|---|---|---|
| 0 | dummy | vdd | vdd |
| 1, 2 | xmd | pull | pull |
| 3, 4 | xmo | vgb | pull |
| 5 to 24 | xmk1 | kick_rep | pkick |
| 25, 26 | xmp3 | rep | pb |
| 27, 28 | xmp1 | pb | pb |
| 29 | xmo | vgb | pull |
| 30 | xmpu | vgb | pb |
| 31, 32 | xmp2 | nb | pb |
| 33, 34 | xmp3 | rep | pb |
| 35 to 54 | xmk1 | kick_rep | pkick |
| 55 to 59 | xmo | vgb | pull |
| 60 | dummy | vgb | vgb |

The follower bias xmpu is the centre finger (30) of the row. The replica feed xmp3 and the kick feed xmk1 are split evenly about it, so both have their centroid at finger 29.5, and the reference pair xmp1 and xmp2 sits on either side of xmpu with its centroid there too. A linear gradient along the row therefore leaves the kick feed in ratio with the replica feed, and moves the follower bias against them by half a finger pitch (0.44 um). A single unit always sits on a whole finger position and a pair of fingers on a half one, so xmpu and xmp3 cannot coincide more closely.

The row holds 59 units, an odd count, and each drain strip serves two of them, so one unit must end the row on a drain strip. That unit is the last finger of xmo, and the right-hand dummy shares its vgb strip. The dummy's other strip and its gate are tied to vgb as well, so it is a shorted dummy and LVS drops it. The left-hand dummy is tied to vdd in the same way.

The gates of each run of adjacent fingers on one net share a poly bar below the row, with a contact on every finger and a Metal1 bus 0.6 high. The runs drop to the pb, pkick and pull tracks of the channel through Via1, three drops on each run of twenty kick feed fingers and one on the others. The diodes xmp1 and xmd join their gate bus by extending their drain strip down into it. The schematic writes each mirror device as the unit with the kit's m and the junction areas of one shared strip (ad = as = 0.95 um2, pd = ps = 5.38 um), which is what Magic extracts.

### Other devices

| Device | PCell | Fingers x width | l | x of the diffusion |
|---|---|---|---|---|
| xmpw | pmos | 1 x 0.5 | 8 | 1.5 |
| xmoff | pmos | 4 x 5 | 0.13 | 11.2 |
| xmkp | pmos | 1 x 2 | 0.13 | 14.6 |
| xmtp | pmos | 1 x 4 | 0.13 | 16.6 |
| xmf | pmos, own n-well on vgb | 1 x 4 | 0.5 | 81.0 |
| xmkn | nmos | 1 x 1 | 0.13 | 20.0 |
| xmtn | nmos | 1 x 4 | 0.13 | 22.5 |
| xmsw | nmos | 4 x 5 | 0.13 | 26.0 |
| xmcr | nmos | 1 x 1 | 0.13 | 32.0 |
| xmnw | nmos | 1 x 1 | 0.5 | 34.5 |
| xmn1 | nmos | 2 x 5 | 1 | 56.0 |
| xmn2 | nmos | 4 x 2 | 2 | 60.5 |
| xmg | nmosHV | 2 x 20 | 0.6 | 78.5, y 17 to 37 |
| xr and two dummies | rppd, straight | w = 1 | 34 | 68.5, 70.5, 72.5 |
| xrz | rppd, straight | w = 1 | 7.5 | 75.5 |
| xcf | cmim | 36.5 x 36.5 | | 1.6 |
| xcc | cmim | 25.8 x 25.8 | | 40.6 |

xmpw and the kick PMOS share the n-well of the mirror. xmn1 and xmn2 sit side by side with the same orientation and their gates on top, and the sources of xmn2 are joined by a Metal1 bar under it. Every gate outside the mirror is one poly bar with a contact on each finger, and all but that of xmpw have a tab on the left, where a Via1 and Via2 stack takes the gate to its Metal3 vertical. The ThickGateOx marker of xmg covers its gate bar and tab and ends 0.36 um beyond the bar, because the PCell's own marker stops short of the contacts.

Both MIMs have the schematic's plate order. Their Metal5 bottom plates drop to the vss rail through via stacks 5 um wide, the top plate of Cf reaches the vgb track by a TopMetal1 strap and a TopVia1 stack at (24.5, 62.5), and the top plate of Cc reaches the foot of xrz by a TopMetal1 strap.

### Reference resistor

xr is anchored at its nr end, the top of its body at y = 40.0, which connects to the last source strip of xmn2 through the split in the substrate tie. A dummy strip of the same width and length lies 1 um from it on each side. Both ends of each dummy are tied to vss, so LVS drops them. The feet of all three are joined by a Metal1 bar, and a Metal1 wire 0.96 um wide runs from that bar to the tie under the vss rail, so its length follows the resistor's. The length is the constant R_LENGTH at the top of layout/pa_bias.py and must equal l of xr in the schematic. With l = 3.4 um in both files the block still passes DRC and LVS, and neither a port label nor the outline moves.

### Ties

An ntap1 strip 1 um wide runs under the vdd rail from x = 1.5 to 73.3, and every source strip of the mirror and the kick PMOS reaches it on Metal1. Every P+ diffusion in that n-well lies within 9 um of it (LU.a). xmf has its own ntap1 of 1 by 4 um beside it, tied to vgb, and its well is 5.1 um from the main one. Each n-well extends 1.3 um past the diffusion of its tie (NBL.a).

The ptap1 strip under the NMOS row is within 6 um of every NMOS diffusion there (LU.b). The middle of xmg would be 20.2 um from both that strip and the tie under the vss rail, so a ptap1 strip of 1 by 20 um runs along its right-hand side, 1.2 um from its diffusion, and joins its sources. The sources also reach the tie under the vss rail on Metal1. Both parts of the upper tie are joined to the vss rail by Metal2 straps 1 um wide at the left- and right-hand edges.

### Ports

| Port | Layer | Shape | Label (x, y) |
|---|---|---|---|
| kick_rep | Metal3 | stub x 41.0 to 42.0, y 68.6 to the top edge | 41.5, 70.8 |
| vgb | Metal3 | stub x 45.0 to 46.0, y 68.6 to the top edge | 45.5, 70.8 |
| rep | Metal3 | stub x 49.0 to 50.0, y 67.6 to the top edge | 49.5, 70.8 |
| vgb | Metal3 | stub y 66.35 to 67.35, x 86.0 to the right-hand edge | 89.5, 66.85 |
| pb | Metal3 | stub y 58.0 to 59.0, x 86.8 to the right-hand edge | 89.5, 58.5 |
| nb | Metal3 | stub y 55.2 to 56.2, x 86.8 to the right-hand edge | 89.5, 55.7 |
| kick | Metal3 | stub y 54.5 to 55.5, left-hand edge to x 3.0 | 0.5, 55.0 |
| vdd | Metal2 | rail y 68.8 to 71.3, full width | 45.0, 70.05 |
| vss | Metal2 | rail y 0 to 2.5, full width | 45.0, 1.25 |

The three top stubs cross the vdd rail. kick_rep and vgb leave their drain tracks on Metal4, each through four Via3, and return to Metal3 above the rep track. The kick feed is 0.92 mA at ff_cold while kick is high. Half of its units lie on each side of the kick_rep stub, so no part of the 0.5 um kick_rep track carries more than 0.46 mA against its 1 mA, and the four Via3 carry 0.23 mA each against 0.4 mA (SG13G2 Process Specification, section 2.15, Maximum Current Densities).

### Extracted netlist

Magic extracts 85 MOS fingers including the two dummies, the four rppd and the two MIMs. The wiring capacitance of the main nets, coupling to every other net included, replaces the estimated wire loads that the schematic carried before the block was drawn.

| Net | Total (fF) | Estimate before (fF) |
|---|---|---|
| pkick | 54.3 | 40 |
| rep | 38.2 | 20 |
| kick_rep | 35.3 | 20 |
| pull | 29.5 | |
| vgb | 29.0 | 30 |
| pb | 27.8 | 40 |
| nb | 20.8 | 10 |

### Replica feed

The testbench pa_bias_feed holds rep and kick_rep at 0.5 V with kick low through 1 kohm and loads vgb with pa_out, its coupling capacitor and pa_match, as the startup testbench does. The reference is held off at the operating point, and a kit NMOS pulls pb low for 20 ns through its gate, driven through 1 kohm with 200 ps edges. The feed is the mean current into rep from 0.9 to 1 us. A reference that has not started (nb below 0.4 V or pb within 0.3 V of the supply) prints 10000, which fails the row. The row asks for 68 to 102 uA at every corner, 20% about the 85 uA design value, because the output device carries 150 to 158 times this current and the amplifier's rows were met with 76 to 93 uA (Bias, replica and start-up, Results). The figures below come from `signoff run signoff/pa_bias.toml` in the CI run named in the README, which simulates Magic's netlist and ends in SIGNOFF PASS with zero DRC errors and an LVS match, and from `signoff sim signoff/pa_bias.toml pa_bias_feed --schematic`.

| Corner | Feed, Magic's netlist (uA) | Feed, schematic (uA) |
|---|---|---|
| tt | 84.65 | 84.65 |
| ss_cold | 85.06 | 85.06 |
| ss_hot | 76.26 | 76.26 |
| ff_cold | 92.20 | 92.20 |
| ff_hot | 77.82 | 77.82 |

## pa_startup

pa_startup is drawn as an NMOS row over the vss rail and a PMOS row under the vdd rail, with the Metal3 tracks of its six nets in the channel between them. The block is 15.0 um wide and 18.6 um tall (279 um2), with its outline from (0, 0) to (15.0, 18.6). `make gds-pa_startup` writes it to build/layout/pa_startup.gds. Every device is the kit's PCell with a single finger, flattened into a cell named after its instance (pa_startup_xmcp, for example), and layout/pa_startup.py draws the gate contacts, wiring, ties and port labels in the top cell.

### Floorplan

| Row | y (um) | Contents |
|---|---|---|
| vss rail | 0 to 2.4 | Metal2 over a ptap1 strip (0.7 to 1.7) |
| NMOS | 2.3 to 6.3 | xmin, xmcn, xmcv, xmsd, xmsn, xmst, tops at 6.3 |
| NMOS gate contacts | 6.5 to 6.8 | poly pads, Metal1 and Via1 |
| tracks | 7.2 to 13.0 | Metal3, one for each net |
| PMOS gate contacts | 13.3 to 13.6 | poly pads, Metal1 and Via1 |
| PMOS | 13.8 to 15.8 | xmip, xmcp, xmsu, bottoms at 13.8 |
| vdd rail | 16.2 to 18.6 | Metal2 over an ntap1 strip (16.3 to 17.3) |

The NMOS tops and the PMOS bottoms are aligned, so every gate contact sits at the same height in its row whatever the device width.

### Devices

The sizes are those of the schematic. x is the left edge of the device's Activ.

| Device | PCell | w / l (um) | x (um) | Drain | Gate |
|---|---|---|---|---|---|
| xmin | nmos | 1 / 0.13 | 2.0 | onb | bias_on |
| xmcn | nmos | 2 / 0.13 | 4.0 | nb | onb |
| xmcv | nmos | 4 / 0.13 | 6.0 | vgb | onb |
| xmsd | nmos | 1 / 0.13 | 8.0 | sense | onb |
| xmsn | nmos | 2 / 1 | 10.0 | sense | nb |
| xmst | nmos | 4 / 0.13 | 12.5 | pb | sense |
| xmip | pmos | 2 / 0.13 | 2.5 | onb | bias_on |
| xmcp | pmos | 2 / 0.13 | 4.5 | pb | bias_on |
| xmsu | pmos | 0.5 / 4 | 8.5 | sense | onb |

### Wiring

The left strip of each device is its source and the right strip its drain, both widened to 0.21 um. The NMOS sources run down on Metal1 into the ptap1 strip and the PMOS sources up into the ntap1 strip, so no source needs a via. Each gate is contacted on a poly pad beside its finger, on the channel side and over the source strip, and the pad's Metal1 carries the gate 0.3 um left of the Activ to a Via1. Each drain takes one Via1, centred 0.2 um inside the channel end of its strip. Every gate and drain then runs on a Metal2 strip 0.21 um wide to the track of its net and lands on it through one Via2.

The PMOS devices are placed 0.5 um to the right of the NMOS columns, so the Metal2 strips of the two rows interleave. The script stops with an error if Metal2 strips of two nets come closer than 0.21 um.

| Track | y (um) | x (um) |
|---|---|---|
| vgb | 7.2 to 8.2 | 0 to 6.96 |
| nb | 8.5 to 9.5 | 0 to 10.0 |
| pb | 9.8 to 10.8 | 0 to 13.46 |
| onb | 11.1 to 11.5 | 2.36 to 8.5 |
| sense | 11.8 to 12.2 | 8.36 to 13.33 |
| bias_on | 12.5 to 13.0 | 1.4 to 15.0 |

### Ties

A ptap1 strip of 14 by 1 um runs under the NMOS row and an ntap1 strip of 11.6 by 1 um over the PMOS row. Each is tied to its rail by a row of Via1. Every NMOS Activ lies within 4.6 um of the ptap1 and the ntap1 Activ within 14.6 um (LU.b), and every P+ Activ in the well lies within 2.5 um of the ntap1 (LU.a). Both rules allow 20 um. The n-well covers the PMOS row and the ntap1 from x = 0.4 to 14.6 um and from y = 13.4 to 18.6 um, so it extends 1.3 um past the tap's Activ on the left, the right and the top (NBL.a).

### Ports

The core places pa_startup to the right of pa_bias, so nb, pb and vgb end on the left-hand edge, facing pa_bias's right-hand edge. The two blocks stack the three nets in different orders, so the core crosses them on Metal4 in the gap. bias_on ends on the right-hand edge. The rails run across the full width.

| Port | Layer | Shape | Label (um) |
|---|---|---|---|
| vgb | Metal3 | track 1.0 um wide, y = 7.2 to 8.2, from the left-hand edge | (0.5, 7.7) |
| nb | Metal3 | track 1.0 um wide, y = 8.5 to 9.5, from the left-hand edge | (0.5, 9.0) |
| pb | Metal3 | track 1.0 um wide, y = 9.8 to 10.8, from the left-hand edge | (0.5, 10.3) |
| bias_on | Metal3 | track 0.5 um wide, y = 12.5 to 13.0, to the right-hand edge | (14.5, 12.75) |
| vss | Metal2 | rail 2.4 um wide, y = 0 to 2.4 | (0.5, 1.2) |
| vdd | Metal2 | rail 2.4 um wide, y = 16.2 to 18.6 | (0.5, 17.4) |

### Extraction

Magic's netlist in the sign-off run below lists the nine devices of the schematic with its sizes and junction values, and 20.1 fF of wiring capacitance. The totals below count the coupling to every other net.

| Net | Total (fF) |
|---|---|
| vss | 9.2 |
| onb | 7.0 |
| pb | 5.6 |
| nb | 4.9 |
| bias_on | 3.7 |
| sense | 3.7 |
| vdd | 3.4 |
| vgb | 2.6 |

### Clamp testbench

The bench pa_startup_clamp checks that the power-down clamps hold pb at vdd and nb and vgb at vss with bias_on low. bias_on reaches the block through an sg13g2_buf_2 driven through 1 kohm with 200 ps edges, and falls at 100 ns. Each clamped node carries the pa_bias devices that connect to it, with their other nodes where power-down holds them, and vgb carries Cf. Each node is also pulled toward the other rail through a 120 kohm rppd (106 to 132 kohm over the corners). Even the smallest pull, 8.7 uA, is fifty times the power-down current of pa_bias, pa_startup and pa_out together at ff_hot, so a weak or open clamp shows. The node voltages are averaged from 500 to 600 ns, after bias_on has been low for 400 ns. The bench reports a failure (10000 mV) if bias_on did not fall or if, before the edge, a pull left its node within 200 mV of the clamp rail.

The figure clamp_mv is the largest of vdd - pb, nb and vgb. Keeping nb and vgb below 50 mV keeps the reference and the output device off. Keeping pb within 50 mV of vdd keeps every mirror off, which is what the power-down current of the specification requires. The values below come from `signoff run signoff/pa_startup.toml` in the CI run named in the README, which ends in SIGNOFF PASS with zero DRC errors and an LVS match and simulates Magic's netlist. The schematic gives the same values to every printed digit.

| Corner | clamp_mv (mV) | pb (V) | nb (mV) | vgb (mV) |
|---|---|---|---|---|
| tt | 9.94 | 1.1901 | 3.35 | 1.60 |
| ss_cold | 9.95 | 1.1300 | 3.08 | 1.44 |
| ss_hot | 11.21 | 1.1288 | 3.64 | 1.72 |
| ff_cold | 8.20 | 1.2518 | 3.31 | 1.59 |
| ff_hot | 9.24 | 1.2508 | 4.06 | 1.96 |

pb sets the figure at every corner, because xmcp is the weakest clamp. On the schematic at ss_hot, xmcp narrowed from 2 to 0.3 um gave 66.9 mV and xmcn disconnected from nb gave 1140 mV. xmcv narrowed from 4 to 0.3 um gave 28.2 mV, still within the limit, because the NMOS clamps have far more drive than the row asks for. With Rb, Cc and the 10 pF interstage DC block added on vgb at ss_hot on Magic's netlist, as pa_out and pa_match load it in the amplifier, every figure stayed the same and the output gate fell below 50 mV 75 ns after bias_on fell.

## pa_core

pa_core is the drawn core that a transceiver team places. It holds pa_driver, pa_out, pa_bias and pa_startup, each placed as its own GDS cell, and the wires between them, which are straight Metal rectangles and via arrays drawn in the top cell. layout/pa_core.py reads the four block GDS files from build/layout and finds every block port it wires from the block's own labels, so a change inside a block moves the wires with it. The script stops with a message naming the block when a label it needs is missing or a stub does not reach the edge it should. `make gds-pa_core` writes build/layout/pa_core.gds after making the four blocks. The core keeps the driver's coordinates. Its outline runs from (0.6, -40.9) to (618.49, 189.4), 617.9 um wide and 230.3 um tall (142,300 um2). The inductors and matching capacitors stay outside it in pa_match, which joins the ports in, gate and drain.

### Floorplan

pa_out sits to the right of Cc with its top edge level with the driver's, so the drain plate and both ends of the vss bus lie on the core's top edge. Between Cc and pa_out a column holds the gate port stub, a 24 um channel for the power-control nets (x = 366.07 to 389.27) and the vss spine (x = 390.27 to 398.27). pa_bias is centred under the replica landings of pa_out, and pa_startup sits beside it on the right with its vdd rail level with pa_bias's.

| Block | Origin | Outline |
|---|---|---|
| pa_driver | (0, 0) | (0.6, -40.9) to (361.2, 189.4) |
| pa_out | (398.57, 174.1) | (398.3, 160.1) to (613.76, 189.4) |
| pa_bias | (458.08, 50.4) | (458.08, 50.4) to (548.08, 121.7) |
| pa_startup | (560.08, 103.05) | (560.08, 103.05) to (575.08, 121.65) |

### Power-control wires

Each power-control net leaves the driver's right-hand edge on its port's own metal, runs down its own track in the channel, turns into its own Metal4 row under pa_out and rises on Metal3 into pa_out's stub through a Via3 stack. The tracks are ordered so that no wire crosses another on the same level. The driver's vgb row ends on the vgb wire from pa_bias, and the hold device's source drop is joined to the vss spine on Metal1.

| Net | Track x, level | Row y | Riser into pa_out, x |
|---|---|---|---|
| gate_b (out_b) | 386.27 to 389.27, Metal4 | 156.1 to 159.1 | 491.23 to 494.23 |
| gate_a (out_a) | 382.07 to 385.07, Metal4 | 151.9 to 154.9 | 506.84 to 508.63 |
| gate_c (out_c) | 376.87 to 380.87, Metal4 | 146.7 to 150.7 | 511.23 to 515.23 |
| main_off | 375.07 to 376.07, Metal4 | 144.9 to 145.9 | 487.03 to 488.03 |
| vgb_c, vgb_b, vgb_a, vgb_m | 373.27 down to 366.07, Metal3, 1 um at a 1.8 um pitch | 143.1 down to 137.7 | at each stub, 1 um |
| vgb, to the driver | 366.07 to 367.07, Metal3 | 135.9 to 136.9 | onto the vgb wire from pa_bias |

The three rf wires are 3 um wide for a and b and 4 um for c, about 170 to 205 um long, and carry 2.84, 2.88 and 6.23 mA peak at level 2, ff_cold (a copy of rf_l2 with 0 V probes in series with the slice gates, on the merged extraction). pa_out's 1 um gate stubs and the driver's out_a and out_b leads do not hold those peaks (see signoff/pending, slice_gate_current). Magic gives gate_a 83 fF, gate_b 73 fF and gate_c 89 fF of wiring.

### Output gate

The TopMetal1 sheet over Cc's top plates continues as a band 6 um wide (y = 128.9 to 134.9), below the power-control rows, from Cc to the right end of the output gate bus. At each end of the gate bus a TopMetal1 riser comes up from the band onto a landing of 5 by 3.35 um on the Metal4 of pa_out's gate strap, with 70 Via4 and 15 TopVia1. The strap's own Via3, Via2 and the Via1 row take the current down to the bus. The gate is therefore fed from both ends, as the pa_out drawing assumes. layout/pa_core.py stops if pa_out has no Metal4 strap under a landing. The band is TopMetal1 so that the replica wires cross under it on Metal3 without a via near them.

The gate port is a TopMetal1 stub 3.4 um wide that rises from the band to the top edge between Cc and pa_out, where the interstage inductor connects. The tank's reactive current enters there. The probed rf run at ff_cold on the merged extraction gives 37.7 mA peak and 17.2 mA rms into the output device's gates, so each end of the band carries 18.8 mA peak against its 90 mA. The 70 Via4 of a landing hold 28 mA and its 15 TopVia1 21 mA.

### Replica and bias wires

rep, kick_rep and vgb leave the top edge of pa_bias on Metal3 wires 1 um wide, jog once between pa_bias and the band, and cross under the band to the centre of pa_out. A wire that moves right jogs higher the further left it starts, and a wire that moves left the further right it starts, so no jog meets another wire's leg.

| Net | Landing on pa_out |
|---|---|
| kick_rep | the Metal3 kick_rep bar, directly |
| vgb | the Metal1 drop from the vgb bus to Rb, through a stack of two Via1 and two Via2 whose top stays 0.23 um below the kick_rep bar |
| rep | a Metal2 foot 1.05 um long under the end of the replica strip, through two Via2 |

nb, pb and vgb run from the right-hand edge of pa_bias to the left-hand edge of pa_startup on Metal3. pa_bias stacks them nb, pb, vgb from the bottom up and pa_startup vgb, nb, pb, so each net turns onto its own Metal4 column in the gap (four Via3 at each turn) and the wires cross without touching. kick leaves the left-hand edge of pa_bias and bias_on the right-hand edge of pa_startup, and both run down on Metal3 to the core's bottom edge.

### Supplies

Every strap is sized for the current-density limits quoted under pa_out (SG13G2 Process Specification, section 2.15). The currents come from these runs, all on the core before output power control. The straps were kept as drawn when the blocks were redrawn, and the probed runs were not repeated on the new drawing. The x positions in the strap table are those of the previous drawing, where pa_out started 24.5 um further left.

| Current | Mean (mA) | Peak (mA) | Source |
|---|---|---|---|
| vdd port (driver, bias and start-up) | 6.27 | 12.6 | rf bench at ff_cold with probes, extraction of pa_out and pa_driver, schematics of the rest |
| output device channel, through pa_out's vss bus | 16.6 (design 20 at 85 C) | 50.7 | same run |
| output device source terminal, through pa_out's vss bus | 17.04 | 77.6 | probed rf bench at ff_cold on the merged extraction of the redrawn core (`make metal1-current`) |
| last inverter NMOS of pa_driver, larger terminal | 4.28 | 21.0 | same run |
| middle inverter NMOS of pa_driver, larger terminal | 1.35 (ff_hot) | 8.76 | probed rf benches at ff_hot and ff_cold |
| pa_bias and pa_startup | 0.21 enabled, 1.13 during kick | 2.05 | transient of the blocks' schematics at ff_cold, with pa_bias and pa_startup on a supply source of their own, bias_on and kick raised together and kick held for 100 ns |

The driver's vdd reaches its headers only through its two n-well tie strips of 1 um Metal1, which are joined on Metal2 at x = 60 and 236 um. The core lays a Metal2 plate over both strips between those joins, with two rows of Via1 along each strip, and feeds the plate from the vdd port. Its vss leaves through the substrate tie strip, also 1 um Metal1, and the core runs a rail under that strip from clear of the front-end passives to the vss spine. The vss zones of the driver's middle and last inverters (Metal2 and Metal3 over the tie) drop straight onto the rail's Metal2 and Metal3, where the core draws both levels across the 0.3 um between them. The spine rises between Cc and pa_out and ends in a Metal1 to Metal3 riser on the left end of pa_out's vss bus, and a second riser closes the right end. The vss port is labelled on both, at the top edge, so each end of the bus carries half of the output device's current straight to the port.

| Strap | Layer and width (um) | Vias | Carries, mean / peak (mA) | Limit, metal (mA) | Limit, vias (mA) |
|---|---|---|---|---|---|
| vdd port strap, left edge to the driver's plate | Metal3, 13.0 | 648 Via2 onto the plate | 6.27 / 12.6 | 26 | 259 |
| driver vdd plate over both n-well ties, x 60 to 237.5 | Metal2, 15.9 | 724 Via1 on each tie | 6.27 / 12.6 | 32 | 290 a tie |
| vdd link, plate to the vdd spine | Metal3, 2.0 | 68 Via2 at the plate | 0.21 / 2.05 | 4 | 27 |
| vdd spine beside pa_bias | Metal3, 3.0 | 30 Via2 onto the rail extension | 0.21 / 2.05 | 6 | 12 |
| pa_bias vdd rail extension | Metal2, 2.5 | | 0.21 / 2.05 | 5 | |
| pa_startup vdd rail to pa_bias's | Metal2, 2.4 | | under 0.21 / 2.05 | 4.8 | |
| vss rail under the driver's substrate tie, x 50 to 373.8 | Metal1, 4.5, and Metal2 to Metal4, 4.2 | 27 patches of 36 Via1, Via2 and Via3, and 153 of each at the spine | 4.28 / 21.0 (last inverter), 6.27 / 12.6 (whole driver) | 29.7 | 14.4 a patch and level |
| vss spine, rail to pa_out's vss bus | Metal1 and Metal2, 8.0 | 85 Via1 at pa_bias's rail, 204 Via1 and 204 Via2 in the riser | 6.48 / 14.7 (driver, bias and start-up) | 24 | 82 a level |
| pa_bias vss rail extension | Metal2, 2.5 | | 0.21 / 2.05 | 5 | 34 |
| pa_startup vss, down the gap to pa_bias's rail | Metal2, 2.0 | | under 0.21 / 2.05 | 4 | |
| left vss riser and port, x 365.8 to 375.1 | Metal1 to Metal3, 10.0 high, and Metal4, 8.65 high | 357 Via1, 357 Via2, 306 Via3 | 8.5 (10 design) / 38.8 from the bus, with the spine's 6.48 / 14.7 | Metal1 share 10 from the bus, 65.1 across the port edge | 143 Via1 and Via2, 122 Via3 |
| right vss riser and port, x 525.3 to 531.3 | Metal1 to Metal3, 10.0 high, and Metal4, 8.65 high | 210 Via1, 210 Via2, 180 Via3 | 8.5 (10 design) / 38.8 | Metal1 share 10 | 84 Via1 and Via2, 72 Via3 |
| gate band, Cc to both ends of the gate bus | TopMetal1, 6.0 | 70 Via4 and 15 TopVia1 at each end | 0 / 18.8 RF to each end | 90 | 28 Via4, 21 TopVia1 |

Every strap holds the peak of the currents it was sized for, and the sum of the peaks where two paths meet at the left vss port. The two vss risers carry half of the output device's source current, whose peak (38.8 mA at each end) includes the gate-to-source charging current. They have the cross-section of pa_out's vss bus, so their levels share the current as the bus's do and Metal1 carries 8.47 mA against its 10 mA. The drain port is a TopMetal1 stub 4 um wide from the drain plate across the top of the vss bus to the core's top edge. Beyond the plate, each header takes vdd through the driver's own straps over its lower n-well tie strip and along its upper strip's widened Metal1 (see pa_driver, Ties, and Current density below).

### Ports

| Port | Layer | Place (um) |
|---|---|---|
| in | Metal3 | left edge, y = 8.0 to 9.6, through Via2 on the Metal2 under the driver's in label |
| drv_on | Metal1 | left edge, y = 7.7 to 8.3, the enable inverter's gate channel carried out |
| slice_on3, slice_on0, slice_on1, slice_on2 | Metal2 | left edge, the driver's 0.5 um stubs at y = 119.5, 120.3, 121.1 and 121.9 |
| vdd | Metal3 | left edge, y = 18.0 to 31.0, the vdd port strap |
| gate | TopMetal1 | top edge, x = 361.87 to 365.27, the stub from the band |
| drain | TopMetal1 | top edge, x = 504.03 to 508.03 on pa_out's drain plate |
| vss | Metal3 | top edge, on the left riser (x = 390.27 to 399.57) and the right riser (x = 612.49 to 618.49) |
| kick | Metal3 | bottom edge, x = 454.08 to 455.08 |
| bias_on | Metal3 | bottom edge, x = 578.08 to 579.08 |

### Sign-off

signoff/pa_core.toml compares the flattened core with the schematic list of circuits/pa_core.spice and the four blocks' own files. LVS reports 117 devices and 12 ports matching, with parallel fingers merged. Its one bench, pa_core_bias, enables the core with no RF. bias_on and drv_on rise through sg13g2_buf_2 cells driven through 1 kohm with 200 ps edges while kick is held low, and the ports are loaded as pa_match loads them. in sees the 2.4 pF input DC block (a 40 um MIM) and 50 ohm, gate the interstage inductor (2.0 nH and 2.56 ohm) and its 10 pF MIM block, and drain the choke (4.6 nH and 5.88 ohm) from vdd_pa. The figure is the mean vdd_pa current over the last 100 ns of a 1 us transient, and the row asks for 9 to 17 mA at every corner. The amplifier's rows were met with 11.3 to 14.4 mA, and the row holds that within about 20%. The figures below come from `signoff run signoff/pa_core.toml` in the CI run named in the README.

| Corner | Quiescent current, Magic's netlist (mA) | vgb (V) |
|---|---|---|
| tt | 13.009 | 1.0595 |
| ss_cold | 12.637 | 1.1042 |
| ss_hot | 11.343 | 1.1053 |
| ff_cold | 14.414 | 0.9978 |
| ff_hot | 12.290 | 0.9917 |

The operating point at t = 0, with bias_on and drv_on low, can need ngspice's transient fallback (ss_cold did), so the figure is taken 850 ns after the enable edge and not from the operating point.

The planted fault tests/faults/pa_core_vgb_short.patch stops the vgb wire from pa_bias below the band, so the replica gates and the driver's gate bias switches lose their bias. LVS of the core catches it as a vgb net split three ways.

### Extraction

`signoff extract signoff/pa_core.toml pa_core` lists 647 devices, 155 thick-oxide NMOS fingers, 41 NMOS and 428 PMOS fingers, 16 MIMs and 7 rppd, with 1623 fF of wiring capacitance (1590 fF before the vss bus, the source strips and the tie straps were redrawn for the peak current, and 1456 fF before the strips were first redrawn for current density). A whole `signoff run signoff/pa_core.toml -j 2` took 1 min 49 s, most of it the bench at five corners. Run alone, DRC of the core takes 12 s, LVS 4 s and the extraction 4 s.

## Current density

The metal of the drawn core is held to the limits of the SG13G2 Process Specification, section 2.15, quoted under pa_out. They are electromigration limits for 11 years at 105 C. Every metal element, contact and via is sized for the peak current of the probed rf run at the worst corner, and the mean is listed beside it for information.

### Check

`make metal1-current` runs the check outside CI. It makes the core's GDS and merged extraction if they are out of date, runs the probed rf bench at ff_hot and ff_cold, where the currents are largest, and then `scripts/strip_currents.py check` on build/layout/pa_core.gds. It writes build/metal1/table.md and fails if any element carries a peak current above its limit, naming each such element on stderr. It prints the worst mean and peak margins and the count of elements over the limit on the mean and at the peak. The whole target takes about 4 minutes on one core.

The probed bench is the rf bench as `signoff sim signoff/pa.toml rf` renders it at the corner. The script puts a 0 V source in series with each probed terminal of the merged extraction of the core (the drain and source of each signal inverter's NMOS and PMOS in pa_driver, the vdd terminal of both headers, and the gate, drain and source of the output device) and replaces the bench's measurements by its own over the same last 20 carrier cycles. It prints the mean, the peak of the magnitude and the rms of each current in mA. A probe that finds no device or more than one stops the run. The check takes the larger of the two corners for each figure, and a strip takes the larger of its device's drain and source terminal currents.

The geometry comes from the GDS. For each signal inverter of pa_driver and for the output fingers of pa_out (the fingers whose gate contact lies on the gate bus), the check finds every source and drain strip, its contacts on the Activ and the fingers on either side of it. Each contact takes an equal share of the strip's current. The strip is a line of its own width, and each Via1 on it is a 5 ohm path to the level above, which is taken as equipotential. That is the lowest via resistance of section 2.14, and together with the largest sheet resistance of section 2.13 (135 milliohm for Metal1, 103 milliohm above) it crowds the current into the nearest vias the most. Wider Metal1 that the strip runs into is taken as a short. The result is the largest current in any Metal1 cross-section of the strip, the current of a contact and the largest current of a Via1. The narrow stack above the strip (the Metal2 finger with any Metal3 stitched over it) is then taken as one line from those vias to the plate that it joins or to the vias that take it further up, its levels sharing the current in proportion to width over sheet resistance.

The n-well tie strips are lines fed by the source strips of the header rows that run into them, at half of the header's current for each row, and drained by every Via1 on them. The straps over the lower strips (see pa_driver, Ties) are taken as equipotential, which their Metal3 has under a third of the strip's resistance to justify. Their width is sampled along the line, and each stretch is judged at its own width. Each half of pa_out's gate bus is fed at its gate contacts and drained by the Via1 row of its strap, and the strap by the Via4 of the core's landing. pa_out's vss bus is fed by the source strips that run into it and drained at the vss ports, its levels sharing the current as above.

pa_bias and pa_startup are not computed. Their whole supply current is 0.21 mA when enabled and reaches 1.13 mA (2.05 mA peak) only during the 100 ns kick after each enable, so no element of theirs carries more than 1 mA on the mean, and the kick feed's own track is covered under pa_bias, Ports. The core's straps on Metal2 and above are in the table under pa_core, Supplies.

### Results

The figures after the redraw come from `make metal1-current` on a fresh clone of commit 76c461e, outside CI, on the merged extraction of the redrawn core with the low-pass output network (currents under pa_out, Currents). That run fails, the check exiting with status 1, because nine elements, the Metal2 and Metal3 fingers of the driver's inverters, are over their limit at the peak (worst peak margin 0.31, worst mean margin 1.99); they stay in signoff/pending. The figures before come from the same target on the previous drawing with the same output network, run before any change. Every peak comes from ff_cold and every figure from an extracted layout. Widths are in um and currents in mA. The rows are the elements that were redrawn and those still over the limit at the peak.

| Element | Width before / after | Mean / peak before | Limit before | Margin before, mean / peak | Mean / peak after | Limit after | Margin after, mean / peak |
|---|---|---|---|---|---|---|---|
| pa_out vss bus, Metal1 share | 6.00 / 10.00 | 2.423 / 10.97 | 6.00 | 2.48 / 0.55 | 1.859 / 8.474 | 10.00 | 5.38 / 1.18 |
| pa_out vss bus, Metal2 and Metal3 shares | 6.00 / 10.00 | 3.028 / 13.72 | 12.00 | 3.96 / 0.88 | 2.324 / 10.59 | 20.00 | 8.61 / 1.89 |
| pa_out vss bus, Metal4 share | none / 8.65 | | | | 2.011 / 9.163 | 17.30 | 8.61 / 1.89 |
| Metal2 of pa_out's source strips | 0.38 / 0.50 | 0.167 / 0.758 | 0.76 | 4.55 / 1.00 | 0.168 / 0.766 | 1.00 | 5.96 / 1.31 |
| pa_driver lower n-well tie, xmhdr, Metal1 | 2.80 / 2.80 | 1.980 / 4.547 | 2.80 | 1.41 / 0.62 | 0.446 / 1.013 | 2.80 | 6.28 / 2.77 |
| pa_driver lower n-well tie, xmhdr2, Metal1 | 2.46 / 2.46 | 0.949 / 2.559 | 2.46 | 2.59 / 0.96 | 0.051 / 0.136 | 2.46 | 48.7 / 18.1 |
| Metal2 and Metal3 fingers, pa_driver input inverter NMOS | 0.21 | 0.272 / 1.274 each | 0.6 | 2.21 / 0.47 | unchanged | 0.6 | 2.21 / 0.47 |
| Metal2 finger, pa_driver input inverter PMOS | 0.21 | 0.272 / 1.174 | 0.6 | 2.21 / 0.51 | 0.272 / 1.175 | 0.6 | 2.21 / 0.51 |
| Metal2 and Metal3 fingers, pa_driver middle inverter NMOS | 0.21 | 0.234 / 1.515 each | 0.6 | 2.56 / 0.40 | unchanged | 0.6 | 2.56 / 0.40 |
| Metal2 finger, pa_driver middle inverter PMOS | 0.21 | 0.301 / 1.962 | 0.6 | 1.99 / 0.31 | 0.301 / 1.961 | 0.6 | 1.99 / 0.31 |
| Metal2 and Metal3 fingers, pa_driver last inverter NMOS | 0.21 | 0.282 / 1.546 each | 0.6 | 2.12 / 0.39 | 0.283 / 1.546 each | 0.6 | 2.12 / 0.39 |
| Metal2 finger, pa_driver last inverter PMOS | 0.21 | 0.273 / 1.408 | 0.6 | 2.20 / 0.43 | 0.273 / 1.413 | 0.6 | 2.20 / 0.42 |

The other elements after the redraw, the tightest of each kind:

| Element | Drawn | Mean / peak | Limit | Margin, mean / peak |
|---|---|---|---|---|
| Metal1 strips, pa_driver middle inverter NMOS | 0.21 | 0.053 / 0.346 | 0.36 | 6.74 / 1.04 |
| Metal1 strips, pa_out output fingers | 0.21 | 0.075 / 0.343 | 0.36 | 4.78 / 1.05 |
| Contacts, pa_driver middle inverter NMOS | on a strip | 0.042 / 0.275 | 0.3 | 7.07 / 1.09 |
| Via1, pa_driver middle inverter NMOS strips | columns at 0.41 um pitch | 0.054 / 0.347 | 0.4 | 7.46 / 1.15 |
| Via1, lower n-well tie beside xmhdr | the strap's array and the core's rows | 0.015 / 0.034 | 0.4 | 26.9 / 11.8 |
| pa_driver upper n-well tie, xmhdr, Metal1 | 6.50 | 1.981 / 4.501 | 6.50 | 3.28 / 1.44 |
| Metal4 of pa_out's drain strips | 0.6 | 0.143 / 0.652 | 1.2 | 8.40 / 1.84 |
| pa_out gate bus, each half, Metal1 | 0.60 | 0.000 / 0.273 | 0.60 | over 1000 / 2.21 |
| pa_out gate strap, Metal2 to Metal4, each half | 4.05 each | 0.000 / 5.97 each | 8.1 | over 1000 / 1.36 |
| Via4 of the core's gate landing | 70 at each end | 0.000 / 0.382 | 0.4 | over 1000 / 1.05 |

Every element holds its limit on the mean, the tightest being the Metal2 finger of the middle inverter's PMOS at 1.99. At the peak, pa_out's vss bus, its source strips and both lower n-well tie strips now hold, and so do the core's vss risers (see pa_core, Supplies). The check still fails on nine elements, the Metal2 and Metal3 fingers over the strips of the driver's three signal inverters (peak margins 0.31 to 0.51).

Those fingers cannot be brought within the rule in the drawn area. The PCell's source and drain strips are at a pitch of 0.51 um, so a finger can be at most 0.30 um wide, and every width up to 0.3 um has the same 0.6 mA limit. Each strip must pass its whole current through the fingers at the edge of its Activ, and Metal1 (0.36 mA) with Metal2 to Metal5 (0.6 mA each) hold at most 2.76 mA there. The NMOS strips of the input, middle and last inverters carry 2.55, 3.03 and 3.09 mA peak, against 2.4 mA for Metal2 to Metal5 together, so no stack of levels holds them. A larger strip pitch in the PCell, or twice the fingers at half the width (a change of the schematic, which a simulation would first have to justify), would fix them. The PMOS strips carry 1.17 to 1.96 mA, which a stack of Metal2 to Metal5 (Metal2 to Metal4 for the input and last inverters) would hold. That needs landing bars on Metal3 to Metal5 over each supply plate and the same levels on the drain plates, and it was not drawn in this pass. It adds coupling between x3 and vdrv, which the extraction would have to show.

### Redrawn for current density

| Block | Change | Reason |
|---|---|---|
| pa_driver | a Via1 column along every strip of the three signal inverters, Metal2 fingers (and Metal3 over the NMOS) to a drain plate between the rows, an NMOS vss zone over the substrate tie and the supply plate above the PMOS | the NMOS strips carried their fingers' current to the substrate tie, or to Via1 in their top 2 um only, in 0.21 um of Metal1 |
| pa_driver | both n-well tie strips widened in Metal1 over the headers and 16 um into the core's via rows | each carried half of its header's current past the core's plate in 1 um of Metal1 |
| pa_driver | the supply plates cut back over the lower tie strips, and vdd straps on Metal2 and Metal3 over them with Via1 and Via2 arrays | the lower strips carried half of each header's peak current in Metal1 from the core's last via |
| pa_driver | x2 to xrf2 on Metal4 | the Metal2 riser crossed the middle inverter's NMOS fingers |
| pa_out | a Metal2 to Metal4 strap under each output half of the gate bus, one Via1 between each pair of gate contacts | each end of the 0.6 um bus carried half of the gate's RF current |
| pa_out | the vss bus raised from 6 to 10 um with Metal4 added above the drain strips, and the source strips' Metal2 widened from 0.38 to 0.5 um | the bus and the strips carry the source terminal's peak, which holds the gate-to-source charging current |
| pa_core | both vss risers given the bus's height and its Metal4, with Via3 arrays, and the drain stub carried across the bus to the top edge | the risers carry the bus's current to the vss ports |
| pa_core | the gate landing on the strap's Metal4 (Via4 and TopVia1 only) | the Metal1 to Metal4 stack of the old landing would have overlapped the strap's vias |
| pa_core | Metal2 and Metal3 from the vss rail to the driver's NMOS vss zones | the zones' current reaches the rail without running along the substrate tie's Metal1 |

The sizes in the schematics are unchanged. After the redraw `signoff run -j 2` ends in SIGNOFF PASS with zero DRC errors and an LVS match for signoff/pa_driver.toml, signoff/pa_out.toml (its planted fault still caught) and signoff/pa_core.toml (its planted fault still caught, quiescent current 11.34 to 14.41 mA on Magic's netlist). pa_out is 4 um taller, and the core keeps its outline.

On the merged extraction of the redrawn core with the low-pass output network, the rf bench at tt (`signoff sim signoff/pa.toml rf --corner tt --samples 0`) gives 9.335 dBm, 46.26% drain efficiency and 24.34 mW, with the second and third harmonics at -46.3 and -45.7 dBc. The overlap bound at ss_hot (`signoff sim signoff/pa.toml overlap_bound --corner ss_hot` on the same netlist) gives 7.70 dBm, 37.49% and 20.15 mW, so the project's targets on the bound (7.0 dBm, 35% and 27 mW) still hold there. Neither bench was run on the previous drawing with this output network, so the cost of the extra metal is known only from the extraction, 22 fF more on the drain of pa_out and 33 fF more wiring capacitance in the core. The other corners and the crossings were not rerun on that drawing. On the drawing with the auxiliary slices of output power control, every corner is in the CI run named in the README and every crossing in the crossing record (doc/crossings.md, commit f77e040).
