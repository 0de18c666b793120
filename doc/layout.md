# Layout

The drawn core is made by one gdstk script for each block in layout/. Every device is the kit's PCell, flattened into a cell of its own name, and the script draws the gate contacts, wiring, vias, ties and port labels in the top cell. Dimensions below are in um.

## pa_out

pa_out is one row of 153 fingers of 5 um at L = 0.6 um, 152.7 um long and 16.5 um high, made by `make gds-pa_out` into build/layout/pa_out.gds. The gate wiring, Rb and the replica drains lie below the row. The source and drain are collected above it, the vss bus on Metal1 to Metal3 over a substrate tie row and the drain on a TopMetal1 plate over the vss bus. Drain and gate therefore meet only at the fingers themselves.

### Finger order

From left to right, at a finger pitch of 0.98 um:

| Island | Fingers | Device | Gate |
|---|---|---|---|
| 1 (76 fingers) | 1 | xmdum1 | vss |
| | 70 | xmout | gate |
| | 5 | xmkick | vgb |
| 2 (1 finger) | 1 | xmrep | vgb |
| 3 (76 fingers) | 5 | xmkick | vgb |
| | 70 | xmout | gate |
| | 1 | xmdum2 | vss |

Adjacent fingers share a source or drain strip. Each output half starts and ends on a source strip, but a group of five kick replica fingers ends on a kick_rep strip, and the single replica finger cannot share its rep strip with anything. The row is therefore cut into three diffusion islands, with the replica alone in the middle one. The breaks are 0.68 um of field, so every gate stays on the 0.98 um grid with one position left empty on each side of the replica. Each dummy has both strips on vss and its gate contacted to its outer source strip.

### Gate, Rb and replica wiring

Every finger has its own gate contact on a poly bar (0.46 um high) below the row, covered by a Metal1 bus 0.6 um high. The output gates of each half share one bar and bus, and the replica and kick replica gates share a third one across the centre, which is vgb. A Metal1 loop 0.6 um wide under the centre joins the inner ends of the two output halves. The gate port is labelled at both outer ends, so the bus is fed from both ends. The thick-oxide marker covers the row and the gate contacts and ends 0.15 um below the gate bus.

Rb (rppd, w = 1 um, l = 3.6 um) lies along the row under its centre, 2.9 um below the fingers and outside the thick-oxide marker. Its left end is taken up to the vgb bus and its right end down to the gate loop. The rep and kick_rep strips leave downward on Metal2 strips 0.38 um wide, and the six kick_rep strips are joined by a Metal3 bar under them.

### Substrate ties

One ptap1 of 152.2 um by 1 um runs along the top of the row, 1 um from the fingers, under the vss bus and tied to it. Every N+ diffusion of the row is within 6 um of it.

### Source and drain metal

Each strip serves at most two fingers, so at the peak drain current of the table below it carries 2 x 50.7 mA / 140 = 0.72 mA, and the 20 mA mean gives 0.29 mA. The current density limits are those of the SG13G2 Process Specification, section 2.15, Maximum Current Densities, for 11 years at 105 C. They are 1 mA/um for Metal1 wider than 0.36 um (0.36 mA for 0.16 to 0.36 um), 2 mA/um for Metal2 to Metal5 wider than 0.3 um (0.6 mA for 0.2 to 0.3 um), 15 mA/um for TopMetal1, 0.3 mA a contact, 0.4 mA a via from Via1 to Via4, and 1.4 mA a TopVia1. Every element below holds the peak current, which is well above the mean.

| Element | Drawn | Carries (peak) | Limit |
|---|---|---|---|
| Contacts, each strip | 14 | 0.72 mA | 4.2 mA |
| Drain strip, Metal1 to Metal3 | 0.21 um each, Via1 to Via3 columns of 11 | 0.72 mA | 4.4 mA a via level |
| Drain strip, Metal4 | 0.6 um, to 1.4 um past the fingers | 0.72 mA | 1.2 mA |
| Drain strip, Via4 and TopVia1 | 3 and 1 at the strip's top end | 0.72 mA | 1.2 mA and 1.4 mA |
| Drain plate, TopMetal1 | 6.3 um by 152.2 um, drain port at its centre | 25.3 mA each side | 94 mA |
| Source strip, Metal1 and Metal2 | 0.21 um and 0.38 um, Via1 column of 12 | 0.72 mA | 1.12 mA |
| vss bus, Metal1 to Metal3 | 6 um by 152.2 um, vss port at both ends | 25.3 mA each end | 30 mA |

