* period reference: one detector leg and one Cref half at the detector's drawn sizes, with mult raised so that they carry no mismatch
.param replica_slope=1e6
vreplica_r replica_r 0 1
xreplica_r1 replica_r replica_r1 0 sky130_fd_pr__res_high_po w=0.69 l=47.12 mult=10000
xreplica_r2 replica_r1 replica_r2 0 sky130_fd_pr__res_high_po w=0.69 l=47.12 mult=10000
xreplica_r3 replica_r2 replica_r3 0 sky130_fd_pr__res_high_po w=0.69 l=47.12 mult=10000
xreplica_r4 replica_r3 0 0 sky130_fd_pr__res_high_po w=0.69 l=47.12 mult=10000
vreplica_c replica_c 0 pwl(0 0 1u 1)
xreplica_c1 replica_c 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 mult=10000
xreplica_c2 replica_c 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 mult=10000
