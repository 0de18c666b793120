# 50 MHz loop through the driver supply at ff_hot

Seen: after the middle inverter had been AC-coupled, the idle bench still failed at ff_hot with -18.3 dBm at the load and a growing late window (1.7 dB). x3 toggled between 0.1 V and 1.2 V with a period of about 20 ns, and vgb and the output gate followed it. A development copy of the bench with vgb from an ideal source (not kept) still read -21.3 dBm, so the bias was not the cause.

Cause: the three inverters shared vdrv. The last stage's crowbar current moved vdrv, which moved the trip points of the first two stages, and their self-bias nodes (20 kohm with about 1 pF, some 20 ns) closed a slow loop with the last stage.

Fix: the first two stages get their own header and decoupling (vfront), so the last stage's current no longer reaches them. The idle bench then reads -129.3 dBm at ff_hot. In development copies of the driver (not kept), splitting the supply first cost output power at ss_hot (4.0 dBm with a 40 um front header), because the middle stage's own current peaks now fell on a small header. The front header was widened to 360 um and the main header to 1200 um, both at L = 0.2 um to hold the power-down leakage, with 7.5 pF and 30 pF of decoupling.

Runs: `signoff sim signoff/pa.toml idle --corner ff_hot`, `signoff sim signoff/pa.toml rf --corner ss_hot`, `signoff sim signoff/pa.toml powerdown --corner ff_hot`.
