# Replica feed headroom at 85 uA

Seen: at 85 uA a finger the replica needs vgb = 1.10 V at ss_cold and ss_hot, so a diode-connected replica leaves 35 mV across its PMOS feed (headroom_mv at both corners).

Cause: the quiescent current was raised from 4 to about 12 mA for output power, and vgb rose with it while the supply is 1.14 V. A feed in weak inversion would still lose about a third of its current at 85 C.

Fix: the replica drain (rep) is separated from its gate. A PMOS source follower from rep drives vgb, so rep sits about 0.5 V below vgb and the feed keeps 0.57 V or more. The loop is compensated at rep with 2 kohm and 1 pF.

Run: `signoff sim CONFIG startup --corner ss_cold` gives iq_rep_ua = 84.6 (84.8 at tt) and a vgb step response with 2.9% overshoot and no ringing (overshoot_pct).
