* np_lslv: level shifter from 1.8 V logic to HVSS..GND, held on from VDD and latched off

.subckt np_lslv IN SLEEP BIAS Z ZS VDD VGND HVDD HVSS

* enable logic, en = IN and not SLEEP
* IN drives the lower nfet of the NAND. With sleepb there instead, sleep entry kicks the floating
* stack node about 0.24 V below GND and puts 2.22 V across the upper nfet at ff, 0 C.
xsi_n sleepb SLEEP VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one gate load
xsi_p sleepb SLEEP VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, high Vt for leakage at 85 C
xna_n1 enb sleepb nstack VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair, twice the inverter nfet
xna_n2 nstack IN VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair, twice the inverter nfet
xna_p1 enb IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up, equal to the stack
xna_p2 enb sleepb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up, equal to the stack
xen_n en enb VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the switch gate, a few fF
xen_p en enb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet

* on: pull-up of a from VDD through a clamp
* The on state is held by the command itself, so it needs VDD, and with VDD gone node a has no
* pull-up left. The clamp nfet has its gate at GND, so a rises only to about -1 V while pull
* goes on to VDD.
xpu pull enb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 100 uA at vdd 1.62
xcl pull VGND a HVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ passes the pull-up current with 4 V of gate drive

* off: tail current from VDD, five times the 10 uA of np_bias's pfet diode, from its gate line
xbt tail BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=45.8 ps=68.7 $ 5 times the 8/2 um diode, 50 uA
xsw feed en tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for a low VSG, so the tail keeps its headroom at vdd 1.62
* np_bias cuts the gate line in sleep, and a reset can put the channel to sleep while this
* shifter is on. This pfet feeds the mirror without the line while SLEEP is high.
xsl feed sleepb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 20 uA, enough to turn a off in a few ns
* The tail runs only until the latch flips off. c then falls and turns the cut off, and b turns on
* the discharge of the mirror's gate, so a command that stays low draws nothing.
xcut mirror c feed HVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 V of gate drive at 50 uA, small drop
xmd mirror mirror HVSS HVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate area so the 50 uA slews it in under 1 ns
xdis mirror b HVSS HVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties the mirror's gate once the latch is off
xmo a mirror HVSS HVSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ ratio 4, 200 uA out of node a

* release when VDD is lost
* A fall of VDD kicks k below GND through the MIM, and the pfet feeds the mirror from GND until the
* resistor has brought k back. A return of VDD kicks k the other way, which keeps the pfet off.
xrel_c k VDD sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ about 0.47 pF, 50 times the pfet's gate
xrel_r k VGND HVSS sky130_fd_pr__res_xhigh_po w=0.35 l=58 $ about 430 kOhm, 200 ns, so k is back at GND within 1 us of a return
xrel_p mirror k VGND VGND sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a few uA into the mirror at 1.4 V of VSG

* first stage and off keeper on the HVSS..GND rails: b low is on
* The first stage takes its pfet gate from pull, which sits at VDD while the shifter is on. From a
* alone the pfet would see 1 V of VSG there and draw current for as long as the shifter is on.
* A reset from receive raises TX and drops RZN together, and XN must not fall before the series
* switch is off. With an 8 um pfet it did, and RXN followed OUT down to -156 mV at tt in the
* brown-out bench (-36 mV with 2 um).
xb1_n b a HVSS HVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives both output stages and the timer
xb1_p b pull VGND VGND sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the nfet, a slow turn-off
* With VDD absent, b sat near half of HVSS until HVSS passed -1.8 V, with NG and XN at -0.8 V, and
* at ff, 0 C MN pulled OUT to -2.1 V while the rails ramped. The MIM keeps b near GND, so the off
* keeper and both outputs come up on the off side.
xcb b VGND sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 58 fF, a third of b's gate load
xkn a b HVSS HVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off keeper, well under the pull-up

