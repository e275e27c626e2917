* mismatch: delay from the up command to the output's half-rail crossing, one pulse
.param vdd=1.8 hvdd=5.0 hvss=-5.0
.param start=0 pw=5 rzw=5 ncyc=1 iref_on=1
.param mc_mm_switch=1

vrst_n rst_n_drv 0 pwl(0 0 20n 0 20.3n {vdd})
vsleep_req sleep_req_drv 0 pwl(0 {vdd} 60n {vdd} 60.3n 0)
vfire fire_drv 0 pwl(0 0 100n 0 100.3n {vdd} 120n {vdd} 120.3n 0)

.include harness.inc

.ic v(xdut.xcore.gp)=0 v(xdut.xcore.sp)=0 v(xdut.xcore.gn)={hvss} v(xdut.xcore.sn)=0

.csparam half_vdd={vdd/2} half_hvdd={hvdd/2}

.control
save v(up) v(out)
tran 0.05n 500n 0 0.5n
meas tran delay_s trig v(up) val=$&half_vdd rise=1 targ v(out) val=$&half_hvdd rise=1
let delay_ns = delay_s * 1e9
print delay_ns
.endc
.end
