# Output power short at ss_hot with a 4 mA quiescent current

Seen: with the plan's 4 mA quiescent current, the RF path gave 4.3 dBm at ss_hot and 6.0 dBm at ss_cold, against the 6 dBm row. The runs used the schematic driver, networks and output device, with the gate bias taken from an ideal source at the vgb that the replica gives (0.908 V at ss_hot, 0.934 V at ss_cold), in a development deck that is not kept.

Cause: the sizing assumed a 0.55 V sine of gate swing amplitude. The inverter driver, fed from a 1.14 V supply through the coupling capacitor, gives a trapezoid of about 0.45 V amplitude at the gate, and the gate's inversion and Miller capacitance flatten its top. The peak gate voltage was therefore about 1.37 V, and the device's current, not its on-resistance, limited the fundamental. A wider device (1000 um) with a driver and Cc scaled by 1.4 gained only 0.1 dB, because the gate swing shrank with the added capacitance. A larger or a smaller drain load (52 or 88 ohm) moved the power by less than 0.2 dB, and a gate inductor that resonates the gate gave less power than the plain coupling capacitor.

Fix: the quiescent current was raised, which lifts the whole gate waveform. With the gate bias that gives about 11 mA, the same deck gave 6.1 dBm at ss_hot (vgb 1.10 V) and 7.9 dBm at tt (vgb 1.025 V), with 40% drain efficiency at tt. The replica current was raised to match (see the bias reference, Replica servo). Later the driver was upsized as well, see the note on the driver supply loop.

Run: `signoff sim signoff/pa.toml rf --corner ss_hot` with the reworked bias and driver. Its figure is in the results table of the README.
