* Cint starts with the differential charge that it holds at lock, so the loop has little to
* acquire and the windows can open early. The start is the locked ctlp - ctln of each corner's
* last whole run (-0.13, +0.01 and -0.05 V at tt, ss_cold and ff_hot), told apart by the
* corner's supply. A sample, temperature or crossing that locks elsewhere settles later, and
* the worst single cycle of each window shows it.
.param control_start = {vdd < 1.71 ? 0.01 : (vdd < 1.89 ? -0.13 : -0.05)}
.ic v(xdut.ctlp)={control_start/2} v(xdut.ctln)={-control_start/2} v(xdut.inp)=0 v(xdut.inn)=0

* The bias cell's vcm overshoots at power-up and settles over 3 to 4 us, and the output common
* mode follows it through the CMFB and moves the ring by up to 0.7%. The CMFB node starts 0.25 V
* above the outputs, which takes most of that transient out (tt and ff_hot).
.ic v(xdut.xota.vctl)=0.25
