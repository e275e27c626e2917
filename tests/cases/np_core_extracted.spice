* np_core in the form of an extracted layout, for the device finder
* Devices are renumbered, some come with drain and source exchanged, MP, RZP's XR-side device and
* the shunt are split into fingers, and one inner net of the switch logic is unlabelled.

.subckt np_core OUT RXN PG NG DP XN TX SLEEP HVDD HVSS VDD VGND
X0 HVDD PG OUT HVDD sky130_fd_pr__pfet_g5v0d10v5 ad=9.375 pd=28.75 as=11.25 ps=34.5 w=25 l=0.5
X1 OUT PG HVDD HVDD sky130_fd_pr__pfet_g5v0d10v5 ad=9.375 pd=28.75 as=11.25 ps=34.5 w=25 l=0.5
X2 HVSS NG OUT HVSS sky130_fd_pr__nfet_g5v0d10v5 ad=13.5 pd=40.5 as=9 ps=27 w=24 l=0.5
X3 sp gp OUT sp sky130_fd_pr__nfet_g5v0d10v5 ad=15 pd=47.5 as=12 ps=38 w=32 l=0.5
X4 xr gp sp sp sky130_fd_pr__nfet_g5v0d10v5 ad=15 pd=45 as=18.75 ps=56.25 w=40 l=0.5
X5 sp gp xr sp sky130_fd_pr__nfet_g5v0d10v5 ad=18.75 pd=56.25 as=15 ps=45 w=40 l=0.5
X6 gp VGND sp sp sky130_fd_pr__nfet_g5v0d10v5 ad=1.5 pd=5.5 as=1.5 ps=5.5 w=2 l=0.5
X7 DP VGND gp DP sky130_fd_pr__pfet_g5v0d10v5 ad=13.5 pd=40.5 as=9 ps=27 w=24 l=0.5
X8 OUT gn sn sn sky130_fd_pr__nfet_g5v0d10v5 ad=27 pd=81.8 as=33.75 ps=102.3 w=72 l=0.5
X9 sn gn xr sn sky130_fd_pr__nfet_g5v0d10v5 ad=20.63 pd=62.5 as=16.5 ps=50 w=44 l=0.5
X10 gn VGND XN XN sky130_fd_pr__nfet_g5v0d10v5 ad=15 pd=46 as=18.75 ps=56.25 w=40 l=0.5
X11 xr shunt_gate VGND VGND sky130_fd_pr__nfet_01v8 ad=34.8 pd=133.9 as=36.25 ps=139.5 w=120 l=0.15
X12 VGND shunt_gate xr VGND sky130_fd_pr__nfet_01v8 ad=36.25 pd=139.5 as=34.8 ps=133.9 w=120 l=0.15
X13 xr series_gate RXN VGND sky130_fd_pr__nfet_01v8 ad=14.5 pd=55.8 as=17.4 ps=66.96 w=50 l=0.15
X14 receive TX VGND VGND sky130_fd_pr__nfet_01v8 ad=0.58 pd=3.16 as=0.58 ps=3.16 w=1 l=0.15
X15 VGND SLEEP receive VGND sky130_fd_pr__nfet_01v8 ad=0.58 pd=3.16 as=0.58 ps=3.16 w=1 l=0.15
X16 a_n1532_2210# TX VDD VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=5.16 as=1.16 ps=5.16 w=2 l=0.15
X17 receive SLEEP a_n1532_2210# VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=5.16 as=1.16 ps=5.16 w=2 l=0.15
X18 transmit receive VGND VGND sky130_fd_pr__nfet_01v8 ad=0.58 pd=3.16 as=0.58 ps=3.16 w=1 l=0.15
X19 transmit receive VDD VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=5.16 as=1.16 ps=5.16 w=2 l=0.15
X20 series_gate transmit VGND VGND sky130_fd_pr__nfet_01v8 ad=1.74 pd=7.16 as=1.74 ps=7.16 w=3 l=0.15
X21 series_gate transmit VDD VDD sky130_fd_pr__pfet_01v8 ad=1.74 pd=7.16 as=3.48 ps=14.32 w=6 l=0.15
X22 shunt_gate series_gate VGND VGND sky130_fd_pr__nfet_01v8 ad=2.32 pd=9.16 as=4.64 ps=18.32 w=8 l=0.15
X23 shunt_gate series_gate VDD VDD sky130_fd_pr__pfet_01v8 ad=4.64 pd=18.32 as=6.96 ps=27.48 w=16 l=0.15
X24 gp sp sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X25 gp sp sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X26 gp sp sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X27 gn sn sky130_fd_pr__cap_mim_m3_1 l=27 w=27
X28 sn VGND sky130_fd_pr__cap_mim_m3_1 l=15.7 w=15.7
X29 VGND VDD VGND VGND sky130_fd_pr__nfet_01v8 ad=43.5 pd=177.4 as=43.5 ps=177.4 w=150 l=8
X30 VGND VDD VGND VGND sky130_fd_pr__nfet_01v8 ad=43.5 pd=177.4 as=43.5 ps=177.4 w=150 l=8
X31 VDD VGND sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X32 HVDD VGND sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X33 VGND HVSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X34 HVDD a_2210_4410# sky130_fd_pr__res_generic_po w=5 l=1
X35 a_2210_4410# VGND sky130_fd_pr__cap_mim_m3_1 l=50 w=50
C0 OUT HVSS 61.2f
C1 gp sp 0.14f
C2 xr VGND 27.5f
C3 a_n1532_2210# VGND 0.8f
.ends
