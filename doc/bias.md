# Bias, replica and start-up

The output device takes its DC gate level from a replica in its own finger array. pa_bias holds a self-biased constant-gm reference, feeds the replica from a PMOS mirror, and charges vgb quickly through a kick replica. pa_startup starts the reference and clamps every bias node in power-down.

## Reference

The reference is a beta multiplier with thin-oxide devices of L = 1 um and longer. The NMOS pair has a 4:1 ratio and a 6.6 kohm rppd resistor in the source of the wide device. Its PMOS unit (20/1 um) sets 28 uA at tt. The NMOS devices are kept at a low W/L (1 and 4 squares) because the wide device holds the full supply from pb in power-down, and a 20 square device leaked 0.3 uA at ff_hot.

nb and pb are the reference rails. pa_startup uses nb to sense that the reference is running, and clamps both rails in power-down.

## Replica and kick

One PMOS unit feeds the 1-finger replica in pa_out. The replica drain (rep) is tied to vgb through a 100 ohm rppd link that carries no DC current, so the replica is diode-connected. Cf (5 pF MIM) filters vgb, and Rb (1 kohm) carries vgb to the output gate. The output device therefore carries 140 times the replica current, plus about 5% from its higher drain voltage.

While kick is high, ten PMOS units feed the 10-finger kick replica (kick_rep), and a PMOS pass device joins kick_rep to vgb. The gate of the ten units is switched between pb and vdd by a transmission gate and a pull-up. Eleven fingers then carry eleven units of current, so vgb is charged at the final current density and does not step when kick falls. With kick low, the pass device opens and the kick replica discharges kick_rep by itself.

## Start-up and power-down

When bias_on rises, the clamps release and a weak pull-up (0.5/4 um) raises the sense node. The sense node turns on a 4/0.13 um NMOS that pulls pb down and starts the reference. When nb carries the reference current, the sense device (2/1 um, gate on nb) pulls the sense node low and the injection stops. The same path starts the reference on a supply ramp with bias_on high.

With bias_on low, pb is clamped to vdd, nb and vgb to vss, and the sense node to vss. Every current of the two blocks is then off, and the output device is off because its gate discharges through Rb.

## Ports

| Block | Port | Direction | Function |
|---|---|---|---|
| pa_out | drain | inout | output device drain |
| pa_out | gate | input | output gate, RF from the driver through Cc, DC from vgb through Rb |
| pa_out | rep | input | replica drain |
| pa_out | kick_rep | input | kick replica drain |
| pa_out | vgb | input | replica gates and the far end of Rb |
| pa_bias | rep, kick_rep, vgb | output | to pa_out |
| pa_bias | nb, pb | inout | reference rails, shared with pa_startup |
| pa_bias | kick | input | logic at vdd, high for 94 to 125 ns after en |
| pa_startup | bias_on | input | logic at vdd, low for power-down |
| pa_startup | nb, pb, vgb | inout | start-up injection and clamps |

The output device has 140 fingers of 5 um (700 um, L = 0.6 um). The replica has 1 finger and the kick replica 10, in the same array with one dummy finger at each end.

## Testbench

The startup testbench holds two copies of pa_bias, pa_startup and pa_out. The output gate is loaded with 10 pF of MIM in place of Cc, and the drain is fed from vdd_pa through 2 ohm. bias_on and kick reach the blocks through sg13g2_buf_2 cells driven through 1 kohm with 200 ps edges.

In case a the supply is steady, and bias_on and kick rise together, kick staying high for 100 ns. The time origin is bias_on at the block crossing 0.6 V. In case b both supplies ramp from 0 V over 1 us with bias_on tied high and kick low, and the time origin is the end of the ramp. The reference current is read as the voltage across its resistor. A time that falls before the end of the ramp is printed as 0, and a reference whose final current stays near zero makes start_ns 10000.

| Figure | Meaning |
|---|---|
| start_ns | worse of the two times to the reference current reaching 90% of its final value |
| vgb_settle_ns | last time vgb is outside 2% of its final value, case a |
| iq_rep_ua | replica current in steady state |
| iq_out_ma | output device current in steady state |
| vgb_v | vgb in steady state |
| headroom_mv | supply minus vgb, the voltage across the replica feed |
| ipd_ua | supply current of pa_bias and pa_startup with bias_on low |

## Results

All figures are from the schematic, each from `signoff sim CONFIG startup --corner X` with the cells pa_out, pa_bias and pa_startup.

| Corner | start_ns | vgb_settle_ns | iq_rep_ua | iq_out_ma | vgb_v | headroom_mv | ipd_ua |
|---|---|---|---|---|---|---|---|
| tt | 5.2 | 73 | 28.1 | 4.10 | 0.866 | 334 | 0.003 |
| ss_cold | 29.3 | 327 | 16.7 | 2.45 | 0.884 | 256 | 0.0001 |
| ss_hot | 42.4 | 167 | 29.1 | 4.19 | 0.915 | 225 | 0.009 |
| ff_cold | 3.6 | 50 | 25.5 | 3.84 | 0.809 | 451 | 0.002 |
| ff_hot | 4.4 | 53 | 44.9 | 6.54 | 0.864 | 396 | 0.105 |

start_ns meets the specification's 50 ns at every corner. In case b the reference reaches 90% before the supply ramp ends at every corner. The power-down current meets its 0.3 uA budget at ff_hot.

The replica current follows the constant-gm reference, which rises with temperature because mobility falls. The quiescent current of the output device is therefore 2.45 mA at ss_cold and 6.54 mA at ff_hot, not 4 mA at every corner. At ss_cold the low current also leaves vgb short of its final value when kick falls, and the replica alone then finishes the charge. vgb settles in 327 ns there, against 70 ns in the enable timeline of the architecture.

## Replica headroom

The diode-connected replica leaves vdd minus vgb across its PMOS feed. A DC operating point was run outside the project with one 20/1 um PMOS unit, mirrored from a 30 uA diode into the 5/0.6 um replica, and the results follow.

| Corner | vgb (V) | feed current (uA) | same unit at 0.54 V drain-source (uA) |
|---|---|---|---|
| tt | 0.871 | 29.24 | 30.09 |
| ss_cold | 0.936 | 28.02 | 29.80 |
| ss_hot | 0.912 | 28.41 | 29.89 |
| ff_cold | 0.825 | 29.72 | 30.36 |
| ff_hot | 0.802 | 29.92 | 30.36 |

About 0.2 V is left at ss_cold, not 40 mV. The feed is at the edge of saturation there, because its output conductance at 0.19 to 0.24 V is about three times that at 0.5 V, and the replica current is 6% below that of the same unit with ample drain voltage (3% at tt). The kick feed has the same headroom and the same loss, so the density match at kick fall holds. The replica drain has not been separated from its gate. A servo on vgb was not built, because a simple follower or transconductor loop has two high-impedance poles on rep and on the 5 pF vgb node and needs either a large capacitor at rep or a loop slower than the enable time.
