np shifters: np_bias with both HVDD and both HVSS shifters on their core loads
.include ../blocks/np_bias.spice
.include ../blocks/np_lshv.spice
.include ../blocks/np_lslv.spice

.param vdd=1.8 hvdd=5.0 hvss=-5.0
.param tcyc=133.333n t0=300n tr=0.3n

* supplies
vvdd vdd_src 0 {vdd}
cvdd vdd_src 0 100n
rvdd vdd_src vdd_r 0.5
lvdd vdd_r VDD 2n
vhvdd hvdd_src 0 {hvdd}
chvdd hvdd_src 0 100n
rhvdd hvdd_src hvdd_r 0.5
lhvdd hvdd_r HVDD 2n
vhvss hvss_src 0 {hvss}
chvss hvss_src 0 100n
rhvss hvss_src hvss_r 0.5
lhvss hvss_r HVSS 2n

* reference, 10 uA with a real source impedance, on at sleep release and off at sleep entry
iref 0 IREF pwl(0 0 100n 0 101n 10u 900n 10u 901n 0)
riref IREF 0 10meg
ciref IREF 0 0.2p

* sleep: released at 100 ns, asserted again at 900 ns
vsleep sleep_src 0 pwl(0 {vdd} 100n {vdd} {100n+tr} 0 900n 0 {900n+tr} {vdd})
rsleep sleep_src SLEEP 50

* three 7.5 MHz cycles from t0, each command on from one clock into its slot,
* then every input high, one after another 10 ns apart, from 750 ns to 880 ns
.param on1=6.667n off1=33.333n on2=40n off2=66.667n on3=73.333n off3=100n on4=106.667n off4=133.333n
vup up_src 0 pwl(0 0
+ {t0+on1} 0 {t0+on1+tr} {vdd} {t0+off1} {vdd} {t0+off1+tr} 0
+ {t0+tcyc+on1} 0 {t0+tcyc+on1+tr} {vdd} {t0+tcyc+off1} {vdd} {t0+tcyc+off1+tr} 0
+ {t0+2*tcyc+on1} 0 {t0+2*tcyc+on1+tr} {vdd} {t0+2*tcyc+off1} {vdd} {t0+2*tcyc+off1+tr} 0
+ 750n 0 {750n+tr} {vdd} 850n {vdd} {850n+tr} 0)
vrzp rzp_src 0 pwl(0 0
+ {t0+on2} 0 {t0+on2+tr} {vdd} {t0+off2} {vdd} {t0+off2+tr} 0
+ {t0+tcyc+on2} 0 {t0+tcyc+on2+tr} {vdd} {t0+tcyc+off2} {vdd} {t0+tcyc+off2+tr} 0
+ {t0+2*tcyc+on2} 0 {t0+2*tcyc+on2+tr} {vdd} {t0+2*tcyc+off2} {vdd} {t0+2*tcyc+off2+tr} 0
+ 760n 0 {760n+tr} {vdd} 860n {vdd} {860n+tr} 0)
vdown down_src 0 pwl(0 0
+ {t0+on3} 0 {t0+on3+tr} {vdd} {t0+off3} {vdd} {t0+off3+tr} 0
+ {t0+tcyc+on3} 0 {t0+tcyc+on3+tr} {vdd} {t0+tcyc+off3} {vdd} {t0+tcyc+off3+tr} 0
+ {t0+2*tcyc+on3} 0 {t0+2*tcyc+on3+tr} {vdd} {t0+2*tcyc+off3} {vdd} {t0+2*tcyc+off3+tr} 0
+ 770n 0 {770n+tr} {vdd} 870n {vdd} {870n+tr} 0)
vrzn rzn_src 0 pwl(0 0
+ {t0+on4} 0 {t0+on4+tr} {vdd} {t0+off4} {vdd} {t0+off4+tr} 0
+ {t0+tcyc+on4} 0 {t0+tcyc+on4+tr} {vdd} {t0+tcyc+off4} {vdd} {t0+tcyc+off4+tr} 0
+ {t0+2*tcyc+on4} 0 {t0+2*tcyc+on4+tr} {vdd} {t0+2*tcyc+off4} {vdd} {t0+2*tcyc+off4+tr} 0
+ 780n 0 {780n+tr} {vdd} 880n {vdd} {880n+tr} 0)
rup up_src UP 50
rrzp rzp_src RZP 50
rdown down_src DOWN 50
rrzn rzn_src RZN 50

