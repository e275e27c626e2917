np_core alone: 4-cycle RZ burst with receive before and after
* Figures come from python3 -m measure core. The core sits at xdut, so its inner nets are
* xdut.gp and the like, as labelled in the layout.
.include ../blocks/np_core.spice

.param clk=6.6667n slot={5*clk} cycle={4*slot}
.param ttx=20n tb={ttx+clk} tend={tb+18*slot+2*clk+100n}

* supplies
vhvdd hvdd_source 0 {hvdd}
chvdd hvdd_source 0 100n
rhvdd hvdd_source hvdd_series 0.5
lhvdd hvdd_series hvdd 2n
vhvss hvss_source 0 {hvss}
chvss hvss_source 0 100n
rhvss hvss_source hvss_series 0.5
lhvss hvss_series hvss 2n
vvdd vdd_source 0 {vdd}
cvdd vdd_source 0 100n
rvdd vdd_source vdd_series 0.5
lvdd vdd_series vdd 2n

* The core's ground returns through this source, which reads the pair leakage.
vgnd_sense vgnd 0 0

* gate and well commands, each on from one clock into its slot to the slot's end
vpg pg_source 0 pulse({hvdd} 0 {tb+clk} 1n 1n {4*clk-1n} {cycle} 4)
rpg pg_source pg 100
vng ng_source 0 pulse({hvss} 0 {tb+2*slot+clk} 1n 1n {4*clk-1n} {cycle} 4)
rng ng_source ng 100

* RZP: on in receive, four RZ slots, then the return slot and receive
vdp_burst dp_burst 0 pulse(0 {hvdd} {tb+slot+clk} 1n 1n {4*clk-1n} {cycle} 4)
vdp_receive dp_source dp_burst pwl(0 {hvdd} {tb} {hvdd} {tb+1n} 0
+ {tb+17*slot+clk} 0 {tb+17*slot+clk+1n} {hvdd})
rdp dp_source dp 100

* RZN: released in receive, four RZ slots, the return slot, then receive
vxn_burst xn_burst 0 pulse(0 {-hvss} {tb+3*slot+clk} 1n 1n {4*clk-1n} {cycle} 4)
vxn_receive xn_source xn_burst pwl(0 0 {tb} 0 {tb+1n} {hvss}
+ {tb+16*slot+clk} {hvss} {tb+16*slot+clk+1n} 0 {tb+17*slot} 0 {tb+17*slot+1n} {hvss}
+ {tb+18*slot} {hvss} {tb+18*slot+1n} 0)
rxn xn_source xn 100

* logic, with the driver's wiring
vtx tx_source 0 pwl(0 0 {ttx} 0 {ttx+0.3n} {vdd} {tb+18*slot+2*clk} {vdd}
+ {tb+18*slot+2*clk+0.3n} 0)
rtx tx_source tx 50
ctx tx 0 10f
vsleep sleep_source 0 0
rsleep sleep_source sleep 50
csleep sleep 0 10f

xdut out rxn pg ng dp xn tx sleep hvdd hvss vdd vgnd np_core

* transducer element and LNA
cload out 0 18p
rload out 0 17k
clna rxn 0 5p
rlna rxn 0 10k

* receive before the first burst: RZP on, RZN released but not yet on
.ic v(xdut.gp)={hvdd} v(xdut.sp)=0 v(xdut.gn)=-0.6 v(xdut.sn)=0

.save v(out) v(rxn) v(pg) v(ng) v(dp) v(xn) v(tx) v(sleep) v(hvdd) v(hvss) v(vdd) v(vgnd)
.save i(vgnd_sense)
.save v(xdut.xr) v(xdut.gp) v(xdut.sp) v(xdut.gn) v(xdut.sn)
.save v(xdut.shunt_gate) v(xdut.series_gate) v(xdut.receive) v(xdut.transmit) v(xdut.nor_mid)
.save v(xdut.damp_vdd) v(xdut.damp_hvdd) v(xdut.damp_hvss)

.control
tran 0.05n 740n 0 0.2n
write core.raw
.endc
.end
