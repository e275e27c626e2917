* ron_sweep: the ron bench with the probe at fprobe, for on-resistance against frequency
.param vdd=1.8 hvdd=5.0 hvss=-5.0
.param start=0 pw=5 rzw=5 ncyc=1 iref_on=1
.param ron_wake_from=600n ron_wake_to=1150n ron_from=2050n ron_to=2750n
.param fprobe=7.5meg

* stimulus, edges on falling clock edges (multiples of 20 ns)
vrst_n rst_n_drv 0 pwl(0 0 20n 0 20.3n {vdd})
vsleep_req sleep_req_drv 0 pwl(0 {vdd} 60n {vdd} 60.3n 0)
vfire fire_drv 0 pwl(0 0 1200n 0 1200.3n {vdd} 1220n {vdd} 1220.3n 0)

.include harness.inc

* The element is mostly capacitive, so the probe current grows with frequency to keep about 10 mV
* at OUT, as the ron bench has at 7.5 MHz.
iprobe 0 out sin(0 {10.8u*fprobe/7.5meg} {fprobe} 300n)

.ic v(xdut.xcore.gp)=0 v(xdut.xcore.sp)=0 v(xdut.xcore.gn)={hvss} v(xdut.xcore.sn)=0

.control
save v(out) v(rxn) v(tx) v(up) vhvdd#branch vhvss#branch vvdd#branch
tran 0.05n 2750n 0 0.5n
write ron.raw
.endc
.end
