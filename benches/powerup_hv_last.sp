* powerup_hv_last: VDD with a reset release into receive, then HVDD and HVSS together, then a short burst
.param vdd=1.8 hvdd=5.0 hvss=-5.0
.param start=0 pw=5 rzw=5 ncyc=2 iref_on=1
.param hvss_last=1

* stimulus, edges on falling clock edges (multiples of 20 ns)
* VDD ramps from 0.1 us over 1 us, and rst_n is released at 2.1 us, 1 us after VDD has reached its
* level, so the channel has finished its 256-clock hold and sits in receive by about 3.9 us. Both HV
* rails ramp from 4.1 us to 5.1 us, and the burst is fired at 5.5 us. The logic sees no reset edge
* at time zero, so three clock edges at the start put it in its reset state.
vrst_n rst_n_drv 0 pwl(0 0 2100n 0 2100.3n {vdd})
vsleep_req sleep_req_drv 0 0
vfire fire_drv 0 pwl(0 0 5500n 0 5500.3n {vdd} 5520n {vdd} 5520.3n 0)

.include harness.inc
.param vdd_from=0 hv_from=0 t_ramp=1u
.param t_hv_up=4100n t_vdd_up=100n t_iref=100n clk_cycles=3 t_clk_back=2000n

.include probes.inc
.save v(hvss_source)

.control
tran 0.05n 6200n 0 2n
write powerup_hv_last.raw
.endc
.end
