# Bias, replica and start-up

The output device takes its DC gate level from a replica finger in its own array. pa_bias holds a threshold-referenced current reference, feeds the replica from a PMOS mirror, and closes a servo loop that drives vgb so that the replica carries exactly the feed current. The replica drain is held about 0.5 V below vgb, which leaves the feed in saturation at every corner. During kick, a ten-finger kick replica and ten times the feed current join the loop, and a boost path charges vgb, Cf and the output gate. pa_startup starts the reference and clamps the bias nodes in power-down.

## Reference

The reference current is the gate-source voltage of xmn1 (10/1 um, near threshold) across xr, a 9 kohm rppd resistor. xmn2 (8/2 um) is a source follower from nb onto xr, and the PMOS pair xmp1 and xmp2 returns the resistor current to xmn1, so the loop settles where both carry the same current. The current is 40 uA at tt. The gate-source voltage falls with temperature and in the fast corner, which nearly offsets the resistor corners, so the replica current stays between 76 and 93 uA over the corners. A constant-gm reference, used before, followed mobility and gave 17 to 45 uA.

nb sits at the sum of two gate-source voltages, 0.76 to 1.05 V. At ss_cold this leaves xmp2 only 0.09 V, and the reference loses about 4% of its current there, which the results include. Doubling xmn2 restores it but raises the power-down current at ff_hot to 0.26 uA, because xmn2 holds the full supply with its gate at 0 V.

Every PMOS mirror is built from the same unit of 5/0.5 um at 20 uA, and pb is their gate rail. pa_startup senses nb to see that the reference runs.

## Replica servo

Four units (xmp3, 85 uA at tt) feed the replica drain rep. rep drives the gate of xmf, a PMOS source follower whose source is vgb, and one unit (xmpu) biases the follower. The loop therefore sets vgb so that the replica sinks the whole feed current, and no DC current leaves rep. rep sits about 0.5 V below vgb, between 0.43 and 0.56 V over the corners, so the feed keeps at least 0.57 V across it.

xrz and xcc (2 kohm and 1 pF) at rep make rep the dominant pole and add a zero that keeps the follower and the vgb network out of the crossover. Cf is 2 pF. Rb (1 kohm) carries vgb to the output gate.

The output device runs with its drain near the supply and the replica near 0.5 V, so the output device carries 150 to 158 times the replica current instead of 140 times.

## Charge boost and kick

While vgb is below its final value the replica is starved and rep rises toward vdd. rep drives xmg, a thick-oxide NMOS whose drain current is mirrored 1:4 by xmd and xmo into vgb. It delivers several hundred microamperes while rep is high and turns itself off as the loop settles, when xmg carries at most 1.8 uA (ss_hot). xmg is a thick-oxide device so that its threshold tracks the output device and stays above rep in steady state.

While kick is high, pkick is joined to pb by a transmission gate, forty units (xmk1) feed kick_rep, and xmsw joins kick_rep to rep. Eleven units per finger then flow into eleven fingers, so the loop holds the same vgb with eleven times the replica transconductance. When kick falls, pkick is pulled to vdd and xmsw opens. The kick feed and kick replica leave together, so vgb does not step.

Note that nothing that carries current into vgb is switched at kick fall, and the boost turns off by itself. Variants that switched the kick feed at its drain, or a kick pull-up on vgb, disturbed pb or vgb when kick fell.

## Start-up and power-down

When bias_on rises, the clamps release and a weak pull-up (0.5/4 um) raises the sense node. The sense node turns on a 4/0.13 um NMOS that pulls pb down and starts the reference. When nb rises, the sense device (2/1 um, gate on nb) pulls the sense node low and the injection stops. The same path starts the reference on a supply ramp with bias_on high.

With bias_on low, pb is clamped to vdd and nb and vgb to vss. A floating rep would turn on xmg, so rep is pulled to vss by xmcr while nb is low. Its gate node is held high by a 0.5/8 um PMOS and pulled low by an NMOS on nb while the reference runs. The output device is off because its gate discharges through Rb.

The DC operating point with bias_on high and kick low is the enabled state at every corner (op_error_pct below 0.2%).

## Ports