* blocks as np_channel wires them
* TX stays high, as through a burst, so np_bias's pfet line is live throughout
xbias IREF SLEEP VDD PB VDD 0 HVDD HVSS np_bias
xshup UP SLEEP IREF up_z PG VDD 0 HVDD HVSS np_lshv
xshrzp RZP SLEEP IREF DP rzp_zb VDD 0 HVDD HVSS np_lshv
xshdn DOWN SLEEP PB dn_z NG VDD 0 HVDD HVSS np_lslv
xshrzn RZN SLEEP PB XN xn_zs VDD 0 HVDD HVSS np_lslv

* MP and MN gates
cpg PG 0 0.15p
cng NG 0 0.1p

* RZP driver as drawn in the core: pfet with its n-well on DP, charging the floating gate's 0.46 pF
* MIM, the pair's gates and their wiring
xrzp_drv gp 0 DP DP sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=9 as=13.5 pd=27 ps=40.5
cgp gp 0 0.75p

* RZN driver as drawn in the core: nfet with its p-well on XN, on the floating gate. In the core the
* gate's 1.5 pF MIM sits in series with about 0.5 pF from the common node to GND, so the driver
* sees 0.5 pF. The far plate steps up 4.7 V while the gate is released, so the gate starts every
* turn-off near +4 V as it does after an RZ return in the core.
xrzn_drv gn 0 XN XN sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=8 ad=15 as=18.75 pd=46 ps=56.25
cgn gn lift 0.5p
vlift lift_src 0 pwl(0 0
+ {t0+on4+12n} 0 {t0+on4+13n} 4.7
+ {t0+tcyc+on4+2n} 4.7 {t0+tcyc+on4+3n} 0 {t0+tcyc+on4+12n} 0 {t0+tcyc+on4+13n} 4.7
+ {t0+2*tcyc+on4+2n} 4.7 {t0+2*tcyc+on4+3n} 0 {t0+2*tcyc+on4+12n} 0 {t0+2*tcyc+on4+13n} 4.7
+ 782n 4.7 783n 0 792n 0 793n 4.7)
rlift lift_src lift 50

.csparam vmid={vdd/2}
.csparam hmid={hvdd/2}
.csparam lmid={hvss/2}
.csparam pvdd={vdd}
.csparam phvdd={hvdd}
.csparam phvss={hvss}
.csparam t_idle={t0}
.csparam t_up={t0+off1-3n}
.csparam t_rzp={t0+off2-3n}
.csparam t_down={t0+off3-3n}
.csparam t_rzn={t0+off4-3n}

.control
save v(UP) v(RZP) v(DOWN) v(RZN) v(PG) v(DP) v(NG) v(XN) v(IREF) v(PB)
+ i(lvdd) i(lhvdd) i(lhvss)
tran 0.1n 1300n

