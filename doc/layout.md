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
