# Disturbance when kick falls

Seen: two kick arrangements failed at tt. With the kick feed switched at its drains and its gates tied to pb, start_ns was 100 ns and vgb_settle_ns 116 ns. With a kick pull-up on vgb and a switched kick follower, vgb jumped 2% when kick fell, and vgb_settle_ns was 101 ns.

Cause: in the first, the kick feed drains rose to vdd when the switches opened and coupled through their gate-drain capacitance into pb, which disturbed the reference for about 40 ns. In the second, the pull-up and the follower that absorbed its current did not turn off at the same instant, and about 600 uA flowed into vgb in between.

Fix: the kick feed gates are switched between pb and vdd through pkick, so pb sees only the small transmission gate. The charge for vgb comes from the boost path, which turns itself off as the servo settles, so nothing that carries current into vgb is switched at kick fall.

Run: `signoff sim CONFIG startup --corner tt` gives start_ns = 12.8 and vgb_settle_ns = 22.0.
