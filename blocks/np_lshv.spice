* np_lshv: current-mirror level shifter, 1.8 V logic to GND..HVDD

.subckt np_lshv IN SLEEP BIAS Z ZB VDD VGND HVDD HVSS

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

* tail current, five times the 10 uA reference, from np_bias's gate line
xbt tail BIAS VGND VGND sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8 $ 5 times the 4/2 um reference diode, 50 uA

* switch and cascode, keeps HVDD off the 1.8 V tail
xsw mirror en tail VGND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low VGS at 50 uA, so the tail keeps its headroom at vdd 1.62

* pfet mirror to the HVDD rail
xmd mirror mirror HVDD HVDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ small gate area so the 50 uA slews it in under 1 ns
xmo a mirror HVDD HVDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ ratio 2, 100 uA into node a

* pull-down of a, also holds it in sleep
xpd a enb VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 160 uA at ss beats the decaying mirror, small to limit the kick onto a

* hold of the off state without VDD
* The keeper holds a at GND from b once the shifter is off, and draws nothing in either state. xq
* leaks from a into the VDD pin while VDD is absent and is cut off by at least 1.62 V of negative
* VGS once VDD is up. It outweighs the idle mirror's leakage into a, so with VDD absent a settles
* off in DC even from a start at HVDD. When HVDD ramps with VDD absent, a's gate loads couple it
* to about half of HVDD, which flips the first buffer before the keeper is on. The MOS capacitor
* keeps a low enough for b to follow HVDD, and the keeper then takes over.
xca VGND a VGND VGND sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ accumulation cap to GND, half again the narrowest (2 um) that came up off at every corner
xkn a b VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so it slows the mirror's lift of a little
xq a VGND VDD VGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ an nfet's off current, which beats the idle pfet mirror's

* output buffers
xb1_n b a VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ its gate load on a damps the kick from the mirror gate
xb1_p b a HVDD HVDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice the nfet for a mid-rail threshold
* Z falls no faster than the RZP driver's channel can empty gp. The 12 um fall of the
* first cut left gp 1.2 V above DP and forward-biased the driver's p+ drain into its n-well, 6 pC
* into the substrate at every RZP turn-off. The pfet carries the fall down to its threshold, where
* the driver's channel gives out too, and the small nfet finishes the swing.
xz_n Z b VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ slow enough that gp stays below a diode drop over DP
xz_fall VGND a Z HVDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ off while a is at HVDD, stops a threshold above GND
* RZP's gate is small, so its return would be the fastest edge by far. The weak pull-up slows DP's
* rise, and with it RZP's turn-on, which only widens the gap after the previous path.
xz_p Z b HVDD HVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ brings RZP's return near RZN's, for the edge match
* While HVDD ramps with VDD absent, b must rise with the rail before the keeper holds a. This gate
* capacitor to HVDD carries b up, as the 16 um pull-up's gate did before it was narrowed.
xcb HVDD b HVDD HVDD sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 ad=4.06 as=4.06 pd=15.16 ps=15.16 $ the gate of the pull-up's removed 14 um
xb2_n c b VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fan-out of about 4 into the ZB stage
xb2_p c b HVDD HVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet
* MP turns on softly. The resistor under the pull-down sets a near-constant current, so PG falls at
* about 4 V/ns at ff, 0 C instead of 27 V/ns, and MP's current ramps over 2 to 3 ns. The hard turn-on
* rang the rails against the package on every NRZ edge. MP still turns off at full strength.
xzb_n ZB c zb_tail VGND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide, so the resistor and not the channel sets the current
xzb_r zb_tail VGND HVSS sky130_fd_pr__res_high_po w=0.35 l=9.8 $ about 10 kOhm, 0.4 mA into the 0.15 pF on PG
xzb_p ZB c HVDD HVDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ twice the nfet

* local decoupling for the output stages
xdech HVDD VGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF, carries the 2 pF load's charging peak
xdecl VDD VGND sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ about 0.45 pF under the enable logic

* wells: GND p-well and VDD n-well in a deep n-well at VDD,
* HV pfets in an n-well over deep n-well at HVDD

* wire loads
cw1 mirror VGND 3f
cw2 a VGND 3f
cw3 b VGND 5f
cw4 c VGND 3f
cw5 Z VGND 10f
cw6 ZB VGND 10f

.ends np_lshv
