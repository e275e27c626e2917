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
* output is invisible from zero. The guess puts each shifter's own nodes on, with np_lslv's node a
* near GND, where only VDD can hold it, and its timer still running. The switch gates are left to
* the solver. With PG and DP held at their on levels too, the first Newton solve failed at tt and
* the gmin stepping that ngspice falls back to lost every guess. A trial np_lslv with a keeper from
* GND on node a, a latch that holds without VDD, came out on from this guess at tt, ss_cold and ff_hot.
.nodeset v(xdut.xshup.a)={hvdd} v(xdut.xshup.b)=0
.nodeset v(xdut.xshrzp.a)={hvdd} v(xdut.xshrzp.b)=0
.nodeset v(xdut.xshdn.a)=0 v(xdut.xshdn.pull)=0 v(xdut.xshdn.b)={hvss} v(xdut.xshdn.c)=0 v(xdut.xshdn.t)=0
.nodeset v(xdut.xshrzn.a)=0 v(xdut.xshrzn.pull)=0 v(xdut.xshrzn.b)={hvss} v(xdut.xshrzn.c)=0 v(xdut.xshrzn.t)=0
* With the HVDD shifters latched, the default 100 Newton iterations ran out at ss_cold and the
* gmin and source stepping that followed failed, so ngspice fell back to a transient. 500
* iterations reach the operating point from the guess itself.
.options itl1=500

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
