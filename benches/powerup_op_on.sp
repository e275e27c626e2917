* powerup_op_on: operating point without VDD, as powerup_op, started from every shifter's on state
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

* every shifter on as the search starts
* An operating point finds the state that its initial guess leads to, and a latch held by its own
* output is invisible from zero. The guess puts each latch on, with MP and MN on, the RZN driver
* releasing gn and np_lslv's timers still running.
.nodeset v(xdut.xshup.a)={hvdd} v(xdut.xshup.b)=0 v(xdut.pg)=0
.nodeset v(xdut.xshrzp.a)={hvdd} v(xdut.xshrzp.b)=0 v(xdut.dp)={hvdd}
.nodeset v(xdut.xshdn.a)={hvss} v(xdut.xshdn.b)=0 v(xdut.xshdn.c)={hvss} v(xdut.xshdn.t)=0 v(xdut.ng)=0
.nodeset v(xdut.xshrzn.a)={hvss} v(xdut.xshrzn.b)=0 v(xdut.xshrzn.c)={hvss} v(xdut.xshrzn.t)=0 v(xdut.xn)=0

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
.endc
.end
