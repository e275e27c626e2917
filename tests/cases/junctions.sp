* junctions: known charges through a pfet's drain junction and two parasitic bipolars
.subckt cell gp dp
xdriver gp gp dp dp sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=9 pd=27 as=13.5 ps=40.5
.ends cell

* 2 pC into the drain of a pfet held off by its gate. What the resistor does not take leaves
* through the drain junction.
xdut gp dp cell
vdp dp 0 0
rgp gp 0 100k
igp 0 gp pulse(0 1m 10n 0.1n 0.1n 1.9n 1)

* one cycle of commands for the window
vup up 0 pwl(0 0 5n 0 5.1n 1.8 20n 1.8 20.1n 0)
vdown down 0 pwl(0 0 25n 0 25.1n 1.8 40n 1.8 40.1n 0)

* bipolars with their collectors on sources, whose currents check the saved [ic]
vcollector collector 0 5
vbase base 0 pwl(0 0 10n 0 11n 0.75 20n 0.75 21n 0)
xnpn collector base 0 substrate sky130_fd_pr__npn_05v5_W1p00L1p00 m=12
vsubstrate substrate 0 -5
vpnp_collector pnp_collector 0 -5
vpnp_base pnp_base 0 pwl(0 0 10n 0 11n -0.75 20n -0.75 21n 0)
xpnp pnp_collector pnp_base 0 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=0.78

.control
set num_threads=1
save v(gp) v(dp) v(up) v(down) i(vcollector) i(vpnp_collector)
+ @m.xdut.xdriver.msky130_fd_pr__pfet_g5v0d10v5[ibd]
+ @q.xnpn.qsky130_fd_pr__npn_05v5_w1p00l1p00[ic] @q.xpnp.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
tran 0.01n 300n
write junctions.raw
.endc
.end
