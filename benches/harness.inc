* Whole-channel harness: supplies, loads, reference, clock and np_timing through d_cosim

.include ../blocks/np_channel.spice

* ngspice keeps the last definition of a parameter, so a deck that changes the start count in
* mid-run (start_b, t_start_b) or pauses the reference (t_iref_off, t_iref_back) sets them after
* its .include of this file.
.param start_b={start} t_start_b=1 t_iref=0.1n t_iref_off=1 t_iref_back=2

* Supply ramps and clock gating for the power-up benches. By default every supply sits at its level
* from time zero and the clock runs throughout. vdd_from and hv_from scale each supply's level
* before its ramp, and HVSS may start its ramp t_hvss_lag after HVDD's.
.param t_ramp=2u vdd_from=1 hv_from=1
.param t_hv_up=1 t_hvss_lag=0 t_vdd_up=1 t_vdd_down=2 t_vdd_back=3
.param t_clk_on=0 clk_cycles=0 t_clk_back=4 clk_back_cycles=0 t_clk_again=5
.param tclk={1/150meg}
.func bit(n, w) {floor(n/w) - 2*floor(n/(2*w))}

xdut hvdd hvss vdd vgnd iref up down rzp rzn tx sleep out rxn np_channel

* supplies
* 0.1 Ohm of source resistance lets the 100 nF act as the board decoupling
vhvdd hvdd_source 0 pwl(0 {hvdd*hv_from} {t_hv_up} {hvdd*hv_from} {t_hv_up+t_ramp} {hvdd})
rhvdd_source hvdd_source hvdd_board 0.1
chvdd_board hvdd_board 0 100n
rhvdd hvdd_board hvdd_wire 0.5
lhvdd hvdd_wire hvdd 2n

vhvss hvss_source 0 pwl(0 {hvss*hv_from} {t_hv_up+t_hvss_lag} {hvss*hv_from} {t_hv_up+t_hvss_lag+t_ramp} {hvss})
rhvss_source hvss_source hvss_board 0.1
chvss_board hvss_board 0 100n
rhvss hvss_board hvss_wire 0.5
lhvss hvss_wire hvss 2n

vvdd vdd_source 0 pwl(0 {vdd*vdd_from} {t_vdd_up} {vdd*vdd_from} {t_vdd_up+t_ramp} {vdd}
+ {t_vdd_down} {vdd} {t_vdd_down+t_ramp} 0 {t_vdd_back} 0 {t_vdd_back+t_ramp} {vdd})
rvdd_source vdd_source vdd_board 0.1
cvdd_board vdd_board 0 100n
rvdd vdd_board vdd_wire 0.5
lvdd vdd_wire vdd 2n

vground gnd_source 0 0
rgnd_source gnd_source gnd_board 0.1
cgnd_board gnd_board 0 100n
rgnd gnd_board gnd_wire 0.5
lgnd gnd_wire vgnd 2n

* transducer element and LNA input
cout out 0 18p
rout out 0 17k
crxn rxn 0 5p
rrxn rxn 0 10k

* reference current into the pin, with an optional pause for a sleep
iiref 0 iref pwl(0 0 {t_iref} 0 {t_iref+1n} {10u*iref_on} {t_iref_off} {10u*iref_on} {t_iref_off+1n} 0
+ {t_iref_back} 0 {t_iref_back+1n} {10u*iref_on})
riref iref 0 10meg
ciref iref 0 1p

* clock and control pins
* Rising clock edges sit at (k + 0.5) * tclk, so stimulus edges at round times stay clear of them.
* The command pins sit at 0 V until the first clock edge under reset, about 4 ns into the run,
* because the logic sees no reset edge at time zero.
* The clock stops after clk_cycles when that is set, and starts again at t_clk_back, so a phase
* without VDD or a long quiet receive costs few time steps. clk_back_cycles and t_clk_again give a
* second pause. Restart times that are multiples of 20 ns keep every edge on the same grid.
vclk clk_run 0 pulse(0 {vdd} {t_clk_on+tclk/2} 0.3n 0.3n {tclk/2-0.3n} {tclk} {clk_cycles})
vclk_back clk_back clk_run pulse(0 {vdd} {t_clk_back+tclk/2} 0.3n 0.3n {tclk/2-0.3n} {tclk} {clk_back_cycles})
vclk_again clk_source clk_back pulse(0 {vdd} {t_clk_again+tclk/2} 0.3n 0.3n {tclk/2-0.3n} {tclk})
rclk clk_source clk 50
rrst_n rst_n_drv rst_n 50
rfire fire_drv fire 50
rsleep_req sleep_req_drv sleep_req 50

