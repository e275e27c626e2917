* np_lslv: current-mirror level shifter, 1.8 V logic to HVSS..GND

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
xen_n en enb VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the pull-up gate, a few fF
xen_p en enb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet

* tail current from VDD, five times the 10 uA of np_bias's pfet diode, from its gate line
xbt tail BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=45.8 ps=68.7 $ 5 times the 8/2 um diode, 50 uA

* switch, keeps HVSS off the 1.8 V tail
xsw mirror enb tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for a low VSG, so the tail keeps its headroom at vdd 1.62

* nfet mirror to the HVSS rail
xmd mirror mirror HVSS HVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate area so the 50 uA slews it in under 1 ns
xmo a mirror HVSS HVSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ ratio 3, 150 uA out of node a

* pull-up of a through a clamp
* The clamp nfet has its gate at GND, so node a rises only to about -1 V and the keeper below
* finishes the swing. This keeps every gate within 5 V of its source without a HVSS-domain signal.
xpu pull en VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 150 uA at vdd 1.62, beats the decaying mirror
xcl pull VGND a HVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ passes the pull-up current with 4 V of gate drive
* The keeper also holds the off state while VDD is absent, when neither the mirror nor the pull-up
* works. b's inverter switches near HVSS, so the keeper stays on over most of a's swing and the idle
* mirror's leakage cannot pull a down through it.
xkp a b VGND VGND sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, still well below the 150 uA mirror
* a couples towards HVSS as HVSS ramps with VDD absent. The MOS capacitor holds it near GND until
* b has followed HVSS and the keeper is on.
xca VGND a VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ accumulation cap to GND

* output buffers
xb1_n b a HVSS HVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times the pfet, threshold low in the domain
xb1_p b a VGND VGND sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, only b's load once a is down
xb2_n c b HVSS HVSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fan-out of about 4
xb2_p c b VGND VGND sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice the nfet
xz_n Z c HVSS HVSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ pulls the RZN gate from +4 V to HVSS through its driver
xz_p Z c VGND VGND sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ supplies the gate release through the driver's body diode

* soft output for MN's gate
* MN turns on softly, as MP does, through a pull-up whose resistor sets its current. Z keeps its
* full strength because RZN's return, the slowest edge, waits on the release of gn through XN.
xzs_n ZS c HVSS HVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ MN off in about 1 ns, well inside the dead clock
xzs_p ZS c zs_tail VGND sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, so the resistor and not the channel sets the current
xzs_r VGND zs_tail HVSS sky130_fd_pr__res_high_po w=0.35 l=7.6 $ about 8 kOhm, short enough that MN's fall at ss, 85 C stays inside RZN's return

* local decoupling for the output stages
xdech VGND HVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF, carries the RZN gate's discharge peak
xdecl VDD VGND sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ about 0.45 pF under the enable logic and the pull-up

* wells: GND p-well and VDD n-well in a deep n-well at VDD, GND n-well over deep n-well,
* HVSS nfets in the substrate

* wire loads
cw1 mirror HVSS 3f
cw2 a HVSS 3f
cw3 pull HVSS 3f
cw4 b HVSS 3f
cw5 c HVSS 5f
cw6 Z HVSS 10f
cw7 ZS HVSS 10f

.ends np_lslv
