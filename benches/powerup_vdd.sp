* powerup_vdd: VDD up first under reset, then the HV rails, reset release and a short burst
.param vdd=1.8 hvdd=5.0 hvss=-5.0
.param start=0 pw=5 rzw=5 ncyc=2 iref_on=1
.param vdd_low=1.62

* stimulus, edges on falling clock edges (multiples of 20 ns)
* Reset stays low until the HV rails are up. Three clock edges at the start put the logic in its
* reset state, since it sees no reset edge at time zero, and the clock runs again from just before
* the release.
vrst_n rst_n_drv 0 pwl(0 0 4700n 0 4700.3n {vdd})
vsleep_req sleep_req_drv 0 pwl(0 {vdd} 4740n {vdd} 4740.3n 0)
vfire fire_drv 0 pwl(0 0 5280n 0 5280.3n {vdd} 5300n {vdd} 5300.3n 0)

.include harness.inc
.param vdd_from=0 hv_from=0
.param t_vdd_up=100n t_hv_up=2500n clk_cycles=3 t_clk_back=4600n t_iref=2100n

.include probes.inc
.save v(vdd_source)

.control
tran 0.05n 6100n 0 2n
write powerup_vdd.raw
.endc
.end
