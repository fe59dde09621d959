bhisti_bias start-up after a supply ramp of ramp_us

* supply, ramped from zero through a small source resistance
vsup vsrc 0 pwl(0 0 {ramp_us*1u} {vdd})
rsup vsrc vdd 1

* ramp_us as a node voltage, because .control cannot read parameters
vramp ramp 0 {ramp_us}

xdut vdd 0 nbias ncas pbias pcas vcm vcmi bhisti_bias

* reference current, mirror copy into a fixed drain voltage
xmeas dmeas nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
vmeas dfix dmeas 0
vfix dfix 0 0.5

* gate loads of the bias users
xln nbias 0 0 0 sky130_fd_pr__nfet_01v8 L=4 W=45 nf=1 ad=13 as=13 pd=91 ps=91 nrd=0.0064 nrs=0.0064 sa=0 sb=0 sd=0
xlp pbias vdd vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=45 nf=1 ad=13 as=13 pd=91 ps=91 nrd=0.0064 nrs=0.0064 sa=0 sb=0 sd=0
xlnc ncas 0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=30 nf=1 ad=8.7 as=8.7 pd=61 ps=61 nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0
xlpc pcas vdd vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=30 nf=1 ad=8.7 as=8.7 pd=61 ps=61 nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0
xlcm vcm 0 0 0 sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=21 ps=21 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xlci vcmi 0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

.tran 20n {(ramp_us+50)*1u} 0 {ramp_us*1n+0.2u}
.save i(vmeas) i(vsup) v(ramp) v(vdd) v(nbias) v(ncas) v(pbias) v(pcas) v(vcm) v(vcmi)

.control
set num_threads=1
run

let tramp = v(ramp)[0] * 1e-6
let tstart = tramp + 10e-6
let tend = tramp + 50e-6 - 1e-9
meas tran istart find i(vmeas) at=$&tstart
meas tran ifinal find i(vmeas) at=$&tend
meas tran isup find i(vsup) at=$&tend
meas tran vn find v(nbias) at=$&tend
meas tran vnc find v(ncas) at=$&tend
meas tran vp find v(pbias) at=$&tend
meas tran vpc find v(pcas) at=$&tend
meas tran vc find v(vcm) at=$&tend
meas tran vci find v(vcmi) at=$&tend

* a reference below a tenth of its 1 uA never started and reads 0, not a ratio of leakages
let pct = 0
if ifinal > 0.1e-6
  let pct = 100 * istart / ifinal
end
let iref = ifinal * 1e6
let isupply = -isup * 1e6
echo "start_pct = $&pct"
echo "iref_ua = $&iref"
echo "nbias_v = $&vn"
echo "ncas_v = $&vnc"
echo "pbias_v = $&vp"
echo "pcas_v = $&vpc"
echo "vcm_v = $&vc"
echo "vcmi_v = $&vci"
echo "supply_ua = $&isupply"

* CPU time for the record
rusage everything
.endc

.end
