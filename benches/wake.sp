* wake: a burst, receive, sleep entered from receive, then a burst fired at power-down release
.param vdd=1.8 hvdd=5.0 hvss=-5.0
.param start=0 pw=5 rzw=5 ncyc=1 iref_on=1

* stimulus, edges on falling clock edges (multiples of 20 ns)
* The first burst leaves both pairs on in receive, so the sleep starts with RZP's gate at HVDD as
* it does in use. The reference pauses while the channel sleeps.
vrst_n rst_n_drv 0 pwl(0 0 20n 0 20.3n {vdd})
vsleep_req sleep_req_drv 0 pwl(0 {vdd} 60n {vdd} 60.3n 0 900n 0 900.3n {vdd} 1300n {vdd} 1300.3n 0)
vfire fire_drv 0 pwl(0 0 400n 0 400.3n {vdd} 420n {vdd} 420.3n 0
+ 1320n 0 1320.3n {vdd} 1340n {vdd} 1340.3n 0)

.include harness.inc
.param t_iref_off=940n t_iref_back=1300n

.include probes.inc

.control
tran 0.05n 2000n 0 0.5n
write wake.raw
.endc
.end
