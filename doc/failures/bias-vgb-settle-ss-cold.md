# Slow vgb at ss_cold

Seen: with the constant-gm reference and a diode-connected replica, vgb reached 2% of its final value 327 ns after bias_on at ss_cold, against 70 ns in the enable timeline. At ss_hot it took 167 ns.

Cause: the constant-gm reference gave 16.7 uA to the replica at ss_cold (28 uA at tt), so the kick current was also low. vgb, Cf, the gate and the coupling capacitor were not charged when kick fell, and the 1-finger replica alone then finished the charge with a time constant of several tens of nanoseconds.

Fix: the reference is now threshold-referenced and nearly flat over the corners, the replica drain is separated from vgb by a servo, and a boost path driven from rep charges vgb while rep is high. The kick feed and kick replica join the servo at rep, so the loop holds the final vgb while kick is high.

Run: `signoff sim CONFIG startup --corner ss_cold` gives vgb_settle_ns = 47.8, and ss_hot gives 54.6.
