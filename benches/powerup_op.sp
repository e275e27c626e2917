* powerup_op: operating point with the HV rails up and VDD and IREF at 0, the state that powerup_hv holds for 5 us
.param vdd=1.8 hvdd=5.0 hvss=-5.0

.include ../blocks/np_channel.spice

xdut hvdd hvss vdd vgnd iref up down rzp rzn tx sleep out rxn np_channel

* supplies through the harness's 0.6 Ohm, whose inductors and capacitors drop out at DC
vhvdd hvdd_source 0 {hvdd}
rhvdd hvdd_source hvdd 0.6
vhvss hvss_source 0 {hvss}
rhvss hvss_source hvss 0.6
vvdd vdd_source 0 0
rvdd vdd_source vdd 0.6
vground gnd_source 0 0
rgnd gnd_source vgnd 0.6

* transducer element and LNA input
cout out 0 18p
rout out 0 17k
crxn rxn 0 5p
rrxn rxn 0 10k

* reference pin with no current
riref iref 0 10meg
ciref iref 0 1p

* commands in the generator's reset state (sleep and tx high), through the kit buffers on the
* chip's own rails as in the harness
vcommand_high command_high 0 {vdd}
vcommand_low command_low 0 0
rup command_low up_in 50
rdown command_low down_in 50
rrzp command_low rzp_in 50
rrzn command_low rzn_in 50
rtx command_high tx_in 50
rsleep command_high sleep_in 50
xbuf_up up_in vgnd vgnd vdd vdd up sky130_fd_sc_hd__buf_2
xbuf_down down_in vgnd vgnd vdd vdd down sky130_fd_sc_hd__buf_2
xbuf_rzp rzp_in vgnd vgnd vdd vdd rzp sky130_fd_sc_hd__buf_2
xbuf_rzn rzn_in vgnd vgnd vdd vdd rzn sky130_fd_sc_hd__buf_2
xbuf_tx tx_in vgnd vgnd vdd vdd tx sky130_fd_sc_hd__buf_2
xbuf_sleep sleep_in vgnd vgnd vdd vdd sleep sky130_fd_sc_hd__buf_2

.control
* ngspice can fall back to a transient without saying so, so measure.powerup reads this part of
* the log and gives no figure unless the operating point converged.
echo "powerup: operating point without VDD"
op
echo "op-plot $curplot"
let op_out = v(out)
echo "op-result out $&op_out"
let op_rxn = v(rxn)
echo "op-result rxn $&op_rxn"
* node a of each HVSS shifter above HVSS, its off level
let op_down_a = v(xdut.xshdn.a) - v(hvss)
echo "op-result lslv_down_a $&op_down_a"
let op_rzn_a = v(xdut.xshrzn.a) - v(hvss)
echo "op-result lslv_rzn_a $&op_rzn_a"
.endc
.end