* configuration pins
.subckt harness_strap pin params: value=0 value_b=0 t_b=1
vstrap strap 0 pwl(0 {value} {t_b} {value} {t_b+0.3n} {value_b})
rstrap strap pin 50
.ends harness_strap

xstart11 start11 harness_strap value={vdd*bit(start,2048)} value_b={vdd*bit(start_b,2048)} t_b={t_start_b}
xstart10 start10 harness_strap value={vdd*bit(start,1024)} value_b={vdd*bit(start_b,1024)} t_b={t_start_b}
xstart9 start9 harness_strap value={vdd*bit(start,512)} value_b={vdd*bit(start_b,512)} t_b={t_start_b}
xstart8 start8 harness_strap value={vdd*bit(start,256)} value_b={vdd*bit(start_b,256)} t_b={t_start_b}
xstart7 start7 harness_strap value={vdd*bit(start,128)} value_b={vdd*bit(start_b,128)} t_b={t_start_b}
xstart6 start6 harness_strap value={vdd*bit(start,64)} value_b={vdd*bit(start_b,64)} t_b={t_start_b}
xstart5 start5 harness_strap value={vdd*bit(start,32)} value_b={vdd*bit(start_b,32)} t_b={t_start_b}
xstart4 start4 harness_strap value={vdd*bit(start,16)} value_b={vdd*bit(start_b,16)} t_b={t_start_b}
xstart3 start3 harness_strap value={vdd*bit(start,8)} value_b={vdd*bit(start_b,8)} t_b={t_start_b}
xstart2 start2 harness_strap value={vdd*bit(start,4)} value_b={vdd*bit(start_b,4)} t_b={t_start_b}
xstart1 start1 harness_strap value={vdd*bit(start,2)} value_b={vdd*bit(start_b,2)} t_b={t_start_b}
xstart0 start0 harness_strap value={vdd*bit(start,1)} value_b={vdd*bit(start_b,1)} t_b={t_start_b}
xpw4 pw4 harness_strap value={vdd*bit(pw,16)} value_b={vdd*bit(pw,16)}
xpw3 pw3 harness_strap value={vdd*bit(pw,8)} value_b={vdd*bit(pw,8)}
xpw2 pw2 harness_strap value={vdd*bit(pw,4)} value_b={vdd*bit(pw,4)}
xpw1 pw1 harness_strap value={vdd*bit(pw,2)} value_b={vdd*bit(pw,2)}
xpw0 pw0 harness_strap value={vdd*bit(pw,1)} value_b={vdd*bit(pw,1)}
xrzw4 rzw4 harness_strap value={vdd*bit(rzw,16)} value_b={vdd*bit(rzw,16)}
xrzw3 rzw3 harness_strap value={vdd*bit(rzw,8)} value_b={vdd*bit(rzw,8)}
xrzw2 rzw2 harness_strap value={vdd*bit(rzw,4)} value_b={vdd*bit(rzw,4)}
xrzw1 rzw1 harness_strap value={vdd*bit(rzw,2)} value_b={vdd*bit(rzw,2)}
xrzw0 rzw0 harness_strap value={vdd*bit(rzw,1)} value_b={vdd*bit(rzw,1)}
xncyc5 ncyc5 harness_strap value={vdd*bit(ncyc,32)} value_b={vdd*bit(ncyc,32)}
xncyc4 ncyc4 harness_strap value={vdd*bit(ncyc,16)} value_b={vdd*bit(ncyc,16)}
xncyc3 ncyc3 harness_strap value={vdd*bit(ncyc,8)} value_b={vdd*bit(ncyc,8)}
xncyc2 ncyc2 harness_strap value={vdd*bit(ncyc,4)} value_b={vdd*bit(ncyc,4)}
xncyc1 ncyc1 harness_strap value={vdd*bit(ncyc,2)} value_b={vdd*bit(ncyc,2)}
xncyc0 ncyc0 harness_strap value={vdd*bit(ncyc,1)} value_b={vdd*bit(ncyc,1)}

