Design review findings
======================

The plan of ginger-burst was reviewed before any circuit was designed, and a second set of cases was raised later against the same plan. Each row below is a fault that was shown with a concrete failing case, the fix taken in the design, and the bench or test that now covers it. Rows D1 to D3 are faults that only the first simulations of the whole amplifier showed. Their notes are in doc/failures.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - At ss_hot a 400 um output device cannot carry the knee current of a 70 ohm load line in saturation at its peak gate voltage, and a model that clips only on the on-resistance line overstates the power.
     - fatal
     - The model takes the knee current as the smaller of the load-line value and the saturation current at the peak gate voltage. The device is 700 um at L = 0.6 um.
     - rf at every corner (output_power), tests/test_pa_model.py (current-limited case)
   * - 2
     - The quiescent current put straight into equation 1 caps the model's peak current far below the device's, so the model chooses loads of 92 to 263 ohm.
     - serious
     - Conduction angle from the gate waveform, unclipped peak from a DC simulation, intercept from continuity.
     - tests/test_pa_model.py, ``make sizing``. The model bench at every corner is not built yet and is listed in signoff/pending.
   * - 3
     - A thick-oxide device shorter than 0.6 um has no 3.3 V rating, so a 2.9 V drain peak at ff_cold cannot be judged.
     - serious
     - Output device, replica and kick replica at L = 0.6 um. Shorter thick-oxide devices are rated 1.65 V.
     - rf at ff_cold and ff_hot (device_rating)
   * - 4
     - After a burst the gated counter is never cleared, so kick does not rise at the next enable and the second burst settles in 250 to 410 ns.
     - serious
     - Synchroniser, counter, kick and ready are cleared asynchronously while en is low or rst_n is low.
     - enable bench (second burst after 100 ns of power-down). The self-checking logic bench is not built yet and is listed in signoff/pending.
   * - 5
     - A synchroniser on the free-running clock draws 2.0 to 2.4 uA at ff_hot, and the power-down total passes 3 uA.
     - serious
     - One clock gate, enabled from en, is the only load on clk, with every flop behind it.
     - powerdown at ff_hot, with the synthesised netlist at transistor level and clk running
   * - 6
     - kick falls 94 to 125 ns after en, the gate behind a 4.4 kohm Rb lags vgb by about 28 ns, and the driver input starts from 0 V, so settle_ns reaches 160 to 200 ns at ss_cold.
     - serious
     - Rb about 1 kohm, the kick replica charges vgb and the gate at the final current density, en tested on both clock phases.
     - enable at every corner, en 0.5 ns before and 0.5 ns after a clock edge
   * - 7
     - The high-pass L match leaves 45 - j20 ohm at the drain at the second harmonic, where the model assumes a short.
     - serious
     - Not taken as planned. A drain tank that brings the second harmonic to 20% of the load needs a loaded Q near 3.3, and with Q = 12 inductors that loses more than a quarter of the power. In a development deck with the gate bias from an ideal source (not kept), a 2.3 nH and a 1.5 nH choke gave 0.2 to 0.6 dB less output power at ss_hot than the 4.6 nH choke. The drain capacitor only trims the load.
     - rf at every corner. The model's harmonic error is left to the model agreement row, listed in signoff/pending.
   * - 8
     - Power-down current averaged over 100 ns, 3.2 clock periods, reads 6% low to 25% high with the clock phase.
     - minor
     - Averaged over the last 250 ns, eight clock periods, of a 500 ns transient.
     - powerdown
   * - 9
     - The wider, longer device doubles the gate capacitance, and the driver grows to about 12 mW.
     - serious
     - Budget revised. The driver is sized from simulation and the DC power row is held at tt.
     - rf at tt (dc_power)
   * - R1
     - A diode-connected replica at ss_cold leaves about 40 mV across its PMOS feed and the kick source, so neither stays in saturation.
     - serious
     - For the plan's 4 mA the case overstates the loss: vgb was 0.934 V at ss_cold, which leaves about 0.2 V, and the feed lost 6% of its current. Once the quiescent current was raised to about 13 mA (row D2), vgb reached 1.10 V at ss and the headroom fell to 35 mV, so the case then held in full. The replica drain is now separated from its gate, and a PMOS follower servo drives vgb with the replica drain about 0.5 V below it (see the bias reference, Replica servo).
     - startup at every corner (iq_rep_ua, headroom_mv, step overshoot of the servo with kick low and high)
   * - R2
     - The idle bench had no stimulus and took only the 2.44 GHz component over 8.2 ns, so an oscillation at 1.83 GHz, or one that never started, would pass.
     - serious
     - The idle bench enables the amplifier from power-down at 2 ns, kicks the load with a 2 mA, 200 ps current pulse at 150 ns, and takes the total AC power in the load over the last 100 ns. A second row, idle_growth, fails when the last 50 ns hold more than 1 dB above the 50 ns before.
     - idle at every corner (stability, idle_growth)
   * - D1
     - With the RF input idle, the driver's middle stage rested on the input stage's trip point, and the header-fed supply closed a slow relaxation loop (-35 dBm at the load at tt).
     - serious
     - The middle stage is AC-coupled and self-biased on its own, so it rests at its own trip point. A skewed middle stage was tried first and cost 3 dB of output power at ss_hot.
     - idle at every corner (stability, idle_growth)
   * - D2
     - The inverter driver through Cc gives about 0.45 V of gate swing amplitude, not 0.55 V, so at a 4 mA quiescent current the output power at ss_hot was 4.3 dBm.
     - fatal
     - The quiescent current was raised to about 13 mA at tt (replica servo, row R1), Cc to 14.7 pF, and every driver stage enlarged (row D3).
     - rf at ss_hot and ss_cold (output_power)
   * - D3
     - At ff_hot the last inverter's crowbar current moved the shared driver supply and the trip points of the first two stages, and with their self-bias nodes closed a 50 MHz loop (-18.3 dBm at the load, growing).
     - serious
     - The first two stages have their own header and decoupling. Both headers are widened and lengthened to L = 0.2 um for power-down leakage.
     - idle at every corner, powerdown at ff_hot
