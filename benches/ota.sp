* bhisti_ota integrator in charge transfer, differential and common-mode loop gain

.include transfer_state.inc

* DC servos through 1 GH, open above a few Hz; they set the operating point the SC loops hold in operation
efbp fbp 0 value={v(vcmi)+0.5*(v(outn)-v(outp))}
efbn fbn 0 value={v(vcmi)+0.5*(v(outp)-v(outn))}
lfbp fbp inp 1e9
lfbn fbn inn 1e9
ecm fcm 0 value={v(nbias)+10*(0.5*(v(outp)+v(outn))-v(vcm))}
lcm fcm xota.vctl 1e9

* AC drives through 1 F, connected one pair at a time by alter
vip dip 0 dc 0 ac 0.5
vin din 0 dc 0 ac 0.5 180
cip dip inp 1e-18
cin din inn 1e-18
vop dop 0 dc 0 ac 0.5
von don 0 dc 0 ac 0.5 180
cop dop outp 1e-18
con don outn 1e-18
vcc dcc 0 dc 0 ac 1
ccc dcc xota.vctl 1e-18
vcp dcp 0 dc 0 ac 1
vcn dcn 0 dc 0 ac 1
ccp dcp outp 1e-18
ccn dcn outn 1e-18

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(xota.vctl) i(vmeas) i(vip) i(vin) i(vop) i(von) i(vcc) i(vcp) i(vcn)

op
let offset_mv = 1000*(v(inp)-v(inn))
let idd_ua = 1e6*i(vmeas)
let out_cm_v = (v(outp)+v(outn))/2
echo "offset_mv = $&offset_mv"
echo "idd_ua = $&idd_ua"
echo "out_cm_v = $&out_cm_v"

* Each loop passes two nodes, input and output (differential) or output and CMFB node (common mode).
* One run drives each node; the four admittances follow, and the loop gain is the return ratio of
* their nonreciprocal part, which is the transconductance path. Driving one node alone and taking
* the product of the two transfers would count Cint twice.

* differential, inputs driven
alter cip 1
alter cin 1
ac dec 20 10 1g
let vf = v(inp)-v(inn)
let a = (v(outp)-v(outn))/vf
let y = -0.5*(i(vip)-i(vin))/vf
alter cip 1e-18
alter cin 1e-18

* differential, outputs driven
alter cop 1
alter con 1
ac dec 20 10 1g
let vf = v(outp)-v(outn)
let b = (v(inp)-v(inn))/vf
let y = -0.5*(i(vop)-i(von))/vf
alter cop 1e-18
alter con 1e-18

* common mode, CMFB node driven
alter ccc 1
ac dec 20 10 1g
let vf = v(xota.vctl)
let a = 0.5*(v(outp)+v(outn))/vf
let y = -i(vcc)/vf
alter ccc 1e-18

* common mode, outputs driven together
alter ccp 1
alter ccn 1
ac dec 20 10 1g
let vf = 0.5*(v(outp)+v(outn))
let b = v(xota.vctl)/vf
let y = -(i(vcp)+i(vcn))/vf

* differential return ratio
let den = 1-ac1.a*ac2.b
let yii = ac1.y/den
let yoo = ac2.y/den
let yio = -ac2.b*yii
let yoi = -ac1.a*yoo
let td = -(yoi-yio)*yio/(yii*yoo-yio*yio)

* common-mode return ratio, CMFB node as the input
let den = 1-ac3.a*ac4.b
let yii = ac3.y/den
let yoo = ac4.y/den
let yio = -ac4.b*yii
let yoi = -ac3.a*yoo
let tc = -(yoi-yio)*yio/(yii*yoo-yio*yio)

let tdm = abs(td)
let tcm = abs(tc)
let tdp = 180/pi*cph(td)
let tcp = 180/pi*cph(tc)
let dc_gain_db = db(ac1.a[0])

* The floating CMFB node makes a notch near 30 Hz in which the common-mode return ratio can dip
* through 1, so the crossover is the last falling crossing. Phases are wrapped into one turn
* because cph can run past -360 degrees.
meas ac ugf when tdm=1 fall=last
meas ac cm_ugf when tcm=1 fall=last
meas ac ph_d find tdp at=ugf
meas ac ph_c find tcp at=cm_ugf
let pm_raw = 180+ph_d
let cm_pm_raw = 180+ph_c
let pm_deg = pm_raw-360*floor((pm_raw+180)/360)
let cm_pm_deg = cm_pm_raw-360*floor((cm_pm_raw+180)/360)
let ugf_mhz = ugf/1e6
let cm_ugf_mhz = cm_ugf/1e6
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "dc_gain_db = $&dc_gain_db"

* CPU time for the record
rusage everything
.endc
.end
