* ron_sweep: the ron bench with the probe at fprobe, for on-resistance against frequency
.param vdd=1.8 hvdd=5.0 hvss=-5.0
.param start=0 pw=5 rzw=5 ncyc=1 iref_on=1
* receive after wake-up, and after the burst once its feedthrough window has passed (tx falls
* near 2305 ns)
.param ron_wake_from=1200n ron_wake_to=1950n ron_from=2850n ron_to=3550n
* The receive power is read once every transition has settled. The HVSS shifters' timer draws
* about 10 uA for up to 600 ns after RZN's command rises at each return.
.param rx_wake_from=1200n rx_wake_to=1950n rx_from=3050n rx_to=3550n
.param fprobe=7.5meg

* stimulus, edges on falling clock edges (multiples of 20 ns)
vrst_n rst_n_drv 0 pwl(0 0 20n 0 20.3n {vdd})
vsleep_req sleep_req_drv 0 pwl(0 {vdd} 60n {vdd} 60.3n 0)
vfire fire_drv 0 pwl(0 0 2000n 0 2000.3n {vdd} 2020n {vdd} 2020.3n 0)

.include harness.inc

* The element is mostly capacitive, so the probe current grows with frequency to keep about 10 mV
* at OUT, as the ron bench has at 7.5 MHz.
iprobe 0 out sin(0 {10.8u*fprobe/7.5meg} {fprobe} 300n)

.ic v(xdut.xcore.gp)=0 v(xdut.xcore.sp)=0 v(xdut.xcore.gn)={hvss} v(xdut.xcore.sn)=0

.control
save v(out) v(rxn) v(tx) v(up) vhvdd#branch vhvss#branch vvdd#branch
tran 0.05n 3550n 0 0.5n
write ron.raw
.endc
.end
