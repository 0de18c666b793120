pa_startup power-down clamps on pb, nb and vgb with bias_on low

vsup vdd 0 {vdd}

* bias_on falls at 100 ns through a kit buffer, as the sequencer drives it
von on_src 0 pulse({vdd} 0 100n 200p 200p 10u 20u)
ron on_src on_in 1k
xbuf bias_on on_in vdd 0 sg13g2_buf_2

xdut bias_on nb pb vgb vdd 0 pa_startup

* pa_bias devices on pb, nb and vgb
* their other nodes are where power-down holds them: rep, nr and kick at vss, and pkick,
* kickb, pull and down at vdd
xmp1 pb pb vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=2 ad=0.95p as=0.95p pd=5.38u ps=5.38u
xmp2 nb pb vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=2 ad=0.95p as=0.95p pd=5.38u ps=5.38u
xmp3 0 pb vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=4 ad=0.95p as=0.95p pd=5.38u ps=5.38u
xmpu vgb pb vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=0.95p as=0.95p pd=5.38u ps=5.38u
xmn1 nb 0 0 0 sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xmn2 pb nb 0 0 sg13_lv_nmos w=8u l=2u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xmnw vdd nb 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmf 0 0 vgb vgb sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmo vgb vdd vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=8 ad=0.95p as=0.95p pd=5.38u ps=5.38u
xmtn vdd 0 pb 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtp vdd vdd pb vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcf vgb 0 cap_cmim w=36.5u l=36.5u

* each node pulled toward the other rail through about 120 kohm (106 to 132 kohm over the
* corners, 8.7 to 11.9 uA). Even 8.7 uA is fifty times the whole power-down current of pa_bias,
* pa_startup and pa_out at ff_hot (0.167 uA, "Bias, replica and start-up", Results), so no
* leakage of pa_bias can pull harder, and a weak or open clamp shows
xrpb pb 0 0 rppd w=0.5u l=233u
xrnb vdd nb 0 rppd w=0.5u l=233u
xrvgb vdd vgb 0 rppd w=0.5u l=233u

.control
set num_threads=1
save v(vdd) v(bias_on) v(pb) v(nb) v(vgb)
tran 0.1n 600n

* released by bias_on high, then clamped
meas tran vdd_v avg v(vdd) from=500n to=600n
meas tran on_v avg v(bias_on) from=500n to=600n
meas tran pb_open avg v(pb) from=80n to=100n
meas tran nb_open avg v(nb) from=80n to=100n
meas tran vgb_open avg v(vgb) from=80n to=100n
meas tran pb_v avg v(pb) from=500n to=600n
meas tran nb_v avg v(nb) from=500n to=600n
meas tran vgb_v avg v(vgb) from=500n to=600n

let pb_mv = (vdd_v - pb_v) * 1e3
let nb_mv = nb_v * 1e3
let vgb_mv = vgb_v * 1e3
let clamp_mv = pb_mv
if nb_mv > clamp_mv
  let clamp_mv = nb_mv
end
if vgb_mv > clamp_mv
  let clamp_mv = vgb_mv
end

* the clamp test means nothing unless bias_on went low and the pulls moved every node
if on_v > 0.1 * vdd_v
  echo bias_on did not fall
  let clamp_mv = 1e4
end
let pulled_mv = (vdd_v - pb_open) * 1e3
if nb_open * 1e3 < pulled_mv
  let pulled_mv = nb_open * 1e3
end
if vgb_open * 1e3 < pulled_mv
  let pulled_mv = vgb_open * 1e3
end
if pulled_mv < 200
  echo a pull resistor left its node within 200 mV of the clamp rail with bias_on high
  let clamp_mv = 1e4
end

print clamp_mv pb_v nb_v vgb_v pulled_mv
.endc
.end
