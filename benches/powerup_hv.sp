* powerup_hv: HV rails up with VDD absent, then VDD, reset release and a short burst
.param vdd=1.8 hvdd=5.0 hvss=-5.0
.param start=0 pw=5 rzw=5 ncyc=2 iref_on=1

* figure windows: OUT is held while VDD is below vdd_low, and the HV rails' current is averaged
* over iwin once the ramp's charging has settled
.param vdd_low=1.62 iwin_from=4.1u iwin_to=7.1u

* stimulus, edges on falling clock edges (multiples of 20 ns)
* The power-on reset holds rst_n low until 9.2 us, after VDD has passed 1.62 V at every corner
* (8.9 us at tt, 9.1 us at the slow corners). The logic sees no reset edge at time zero, so three
* clock edges at the start put it in its reset state, and the clock then waits for VDD.
vrst_n rst_n_drv 0 pwl(0 0 9200n 0 9200.3n {vdd})
vsleep_req sleep_req_drv 0 pwl(0 {vdd} 9240n {vdd} 9240.3n 0)
vfire fire_drv 0 pwl(0 0 9780n 0 9780.3n {vdd} 9800n {vdd} 9800.3n 0)

.include harness.inc
.param vdd_from=0 hv_from=0
.param t_hv_up=100n t_vdd_up=7100n clk_cycles=3 t_clk_back=9100n t_iref=9100n

.include probes.inc
.save v(vdd_source) i(lhvdd) i(lhvss)

.control
tran 0.05n 10600n 0 2n
write powerup_hv.raw
.endc
.end
