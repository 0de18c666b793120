pa_bias replica feed into rep held at 0.5 V, kick low, reference started by a pull on pb
.include "$ROOT/circuits/pa_out.spice"
.include "$ROOT/circuits/pa_match.spice"

vsup vdd 0 {vdd}
vsuppa vdd_pa 0 {vdd_pa}

* kick held low through 1 kohm
vkick kick_src 0 0
rkick kick_src kick 1k

* replica drains held at their working point, the feed read by vmeas
vrep rep 0 0.5
vkrep kick_rep 0 0.5
vmeas rep_bias rep 0

* pa_startup is not here, so the reference is held off at the operating point and a kit nmos
* pulls pb low for 20 ns to start it
.ic v(nb)=0 v(pb)={vdd}
vstart start_src 0 pulse(0 {vdd} 20n 200p 200p 20n 10u)
rstart start_src start 1k
xmstart pb start 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

xdut rep_bias kick_rep vgb nb pb kick vdd 0 pa_bias

* vgb loaded as built at power level 3: the replica gates and the main slice's Rb of pa_out,
* whose bias switch is on and drawn as a wire, the coupling capacitor to the driver's
* low-impedance output, and pa_match on the gate and drain. the auxiliary slices are off
xout drain gate gate_a gate_b gate_c 0 rep kick_rep vgb vgb 0 0 0 0 pa_out
xcc1 gate 0 cap_cmim w=40u l=40u
xcc2 gate 0 cap_cmim w=40u l=40u
xcc3 gate 0 cap_cmim w=40u l=40u
xmatch rfin in gate drain rfout vdd_pa 0 pa_match
rsrc rfin 0 50
rload rfout 0 50

.control
set num_threads=1
save v(vdd) v(nb) v(pb) v(vgb) i(vmeas)
tran 0.2n 1u 0 1n

meas tran i_rep avg i(vmeas) from=0.9u to=1u
meas tran nb_end avg v(nb) from=0.9u to=1u
meas tran pb_end avg v(pb) from=0.9u to=1u
meas tran vgb_end avg v(vgb) from=0.9u to=1u
let rep_ua = i_rep * 1e6
let nb_v = nb_end
let pb_v = pb_end
let vgb_v = vgb_end

* nb sits at two gate-source voltages while the reference runs and near 0 V when it is off
let supply = v(vdd)[length(time) - 1]
if nb_end < 0.4
  echo reference did not start
  let rep_ua = 1e4
end
if pb_end > supply - 0.3
  echo reference did not start
  let rep_ua = 1e4
end

print rep_ua nb_v pb_v vgb_v
.endc
.end
