* sleep: power-down current of the channel, reference off
.param vdd=1.8 hvdd=5.0 hvss=-5.0
.param start=0 pw=5 rzw=5 ncyc=1 iref_on=0

vrst_n rst_n_drv 0 pwl(0 0 20n 0 20.3n {vdd})
vsleep_req sleep_req_drv 0 {vdd}
vfire fire_drv 0 0

.include harness.inc

.ic v(xdut.xcore.gp)=0 v(xdut.xcore.sp)=0 v(xdut.xcore.gn)={hvss} v(xdut.xcore.sn)=0

.control
save i(vhvdd) i(vhvss) i(vvdd) v(out)
tran 0.1n 1500n 0 1n
* each rail's own current, after the supplies' 100 nF have settled
meas tran hvdd_a avg i(vhvdd) from=1200n to=1500n
meas tran hvss_a avg i(vhvss) from=1200n to=1500n
meas tran vdd_a avg i(vvdd) from=1200n to=1500n
let pd_ua = (abs(hvdd_a) + abs(hvss_a) + abs(vdd_a)) * 1e6
print pd_ua
.endc
.end
