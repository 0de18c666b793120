# Thin-oxide nodes pulled below vss by an idle slice

Seen: the stress ratio on the schematic rose to 0.93 at level 3 and to 0.92 at level 2, both at ff_cold, over the 0.9 of the power-control budget. At level 3 the output of the off segment c swung from -0.28 to +0.28 V; at level 2 the output x3 of the main slice's idle last inverter swung from -0.25 to +0.33 V, which with x2 at 1.26 V puts 1.51 V across that inverter's pmos gate.

Cause: an off slice's gate is held at 0 V only through its 1 kohm gate resistor, so the drain's swing through Cgd moves the gate, and Cc carries it to the segment's output, which a powered-down segment no longer holds. The main gate is worse, because its tank still rings from the drain at 2.44 GHz, and the idle last inverter pulls x3 low only while x2 is high.

Fix: each segment's output is clamped to vss by an nmos while its slice is off (10 um for a and b, 20 um for c; a 2 um clamp still let c swing by 0.28 V), and a 10-finger thick-oxide device on the main gate, switched by main_off, damps the tank while the main slice is off. The stress ratio is then at most 0.85 at every level and corner on the schematic.

Runs: the rf bench at levels 3 and 2 at ff_cold on work copies of the schematic, with every thin-oxide node of the driver printed, then `signoff sim signoff/pa.toml rf_l2 --corner ff_cold --schematic` and the four level decks at the five corners.
