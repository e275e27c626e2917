* Kit MOS channel currents of known direction, for the crowbar measurement
* MP pulls out up through its named drain, MN pulls it down through its named source, so a
* direction taken from the port names is wrong for both. Both are on from 30 to 50 ns.
.include kit.inc

vhi hi 0 2
vlo lo 0 -2
vgate_up gate_up 0 pwl(0 2 10n 2 10.5n -1.3 50n -1.3 50.5n 2)
vgate_down gate_down 0 pwl(0 -2 30n -2 30.5n 1.3)

* ammeters in series with each device
vsense_up hi up_source 0
xmp out gate_up up_source hi sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
vsense_down out down_source 0
xmn lo gate_down down_source lo sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

rload out 0 10k
cload out 0 0.2p

.control
save v(out) v(up_source) v(down_source) v(hi) v(lo) i(vsense_up) i(vsense_down)
+ @m.xmp.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xmn.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 0.05n 70n
write mos_direction.raw
.endc
.end