The vss bus holds the peak current only when the level above ties vss at both ends of the bus. From one end it still holds the 20 mA mean.

The drain strips are kept at 0.21 um on Metal2 and Metal3 and the source strips end at Metal2, because the coupling between the stacked drain and source strips is the largest part of the drain capacitance. The drain plate sits over the vss bus, and only 1.1 um of each Metal4 strip crosses it.

### Currents

The currents that the metal must carry, with the output device's channel current taken from a copy of the rf bench with a probe on the device, over the same last 20 carrier cycles. These runs are on the schematics of every block, not on the extraction.

| Case | Mean (mA) | Peak (mA) | Source |
|---|---|---|---|
| Design requirement, 85 C | 20 | | budget of the drawn core |
| rf, ff_cold | 16.6 | 50.7 | rf bench on the schematic, drain current probe |
| rf, tt | 14.9 | 38.2 | same |
| rf, ss_hot | 12.9 | 29.0 | same |

The mean channel current agrees with the supply current of vdd_pa within 0.5% in each run.

### Extracted capacitance

`signoff extract signoff/pa_out.toml pa_out` gives Magic's netlist, one device a finger (153), with these wiring capacitances. Magic writes pre_layout=0 on every device, so part of the gate and drain figures replaces the fringe capacitance that the model then leaves out.

| Net | Total (fF) | To vss (fF) | Drain to gate (fF) |
|---|---|---|---|
| drain | 162 | 129 | 32.6 |
| gate | 135 | 102 | 32.6 |

### Ports

| Port | Layer | Place |
|---|---|---|
| drain | TopMetal1 | centre of the drain plate |
| gate | Metal1 | both outer ends of the gate bus |
| rep | Metal2 | lower end of the replica strip |
| kick_rep | Metal3 | left end of the kick_rep bar |
| vgb | Metal1 | left end of the vgb bus |
| vss | Metal3 | both ends of the vss bus |

## pa_driver

pa_driver is drawn as one signal row of inverters along the bottom of the block, with the two supply headers above the row, their decoupling MIMs above the headers and the coupling capacitor Cc as a column at the right-hand edge. The input enters at the left, and the port out is the top plate of Cc on the right-hand edge, which faces pa_out. The block is 360.6 um wide and 182.9 um tall (65,954 um2). layout/pa_driver.py writes it (`make gds-pa_driver`). Every device is the kit's PCell, and the script draws the gate contacts, wiring, ties and port labels in the top cell.

### Floorplan

The rows are listed from the bottom up. The resistors and the AC coupling capacitor sit below the substrate tie under the front end.

| Row | y (um) | Contents |
|---|---|---|
| front-end passives | -40.9 to -1.3 | xrf, xc12, xrf2 |
| substrate tie | 0 to 1 | ptap1 strip under the whole row (vss) |
| NMOS | 2 to 7.6 | xmen_n, xm1n, xm2n, xm3n |
| gate channel | 6.2 to 9.8 | Metal1 joining the two gate bars of each inverter |
| PMOS | 10 to 15.4 | xmen_p, xm1p, xm2p, xm3p |
| n-well tie | 16.5 to 17.5 | ntap1 strip (vdd) |
| header row A | 18.5 to 23.5 | first half of xmhdr2 and xmhdr |
| drv_off channel | 23.7 to 25.3 | Metal1 gate line of both headers |
| header row B | 25.5 to 30.5 | second half of xmhdr2 and xmhdr |
| n-well tie | 31.5 to 32.5 | ntap1 strip (vdd) |
| supply bus | 34 to 37.6 | Metal2 to TopMetal1 stack, one for vfront and one for vdrv |
| decoupling | 38.6 to 142 | vfront array (2 x 1) on the left, vdrv array (4 x 2) on the right |

In the signal row the devices are placed from left to right in signal order: the enable inverter at x = 3 um, the input inverter at 9 um, the middle inverter at 47.5 um and the last inverter at 298.8 um, at the right-hand end of the row, under the end of the vdrv header and next to Cc. x2 runs on Metal2 along the gate channel height from the middle inverter to the last one, about 245 um. xrf lies below the input inverter, xc12 between the two resistors and xrf2 below the middle inverter.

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

### Supplies and decoupling