* delays over the three cycles
let lshv = 0
let lslv = 0
* A failed or miscounted measure leaves 1 s in its slot, so the figure fails loudly.
foreach n 1 2 3
  foreach d d1 d2 d3 d4 d5 d6 d7 d8
    let $d = 1
  end
  meas tran d1 trig v(UP) val=$&vmid rise=$n targ v(PG) val=$&hmid fall=$n
  meas tran d2 trig v(UP) val=$&vmid fall=$n targ v(PG) val=$&hmid rise=$n
  meas tran d3 trig v(RZP) val=$&vmid rise=$n targ v(DP) val=$&hmid rise=$n
  meas tran d4 trig v(RZP) val=$&vmid fall=$n targ v(DP) val=$&hmid fall=$n
  meas tran d5 trig v(DOWN) val=$&vmid rise=$n targ v(NG) val=$&lmid rise=$n
  meas tran d6 trig v(DOWN) val=$&vmid fall=$n targ v(NG) val=$&lmid fall=$n
  meas tran d7 trig v(RZN) val=$&vmid rise=$n targ v(XN) val=$&lmid rise=$n
  meas tran d8 trig v(RZN) val=$&vmid fall=$n targ v(XN) val=$&lmid fall=$n
  compose edges values $&d1 $&d2 $&d3 $&d4 $&lshv
  let lshv = vecmax(edges) + (vecmin(edges) lt 0)
  compose edges values $&d5 $&d6 $&d7 $&d8 $&lslv
  let lslv = vecmax(edges) + (vecmin(edges) lt 0)
end

* bias settling: last time any bias pin is more than 5 mV from its value at 290 ns
let settle = 0
foreach node IREF PB
  let vfinal = 10
  meas tran vfinal find v($node) at=290n
  let outside = (abs(v($node) - vfinal) gt 5m) * (time lt 290n) * time
  let late = vecmax(outside) - 100n
  compose both values $&settle $&late
  let settle = vecmax(both)
end

* output swing, from the idle level to the level 3 ns before the first command ends
meas tran pg_idle find v(PG) at=$&t_idle
meas tran pg_on find v(PG) at=$&t_up
meas tran dp_idle find v(DP) at=$&t_idle
meas tran dp_on find v(DP) at=$&t_rzp
meas tran ng_idle find v(NG) at=$&t_idle
meas tran ng_on find v(NG) at=$&t_down
meas tran xn_idle find v(XN) at=$&t_idle
meas tran xn_on find v(XN) at=$&t_rzn
let pg_swing = (pg_idle - pg_on) / $&phvdd
let dp_swing = (dp_on - dp_idle) / $&phvdd
let ng_swing = (ng_on - ng_idle) / -$&phvss
let xn_swing = (xn_on - xn_idle) / -$&phvss
compose swings values $&pg_swing $&dp_swing
let lshv_swing = 100 * vecmin(swings)
compose swings values $&ng_swing $&xn_swing
let lslv_swing = 100 * vecmin(swings)

* supply current, the sum of the magnitudes of the three rail currents
* A current from VDD to HVSS counts on both rails.
let itotal = abs(i(lvdd)) + abs(i(lhvdd)) + abs(i(lhvss))
meas tran idle avg itotal from=250n to=300n
meas tran active avg itotal from=820n to=850n
meas tran asleep avg itotal from=1200n to=1300n
* HVDD rail alone while both HVDD shifters hold their outputs on
let ihvdd = abs(i(lhvdd))
meas tran lshv_hold avg ihvdd from=820n to=850n
* burst power over cycles two and three, load charge included
let power = $&pvdd * i(lvdd) + $&phvdd * i(lhvdd) + $&phvss * i(lhvss)
meas tran burst avg power from=433.333n to=700n

let lshv_ns = lshv * 1e9
let lslv_ns = lslv * 1e9
let settle_ns = settle * 1e9
let idle_ua = idle * 1e6
let active_ua = active * 1e6
let sleep_ua = asleep * 1e6
let lshv_hold_ua = lshv_hold * 1e6
let burst_mw = burst * 1e3
echo "lshv_delay_ns = $&lshv_ns"
echo "lslv_delay_ns = $&lslv_ns"
echo "lshv_swing_pct = $&lshv_swing"
echo "lslv_swing_pct = $&lslv_swing"
echo "bias_settle_ns = $&settle_ns"
echo "idle_ua = $&idle_ua"
echo "active_ua = $&active_ua"
echo "sleep_ua = $&sleep_ua"
echo "lshv_hold_ua = $&lshv_hold_ua"
echo "burst_mw = $&burst_mw"
.endc

.end
