* powerup_hvss_last: HVDD, then VDD with a reset release into receive, then HVSS, then a short burst
.param vdd=1.8 hvdd=5.0 hvss=-5.0
.param start=0 pw=5 rzw=5 ncyc=2 iref_on=1
.param hvss_last=1

* stimulus, edges on falling clock edges (multiples of 20 ns)
* HVDD ramps from 0.1 us and VDD from 1.2 us, each over 1 us. rst_n is released at 3.2 us, 1 us after
* VDD has reached its level, so the channel has finished its 256-clock hold and sits in receive by
* about 5 us. HVSS ramps from 5.2 us to 6.2 us, and the burst is fired at 6.6 us. The logic sees no
* reset edge at time zero, so three clock edges at the start put it in its reset state.
vrst_n rst_n_drv 0 pwl(0 0 3200n 0 3200.3n {vdd})
vsleep_req sleep_req_drv 0 0
vfire fire_drv 0 pwl(0 0 6600n 0 6600.3n {vdd} 6620n {vdd} 6620.3n 0)

.include harness.inc
.param vdd_from=0 hv_from=0 t_ramp=1u
.param t_hv_up=100n t_hvss_lag=5100n t_vdd_up=1200n t_iref=1200n clk_cycles=3 t_clk_back=3100n

.include probes.inc
.save v(hvss_source)

.control
tran 0.05n 7300n 0 2n
write powerup_hvss_last.raw
.endc
.end
