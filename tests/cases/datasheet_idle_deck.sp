datasheet_rf substitution case, the idle bench's load around a stand-in amplifier
vsup vdd 0 1.2
vsuppa vdd_pa 0 1.2
vsrc src 0 0
rsrc src rfin 50
rload rfout 0 50
ikick 0 rfout pulse(0 2m 150n 50p 50p 100p 1)
xpa rfin rfout vdd vdd_pa 0 stand_in
.control
save v(rfout)
tran 10p 300n 0 10p
linearize v(rfout)
meas tran vmean avg v(rfout) from=200n to=300n
let vac = v(rfout) - vmean
let pinst = vac*vac/50
meas tran p_all avg pinst from=200n to=300n
meas tran p_early avg pinst from=200n to=250n
meas tran p_late avg pinst from=250n to=300n
let out_dbm = 10*log10(p_all/1e-3 + 1e-13)
let growth_db = 10*log10((p_late + 1e-13)/(p_early + 1e-13))
print out_dbm growth_db
.endc
.end
