* modes: NRZ burst, then a burst cut by a 500 ns reset in its negative phase
.param vdd=1.8 hvdd=5.0 hvss=-5.0
.param start=2 pw=5 rzw=0 ncyc=4 iref_on=1

* stimulus, edges on falling clock edges (multiples of 20 ns, reset on a falling clock edge)
vrst_n rst_n_drv 0 pwl(0 0 20n 0 20.3n {vdd} 1166.67n {vdd} 1166.97n 0 1666.67n 0 1666.97n {vdd})
vsleep_req sleep_req_drv 0 pwl(0 {vdd} 60n {vdd} 60.3n 0)
vfire fire_drv 0 pwl(0 0 400n 0 400.3n {vdd} 420n {vdd} 420.3n 0
+ 1000n 0 1000.3n {vdd} 1020n {vdd} 1020.3n 0)

.include harness.inc

* floating gates start off
.ic v(xdut.xcore.gp)=0 v(xdut.xcore.sp)=0 v(xdut.xcore.gn)={hvss} v(xdut.xcore.sn)=0

* the reset must catch the output at the negative rail
.meas tran out_at_reset_v find v(out) at=1166.67n

.include probes.inc

.control
tran 0.05n 3900n 0 0.5n
write modes.raw
.endc
.end