| Block | Port | Direction | Function |
|---|---|---|---|
| pa_out | drain | inout | output device drain |
| pa_out | gate | input | output gate, RF from the driver through Cc, DC from vgb through Rb |
| pa_out | rep | input | replica drain |
| pa_out | kick_rep | input | kick replica drain |
| pa_out | vgb | input | replica gates and the far end of Rb |
| pa_bias | rep, kick_rep | inout | replica drains, fed by the mirror |
| pa_bias | vgb | output | servo output to pa_out |
| pa_bias | nb, pb | inout | reference nodes, shared with pa_startup |
| pa_bias | kick | input | logic at vdd, high for 94 to 125 ns after en |
| pa_startup | bias_on | input | logic at vdd, low for power-down |
| pa_startup | nb, pb, vgb | inout | start-up injection and clamps |

The output device has 140 fingers of 5 um (700 um, L = 0.6 um). The replica has 1 finger and the kick replica 10, in the same array with one dummy finger at each end. The replica sits at the centre of the array and the kick replica is split five and five about it (see the layout reference).

## Testbench

The startup testbench holds four copies of the drawn core, each with a copy of pa_match on its in, gate and drain ports and with rfin and rfout on 50 ohm. The servo therefore drives Rb into Cc, the interstage inductor with its Q = 12 resistance and 10 pF MIM block, and the gate, and the far end of Cc is the driver's own last stage, as in the amplifier. bias_on, drv_on and kick reach the core through sg13g2_buf_2 cells driven through 1 kohm with 200 ps edges. The core's vdd carries the driver, pa_bias and pa_startup, and vdd_pa only the output device.

In case a the supply is steady, and bias_on, drv_on and kick rise together, kick staying high for 100 ns. The time origin is bias_on at the core crossing half the supply. In case b both supplies ramp from 0 V over 1 us with bias_on and drv_on tied high and kick low, and the time origin is the end of the ramp. The reference current is read as the voltage across its resistor. A time that falls before the end of the ramp is printed as 0, and a reference whose resistor voltage stays below 0.1 V makes start_ns 10000. Cases c and d start enabled from the operating point, with kick low and high, and take a load step of about 4 uA at 300 ns, from a source stepping from 1.05 to 1.45 V through 100 kohm into the gate port. The replica node rep is inside the drawn core, so the step enters at the gate, and it reaches vgb through Rb.

| Figure | Meaning |
|---|---|
| start_ns | worse of the two times to the reference current reaching 90% of its final value |
| vgb_settle_ns | last time vgb is outside 2% of its final value, case a |
| iq_out_ma | output device current in steady state |
| icore_ma | vdd current of the core in steady state, enabled with the RF input idle (driver, bias and start-up) |
| vgb_v | vgb in steady state |
| headroom_mv | supply minus vgb, what a diode-connected replica would leave its feed |
| ipd_ua | current of both supplies with bias_on and drv_on low |
| op_error_pct | vgb at the operating point of case c against the final vgb of case a |
| step_peak_mv, step_final_mv | largest excursion of vgb after the load step, and its final change, case c |
| step_settle_ns | last time after the step that vgb is more than 10% of its excursion from its final value, case c |
| kick_peak_mv, kick_final_mv, kick_settle_ns | the same with kick high, case d |

## Results

All figures come from the startup bench at each corner, on the merged extraction of the core (see the simulation reference of the drawn core) and the schematic of pa_match, in the CI run named in the README. The replica feed current is measured on pa_bias alone by its own testbench (see the layout reference, pa_bias), 76.3 to 92.2 uA over the corners on Magic's netlist.

| Corner | start_ns | vgb_settle_ns | iq_out_ma | icore_ma | vgb_v | headroom_mv | ipd_ua |
|---|---|---|---|---|---|---|---|
| tt | 9.5 | 81.6 | 13.01 | 2.83 | 1.059 | 141 | 0.020 |
| ss_cold | 6.0 | 110.3 | 12.64 | 0.69 | 1.104 | 36 | 0.0003 |
| ss_hot | 12.8 | 104.2 | 11.34 | 1.51 | 1.105 | 35 | 0.068 |
| ff_cold | 3.6 | 54.8 | 14.41 | 4.85 | 0.998 | 262 | 0.006 |
| ff_hot | 5.1 | 57.6 | 12.29 | 6.71 | 0.992 | 268 | 1.258 |

