* period reference: one detector leg and one Cref half at the detector's sizes, with mult raised so that they carry no mismatch
.param replica_slope=1e6
vreplica_r replica_r 0 1
xreplica_r replica_r 0 0 sky130_fd_pr__res_high_po w=0.6 l=163.83 mult=10000
vreplica_c replica_c 0 pwl(0 0 1u 1)
xreplica_c replica_c 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=10000
