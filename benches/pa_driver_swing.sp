pa_driver swing at the output gate, 2.44 GHz, from the input network into the output stage biased by pa_bias and pa_startup
.include "$ROOT/circuits/pa_match.spice"
.include "$ROOT/circuits/pa_out.spice"
.include "$ROOT/circuits/pa_bias.spice"
.include "$ROOT/circuits/pa_startup.spice"

.param f0=2.44e9 pav_dbm=-4
.param vsig={2*sqrt(2*50*1e-3*10**(pav_dbm/10))}

* supplies
vsup vdd 0 {vdd}
vsuppa vdd_pa 0 {vdd_pa}

* bias_on and drv_on held on from the operating point and kick held low, each through
* a kit buffer as the sequencer drives them
venable en_src 0 {vdd}
renable en_src en_in 1k
ron en_src on_in 1k
rkick 0 kick_in 1k
xbufd drv_on en_in vdd 0 sg13g2_buf_2
xbufb bias_on on_in vdd 0 sg13g2_buf_2
xbufk kick kick_in vdd 0 sg13g2_buf_2

* power level 3, the main slice alone
vlow low_src 0 0
rlow low_src low_in 1k
xbufs3 slice_on3 en_in vdd 0 sg13g2_buf_2
xbufs2 slice_on2 low_in vdd 0 sg13g2_buf_2
xbufs1 slice_on1 low_in vdd 0 sg13g2_buf_2
xbufs0 slice_on0 low_in vdd 0 sg13g2_buf_2

* 50 ohm source with -4 dBm available, 50 ohm load
vsrc src 0 dc 0 sin(0 {vsig} {f0} 0.2n)
rsrc src rfin 50
rload rfout 0 50

* wiring around the driver in the drawn core, from the core's extraction less the driver's own:
* 193 fF on the gate, which holds pa_out's gate bus and the band from cc to both of its ends,
* and 1 fF on in
xwin in 0 cparasitic c=1f
xwgate gate 0 cparasitic c=193f

* the driver and its load, with the bias blocks joined as in pa_core. pa_out loads the
* auxiliary outputs with their slices' gates, main_off with the hold device and each slice
* bias with its gate resistor. No wiring of the auxiliary nets is added, because the core
* has not been extracted with them yet
xmatch rfin in gate drain rfout vdd_pa 0 pa_match
xdut in gate gate_a gate_b gate_c main_off drv_on slice_on3 slice_on2 slice_on1 slice_on0 vgb vgb_m vgb_a vgb_b vgb_c vdd 0 pa_driver
xout drain gate gate_a gate_b gate_c main_off rep kick_rep vgb vgb_m vgb_a vgb_b vgb_c 0 pa_out
xbias rep kick_rep vgb nb pb kick vdd 0 pa_bias
xstart bias_on nb pb vgb vdd 0 pa_startup

.control
set num_threads=1
save v(gate) v(xdut.x3) v(rfout) v(vgb) v(xbias.nr)
tran 2p 50n 0 10p

* bias levels, read here because linearize leaves only its own vectors. The reference's
* resistor stays near 0 V if it did not start, and gate_v is then left unprinted so that the row fails
meas tran vgb_end avg v(vgb) from=45.9016n to=50n
meas tran nr_end avg v(xbias.nr) from=45.9016n to=50n
let vgb_v = vgb_end
let vgb_op_v = v(vgb)[0]
print vgb_v vgb_op_v
set started = 1
if nr_end < 0.1
  echo reference did not start
  set started = 0
end

* fundamental over the last ten carrier cycles
linearize v(gate) v(xdut.x3) v(rfout)
let t2 = 50n
let t1 = t2 - 10/2.44e9
let gcos = v(gate)*cos(2*pi*2.44e9*time)
let gsin = v(gate)*sin(2*pi*2.44e9*time)
let xcos = v(xdut.x3)*cos(2*pi*2.44e9*time)
let xsin = v(xdut.x3)*sin(2*pi*2.44e9*time)
let ocos = v(rfout)*cos(2*pi*2.44e9*time)
let osin = v(rfout)*sin(2*pi*2.44e9*time)
meas tran qgcos integ gcos from=45.9016n to=50n
meas tran qgsin integ gsin from=45.9016n to=50n
meas tran qxcos integ xcos from=45.9016n to=50n
meas tran qxsin integ xsin from=45.9016n to=50n
meas tran qocos integ ocos from=45.9016n to=50n
meas tran qosin integ osin from=45.9016n to=50n
meas tran gate_dc_v avg v(gate) from=45.9016n to=50n
let gate_v = 2*sqrt(qgcos^2 + qgsin^2)/(t2 - t1)
let x3_v = 2*sqrt(qxcos^2 + qxsin^2)/(t2 - t1)
let out_v = 2*sqrt(qocos^2 + qosin^2)/(t2 - t1)
let load_dbm = 10*log10(out_v^2/(2*50)/1e-3)

print gate_dc_v x3_v load_dbm
if $started = 1
  print gate_v
end
.endc
.end
