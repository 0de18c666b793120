# Model fed with the planned gate drive

Seen: the sizing model, fed with the planned 0.55 V sine at the gate, vgb at 4 mA of quiescent current, the ideal L match's load of 71.75 ohm and a fixed 0.6 dB network loss, predicted 7.9 dBm at ss_hot for the 700 um device, where the transistors gave 4.3 dBm at the planned bias.

Cause: none of those inputs is what the amplifier has. The inverter driver gives a trapezoid, not a sine, the bias was raised to about 13 mA, and the device's own output capacitance and the drain wiring move the drain load. The model bench measures a gate fundamental of 0.54 to 0.67 V, vgb of 0.99 to 1.10 V, a drain load of 52 to 58 ohm and a network loss of 0.81 to 1.17 dB over the five corners.

Fix: the model takes every input from block simulations at the corner (benches/power_model.py), and is compared with the rf bench of the same corner in every sign-off run. Its error is then below 0.4 dB at every corner.

Run: `signoff sim` of the model bench at each corner, on the merged extraction of the drawn core.