start_ns meets 50 ns at every corner, and in case b the reference reaches 90% before the supply ramp ends. The quiescent current stays between 11.3 and 14.4 mA. ipd_ua now counts the driver too, whose headers leak most of the 1.26 uA at ff_hot.

With the driver in the bench, vgb settles later than the 70 ns of the enable timeline at tt, ss_cold and ss_hot. After power-down the driver's self-biased input starts from 0 V, and while it settles the idle last stage moves the far end of Cc, so charge reaches the gate and, through Rb, vgb. At ss_cold vgb is still 4% above its final value 80 ns after enable, and when kick falls at 100 ns it dips by 9% for about 10 ns (a waveform of case a at ss_cold, read from a rerun of the CI run's deck with its vgb written out). The kick feed and the kick replica leave together in balance only when vgb is at its final value, which is the likely cause. It was not separated by a further run. The amplifier's output is not disturbed by this: the enable bench, in which the driver carries RF, is within 1 dB of final power after 29 to 65 ns at every corner and stays there through kick fall.

## Replica headroom

At 85 uA a finger the replica needs vgb = 1.10 V at ss_cold and ss_hot, so a diode-connected replica would leave 35 mV across its feed (headroom_mv). No PMOS feed holds its current there, because even in weak inversion it would lose about a third at 85 C. The replica drain is therefore separated from its gate by the servo, and the feed keeps 0.57 to 0.59 V at ss_cold and ss_hot. The replica current at ss_cold (84.6 uA) is within 0.3% of tt, and is set by the reference alone.

## Servo stability

The load steps of cases c and d show one excursion of vgb, which the servo brings back without ringing. The load on the gate stays, and vgb ends 1.5 to 2.0 mV above its value before the step. The table gives the bench's printed figures, and the waveform at three corners is plotted below.

| Corner | step_peak_mv | step_final_mv | step_settle_ns | kick_peak_mv | kick_final_mv | kick_settle_ns |
|---|---|---|---|---|---|---|
| tt | 2.44 | 1.96 | 74.6 | 1.97 | 1.96 | 40.0 |
| ss_cold | 2.48 | 1.96 | 82.3 | 1.96 | 1.95 | 43.8 |
| ss_hot | 2.30 | 1.74 | 89.3 | 1.74 | 1.74 | 48.9 |
| ff_cold | 1.84 | 1.48 | 53.5 | 1.48 | 1.48 | 31.9 |
| ff_hot | 2.23 | 1.76 | 57.0 | 1.76 | 1.76 | 33.2 |

With kick high the kick replica adds ten times the replica's transconductance to the loop, and vgb reaches its final value without an excursion past it.

### Load step waveform

![vgb after the load step at tt, ss_hot and ff_cold](plots/servo_step.png)

`make servo-step` (scripts/plot_servo.py) runs case c of the startup testbench through signoff's corner deck at tt, ss_hot and ff_cold, writes vgb to a file and reads the step response from the waveform. Overshoot is the largest excursion of vgb beyond its final value (the mean over the last 100 ns), in mV and in percent of the final change. Settling uses the band of step_settle_ns, 10% of the largest excursion, because a 1 mV band is half of the final change and vgb would enter it before its peak. The script fails, naming the corner, when a run stops, when vgb leaves the band or still drifts in the last 200 ns of the run, or when its reading differs from the testbench's own step figures.

The figures below come from `make servo-step` on a clone of commit f77e040 (the drawing with the auxiliary slices of output power control, at power level 3), outside CI, on the merged extraction of the core and the schematic of pa_match, and the plot is that run's. vgb peaks about 35 to 50 ns after the step (read off the plot) and returns to its final value without ringing. The overshoot is the part of the first excursion beyond the final value, which stays because the load on the gate stays.

| Corner | Final change (mV) | Overshoot (mV) | Overshoot (%) | Settling (ns) |
|---|---|---|---|---|
| tt | 1.96 | 0.32 | 16.4 | 68.8 |
| ss_hot | 1.73 | 0.40 | 22.9 | 86.6 |
| ff_cold | 1.48 | 0.24 | 16.0 | 48.3 |

## Whole amplifier

The amplifier's figures with these blocks are in the results table of the README. The gate's DC level settles behind Rb into Cc, the interstage block and the gate's own capacitance, about 19 ns a time constant by estimate, and in the CI run named in the README the enable bench settles within 82.4 ns at every corner at power level 3 and within 73.0 ns at level 0.