The inverter PMOS sources are not on vdd. xm1p and xm2p take vfront and xm3p takes vdrv, while all PMOS wells are on vdd. Each supply is one Metal2 plate that covers the upper half of its inverter PMOS, the n-well tie, both header rows and the supply bus, with Via1 on the inverter sources and on the header drains only. The header sources are carried on Metal1 to the n-well tie beside their row. The bus stacks Metal2 to Metal5 and lands the TopMetal1 of its MIM array through TopVia1, outside the bottom plates.

Each decoupling array has its bottom plates joined into one Metal5 sheet and its top plates strapped into one TopMetal1 sheet over the gaps. Both Metal5 sheets (vss) join a 4 um Metal5 strap between the two arrays, which drops through a Metal1 to Metal5 stack onto the substrate tie at the bottom of the row. xmhdr2 sits under the vfront array and xmhdr under the right-hand end of the vdrv array, above xm3p.

### Coupling capacitor

Cc is a column of three 40 um MIMs from x = 320 to 361.2 um and from y = 0 to 125.6 um, with the plate order of the schematic: the top plates (TopMetal1, reached through the PCell's own vias) are out, and the bottom plates (Metal5) are x3. Both plates are joined into sheets in the same way as the decoupling arrays. x3 carries the drive current of the output gate, so it leaves the last inverter's drain plate on a stack of Metal2 to Metal5 that is 7 um wide and runs about 21 um straight into the Metal5 sheet of Cc. Because the interstage inductor of pa_match resonates the gate, this current is only the loss of the tank. In the sign-off run below (Magic's netlist), the fundamental across Cc is at most 0.092 V (ff_hot), which is about 10 mA peak through 7.3 pF against 14 mA for each 7 um Metal level.

### Ties

A ptap1 strip 1 um wide runs under every NMOS, and the NMOS sources reach it on Metal1, so every N+ Activ is within 7 um of a substrate tie (LU.b). Two ntap1 strips 1 um wide run the full length of the n-well, one between the inverter PMOS and header row A and one above header row B, so that every P+ Activ in the well is within 7 um of an n-well tie (LU.a). The n-well extends 1.3 um past the Activ of each ntap1 (NBL.a). The two ntap strips are joined on Metal2 at x = 60 um and x = 236 um, so vdd does not depend on the well.

### Ports

| Port | Layer | Shape |
|---|---|---|
| in | Metal1 | gate channel of the input inverter, at its left end |
| out | TopMetal1 | top-plate sheet of Cc, at the right-hand edge |
| drv_on | Metal1 | gate channel of the enable inverter |
| vdd | Metal1 | lower ntap1 strip |
| vss | Metal1 | ptap1 strip |

### Extraction

`signoff extract signoff/pa_driver.toml pa_driver` lists 393 devices: 21 NMOS and 356 PMOS fingers, 14 MIMs and the two resistors, plus one floating net for each resistor body. The extracted capacitance on the main nets is listed below (Magic's netlist of this layout, coupling to every other net included).

| Net | Total (fF) | Largest parts |
|---|---|---|
| out | 25.4 | x3 12.7, vss 9.1, vdrv 3.5 |
| x3 | 103.6 | vss 61.1, vdrv 22.4, out 12.7, x2 6.6 |
| vdrv | 333.3 | vdd 170.3, vss 99.7, drv_off 34.6, x3 22.4 |
| vfront | 126.9 | vdd 66.2, vss 35.7, drv_off 14.3, x2 7.0 |

The block testbench drives pa_driver from the input network with -4 dBm available from 50 ohm and loads it with the output stage, its gate biased at 1.05 V through 1 kohm. It prints the fundamental at the output gate over the last ten carrier cycles of a 50 ns transient. The row asks for at least 0.36 V at every corner. The values below come from one run of `signoff run signoff/pa_driver.toml -j 2` on this layout, which simulates Magic's netlist of the extracted layout and ends in SIGNOFF PASS with zero DRC errors and an LVS match, and from `signoff sim signoff/pa_driver.toml swing --schematic` at the same five corners on the schematic.

| Corner | Gate fundamental, Magic's netlist (V) | Gate fundamental, schematic (V) |
|---|---|---|
| tt | 0.651 | 0.647 |
| ss_cold | 0.590 | 0.581 |
| ss_hot | 0.580 | 0.571 |
| ff_cold | 0.710 | 0.708 |
| ff_hot | 0.699 | 0.697 |

Magic's netlist reads higher than the schematic at the slow corners because it carries pre_layout=0 on every device, which removes part of the gate overlap capacitance from the card, and Magic does not extract that capacitance back. The overlap bound rows of the amplifier's sign-off put it back.
