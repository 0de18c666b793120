pa_driver swing at the output gate, 2.44 GHz, from the input network into the output stage
.include "$ROOT/circuits/pa_match.spice"
.include "$ROOT/circuits/pa_out.spice"

.param f0=2.44e9 pav_dbm=-4
.param vsig={2*sqrt(2*50*1e-3*10**(pav_dbm/10))}

* supplies
vsup vdd 0 {vdd}
vsuppa vdd_pa 0 {vdd_pa}

* drv_on held on from the operating point, through a kit buffer as the sequencer drives it
venable en_src 0 {vdd}
renable en_src en_in 1k
xbufd drv_on en_in vdd 0 sg13g2_buf_2

* 50 ohm source with -4 dBm available, 50 ohm load
vsrc src 0 dc 0 sin(0 {vsig} {f0} 0.2n)
rsrc src rfin 50
rload rfout 0 50

* gate bias near the quiescent level, replica drains near their working point
vgbias vgb_src 0 1.05
rgbias vgb_src vgb 1k
vrep rep 0 0.5
vkick kick_rep 0 0.5

* wiring around the driver in the drawn core, from the core's extraction less the driver's own:
* 188 fF on the gate, which holds pa_out's gate bus and the band from cc to both of its ends,
* and 6 fF on in
xwin in 0 cparasitic c=1f
xwgate gate 0 cparasitic c=163f

xmatch rfin in gate drain rfout vdd_pa 0 pa_match
xdut in gate drv_on vdd 0 pa_driver
xout drain gate rep kick_rep vgb 0 pa_out

.control
set num_threads=1
save v(gate) v(xdut.x3) v(rfout)
tran 2p 50n 0 10p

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

print gate_v gate_dc_v x3_v load_dbm
.endc
.end
