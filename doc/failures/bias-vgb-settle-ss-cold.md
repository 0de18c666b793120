# Slow vgb at ss_cold

Seen: at ss_cold vgb reaches 2% of its final value 327 ns after bias_on, against 70 ns in the enable timeline. At ss_hot it takes 167 ns.

Cause: the constant-gm reference gives 16.7 uA to the replica at ss_cold (28 uA at tt), so the kick current is also low. vgb, Cf, the gate and the 10 pF coupling capacitor are not charged when kick falls after 100 ns, and the 1-finger replica alone then finishes the charge with a time constant of several tens of nanoseconds.

Fix: not done. A reference current that is flatter over temperature (a CTAT part added to the constant-gm current) would address both this and the 2.45 to 6.54 mA spread of the quiescent current.

Run: `signoff sim CONFIG startup --corner ss_cold` gives vgb_settle_ns = 327.
