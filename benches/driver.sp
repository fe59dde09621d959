* bhisti_driver headroom and supply rejection at the trough of the supply tone

.param vtrough = {vdd - 0.05}

* supply, trough for the sweep, tone for the transient
vsup vdd 0 dc {vtrough} sin({vdd} 0.05 100k)
vss vss 0 0

* bias stand-in, current follows 1/R of res_high_po
vrref rtop 0 0.1
xrref rtop rbot 0 sky130_fd_pr__res_high_po W=0.6 L=16 mult=1
vrmeas rbot 0 0
fnbias 0 nbias vrmeas 0.0935
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
fpbias pbias 0 vrmeas 0.0935
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
vncas ncas nbias 0.25
vpcas pbias pcas 0.25
vcm vcm 0 0.9

* differential control through the integrator's output resistance
vdiff diff 0 0
ectlp ctlp_s vcm diff 0 0.5
ectln ctln_s vcm diff 0 -0.5
rctlp ctlp_s ctlp 20k
rctln ctln_s ctln 20k

xdut vdd vss ctlp ctln nbias ncas pbias pcas vregp_d vregn bhisti_driver

* ring replica, inverters with input tied to output, widened toward the
* running ring's rail voltage; it still sits above the ring at ss_cold,
* so the headroom figure is pessimistic there
vhdr vregp_d vregp 0
xrn ring ring vregn vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=64 nf=64 ad=9.28 as=9.28 pd=82.56 ps=82.56 nrd=0.0045 nrs=0.0045
xrp ring ring vregp vregp sky130_fd_pr__pfet_01v8_lvt L=0.5 W=128 nf=64 ad=18.56 as=18.56 pd=165.12 ps=165.12 nrd=0.0023 nrs=0.0023
cring vregp vss 100f

.control
set num_threads=1
save v(diff) i(vhdr) v(vregp) v(vregn)
save @m.xdut.xmt1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmt2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmt2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xmdio.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmdio.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xmfl.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmfl.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmflc.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmflc.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmh.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmh.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xmhc.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmhc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xmpb.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmpb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xmpbn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmpbn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmpbnc.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmpbnc.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmcp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xmcpc.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmcpc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xmnf.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmnf.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmnfc.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmnfc.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmft.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmft.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmftc.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmftc.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmvp.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmvp.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xmva.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmva.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmvb.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xmvb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xmvd.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmvd.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xmvm.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmvm.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xmvmc.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmvmc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xmnd.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmnd.msky130_fd_pr__nfet_01v8[vdsat]


* control sweep from floor to full
dc vdiff -0.75 0.75 0.05
let m_mt1 = abs(@m.xdut.xmt1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmt1.msky130_fd_pr__nfet_01v8[vdsat])
let m_mt2 = abs(@m.xdut.xmt2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmt2.msky130_fd_pr__nfet_01v8[vdsat])
let m_m1 = abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m_m2 = abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m_mdio = abs(@m.xdut.xmdio.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmdio.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_mfl = abs(@m.xdut.xmfl.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmfl.msky130_fd_pr__nfet_01v8[vdsat])
let m_mflc = abs(@m.xdut.xmflc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmflc.msky130_fd_pr__nfet_01v8[vdsat])
let m_mh = abs(@m.xdut.xmh.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmh.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_mhc = abs(@m.xdut.xmhc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmhc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_mpb = abs(@m.xdut.xmpb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmpb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_mpbn = abs(@m.xdut.xmpbn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmpbn.msky130_fd_pr__nfet_01v8[vdsat])
let m_mpbnc = abs(@m.xdut.xmpbnc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmpbnc.msky130_fd_pr__nfet_01v8[vdsat])
let m_mcp = abs(@m.xdut.xmcp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmcp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_mcpc = abs(@m.xdut.xmcpc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmcpc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_mnf = abs(@m.xdut.xmnf.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmnf.msky130_fd_pr__nfet_01v8[vdsat])
let m_mnfc = abs(@m.xdut.xmnfc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmnfc.msky130_fd_pr__nfet_01v8[vdsat])
let m_mft = abs(@m.xdut.xmft.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmft.msky130_fd_pr__nfet_01v8[vdsat])
let m_mftc = abs(@m.xdut.xmftc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmftc.msky130_fd_pr__nfet_01v8[vdsat])
let m_mvp = abs(@m.xdut.xmvp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmvp.msky130_fd_pr__pfet_01v8[vdsat])
let m_mva = abs(@m.xdut.xmva.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmva.msky130_fd_pr__nfet_01v8[vdsat])
let m_mvb = abs(@m.xdut.xmvb.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmvb.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m_mvd = abs(@m.xdut.xmvd.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmvd.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_mvm = abs(@m.xdut.xmvm.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmvm.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_mvmc = abs(@m.xdut.xmvmc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmvmc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_mnd = abs(@m.xdut.xmnd.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmnd.msky130_fd_pr__nfet_01v8[vdsat])

* the footer cascode sits in triode as a series switch and is left out of the headroom
let worst = 10
foreach dev m_mt1 m_mt2 m_m1 m_m2 m_mdio m_mfl m_mflc m_mh m_mhc m_mpb m_mpbn m_mpbnc m_mcp m_mcpc m_mnf m_mnfc m_mvp m_mva m_mvb m_mvd m_mvm m_mvmc m_mnd
  let w = vecmin($dev)
  echo "margin $dev $&w"
  if w lt worst
    let worst = w
  end
end
let headroom_mv = worst * 1000
echo "headroom_mv = $&headroom_mv"
let floor_ua = abs(i(vhdr)[0]) * 1e6
let full_ua = abs(i(vhdr)[length(i(vhdr)) - 1]) * 1e6
echo "header_floor_uA = $&floor_ua"
echo "header_full_uA = $&full_ua"
let mid = length(v(vregp)) / 2 - 0.5
let vreg_mid = v(vregp)[mid] - v(vregn)[mid]
echo "replica_rail_v = $&vreg_mid"
let knee_mv = vecmin(m_mftc) * 1000
echo "footer_knee_mv = $&knee_mv"

* supply tone at mid control, two tone periods after one settling period
alter vdiff dc = 0
tran 100n 30u 10u
meas tran ihmax max i(vhdr)
meas tran ihmin min i(vhdr)
meas tran ihavg avg i(vhdr)
* peak-to-peak header current over its mean
let tone_pct = 100 * (ihmax - ihmin) / abs(ihavg)
echo "tone_pct = $&tone_pct"

* CPU time for the record
rusage everything
.endc
.end
