* powerup_loss_negative: VDD lost in 20 ns inside the first negative slot of a burst, then a burst after it returns
.param vdd=1.8 hvdd=5.0 hvss=-5.0
.param start=0 pw=31 rzw=5 ncyc=2 iref_on=1 bursts=1

* figure windows: the release runs from VDD's source passing vdd_low to |OUT| staying below
* release_limit volts, and OUT and the HV rails' current are taken over the last 3 us without VDD
.param vdd_low=1.62 release_limit=0.1 iwin_from=3u iwin_to=6u

* stimulus, edges on falling clock edges
* Slots are 31 clocks long, so the burst after VDD's return holds MN for the longest pulse. The
* first negative slot runs from 933.3 to 1140 ns. VDD starts to fall at 946.7 ns, a falling clock
* edge, and passes 1.62 V at once at the slow corners, 2 ns later at tt and 3.6 ns later at the fast
* corners. The power-on reset pulls rst_n low on that edge. VDD is back at 6 us and the clock at
* 6.2 us, and the burst after the return follows the 32-clock wake-up hold.
.param t_drop=946.667n
vrst_n rst_n_drv 0 pwl(0 0 20n 0 20.3n {vdd} {t_drop} {vdd} {t_drop+0.3n} 0 6300n 0 6300.3n {vdd})
vsleep_req sleep_req_drv 0 pwl(0 {vdd} 60n {vdd} 60.3n 0 {t_drop} 0 {t_drop+0.3n} {vdd} 6340n {vdd} 6340.3n 0)
vfire fire_drv 0 pwl(0 0 600n 0 600.3n {vdd} 620n {vdd} 620.3n 0
+ 6880n 0 6880.3n {vdd} 6900n {vdd} 6900.3n 0)

.include harness.inc
.param t_ramp=20n t_vdd_up=20n t_vdd_down={t_drop} t_vdd_back=6u
.param clk_cycles=150 t_clk_back=6200n t_iref_off={t_drop} t_iref_back=6200n

* floating gates start off
.ic v(xdut.xcore.gp)=0 v(xdut.xcore.sp)=0 v(xdut.xcore.gn)={hvss} v(xdut.xcore.sn)=0

.include probes.inc
.save v(vdd_source) i(lhvdd) i(lhvss)

.control
tran 0.05n 8300n 0 2n
write powerup_loss_negative.raw
.endc
.end