* off while HVSS ramps
* Below a threshold of HVSS nothing here conducts and a follows the rail only by capacitive
* division, so with VDD up and the command low the wide first stage can win and latch the shifter
* on. While HVSS falls, the MIM's charging current flows through the diode, which holds ramp 0.7 to
* 0.9 V above HVSS, and the pull-down copies that current about ten times out of a, at any ramp
* rate (about 7 uA for 5 V in 1 us). Once HVSS is still, the diode lets ramp down from there over
* microseconds, and the pull-down's current falls with the diode's, to about 0.25 uA 0.3 us after a
* 1 us ramp (tt, from ramp's slope in powerup_hvss_last). Bursts move ramp by 61 mV at most (burst
* bench, five corners).
xramp_c ramp VGND sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about 0.14 pF, several times a's capacitance
xramp_d ramp ramp HVSS HVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xramp a ramp HVSS HVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ten times the diode
* feed sits at VDD while the shifter is off, and its charge reaches the mirror when the cut turns
* on. With c as fast as b, that kick pulled a back below the first stage's threshold at ss, 0 C
* before pull had reached VDD, and NG's turn-on took 1 ns longer. c is slow and loaded instead,
* which also keeps the tail's charge at turn-off from kicking it over GND. With a bare 0.42/20 um
* pfet c rose 0.18 V over GND, and 5.25 V stood across that pfet's gate at ff, 85 C.
xb2_n c b HVSS HVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the cut off at once
xb2_p c b VGND VGND sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns the cut on a few ns after pull has reached VDD
xcc c VGND sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ about 30 fF, four times the cut's gate and wiring

* latched output for RZN's driver
xz_n Z b HVSS HVSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ pulls the RZN gate from +4 V to HVSS through its driver
xz_p Z b VGND VGND sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ supplies the gate release through the driver's body diode

* timer of the soft output
* MN is never on for more than 207 ns, so ZS holds it only while the timer runs. The timer counts
* from HVSS, so it lets go of MN when VDD falls too slowly for the release to act. Its capacitor
* hangs from VDD, so a falling VDD kicks t most of the way to the threshold at once.
xd_n d b HVSS HVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the timer's long gates off b
xd_p d b VGND VGND sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
* The reset pfet also holds t at GND against VDD's steps, which reach t in full through the
* capacitor. A 20 ns return of VDD put 200 uA into t and lifted it 0.8 V over GND through a 1 um pfet.
xt_p t d VGND VGND sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ about 0.1 V over GND at that current
xt_n t d HVSS HVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the longest the model takes, about 10 uA
xt_c t VDD sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ about 1.6 pF, so MN keeps 248 ns at ff, 0 C against its longest pulse of 207 ns
xe1_n e1 t HVSS HVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, t passes its threshold slowly
xe1_p e1 t VGND VGND sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xe1_c e1 b HVSS HVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds e1 low while the latch is off, so the clamp cannot hold t against the reset
* Once the timer has run out, this clamp ties t to HVSS, which snaps the timeout and keeps a falling
* VDD from kicking t below HVSS, where the detector's pfet would see more than 5.5 V.
xt_k t e1 HVSS HVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ several times the sink

* soft output for MN's gate, on while the latch is on and the timer runs
* MN turns on softly, as MP does, through a pull-up whose resistor sets its current. Z keeps its
* full strength because RZN's return, the slowest edge, waits on the release of gn through XN.
xzs_pe zs_top e1 VGND VGND sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ wide, so it adds little to the resistor
xzs_r zs_top zs_tail HVSS sky130_fd_pr__res_high_po w=0.35 l=7.6 $ about 8 kOhm, short enough that MN's fall at ss, 85 C stays inside RZN's return
xzs_p ZS b zs_tail VGND sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ wide, so the resistor and not the channel sets the current
xzs_n ZS b HVSS HVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ MN off in about 1 ns, well inside the dead clock
xzs_ne ZS e1 HVSS HVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ MN off at the timeout, no hurry

* local decoupling for the output stages
xdech VGND HVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF, carries the RZN gate's discharge peak
xdecl VDD VGND sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ about 0.45 pF under the enable logic and the pull-up

* wells: GND p-well and VDD n-well in a deep n-well at VDD, GND n-well over deep n-well,
* HVSS nfets in the substrate

* wire loads
cw1 mirror HVSS 3f
cw2 a HVSS 3f
cw3 pull HVSS 3f
cw4 b HVSS 5f
cw5 c HVSS 2f
cw6 Z HVSS 10f
cw7 ZS HVSS 10f
cw8 feed HVSS 3f
cw9 t HVSS 2f
cw10 e1 HVSS 2f
cw11 zs_top HVSS 3f
cw12 d HVSS 2f
cw13 k HVSS 2f
cw14 ramp HVSS 2f

.ends np_lslv