* timing generator
* Inputs and outputs follow the module's port order, vectors MSB first. The thresholds sit
* together at mid-supply so that a clock edge never passes through an unknown level, which
* Verilog would count as a second edge.
abridge_in [clk rst_n fire
+ start11 start10 start9 start8 start7 start6 start5 start4 start3 start2 start1 start0
+ pw4 pw3 pw2 pw1 pw0 rzw4 rzw3 rzw2 rzw1 rzw0 ncyc5 ncyc4 ncyc3 ncyc2 ncyc1 ncyc0 sleep_req]
+ [logic_clk logic_rst_n logic_fire
+ logic_start11 logic_start10 logic_start9 logic_start8 logic_start7 logic_start6
+ logic_start5 logic_start4 logic_start3 logic_start2 logic_start1 logic_start0
+ logic_pw4 logic_pw3 logic_pw2 logic_pw1 logic_pw0 logic_rzw4 logic_rzw3 logic_rzw2
+ logic_rzw1 logic_rzw0 logic_ncyc5 logic_ncyc4 logic_ncyc3 logic_ncyc2 logic_ncyc1
+ logic_ncyc0 logic_sleep_req] harness_input
.model harness_input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* d_cosim delay stands for a standard-cell flop's clock-to-output time. ngspice lowercases the
* path, and signoff replaces $ROOT with the project root. The decks carry no models either, so
* a hand run starts from the run.sp that signoff sim leaves in its run folder, after make rtl.
atiming [logic_clk logic_rst_n logic_fire
+ logic_start11 logic_start10 logic_start9 logic_start8 logic_start7 logic_start6
+ logic_start5 logic_start4 logic_start3 logic_start2 logic_start1 logic_start0
+ logic_pw4 logic_pw3 logic_pw2 logic_pw1 logic_pw0 logic_rzw4 logic_rzw3 logic_rzw2
+ logic_rzw1 logic_rzw0 logic_ncyc5 logic_ncyc4 logic_ncyc3 logic_ncyc2 logic_ncyc1
+ logic_ncyc0 logic_sleep_req]
+ [logic_up logic_down logic_rzp logic_rzn logic_tx logic_sleep] np_timing
.model np_timing d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/np_timing.vvp"]
+ delay=0.3n)

abridge_out [logic_up logic_down logic_rzp logic_rzn logic_tx logic_sleep]
+ [up_drive down_drive rzp_drive rzn_drive tx_drive sleep_drive] harness_output
.model harness_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=0.3n t_fall=0.3n)

* The generator's output drivers are kit buffers on the chip's own rails, so the commands move
* with the chip ground when a rail-to-rail edge bounces it against the board.
rup up_drive up_in 50
rdown down_drive down_in 50
rrzp rzp_drive rzp_in 50
rrzn rzn_drive rzn_in 50
rtx tx_drive tx_in 50
rsleep sleep_drive sleep_in 50
xbuf_up up_in vgnd vgnd vdd vdd up sky130_fd_sc_hd__buf_2
xbuf_down down_in vgnd vgnd vdd vdd down sky130_fd_sc_hd__buf_2
xbuf_rzp rzp_in vgnd vgnd vdd vdd rzp sky130_fd_sc_hd__buf_2
xbuf_rzn rzn_in vgnd vgnd vdd vdd rzn sky130_fd_sc_hd__buf_2
xbuf_tx tx_in vgnd vgnd vdd vdd tx sky130_fd_sc_hd__buf_2
xbuf_sleep sleep_in vgnd vgnd vdd vdd sleep sky130_fd_sc_hd__buf_2
