* Tub junctions and parasitic bipolars of np_core, added around the channel by the parasitic bench
* Each element reaches the core's inner nets by their instance path (xdut.xcore.sp), which
* ngspice joins to the net inside the subcircuit.

* Areas, perimeters and tie resistances are the drawn ones, from rings.inc, which measure.wiring
* writes from the layout's record. An n-well's or deep n-well's junction with the substrate takes
* the outline of its n-well. n+ and p+ diffusions come from the extracted ad and as.

* Each well and the substrate beside it reach their rails through their tap rings' resistance. The
* extracted devices keep their bodies on the nets themselves, so only the tub junctions and the
* bipolars below see these ties.
rtie_hv_dnw hv_dnw vgnd {r_ring_hv_dnw}
rtie_hv_sub hv_sub hvss {r_ring_hv_sub}
rtie_sp sp_well xdut.xcore.sp {r_ring_sp}
rtie_sn sn_well xdut.xcore.sn {r_ring_sn}
rtie_xn xn_well xdut.xn {r_ring_xn}
rtie_shunt shunt_well vgnd {r_ring_shunt}
rtie_lv_pw lv_pw vgnd {r_ring_lv_pw}
rtie_lv_dnw lv_dnw vdd {r_ring_lv_dnw}
rtie_lv_sub lv_sub hvss {r_ring_lv_sub}
rtie_dp dp_well xdut.dp {r_ring_dp}
rtie_dp_sub dp_sub hvss {r_ring_dp_sub}
rtie_mp mp_well hvdd {r_ring_mp}
rtie_mp_sub mp_sub hvss {r_ring_mp_sub}

* Tub diode models
* The kit's cards for these junctions (diode_pw2dn, diode_ps2dn, and the n-well card diode_pd2nw)
* put rs = 900e-12 Ohm over the area in series, a near-short inner node whose rounding noise
* stalls ngspice on this circuit. These models copy the kit's cards without rs. Every other
* parameter, with its corner parameter, is the kit's, and a picoohm resistance moves no figure.
* Each junction is two diodes, its area on the first card and its perimeter on the second (_sw),
* which carries the kit's sidewall values (cjsw, mjsw, php, ctp, tphp, jsw) as an area. In forward
* bias past fc times the sidewall's potential, ngspice 45 builds the sidewall charge from the
* area's coefficient, a step of a few femtocoulombs that no time step can follow. The parasitic
* bench stopped on it at RZP's p-well near 0.29 V, 0 C. Below that point the pair of diodes
* is the kit's diode term for term.
.model np_pw2dn d level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758 cta=0.0016157 tpb=0.0025003
+ js=1.4693e-017 n=1.0791 ik={2.08e-009/1e-12} ikr=0
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106 trs=0 eg=1.17 xti=3.0 tref=30
+ tcv=0 gap1=0.000473 gap2=1110 ttt1=0 ttt2=0 tm1=0 tm2=0
.model np_pw2dn_sw d level=3 tlevc=1 area=1e12
+ cj={3.743e-010*1e-6*sw_func_pw_dnw_cj} mj=0.23357 pb=0.5348 cta=0.0008 tpb=0.001675
+ js=7.41e-018 n=1.0791 ik={2.08e-009/1e-12} ikr=0
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106 trs=0 eg=1.17 xti=3.0 tref=30
+ tcv=0 gap1=0.000473 gap2=1110 ttt1=0 ttt2=0 tm1=0 tm2=0
.model np_ps2dn d level=3 tlevc=1 area=1e12
+ cj={sw_dnw_sub_cj*1e-12} mj=0.49 pb=0.5348 cta=0.0016157 tpb=0.0025003
+ js=6.1049e-017 n=1.0791 ik={2.08e-009/1e-12} ikr=0
+ bv={16.95/(1+0.2*(sw_func_dnw_sub_cj-1))} ibv=0.00106 trs=0 eg=1.17 xti=1.0 tref=30
+ tcv=0 gap1=0.000473 gap2=1110 ttt1=0 ttt2=0 tm1=0 tm2=0
.model np_ps2dn_sw d level=3 tlevc=1 area=1e12
+ cj={8.1664e-010*1e-6*sw_func_dnw_sub_cj} mj=0.20024 pb=0.5348 cta=0.0008 tpb=0.001675
+ js=8.1115e-016 n=1.0791 ik={2.08e-009/1e-12} ikr=0
+ bv={16.95/(1+0.2*(sw_func_dnw_sub_cj-1))} ibv=0.00106 trs=0 eg=1.17 xti=1.0 tref=30
+ tcv=0 gap1=0.000473 gap2=1110 ttt1=0 ttt2=0 tm1=0 tm2=0
* The kit has no card named for an n-well over the substrate. Its n-well junction card
* (diode_pd2nw, converted from the n-well diode model) stands in.
.model np_nw2ps d level=3 tlevc=1 area=1e12
+ cj={sw_nw_pw_cj*1e-12} mj=0.4509 pb=0.5348 cta=0.00165 tpb=0.0022563
+ js=4.21e-018 n=1.0791 ik={2.08e-009/1e-12} ikr=0
+ bv={16.848/sw_func_nw_pw_cj} ibv=0.00106 trs=0 eg=1.17 xti=5.2 tref=30
+ tcv=0 gap1=0.000473 gap2=1110 ttt1=0 ttt2=0 tm1=0 tm2=0
.model np_nw2ps_sw d level=3 tlevc=1 area=1e12
+ cj={5.822e-010*1e-6*sw_func_nw_pw_cj} mj=0.2433 pb=0.5348 cta=0.0008 tpb=0.00165
+ js=4.94e-018 n=1.0791 ik={2.08e-009/1e-12} ikr=0
+ bv={16.848/sw_func_nw_pw_cj} ibv=0.00106 trs=0 eg=1.17 xti=5.2 tref=30
+ tcv=0 gap1=0.000473 gap2=1110 ttt1=0 ttt2=0 tm1=0 tm2=0

