* integrator held in the transfer state with its load, shared by the ota and ota_step benches
vdd vdd 0 {vdd}
vss vss 0 0

* bias stand-in for bhisti_bias
ibn vdd nbias 1u
xbn nbias nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
ibp pbias vss 1u
xbp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
encas ncas 0 value={v(nbias)+0.25}
epcas pcas 0 value={v(pbias)-0.25}
vvcm vcm 0 0.9
vvcmi vcmi 0 {vdd/2}

* detector held in transfer, polarity 0
vhi hi 0 {vdd}
rdet det 0 1k
rdetb det_b hi 1k
rrst rst 0 1k
rrstb rst_b hi 1k
rxfer xfer hi 1k
rxferb xfer_b 0 1k
rpol pol 0 1k
rpolb pol_b hi 1k
xpd vdd vss det det_b rst rst_b xfer xfer_b pol pol_b inp inn bhisti_pd

* CMFB held as in transfer, which happens inside the cm1 window: the refresh capacitors sit on
* vcmi and the CMFB sampling capacitors on vcm and nbias, so neither set loads the loops
rcm1 cm1 hi 1k
rcm1b cm1_b 0 1k
rcm2 cm2 0 1k
rcm2b cm2_b hi 1k

vmeas vdd vdd_ota 0
xota vdd_ota vss inp inn outp outn nbias ncas pbias pcas vcm vcmi cm1 cm1_b cm2 cm2_b bhisti_ota

* the ring driver as the load, and the ring as the driver's load
xdrv vdd vss outp outn nbias ncas pbias pcas vregp vregn bhisti_driver
xvco vdd vss vregp vregn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 bhisti_vco
cwp outp 0 20f
cwn outn 0 20f
