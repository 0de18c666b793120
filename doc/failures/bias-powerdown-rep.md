# Boost path on in power-down

Seen: with the servo and the boost path, pa_bias and pa_startup drew 1.2 mA at tt with bias_on low.

Cause: rep was left floating near vdd in power-down. It turned on xmg, and xmo then drove vgb against the vgb clamp of pa_startup.

Fix: xmcr pulls rep to vss while nb is low. Its gate is held high by a weak 0.5/8 um PMOS and pulled low by an NMOS on nb once the reference runs, so no port was added.

Run: `signoff sim CONFIG startup --corner tt` gives ipd_ua = 0.005, and ff_hot gives 0.167.
