* np_lshv: latched current-mirror level shifter, 1.8 V logic to GND..HVDD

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

* set path
* The mirror pulls node a up until the latch flips, and b then opens xcut, so the set current
* flows for about a nanosecond and the latch holds the state without it.
xbt tail BIAS VGND VGND sky130_fd_pr__nfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=34.35 ps=68.7 $ about 120 uA off the 4/2 um reference diode, on three quarters of the gate area of a 20/2 um copy
xsw cut en tail VGND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low VGS at 120 uA, so the tail keeps its headroom at vdd 1.62
xcut mirror b cut VGND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as wide as the switch, so the stack costs little headroom
xmd mirror mirror HVDD HVDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ small gate area so the tail slews it in about 0.5 ns
xmo a mirror HVDD HVDD sky130_fd_pr__pfet_g5v0d10v5 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ ratio 3, about 360 uA into node a

* reset, also holds a in sleep
xpd a enb VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 150 uA at ss, far above the keeper, small to limit the kick onto a

* latch
xb1_n b a VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate load on a
xb1_p b a HVDD HVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet for a mid-rail threshold
xkn a b VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off keeper, a few uA against the set current
* The on keeper's gate k is pulled down only through xk_v, whose gate is VDD. Without VDD nothing
* holds k low and its leakage lifts it. The diode xkd in series makes the keeper need about two
* thresholds, so it is already off at the level that leakage brings k to, and the on state has no
* DC solution with VDD absent. A single keeper held a at HVDD from that level.
xk_p k a HVDD HVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xk_v k VDD kv VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so it leaks a twentieth of what k's pfets leak
xk_n kv a VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds k against the kick of a's fall at reset
xkl k HVDD HVDD HVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always off, its leakage lifts k while VDD is absent
xkd ks ks HVDD HVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a held 0.1 to 0.35 V below HVDD
xkp a k ks HVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the reset and the release overpower it
* While HVDD ramps with VDD absent, b must rise with the rail before the off keeper holds a.
xcb HVDD b HVDD HVDD sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ gate capacitor to HVDD, 8 um let OUT come up to 166 mV at tt

* release when VDD is lost
* store charges to within about 0.35 V of VDD. Once VDD has fallen a threshold below store, xrp
* shares store with release and xrel resets the latch from the shifter's own rail. While VDD is up,
* xrn holds release at VGND. A junction diode charged store only to 0.64 V at ss, 0 C.
xrd VDD VDD store VGND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt, store at 1.26 V at ss, 0 C
xcs VGND store VGND VGND sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.13 pF, eight times release's load
xrp release VDD store store sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own n-well on store, which would otherwise empty into the VDD well
xrn release VDD VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrel a release VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 1.1 V of gate at ss, 0 C, some 100 uA against the keeper's few
xq a VGND VDD VGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ leaks a into the VDD pin while VDD is absent, cut off by VDD once it is up

* output buffers
xb2_n c b VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fan-out of about 4 into the output stages
xb2_p c b HVDD HVDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice the nfet
* Z falls no faster than the RZP driver's channel can empty gp. The 12 um fall of the
* first cut left gp 1.2 V above DP and forward-biased the driver's p+ drain into its n-well, 6 pC
* into the substrate at every RZP turn-off. The pfet carries the fall down to its threshold, where
* the driver's channel gives out too, and the small nfet finishes the swing.
xz_n Z b VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ slow enough that gp stays below a diode drop over DP
xz_fall VGND c Z HVDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ gated from c, off the latch node, stops a threshold above GND
* At each RZP turn-on DP first lifts RZP's common node from below GND, which held DP near 1.6 V for
* 2 ns at ss, 0 C through the weak pull-up alone. The follower carries that part and fades about a
* threshold below HVDD, and the weak pull-up still sets the rest of RZP's gate ramp.
* The resistor caps the follower's current near 0.6 mA. 3 kOhm held DP's rise to 3.4 ns at ss, 85 C,
* and 2.2 kOhm put RZP's command-to-DP delay at 3.04 ns there, over the 3 ns budget.
xz_fr HVDD zf HVSS sky130_fd_pr__res_high_po w=0.69 l=2.6 $ about 1.75 kOhm
xz_f zf c Z VGND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, so the lift takes under a nanosecond at ss
* RZP's gate is small, so its return would be the fastest edge by far. The weak pull-up slows the
* top of DP's rise, and with it RZP's turn-on. At 2 um, with the follower, RZP's return became
* the fastest edge at ss, 0 C (6.71 ns against MN's fall at 6.80 ns).
xz_p Z b HVDD HVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ brings RZP's return near RZN's, for the edge match
* MP turns on softly. The resistor under the pull-down sets a near-constant current, so PG falls at
* about 4 V/ns at ff, 0 C instead of 27 V/ns, and MP's current ramps over 2 to 3 ns. The hard turn-on
* rang the rails against the package on every NRZ edge. MP still turns off at full strength.
xzb_n ZB c zb_tail VGND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide, so the resistor and not the channel sets the current
xzb_r zb_tail VGND HVSS sky130_fd_pr__res_high_po w=0.35 l=9.8 $ about 10 kOhm, 0.4 mA into the 0.15 pF on PG
xzb_p ZB c HVDD HVDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ twice the nfet

* local decoupling for the output stages
xdech HVDD VGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF, carries the 2 pF load's charging peak
xdecl VDD VGND sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ about 0.45 pF under the enable logic

* wells: GND p-well and VDD n-well in a deep n-well at VDD, xrp in an n-well of its own on store,
* HV pfets in an n-well over deep n-well at HVDD

* wire loads
cw1 mirror VGND 3f
cw2 a VGND 3f
cw3 b VGND 5f
cw4 c VGND 3f
cw5 Z VGND 10f
cw6 ZB VGND 10f
cw7 cut VGND 2f
cw8 k VGND 5f
cw9 kv VGND 1f
cw10 ks VGND 1f
cw11 store VGND 2f
cw12 release VGND 2f
cw13 zf VGND 2f

.ends np_lshv
