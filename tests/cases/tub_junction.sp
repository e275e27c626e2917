* tub junction: the p-well to deep n-well junction of RZP's pair as one card with its sidewall, and as
* the area and perimeter pair of benches/tubs.inc, driven by the same ramps
* The test puts the two np_pw2dn cards of tubs.inc after this line.
.model one_card d level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 ik={2.08e-009/1e-12} ikr=0
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106 trs=0 eg=1.17 xti=3.0 tref=30
+ tcv=0 gap1=0.000473 gap2=1110 ttt1=0 ttt2=0 tm1=0 tm2=0

* RZP's p-well as drawn: 870.91 um2 and 121.12 um
vone a 0 pwl(0 -5 10n 0.6)
vsplit b 0 pwl(0 -5 10n 0.6)
done a 0 one_card area=870.91 pj=121.12
darea b 0 np_pw2dn area=870.91
dside b 0 np_pw2dn_sw area=121.12

.control
set num_threads=1
save i(vone) i(vsplit) v(a)
tran 0.01n 10n 0 0.01n
write tub_junction.raw
.endc
.end
