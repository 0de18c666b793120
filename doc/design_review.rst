Design review findings
======================

The plan of ginger-burst was reviewed before any circuit was designed, and a second set of cases (C1 and C2) was raised later against the same plan. Each row below is a fault that was shown with a concrete failing case, the fix taken in the design, and the bench or test that now covers it. Rows D1 to D4 are faults that only simulations of the whole amplifier showed. Their notes are in doc/failures. Rows S1 to S4 come from a review of the design as built on the schematic, rows R1 to R5 from a review of the plan for the drawn core, rows F1 to F4 from a review of the resonated output gate, and rows H1 to H5 from a review of the plans for the harmonics at the load and for output power control. Row D5 is the miss on the overlap bound that led to it, row D6 a bench that the assembled core broke, rows D7 and D8 faults that the simulations of the power levels showed, and row D9 a gap in the documents that a run of the whole top level showed.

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
     - tests/test_pa_model.py, ``make sizing``, model bench at every corner (model_agreement)
   * - 3
     - A thick-oxide device shorter than 0.6 um has no 3.3 V rating, so a 2.9 V drain peak at ff_cold cannot be judged.
     - serious
     - Output device, replica and kick replica at L = 0.6 um. Shorter thick-oxide devices are rated 1.65 V.
     - rf at ff_cold and ff_hot (device_rating)
   * - 4
     - After a burst the gated counter is never cleared, so kick does not rise at the next enable and the second burst settles in 250 to 410 ns.
     - serious
     - Synchroniser, counter, kick and ready are cleared asynchronously while en is low or rst_n is low.
     - enable bench (second burst after 100 ns of power-down), logic bench (logic_bench, power-down shorter than a clock period and rst_n in every state)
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
     - rf at every corner. The model's harmonic error is left to the model agreement row, which the model bench meets at every corner with the drain's real impedance at the second and third harmonic printed beside it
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
   * - C1
     - A diode-connected replica at ss_cold leaves about 40 mV across its PMOS feed and the kick source, so neither stays in saturation.
     - serious
     - For the plan's 4 mA the case overstates the loss: vgb was 0.934 V at ss_cold, which leaves about 0.2 V, and the feed lost 6% of its current. Once the quiescent current was raised to about 13 mA (row D2), vgb reached 1.10 V at ss and the headroom fell to 35 mV, so the case then held in full. The replica drain is now separated from its gate, and a PMOS follower servo drives vgb with the replica drain about 0.5 V below it (see the bias reference, Replica servo).
     - startup at every corner (iq_rep_ua, headroom_mv, step overshoot of the servo with kick low and high)
   * - C2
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
     - The quiescent current was raised to about 13 mA at tt (replica servo, row C1), Cc to 14.7 pF, and every driver stage enlarged (row D3).
     - rf at ss_hot and ss_cold (output_power)
   * - D3
     - At ff_hot the last inverter's crowbar current moved the shared driver supply and the trip points of the first two stages, and with their self-bias nodes closed a 50 MHz loop (-18.3 dBm at the load, growing).
     - serious
     - The first two stages have their own header and decoupling. Both headers are widened and lengthened to L = 0.2 um for power-down leakage.
     - idle at every corner, powerdown at ff_hot
   * - D4
     - With every multi-finger device in the finger form, the DC power at tt on the schematic was 30.95 mW, above the 30 mW budget of the drawn core.
     - moderate
     - The last and middle driver inverters were cut to about 0.8 of their width. The quiescent current and Cc are unchanged.
     - rf at tt on the extraction (dc_power), the failure note on DC power in the finger form
   * - S1
     - Magic lists one device per finger, about 580 for both blocks. An rf run at tt took 693 s against 61 s, and the enable bench at a 4 ps step would take 41 to 67 minutes a corner on extraction.
     - serious
     - Every RF bench has a 10 ps maximum step, shown at tt to move P_out by at most 0.014 dB, drain efficiency by 0.14 points and settle_ns by 0 ns. The amplifier's benches simulate the merged extraction (6 and 26 devices), which agreed with Magic's netlist within 0.001 dB and 0.012 mW at tt. One enable run on it takes 320 s at tt.
     - the simulation reference of the drawn core (time step, merged against Magic's netlist), CI time
   * - S2
     - A per-finger listing gave 9.13 dBm and 31.5 mW at tt against 8.26 dBm and 27.7 mW, with the same DC drain current.
     - minor
     - The cause is the card's gate resistance per instance (R1). Budget of 30 mW at tt on extraction, met with 29.2 mW, and with 24.5 mW once the output gate was resonated (D5).
     - rf at tt on the extraction (dc_power, output_power)
   * - S3
     - P_out at ss_hot was 6.62 dBm on the schematic, and with the MIM corner at bcs and estimated wiring about 6.2 dBm, so the drawn core could miss the row.
     - serious
     - The finger form (R1) and the smaller driver (D4) leave 7.71 dBm at ss_hot on the extraction, and 6.97 dBm on the schematic at ss with bcs passives. With the resonated gate (D5) the extraction gives 8.39 dBm at ss_hot and 8.29 dBm at ss with bcs passives and 85 C. Cc's top plate is on the gate and its bottom plate on the driver output, in the schematic and in the drawing.
     - rf at every corner on the extraction (output_power), `make crossings` (doc/crossings.md)
   * - S4
     - The choke's supply end was the only AC ground of the output match, so a 1 nH supply lead (15 ohm at 2.44 GHz) moved the drain load, and no bench could see it.
     - serious
     - 20 pF of MIM at the choke's supply end in pa_match. P_out at tt moved 0.126 dB without it and 0.0001 dB with it, with 1 nH and 0.2 ohm in the lead.
     - supply_lead at tt (row supply_lead, at most 0.3 dB)
   * - R1
     - One ng = 140 instance of the output device carries the same current as 140 fingers but shows 34 mS and 0.90 pF at 2.44 GHz against 59 mS and 1.74 pF, because the card adds 35 ohm of gate resistance to each instance.
     - serious
     - Every multi-finger device of pa_out and pa_driver is the finger with the kit's m, in the schematic and in the merged extraction. The design was re-tuned (D4).
     - rf at tt on Magic's netlist against the merged one (recorded once), dc_power and output_power on the extraction
   * - R2
     - With the merged netlist named as pa_out's extracted key, `signoff extract` on that configuration returns the named file, which a fresh clone lacks, and a layout fault would fail in the build.
     - serious
     - The configurations of the drawn blocks and of the assembled core carry no extracted key and are signed off on Magic's netlist. `make extract` and `make merge` build the core's merged netlist, and only signoff/pa.toml names it. A layout fault's build makes only the GDS.
     - the layout faults of signoff/pa_out.toml (a kick replica drain left open) and signoff/pa_core.toml (the vgb wire left short of pa_out), both caught by LVS, a fresh-clone CI run
   * - R3
     - The plan put Cc's top plate on the gate while the schematic's node order put it on the driver output, so LVS would fail.
     - moderate
     - The schematic now lists the gate first (top plate on the gate), and the drawing agrees. The orientation is not counted toward margin.
     - LVS of pa_driver
   * - R4
     - A planted circuit fault in a drawn block only makes its extraction differ from the schematic, which signoff reports as an error.
     - moderate
     - One circuit fault is a decimal slip in the choke's series resistance in pa_match, which stays schematic, caught by output_power on the rf bench. The other, a decimal slip in the reference resistor of pa_bias, which is drawn, is typed into its schematic and its layout script alike, and its build remakes the core's merged extraction, so LVS still matches and the model row moves.
     - the choke_resistance and bias_reference faults of signoff/pa.toml
   * - R5
     - The drain and source metal of pa_out was budgeted at 15 mA mean, below the 14.7 to 19 mA that the stage draws, and no check covers current density.
     - moderate
     - Drain and source metal sized for 20 mA mean and the 50.7 mA peak at ff_cold, against the current densities of the SG13G2 process specification (section 2.15). A later check with a probe on every terminal found the source peak at 77.6 mA, because the source also carries the gate's charging current, so pa_out's vss bus and the core's vss risers were widened and given Metal4. Every element of the core holds its peak except the Metal2 and Metal3 fingers of the driver's inverters, which stay in signoff/pending.
     - `make metal1-current` (scripts/strip_currents.py, outside CI) from probed rf runs at ff_hot and ff_cold on the merged extraction, and the current-density section of the layout reference
   * - D5
     - On the overlap bound (the extraction with the cards' gate overlap put back) the amplifier gave 5.77 dBm and 24.2% at the crossing ss_bcs_hot and 6.10 dBm at ss_hot, because the slow corners were drive-limited and every femtofarad on the output gate cost power there.
     - serious
     - The output gate is resonated by 2.0 nH (Q = 12) to a 10 pF MIM in pa_match. The driver's last stage went to 70/148 um and Cc to 7.3 pF.
     - overlap_bound at every corner in CI (overlap_bound_power, overlap_bound_efficiency, overlap_bound_dc_power), overlap_bound at every crossing in the crossings record
   * - D6
     - With the network deck of the model bench moved onto the drawn core, the idle driver (a linear amplifier at its trip point) replaced the AC ground that the deck had put at the far end of Cc, and with the gate on the resonant interstage branch the small-signal drain impedance became active, so the model bench stopped at tt.
     - moderate
     - The deck holds the gate port at AC ground with 96 pF of MIM, a form tried earlier. The model then reads within 0.36 dB of the transistors at every corner.
     - model at every corner (model_agreement)
   * - F1
     - A DC block whose cold end is vgb's filter puts vgb's 2 pF (-32.6 ohm at 2.44 GHz) in series with the inductor (+27.6 ohm at 1.8 nH) and a 20 pF block, so the branch is -8.3 ohm, about 8 pF more on the gate, and the tank's current runs through vgb.
     - fatal if chosen
     - The block returns to vss.
     - rf and overlap_bound at every corner with the network as built
   * - F2
     - Lg is a short at enable, so Cc, the block and the gate all charge through Rb. With a 20 pF block the time constant is about 37 ns at tt and 42 ns at ss_hot, and a trial settled in 99 ns at ss_hot, near the 100 ns budget with the MIM's wcs spread still to come.
     - serious
     - A 10 pF kit MIM block and Cc halved to 7.3 pF, which the tank allows, give about 19 ns. Enable runs with the kit MIM.
     - enable at every corner on the extraction (enable_time, and the 100 ns budget in the simulation reference of the drawn core)
   * - F3
     - The start-up bench, the evidence for the servo's stability and vgb settling, loaded the gate with Cc alone, a load that no longer exists with the branch.
     - serious
     - Every case of the start-up bench loads the gate with the new Cc and pa_match as built, so the interstage inductor with its Q = 12 resistance and the kit MIM, and the choke and output network on the drain.
     - startup at every corner (bias_startup, and the step overshoot and vgb settling in the bias reference)
   * - F4
     - At 1.8 nH the DC power at tt was 25.6 mW on the extraction and 27.3 mW on the bound, over the revision's 25 and 27 mW, and the driver shrink that closes the gap also lowers the bound at ss_hot.
     - minor
     - The shrink was sized with both DC figures and the bound at ss_hot and at the crossing ss_bcs_hot side by side (table in the RF path reference, Interstage network).
     - rf at tt (dc_power), overlap_bound at tt and ss_hot
   * - H1
     - Power levels set by conducting width alone at full drive: the stage is limited by its on-resistance at every corner, so half the width moves P_out by only 0.9 to 1.6 dB, and no width ratio keeps the first step within a 4 dB window over the corners.
     - fatal
     - Each level below full power removes the main slice and its drive and turns on auxiliary slices with their own drive segments (64, 32 and 16 fingers), chosen from the model's four-level table on the schematic at the five corners and the eight crossings (power level table, model reference Power levels). In the CI run named in the README the steps are 3.38 to 7.34, 5.09 to 6.06 and 5.91 to 6.35 dB and level 0 is at least 14.38 dB below level 3. With a square drive the model puts the knee on the on-resistance line at some lower levels and corners, and the steps hold there too.
     - levels at every corner (level_step_3_2, level_step_2_1, level_step_1_0, level_range), the model benches at every level (model_agreement and level_*_model_agreement), ``make level-table`` at the crossings
   * - H2
     - A second-harmonic trap alone leaves the drain near a parallel resonance between 2.75 and 3.3 f0, and the low-pass section alone gives about 5 dB at 3f0, so H3 would stay near -20 dBc and the larger third-harmonic drain voltage adds to the stress.
     - serious
     - A third-harmonic trap after the series inductor, both traps sized for the MIM corners. A 1.8 nH second-harmonic trap still left the drain resonant near 3f0 (doc/failures/drain-third-harmonic-resonance.md), so it is 2.5 nH with a 0.68 pF drain MIM.
     - rf at every corner (second_harmonic, third_harmonic), the network deck's drain impedance at 2f0 and 3f0 at every corner (model bench), the datasheet's rf points into 2:1 at eight phases
   * - H3
     - The network's loss against the margins left: drain efficiency on the bound at ss_bcs_hot and ss_hot, and P_out into 2:1 at ss_hot, each had less margin than the plan's loss estimates.
     - serious
     - The shunt arm is the device, the feed, the drain MIM and the second-harmonic trap, with the series inductor toward the load, and the feed stays at 4.6 nH. The loss is checked by simulation against all three margins.
     - overlap_bound at every corner in CI and at every crossing in the crossings record, the datasheet's rf points into 2:1
   * - H4
     - Slices switched at their sources with a shared gate conduct whenever the gate is high and the drain low, so an off slice's floating source bus is a switched capacitance on the drain.
     - serious
     - A slice is off only with its gate at 0 V: its segment's header is off, its segment's output is clamped to vss and its gate resistor is switched from vgb to vss. A hold device on the main gate damps the main tank while the main slice is off (doc/failures/idle-slice-feedthrough.md). The stress ratio is at most 0.83 at every level and corner in the CI run.
     - rf, rf_l2, rf_l1 and rf_l0 at every corner (level_3_stress to level_0_stress)
   * - H5
     - Slicing 140 fingers 1 : 1 : 2 : 4 needs fractional fingers, and slices placed about the replica need an even count in each half with boundaries on drain strips.
     - serious
     - The main slice keeps its 140 fingers and the auxiliary slices are 64 more (16, 16 and 32), each split into two even halves mirrored about the replica, so the replica and kick ratios to the main slice are unchanged. With the dummies' vss strips at both ends and even halves, the slice boundaries fall on source strips (layout reference, pa_out). The drain MIM was cut from 0.68 to 0.39 pF for the added drain capacitance.
     - LVS and DRC of pa_out and pa_core, every row on the new extraction, overlap_bound
   * - D7
     - The auxiliary gates, driven without a tank, ran 85 to 127 degrees from the resonated main gate, so with every slice on at full power the schematic gave 8.14 dBm and 29.8% at tt against 9.32 dBm and 46.6%.
     - fatal
     - Level 3 is the main slice alone, and the auxiliary slices are added to the array for the lower levels (doc/failures/aux-slice-phase.md).
     - rf at every corner, levels
   * - D8
     - An off slice's gate, held only through its gate resistor, followed the drain through Cgd, and an idle segment's output and the idle main last inverter's output followed it below vss, 1.51 V across a thin oxide at level 2, ff_cold.
     - serious
     - Output clamps on the segments and a hold device on the main gate (doc/failures/idle-slice-feedthrough.md).
     - rf and the level decks at every corner (stress rows)
   * - D9
     - The stress rows named neither their rating nor their window; a burst's first nanoseconds stress the input inverter's PMOS more, and more drive can pass its rating.
     - serious
     - The datasheet names both; -4 dBm is the maximum drive.
     - none: only the documents changed
