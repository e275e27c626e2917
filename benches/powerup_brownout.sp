* powerup_brownout: burst and receive, VDD drops to 0 for 5 us with the HV rails up, then a burst after it returns
.param vdd=1.8 hvdd=5.0 hvss=-5.0
.param start=0 pw=5 rzw=5 ncyc=2 iref_on=1 bursts=2
.param vdd_low=1.62 iwin_from=6.1u iwin_to=9.1u

* stimulus, edges on falling clock edges (multiples of 20 ns)
* VDD starts to fall at 2.1 us and the power-on reset pulls rst_n low where it passes 1.62 V,
* rounded down to a falling clock edge: at once at the slow corners, 2.3 us at tt, 2.46 us at the
* fast corners. The clock stops at 2.6 us and
* restarts once VDD is back at 11.1 us. sleep_req is raised with the reset and dropped after its
* release, as at the start, so that the burst follows the 32-clock wake-up hold instead of the
* 256-clock reset hold.
.param t_por={20n*floor((2100n + 2u*(1 - 1.62/vdd))/20n + 1e-6)}
vrst_n rst_n_drv 0 pwl(0 0 20n 0 20.3n {vdd} {t_por} {vdd} {t_por+0.3n} 0 11200n 0 11200.3n {vdd})
vsleep_req sleep_req_drv 0 pwl(0 {vdd} 60n {vdd} 60.3n 0 {t_por} 0 {t_por+0.3n} {vdd} 11240n {vdd} 11240.3n 0)
vfire fire_drv 0 pwl(0 0 600n 0 600.3n {vdd} 620n {vdd} 620.3n 0
+ 11780n 0 11780.3n {vdd} 11800n {vdd} 11800.3n 0)

.include harness.inc
.param t_vdd_up=20n t_vdd_down=2100n t_vdd_back=9100n
.param clk_cycles=390 t_clk_back=11100n t_iref_off=2100n t_iref_back=11100n

* floating gates start off
.ic v(xdut.xcore.gp)=0 v(xdut.xcore.sp)=0 v(xdut.xcore.gn)={hvss} v(xdut.xcore.sn)=0

.include probes.inc
.save v(vdd_source) i(lhvdd) i(lhvss)

.control
tran 0.05n 12600n 0 2n
write powerup_brownout.raw
.endc
.end
