# Replica feed below its row at a crossing

Seen: `make crossings` on a fresh clone of commit ecf849a ran the replica feed testbench of pa_bias at ff devices, wcs passives, 1.26 V and 85 C and gave 59.0 uA, below the 68 uA floor of the block's own row (pa_bias_feed.rep_ua, 68 to 102 uA). The same bench gives 76.3 to 92.2 uA at the five signed-off corners and 72.6 uA at the same crossing at -40 C.

Cause: the reference current is the gate-source voltage of xmn1 across the rppd resistor xr. That voltage falls in the fast corner and with temperature, and at the signed-off corners the fast devices come with bcs resistors, whose lower value offsets it. At this crossing the resistor is at wcs, so both move the current the same way.

Fix: none yet. At the same crossing the amplifier meets every row that the crossings run: on the drawing with the auxiliary slices of output power control (`make crossings` on a clone of commit f77e040) the rf bench gives 9.36 dBm and 46.8% drain efficiency at power level 3, the overlap bound 9.23 dBm and 45.0%, and the core's quiescent current is 9.35 mA against its 9 mA floor, and the feed is again 59.0 uA (9.40 dBm and 45.8% on the low-pass output network before the slices; 9.74 dBm and 50.2% with the earlier high-pass network). A reference that tracks the resistor corner (for example a resistor of the same type in the replica path) is the candidate. The miss stays listed in signoff/pending.

Run: the crossings record (doc/crossings.md), `make crossings` on a fresh clone of commit ecf849a, outside CI.
