* np_bias: reference lines for the four shifters

.subckt np_bias IREF SLEEP TX PB VDD VGND HVDD HVSS

* sleep inverter
xsi_n sleepb SLEEP VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two small gates
xsi_p sleepb SLEEP VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, high Vt for leakage at 85 C

* reference diode
* Its gate line runs to the HVDD shifters' tails, which copy it straight, so the line is live
* whenever the reference current flows and costs the channel nothing in receive.
xref IREF IREF VGND VGND sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um long for matching
xref_off IREF SLEEP VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only has to hold the gate line at VGND

* pfet line for the HVSS shifters
* The branch runs only while TX is high. In receive the switch opens the diode and PB keeps its
* voltage on the gates and the hold capacitor, so the first command after a fire finds the tails
* ready without any standing current.
xtx_n txb TX VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives the switch pfet
xtx_p txb TX VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, high Vt for leakage at 85 C
* The copy is cut at its gate, because a switch in its drain left a node that floated and rang
* above VDD in sleep.
xbp diode copy_gate VGND VGND sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit copy of the reference, 10 uA
xbp_on IREF TX copy_gate VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the gate line while TX is high
xbp_off copy_gate txb VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the copy off in receive
xpd diode PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for about 1 V VSG, leaving the tails headroom at vdd 1.62
xhold_n diode TX PB VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, for the least charge injection
xhold_p diode txb PB VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ its charge cancels the nfet's
xhold_cap VDD PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 0.4 pF in inversion, against leakage over a 200 us receive
xpd_off PB sleepb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only has to hold the gate line at VDD

* wells: p-well at GND and n-well at VDD in one deep n-well at VDD

* wire loads
cw1 IREF VGND 5f
cw2 PB VGND 5f

.ends np_bias
