* power: 63-cycle burst at 7.5 MHz, 12 cycles simulated
.param vdd=1.8 hvdd=5.0 hvss=-5.0
.param start=0 pw=5 rzw=5 ncyc=63 iref_on=1

vrst_n rst_n_drv 0 pwl(0 0 20n 0 20.3n {vdd})
vsleep_req sleep_req_drv 0 pwl(0 {vdd} 60n {vdd} 60.3n 0)
vfire fire_drv 0 pwl(0 0 100n 0 100.3n {vdd} 120n {vdd} 120.3n 0)

.include harness.inc

.ic v(xdut.xcore.gp)=0 v(xdut.xcore.sp)=0 v(xdut.xcore.gn)={hvss} v(xdut.xcore.sn)=0

.control
save v(out) vhvdd#branch vhvss#branch vvdd#branch
tran 0.05n 2100n 0 0.5n
write power.raw
.endc
.end
