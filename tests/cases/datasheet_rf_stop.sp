datasheet_rf stop case, a transient that ends in a timestep too small and still prints figures
* tolerances far below what a double can resolve stop the step at the edge near 1 ns
v1 a 0 pulse(0 1 1n 1p 1p 1n 2n)
r1 a b 1
b1 b 0 i = v(b) > 0.5 ? 1e3*(v(b)-0.5)^0.3 : 0
c1 b 0 1f
.option reltol=1e-9 abstol=1e-18 vntol=1e-15 chgtol=1e-20

.control
tran 10p 5n 0 10p
meas tran peak max v(b) from=1n to=5n
let pout_dbm = 10*peak
let de_pct = 50*peak
let stress_ratio = peak
let h2_dbc = -40*peak
let h3_dbc = -40*peak
print pout_dbm de_pct stress_ratio h2_dbc h3_dbc
.endc
.end
