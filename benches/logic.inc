* Logic bench harness: np_timing through d_cosim driving the fitted channel model

.param tclk={1/150meg}

xdut_model hvdd hvss vdd vgnd iref up down rzp rzn tx sleep out rxn logic_channel
.subckt logic_channel hvdd hvss vdd vgnd iref up down rzp rzn tx sleep out rxn
nmodel hvdd hvss vdd vgnd iref up down rzp rzn tx sleep out rxn np_fit
.ends logic_channel

* supplies
* 0.1 Ohm of source resistance lets the 100 nF act as the board decoupling
vhvdd hvdd_source 0 {hvdd}
rhvdd_source hvdd_source hvdd_board 0.1
chvdd_board hvdd_board 0 100n
rhvdd hvdd_board hvdd_wire 0.5
lhvdd hvdd_wire hvdd 2n

vhvss hvss_source 0 {hvss}
rhvss_source hvss_source hvss_board 0.1
chvss_board hvss_board 0 100n
rhvss hvss_board hvss_wire 0.5
lhvss hvss_wire hvss 2n

vvdd vdd_source 0 {vdd}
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

* about 10 mV of echo at OUT from the element side, so that RXN shows when the switches pass it
iecho 0 out sin(0 10.8u 7.5meg 0)

* reference current into the pin
iiref 0 iref pwl(0 0 0.1n 0 1.1n 10u)
riref iref 0 10meg
ciref iref 0 1p

* clock, rising edges at (k + 0.5) * tclk
vclk clk_source 0 pulse(0 {vdd} {tclk/2} 0.3n 0.3n {tclk/2-0.3n} {tclk})
rclk clk_source clk 50

* timing generator, ports in the module's order, vectors MSB first
abridge_in [clk rst_n fire
+ start11 start10 start9 start8 start7 start6 start5 start4 start3 start2 start1 start0
+ pw4 pw3 pw2 pw1 pw0 rzw4 rzw3 rzw2 rzw1 rzw0 ncyc5 ncyc4 ncyc3 ncyc2 ncyc1 ncyc0 sleep_req]
+ [logic_clk logic_rst_n logic_fire
+ logic_start11 logic_start10 logic_start9 logic_start8 logic_start7 logic_start6
+ logic_start5 logic_start4 logic_start3 logic_start2 logic_start1 logic_start0
+ logic_pw4 logic_pw3 logic_pw2 logic_pw1 logic_pw0 logic_rzw4 logic_rzw3 logic_rzw2
+ logic_rzw1 logic_rzw0 logic_ncyc5 logic_ncyc4 logic_ncyc3 logic_ncyc2 logic_ncyc1
+ logic_ncyc0 logic_sleep_req] logic_input
.model logic_input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

atiming [logic_clk logic_rst_n logic_fire
+ logic_start11 logic_start10 logic_start9 logic_start8 logic_start7 logic_start6
+ logic_start5 logic_start4 logic_start3 logic_start2 logic_start1 logic_start0
+ logic_pw4 logic_pw3 logic_pw2 logic_pw1 logic_pw0 logic_rzw4 logic_rzw3 logic_rzw2
+ logic_rzw1 logic_rzw0 logic_ncyc5 logic_ncyc4 logic_ncyc3 logic_ncyc2 logic_ncyc1
+ logic_ncyc0 logic_sleep_req]
+ [logic_up logic_down logic_rzp logic_rzn logic_tx logic_sleep] np_timing

abridge_out [logic_up logic_down logic_rzp logic_rzn logic_tx logic_sleep]
+ [up_drive down_drive rzp_drive rzn_drive tx_drive sleep_drive] logic_output
.model logic_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=0.3n t_fall=0.3n)

* commands into the model through 50 Ohm, as from the generator's output buffers
rup up_drive up 50
rdown down_drive down 50
rrzp rzp_drive rzp 50
rrzn rzn_drive rzn 50
rtx tx_drive tx 50
rsleep sleep_drive sleep 50
