* powerup_loss_late: VDD lost in 20 ns inside a positive slot, a negative slot and a receive, each time with rst_n still high
.param vdd=1.8 hvdd=5.0 hvss=-5.0
.param start=0 pw=31 rzw=5 ncyc=2 iref_on=1 bursts=1

* figure windows: each of the drops runs from VDD's source passing vdd_low to |OUT| staying below
* release_limit volts, and OUT and the HV rails' current are taken over the last iwin_length of
* each time without VDD, the switches' state at its end
.param vdd_low=1.62 release_limit=0.1 iwin_length=3u drops=3

* stimulus, edges on falling clock edges
* The power-on reset is taken as too slow to see any of the drops, so rst_n stays high while VDD falls
* and the shifters lose their commands with VDD itself. It pulses low as VDD returns, which puts
* the generator back in its reset state before the commands have a supply again. sleep_req rises
* with each reset and falls after its release, so that the next burst follows the 32-clock
* wake-up hold instead of the 256-clock reset hold.
* The first positive slot of the first burst runs from 693.3 to 900 ns, and VDD starts to fall at
* 706.7 ns. VDD returns at 6 us and the clock at 6.2 us. The second burst's first negative slot
* runs from 7213.3 to 7420 ns, and VDD starts to fall again at 7226.7 ns. VDD returns at 12.5 us
* and the clock at 12.7 us, and the burst after that return holds MP and MN for the longest pulse.
* The channel is back in receive by 14.55 us, with RZN's shifter on, and VDD falls a third time at
* 14.8 us and stays away to the end of the run.
.param t_drop=706.667n t_back=6u t_drop2=7226.667n t_back2=12.5u t_drop3=14800n
vrst_n rst_n_drv 0 pwl(0 0 20n 0 20.3n {vdd} 6000n {vdd} 6000.3n 0 6300n 0 6300.3n {vdd}
+ 12500n {vdd} 12500.3n 0 12800n 0 12800.3n {vdd})
vsleep_req sleep_req_drv 0 pwl(0 {vdd} 60n {vdd} 60.3n 0 6000n 0 6000.3n {vdd} 6340n {vdd} 6340.3n 0
+ 12500n 0 12500.3n {vdd} 12840n {vdd} 12840.3n 0)
vfire fire_drv 0 pwl(0 0 600n 0 600.3n {vdd} 620n {vdd} 620.3n 0
+ 6880n 0 6880.3n {vdd} 6900n {vdd} 6900.3n 0
+ 13380n 0 13380.3n {vdd} 13400n {vdd} 13400.3n 0)

.include harness.inc
.param t_ramp=20n t_vdd_up=20n t_vdd_down={t_drop} t_vdd_back={t_back}
.param clk_cycles=115 t_clk_back=6200n clk_back_cycles=160 t_clk_again=12700n
.param t_iref_off={t_drop} t_iref_back=6200n

* The harness drops VDD and the reference and stops the clock only so often, so the run adds the
* later drops to those sources.
.csparam vdd_level={vdd} iref_level={10u*iref_on}
.csparam vdd_fall={t_drop} vdd_gone={t_drop+t_ramp} vdd_rise={t_back} vdd_up={t_back+t_ramp}
.csparam vdd_fall2={t_drop2} vdd_gone2={t_drop2+t_ramp} vdd_rise2={t_back2} vdd_up2={t_back2+t_ramp}
.csparam iref_gone={t_drop+1n} iref_back=6200n iref_up=6201n iref_fall2={t_drop2} iref_gone2={t_drop2+1n}
.csparam iref_back2=12700n iref_up2=12701n vdd_fall3={t_drop3} vdd_gone3={t_drop3+t_ramp} iref_gone3={t_drop3+1n}
.csparam clock_low={tclk/2-0.3n} clock_high={vdd} clock_period={tclk} clock_start={12700n+tclk/2}

* floating gates start off
.ic v(xdut.xcore.gp)=0 v(xdut.xcore.sp)=0 v(xdut.xcore.gn)={hvss} v(xdut.xcore.sn)=0

.include probes.inc
.save v(vdd_source) i(lhvdd) i(lhvss)

.control
alter @vvdd[pwl] = [ 0 $&vdd_level $&vdd_fall $&vdd_level $&vdd_gone 0 $&vdd_rise 0 $&vdd_up $&vdd_level $&vdd_fall2 $&vdd_level $&vdd_gone2 0 $&vdd_rise2 0 $&vdd_up2 $&vdd_level $&vdd_fall3 $&vdd_level $&vdd_gone3 0 ]
alter @iiref[pwl] = [ 0 0 1e-10 0 1.1e-9 $&iref_level $&vdd_fall $&iref_level $&iref_gone 0 $&iref_back 0 $&iref_up $&iref_level $&iref_fall2 $&iref_level $&iref_gone2 0 $&iref_back2 0 $&iref_up2 $&iref_level $&vdd_fall3 $&iref_level $&iref_gone3 0 ]
alter @vclk_again[pulse] = [ 0 $&clock_high $&clock_start 3e-10 3e-10 $&clock_low $&clock_period 319 ]
tran 0.05n 20100n 0 2n
write powerup_loss_late.raw
.endc
.end
