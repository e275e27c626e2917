* np_core: output stage, RZ pairs with floating-gate drivers, T/R switch
* Inner nodes: xr gp sp gn sn. Both pairs off: gp=0 sp=0 gn={hvss} sn=0.

.subckt np_core OUT RXN PG NG DP XN TX SLEEP HVDD HVSS VDD VGND

* output stage
* 50 um for a 10 ns rise into 22 pF at ss, 85 C, 4.5 V
xmp OUT PG HVDD HVDD sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=10
+ ad=18.75 pd=57.5 as=22.5 ps=69
* 24 um for a fall as fast as MP's rise and RZP's return, within 20% at every corner
xmn OUT NG HVSS HVSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=4
+ ad=9 pd=27 as=13.5 ps=40.5

* RZP pair, isolated p-well sp
* 32 um for a residual within 25 mV at the end of the slot at ss, 85 C
xrzp_out OUT gp sp sp sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.5 nf=8
+ ad=12 pd=38 as=15 ps=47.5
* 80 um keeps the drop across this device below a diode at the return peak, so little of the
* return current passes through its body junction (the vertical NPN's emitter)
xrzp_xr xr gp sp sp sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8
+ ad=30 pd=90 as=37.5 ps=112.5
* The driver holds gp while RZP is on and the clamp ties it to sp in the negative phase, so the MIM
* only keeps gp with sp against the drains' overlap. Whatever sits on gp when the driver's channel
* gives out leaves through the driver's p+ drain into the substrate, so the MIM is kept small.
* 0.46 pF, about twice the pair's own gate capacitance; top plate on gp
xcap_rzp1 gp sp sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* Once sp falls below GND by a threshold this clamp shorts gp to sp, so RZP is fully off in
* the negative phase. Without it gp stays one diode above sp and RZP leaks 0.2 mA.
* 8 um empties gp within a few ns of MN's turn-on, when RZP's driver has left it 1.2 V over sp.
xrzp_clamp gp VGND sp sp sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2
+ ad=1.16 pd=8.58 as=2.32 ps=17.16
* 24 um charges the gate to DP within 2 ns and empties it down to its threshold at turn-off
xrzp_driver gp VGND DP DP sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=4
+ ad=9 pd=27 as=13.5 ps=40.5

* RZN pair, isolated p-well sn
* wider than RZP because its VGS is lower
* 72 um on the OUT side for the same reason in the return from HVSS
xrzn_out OUT gn sn sn sky130_fd_pr__nfet_g5v0d10v5 w=72 l=0.5 nf=8
+ ad=27 pd=81.8 as=33.75 ps=102.3
xrzn_xr xr gn sn sn sky130_fd_pr__nfet_g5v0d10v5 w=44 l=0.5 nf=8
+ ad=16.5 pd=50 as=20.63 ps=62.5
* 1.5 pF keeps about 2.6 V of VGS after sn rises 4.5 V, against the gate's coupling to xr
xcap_rzn gn sn sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* a third of RZN's MIM keeps sn above HVSS when gn is pulled down
xcap_sn sn VGND sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* own p-well on XN. 40 um lets its channel, not its body junction, carry most of the release
* of gn as XN rises to GND.
xrzn_driver gn VGND XN XN sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=8
+ ad=15 pd=46 as=18.75 ps=56.25

* wells
* One deep n-well at GND holds the p-wells of both pairs and of RZN's driver, and the shunt's
* p-well at GND between the pairs. At GND its vertical NPN sees at most about 5 V from collector
* to emitter. MP and RZP's driver sit in n-wells on the substrate, the series switch and the
* switch control in a p-well at GND in a deep n-well at VDD.

* T/R switch
* 240 um keeps the shunt below 80 mV at the 27 mA return peak
xshunt xr shunt_gate VGND VGND sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=48
+ ad=69.6 pd=267.8 as=72.5 ps=279
* 50 um gives 22 ohm at ss, 85 C, 1.62 V
xseries xr series_gate RXN VGND sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10
+ ad=14.5 pd=55.8 as=17.4 ps=66.96

* switch control
xnor_n1 receive TX VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.58 pd=3.16 as=0.58 ps=3.16
xnor_n2 receive SLEEP VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.58 pd=3.16 as=0.58 ps=3.16
xnor_p1 nor_mid TX VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=1.16 pd=5.16 as=1.16 ps=5.16
xnor_p2 receive SLEEP nor_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=1.16 pd=5.16 as=1.16 ps=5.16
xinv1_n transmit receive VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.58 pd=3.16 as=0.58 ps=3.16
xinv1_p transmit receive VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=1.16 pd=5.16 as=1.16 ps=5.16
xinv2_n series_gate transmit VGND VGND sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1
+ ad=1.74 pd=7.16 as=1.74 ps=7.16
xinv2_p series_gate transmit VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2
+ ad=1.74 pd=7.16 as=3.48 ps=14.32
* switches the 0.5 pF shunt gate in about 1 ns at ss
xinv3_n shunt_gate series_gate VGND VGND sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ ad=2.32 pd=9.16 as=4.64 ps=18.32
xinv3_p shunt_gate series_gate VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4
+ ad=4.64 pd=18.32 as=6.96 ps=27.48

* supply decoupling
* Each rail gets 1.8 pF plus 3.6 pF damped by 10 ohm against the package inductance.
* The damping resistors sit at the generator's shortest length, 1.65 um, widened to keep 10 ohm.
xdecap_vdd VDD VGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap_hvdd HVDD VGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap_hvss VGND HVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdamp_vdd VDD damp_vdd sky130_fd_pr__res_generic_po w=8.25 l=1.65
xsnub_vdd1 damp_vdd VGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xsnub_vdd2 damp_vdd VGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdamp_hvdd HVDD damp_hvdd sky130_fd_pr__res_generic_po w=8.25 l=1.65
xsnub_hvdd1 damp_hvdd VGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xsnub_hvdd2 damp_hvdd VGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdamp_hvss damp_hvss HVSS sky130_fd_pr__res_generic_po w=8.25 l=1.65
xsnub_hvss1 VGND damp_hvss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xsnub_hvss2 VGND damp_hvss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* An NRZ edge from HVSS to HVDD draws MP's full current at once and rang HVDD to 5.58 V at ff,
* 0 C. Another 10 pF on each HV snubber holds the HV gates within 5.5 V. Each 50 um MIM is drawn
* as three of 28.8 um, because the generator stops at 30 um.
xsnub_hvdd3a damp_hvdd VGND sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xsnub_hvdd3b damp_hvdd VGND sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xsnub_hvdd3c damp_hvdd VGND sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xsnub_hvdd4a damp_hvdd VGND sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xsnub_hvdd4b damp_hvdd VGND sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xsnub_hvdd4c damp_hvdd VGND sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xsnub_hvss3a VGND damp_hvss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xsnub_hvss3b VGND damp_hvss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xsnub_hvss3c VGND damp_hvss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xsnub_hvss4a VGND damp_hvss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xsnub_hvss4b VGND damp_hvss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xsnub_hvss4c VGND damp_hvss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
* A rail-to-rail edge rings VDD against VGND by 0.3 V at ff, 0 C. About 20 pF of thin-oxide
* gate, 8 um long so that its channel damps the ring, holds the 1.8 V pairs within 2.2 V.
xmoscap_vdd1 VGND VDD VGND VGND sky130_fd_pr__nfet_01v8 w=150 l=8 nf=15
+ ad=43.5 pd=177.4 as=43.5 ps=177.4
xmoscap_vdd2 VGND VDD VGND VGND sky130_fd_pr__nfet_01v8 w=150 l=8 nf=15
+ ad=43.5 pd=177.4 as=43.5 ps=177.4

.ends np_core