* p-wells to the deep n-well at VGND that holds them
dtub_sp sp_well hv_dnw np_pw2dn area={a_sp}
dtub_sp_sw sp_well hv_dnw np_pw2dn_sw area={p_sp}
dtub_sn sn_well hv_dnw np_pw2dn area={a_sn}
dtub_sn_sw sn_well hv_dnw np_pw2dn_sw area={p_sn}
dtub_xn xn_well hv_dnw np_pw2dn area={a_xn}
dtub_xn_sw xn_well hv_dnw np_pw2dn_sw area={p_xn}
dtub_shunt shunt_well hv_dnw np_pw2dn area={a_shunt}
dtub_shunt_sw shunt_well hv_dnw np_pw2dn_sw area={p_shunt}

* deep n-wells to the substrate
dtub_hv_dnw hv_sub hv_dnw np_ps2dn area={a_hv_dnw}
dtub_hv_dnw_sw hv_sub hv_dnw np_ps2dn_sw area={p_hv_dnw}
* the LV deep n-well at VDD holds the series switch, the logic and the VDD gate capacitors over
* its p-well at VGND
dtub_lv_pw lv_pw lv_dnw np_pw2dn area={a_lv_pw}
dtub_lv_pw_sw lv_pw lv_dnw np_pw2dn_sw area={p_lv_pw}
dtub_lv_dnw lv_sub lv_dnw np_ps2dn area={a_lv_dnw}
dtub_lv_dnw_sw lv_sub lv_dnw np_ps2dn_sw area={p_lv_dnw}

* n-wells on the substrate: RZP's driver on DP, MP on HVDD
dtub_dp dp_sub dp_well np_nw2ps area={a_dp}
dtub_dp_sw dp_sub dp_well np_nw2ps_sw area={p_dp}
dtub_mp mp_sub mp_well np_nw2ps area={a_mp}
dtub_mp_sw mp_sub mp_well np_nw2ps_sw area={p_mp}

* vertical NPNs: each n+ diffusion in an isolated p-well is an emitter, the p-well the base and the
* deep n-well the collector
* One kit device has a 1 um by 1 um emitter, so m is the diffusion's area in square microns (the
* drawn n+ area). A source diffusion tied to its own well has no NPN, since its emitter is the
* base. Note that each copy brings the kit device's own base-collector capacitance, so the
* p-wells carry more capacitance to VGND here than drawn.
xnpn_sp_out hv_dnw sp_well out hv_sub sky130_fd_pr__npn_05v5_W1p00L1p00 m=4.64
xnpn_sp_xr hv_dnw sp_well xdut.xcore.xr hv_sub sky130_fd_pr__npn_05v5_W1p00L1p00 m=11.6
xnpn_sp_gp hv_dnw sp_well xdut.xcore.gp hv_sub sky130_fd_pr__npn_05v5_W1p00L1p00 m=0.58
xnpn_sn_out hv_dnw sn_well out hv_sub sky130_fd_pr__npn_05v5_W1p00L1p00 m=10.44
xnpn_sn_xr hv_dnw sn_well xdut.xcore.xr hv_sub sky130_fd_pr__npn_05v5_W1p00L1p00 m=6.38
xnpn_xn_gn hv_dnw xn_well xdut.xcore.gn hv_sub sky130_fd_pr__npn_05v5_W1p00L1p00 m=5.8

* substrate PNP at RZP's driver: its p+ drain on gp is the emitter, its n-well on DP the base
* The kit device has a 3.4 um by 3.4 um emitter, so m is the drawn drain's 3.48 um2 over 11.56 um2.
* Its emitter junction sits beside the driver's own drain junction, so the forward charge at gp
* is counted twice in this bench, which is the pessimistic side.
xpnp_gp dp_sub dp_well xdut.xcore.gp sky130_fd_pr__pnp_05v5_W3p40L3p40 m=0.301

* collector currents of the bipolars
.save @q.xnpn_sp_out.qsky130_fd_pr__npn_05v5_w1p00l1p00[ic]
.save @q.xnpn_sp_xr.qsky130_fd_pr__npn_05v5_w1p00l1p00[ic]
.save @q.xnpn_sp_gp.qsky130_fd_pr__npn_05v5_w1p00l1p00[ic]
.save @q.xnpn_sn_out.qsky130_fd_pr__npn_05v5_w1p00l1p00[ic]
.save @q.xnpn_sn_xr.qsky130_fd_pr__npn_05v5_w1p00l1p00[ic]
.save @q.xnpn_xn_gn.qsky130_fd_pr__npn_05v5_w1p00l1p00[ic]
.save @q.xpnp_gp.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
