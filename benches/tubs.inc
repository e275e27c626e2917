* Tub junctions and parasitic bipolars of np_core, added around the channel by the parasitic bench
* Each element reaches the core's inner nets by their instance path (xdut.xcore.sp), which
* ngspice joins to the net inside the subcircuit.

* Areas and perimeters are the drawn ones, measured on the GDS that layout/np_core.tcl writes
* (wells and deep n-wells by KLayout, n+ and p+ diffusions from the extracted ad and as).

* Tub diode models
* The kit's cards for these junctions (diode_pw2dn, diode_ps2dn, and the n-well card diode_pd2nw)
* put rs = 900e-12 Ohm over the area in series, a near-short inner node whose rounding noise
* stalls ngspice on this circuit. These three models copy the kit's cards without rs. Every other
* parameter, with its corner parameter, is the kit's, and a picoohm resistance moves no figure.
.model np_pw2dn d level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 ik={2.08e-009/1e-12} ikr=0
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106 trs=0 eg=1.17 xti=3.0 tref=30
+ tcv=0 gap1=0.000473 gap2=1110 ttt1=0 ttt2=0 tm1=0 tm2=0
.model np_ps2dn d level=3 tlevc=1 area=1e12
+ cj={sw_dnw_sub_cj*1e-12} mj=0.49 pb=0.5348
+ cjsw={8.1664e-010*1e-6*sw_func_dnw_sub_cj} mjsw=0.20024 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=6.1049e-017 jsw=8.1115e-016 n=1.0791 ik={2.08e-009/1e-12} ikr=0
+ bv={16.95/(1+0.2*(sw_func_dnw_sub_cj-1))} ibv=0.00106 trs=0 eg=1.17 xti=1.0 tref=30
+ tcv=0 gap1=0.000473 gap2=1110 ttt1=0 ttt2=0 tm1=0 tm2=0
* The kit has no card named for an n-well over the substrate. Its n-well junction card
* (diode_pd2nw, converted from the n-well diode model) stands in.
.model np_nw2ps d level=3 tlevc=1 area=1e12
+ cj={sw_nw_pw_cj*1e-12} mj=0.4509 pb=0.5348
+ cjsw={5.822e-010*1e-6*sw_func_nw_pw_cj} mjsw=0.2433 php=0.5348
+ cta=0.00165 ctp=0.0008 tpb=0.0022563 tphp=0.00165
+ js=4.21e-018 jsw=4.94e-018 n=1.0791 ik={2.08e-009/1e-12} ikr=0
+ bv={16.848/sw_func_nw_pw_cj} ibv=0.00106 trs=0 eg=1.17 xti=5.2 tref=30
+ tcv=0 gap1=0.000473 gap2=1110 ttt1=0 ttt2=0 tm1=0 tm2=0

* isolated p-wells to their deep n-well at VGND
dtub_sp xdut.xcore.sp vgnd np_pw2dn area=636.6 pj=104.2
dtub_sn xdut.xcore.sn vgnd np_pw2dn area=504.8 pj=91.5
dtub_xn xdut.xn vgnd np_pw2dn area=237.5 pj=61.7

* deep n-wells to the substrate
* the HV deep n-well at VGND holds the three p-wells
dtub_hv_dnw hvss vgnd np_ps2dn area=2112.9 pj=221.0
* the LV deep n-well at VDD holds the switches, their logic and the VDD gate capacitors over its
* p-well at VGND
dtub_lv_pw vgnd vdd np_pw2dn area=6037.7 pj=686.4
dtub_lv_dnw hvss vdd np_ps2dn area=8457.3 pj=763.9

* n-wells on the substrate: RZP's driver on DP, MP on HVDD
dtub_dp hvss xdut.dp np_nw2ps area=171.5 pj=52.6
dtub_mp hvss hvdd np_nw2ps area=223.1 pj=60.1

* vertical NPNs: each n+ diffusion in an isolated p-well is an emitter, the p-well the base and the
* deep n-well tie the collector
* One kit device has a 1 um by 1 um emitter, so m is the diffusion's area in square microns (the
* drawn n+ area). A source diffusion tied to its own well has no NPN, since its emitter is the
* base. Note that each copy brings the kit device's own base-collector capacitance, so the
* p-wells carry more capacitance to VGND here than drawn.
xnpn_sp_out vgnd xdut.xcore.sp out hvss sky130_fd_pr__npn_05v5_W1p00L1p00 m=4.64
xnpn_sp_xr vgnd xdut.xcore.sp xdut.xcore.xr hvss sky130_fd_pr__npn_05v5_W1p00L1p00 m=11.6
xnpn_sp_gp vgnd xdut.xcore.sp xdut.xcore.gp hvss sky130_fd_pr__npn_05v5_W1p00L1p00 m=0.58
xnpn_sn_out vgnd xdut.xcore.sn out hvss sky130_fd_pr__npn_05v5_W1p00L1p00 m=10.44
xnpn_sn_xr vgnd xdut.xcore.sn xdut.xcore.xr hvss sky130_fd_pr__npn_05v5_W1p00L1p00 m=6.38
xnpn_xn_gn vgnd xdut.xn xdut.xcore.gn hvss sky130_fd_pr__npn_05v5_W1p00L1p00 m=5.8

* substrate PNP at RZP's driver: its p+ drain on gp is the emitter, its n-well on DP the base
* The kit device has a 3.4 um by 3.4 um emitter, so m is the drawn drain's 3.48 um2 over 11.56 um2.
* Its emitter junction sits beside the driver's own drain junction, so the forward charge at gp
* is counted twice in this bench, which is the pessimistic side.
xpnp_gp hvss xdut.dp xdut.xcore.gp sky130_fd_pr__pnp_05v5_W3p40L3p40 m=0.301

* collector currents of the bipolars
.save @q.xnpn_sp_out.qsky130_fd_pr__npn_05v5_w1p00l1p00[ic]
.save @q.xnpn_sp_xr.qsky130_fd_pr__npn_05v5_w1p00l1p00[ic]
.save @q.xnpn_sp_gp.qsky130_fd_pr__npn_05v5_w1p00l1p00[ic]
.save @q.xnpn_sn_out.qsky130_fd_pr__npn_05v5_w1p00l1p00[ic]
.save @q.xnpn_sn_xr.qsky130_fd_pr__npn_05v5_w1p00l1p00[ic]
.save @q.xnpn_xn_gn.qsky130_fd_pr__npn_05v5_w1p00l1p00[ic]
.save @q.xpnp_gp.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
