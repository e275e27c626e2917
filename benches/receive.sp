* receive: bursts fired from a settled bias and at the end of a 200 us receive, and the on-resistance there
.param vdd=1.8 hvdd=5.0 hvss=-5.0
.param start=0 pw=5 rzw=5 ncyc=1 iref_on=1 bursts=5

* A first burst after the wake-up leaves RZN on, as every later receive finds it. Burst a (start 0)
* follows it after a short receive, its receive lasts 200 us, and burst c (start 0) is fired at the
* end. Burst b (start 7) follows c after a short receive, and burst d (start 7) ends the second
* 200 us receive. The clock stops through both quiet receives. The probe drives OUT over the last
* 2 us of the first one.
.param fire_first=800n fire_a=1400n fire_c=201740n fire_b=202400n fire_d=402800n
.param rx_from=197.7u rx_to=199.7u ron_long_from=199.9u ron_long_to=201.7u

* stimulus, edges on falling clock edges (multiples of 20 ns)
vrst_n rst_n_drv 0 pwl(0 0 20n 0 20.3n {vdd})
vsleep_req sleep_req_drv 0 pwl(0 {vdd} 60n {vdd} 60.3n 0)
vfire fire_drv 0 pwl(0 0 {fire_first} 0 {fire_first+0.3n} {vdd} {fire_first+20n} {vdd} {fire_first+20.3n} 0
+ {fire_a} 0 {fire_a+0.3n} {vdd} {fire_a+20n} {vdd} {fire_a+20.3n} 0
+ {fire_c} 0 {fire_c+0.3n} {vdd} {fire_c+20n} {vdd} {fire_c+20.3n} 0
+ {fire_b} 0 {fire_b+0.3n} {vdd} {fire_b+20n} {vdd} {fire_b+20.3n} 0
+ {fire_d} 0 {fire_d+0.3n} {vdd} {fire_d+20n} {vdd} {fire_d+20.3n} 0)

.include harness.inc
.param start_b=7 t_start_b=202200n
.param clk_cycles=270 t_clk_back=201700n clk_back_cycles=171 t_clk_again=402760n

* about 10 mV at OUT from the element side, from 199.7 us to 201.7 us: the second source starts 15
* periods after the first and cancels it
iprobe 0 out sin(0 10.8u 7.5meg 199.7u)
iprobe_end 0 out sin(0 -10.8u 7.5meg 201.7u)

.ic v(xdut.xcore.gp)=0 v(xdut.xcore.sp)=0 v(xdut.xcore.gn)={hvss} v(xdut.xcore.sn)=0

.include probes.inc
.save v(fire) vhvdd#branch vhvss#branch vvdd#branch

.control
tran 0.05n 403300n 0 20n
write receive.raw
.endc
.end
