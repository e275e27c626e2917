# Design failures

Each entry is a failure met while building the channel: what failed, why, and what was changed.
Figures name the deck and corner that showed them. All are schematic runs.

## Kit tub diodes stall ngspice and swamp the rail currents

The first hand runs of `benches/burst.sp` at tt crawled at 0.4 ns of simulated time per second, and
a sleep run of the shifters bench at tt read 1.46 mA on the rails where the devices leaked nanoamps.
The kit's tub junction models (`diode_pw2dn`, `diode_ps2dn`) carry a series resistance of 900e-12
Ohm scaled by an area in square microns, which leaves a near-short node inside every diode. Its
rounding noise reached 0.1 to 2 mA on each rail, pumped a GHz ringing against the package
inductance, and at ss 85 C let the floating common node sp drift to -6.9 V, which read as 6.9 V of
false VGS (core block bench). Replacing the diodes by copies without the series resistance removed
all three effects. Magic's extraction of the kit produces neither diode for an ordinary well or tub,
so the schematics now leave the tub junctions out. Their leakage is in the nanoamp range and is not
in the sleep figure.

## GND is ngspice's ground in every subcircuit

The bench's ground feed (0.5 Ohm and 2 nH) had no effect. ngspice joins every node called `gnd`,
inside subcircuits too, to node 0. The chip ground is now `VGND` in every block and bench.

## Timestep too small in RZP's body network

Without the tub diodes, `benches/burst.sp` at tt stopped at 787 ns with "timestep too small" on
the internal body node of RZP's XR-side device, which the model's body-resistance network gives
only a few femtofarads. Trapezoidal integration rang on those nodes. Gear integration
(`method=gear` in the sign-off options) runs the 3.1 us burst in about 2.5 minutes.

## RZP conducted in the negative phase

The core bench at ss 85 C showed 309 uA through RZP while MN held OUT at the negative rail. The
single-pfet driver leaves RZP's gate one diode above its common node, and turning RZP off drags the
common node to -0.45 V, so about 1 V of VGS remained. A longer XR-side device and a 3 pF MIM only
brought it to 212 uA. A small nfet from gate to common node with its gate at GND (`xrzp_clamp`)
now shorts the pair's gate once the common node falls a threshold below GND, and the current fell
to 1.6 uA.

## RZN too weak for the residual

With 36 um pair devices and a 1 pF MIM the residual after the negative phase was 26 mV and the
return took 13.6 ns (core bench, ss 85 C, 22 pF). RZN's gate loses charge to its coupling with XR.
The pair devices are now 44 um, the MIM 1.5 pF and the driver 20 um: 9.5 mV and 11.8 ns.

## RZN's common node below HVSS

With an sn capacitance of a quarter of RZN's MIM, turning RZN off still dragged sn to -4.78 V at
ss 85 C, +-4.5 V (core bench). A third of the MIM (0.5 pF) keeps it at -4.30 V.

## Junction charge of the isolated p-wells

The plan holds the forward charge of the core's p-well junctions (the vertical NPN's emitters) below
1 pC a cycle. Three attempts, each judged by the `burst` bench over all five corners
(`signoff sim signoff/notchpulser.toml burst`), after a first hand run of the same deck at tt:

1. The first channel burst at tt gave 16.5 pC a cycle, 13.5 pC of it through the body junction of
   RZP's XR-side device (48 um, L 1 um): at the return peak the drop across its channel exceeded a
   diode, so the junction carried part of the current. That device had been lengthened only to cut
   RZP's negative-phase current, which the clamp now handles. Back at L 0.5 um: 3.0 to 9.9 pC
   (tt 4.2, ff_hot 9.9).
2. The same drop on RZN's OUT-side device in the return from HVSS, and on RZP's XR-side device at
   the fast corners. RZP's XR-side device went to 80 um and RZN's OUT-side device to 72 um:
   2.3 to 3.8 pC (tt 3.0, ss_hot 3.8). The edges and the residual improved too.
3. The largest share was then the designed release of RZN's gate as XN rises to GND, which the
   driver's body junction shared with its channel. A 40 um driver (was 20 um) lets the channel carry
   more of it: 1.2 to 2.4 pC (tt 1.7, ss_hot 2.4).

The row stays open at 2.4 pC. What remains is the release itself (about 1 pC at ss_hot) and the
charge that RZN's common node takes through its OUT-side junction while it follows OUT down. Both
belong to the topology, so the next step is a review of the 1 pC budget against the collector
current it implies rather than more sizing.

## Level shifters

Found with the block bench `benches/shifters.sp` run by hand at the corners named.

- Node a of np_lshv undershot to -0.29 V as IN rose, kicked through the gate-drain capacitance of
  the mirror and of the enable, which put 5.30 V on the first buffer's pfet at ff 0 C. The pull-down
  is now 2 um instead of 4 um and the first buffer larger: 5.21 V.
- The NAND stack node of the enable logic kicked to -0.24 V at sleep entry, putting 2.22 V across a
  1.8 V nfet at ff 0 C. IN now drives the lower nfet.
- Sleep current of the shifters and bias was 0.58 uA at ff 85 C, 0.52 uA of it from off 1.8 V logic
  pfets. Those are now high-threshold pfets: 0.07 uA.
- Bias settled in 190 ns after SLEEP fell, because of a 1 pF reference node and pfet diodes at about
  1.35 V of VSG. A 0.2 pF reference and wider diodes give about 55 ns.
- The rails rang by 0.2 to 0.35 V when all four shifters switched together behind 2 nH. Each shifter
  now carries MIM decoupling.

## Benches

- The first `modes` runs over all corners caught the output at -3.77 V at ss_hot when the reset
  fell, still on its way to the rail, so the case the bench exists for was not exercised. The reset
  now falls on the falling clock edge one clock later: -4.47 V.
- `sleep` and `mismatch` printed no figure under the sign-off tool: a `.meas ... param=` in the
  netlist was not evaluated after the control section's `tran`. Both now measure and compute in
  the control section.
- The core block bench first forced gp to 0 V while DP was at HVDD, so the driver fought the
  initial condition. The bench now starts from the receive state.
- A 50 Ohm drive into about 3 fF of gate made the core bench stiff. TX and SLEEP carry their wire
  loads.

## Ground bounce against board-referenced commands

The first `modes` run put 2.94 V across a 1.8 V nfet of the core's switch logic at ff 0 C. The NRZ
edge from HVSS to HVDD pulls the whole chip 0.8 V below the board for a nanosecond, while the bench
drove TX and the other commands from the board. On the chip the generator's outputs come from
cells on the chip's own rails, so the bench now drives every command through a kit buffer
(sky130_fd_sc_hd__buf_2) on VDD and VGND. The stress figures count the channel's devices only.

## VDD ringing against VGND on an NRZ edge

With the buffers the same run still showed 2.29 V across the HVSS shifters' enable logic at ff 0 C:
VDD rang against VGND by 0.3 V at the NRZ edge. The core now carries about 20 pF of long-channel
thin-oxide gate from VDD to VGND, whose channel damps the ring: 2.14 V.

## HVDD ringing on an NRZ edge

The extra VDD decoupling moved the ring to HVDD, which reached 5.58 V against VGND at ff 0 C, so a
shifter output pfet saw 5.57 V of VGS. Each HV snubber of the core got another 10 pF: 5.32 V,
with 2.16 V on the 1.8 V devices.

## Drawing the core

Found with `signoff extract signoff/np_core.toml` and `signoff run signoff/np_core.toml --only drc`
on the layout from `make layout`.

- LVS left the 1.8 V nfets' p-well apart from VGND. Magic turns p+ tap into n+ tap when n-well is
  painted over it, and the script painted the deep n-well's n-well before cutting the p-well
  hole. Every tap ring is now drawn after the wells.
- Magic and KLayout found metal1 at 0.135 um from the first source strip of every device, beside
  the gate's via stack. The gate pin moved 0.1 um further out.
- MIM drops on neighbouring lanes had 0.2 um of metal4 between their via pads. The pads shrank
  to 0.6 um.

## Core sizes the generators cannot draw

Drawing the core with the kit's generators (`make layout`, then `signoff extract signoff/np_core.toml`)
met two sizes out of their range. The MIM generator stops at 30 um a side, so each 50 um snubber
MIM became three of 28.8 um (5.04 pF against 5.04 pF, from the kit's 2 fF/um2 and 0.19 fF/um of
edge). The poly resistor generator draws no body shorter than 1.65 um, so each 10 ohm damping
resistor went from w = 5, l = 1 to w = 8.25, l = 1.65, which keeps its squares. LVS matched
after both changes.

## RZP's driver drain forward-biased at every RZP turn-off

The first HVDD shifter pulled DP from HVDD to GND in about 2 ns with a 12 um nfet, faster than
RZP's driver could empty the 3 pF on gp. gp sat up to 1.23 V above DP, and the driver's p+ drain
junction, the emitter of the substrate PNP, carried 5.96 pC at each turn-off at tt and 6.56 pC at
ss_hot (hand runs of the burst deck, first burst, with the driver's [ibd] saved). The shifter's
Z output now falls through a 12 um pfet gated by its node a, which stops about a threshold above
GND where the driver's channel gives out too, and a 4 um nfet finishes the swing. In a small deck
of the RZP shifter, driver and gate (schematic, first turn-off) the junction then carries 0.89 pC
at tt and 0.97 pC at ss_hot. MN's fall edge slowed from 7.46 to 8.56 ns at ss_hot, below that
corner's worst edge of 9.16 ns (the return from HVSS), and no other burst figure moved beyond
a few picoseconds or millivolts at the five corners
(`signoff sim signoff/notchpulser.toml burst --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`).
Two slower variants were tried at ss_hot. A 3.5 um nfet brought the parasitic bench's substrate
charge (below) from 4.46 to 3.36 pC a cycle, and a 3 um nfet with a 24 um pfet made MN's fall the
corner's worst edge (9.27 ns, burst bench).

With the kit's pnp_05v5 at gp, 3.38 pC a cycle still reaches the substrate at tt and 4.46 pC at
ss_hot (schematic, `signoff sim signoff/notchpulser.toml parasitic --corner tt` and the same at
ss_hot). The PNP's emitter conducts about a hundred times more than the driver's own drain junction
at the same forward voltage, so it starts below the 0.9 to 1 V that gp keeps over DP once the
driver's channel has given out. Slowing DP further costs the fall edge, so the rest belongs to the
core: a driver that can empty gp into DP, or less capacitance on gp.

The substrate-injection rows hold 1 pC a cycle. The charge leaves in the 2 to 3 ns after each
turn-off, so 1 pC is a pulse of about 0.4 mA into the substrate. Through the kilohm or so of
spreading resistance to an HVSS tap that an unguarded spot can see, it lifts the substrate by
0.4 V, short of the 0.6 V at which MN's n+ source would start the p+ (gp), n-well (DP), substrate,
n+ (HVSS) latch-up path.

## Receive state, burst start and the crowbar figure

These were found by rereading the first channel's runs and then rerunning single benches with
`signoff sim signoff/notchpulser.toml BENCH --corner CORNER`, all on schematic netlists.

- The crowbar figure `shoot_nc` read 0 at every corner. ngspice gives the kit's `[id]` as a
  magnitude, so the measurement took every device on OUT for a sink. With the direction taken from
  the terminal voltages, the same burst raw at tt reads 0.0029 nC a cycle. Most of it is RZP's
  turn-off in each fall (about 2 pC), where its common node follows OUT down before the clamp shorts
  its gate. A copy of np_timing whose up command overlaps the RZP command by one clock raised the
  figure to 0.044 nC a cycle at tt, in a patched copy of the project that is not committed.
- `pair_leak_ua` looked at RZP only in negative slots and RZN only in positive ones. Held over both
  pulse slots, the burst bench's second burst (start 0) read 40 uA at tt, RZP in its first up slot
  with a 144 uA peak. One clock after the pairs turn off, RZP's gate still sits about 1 V above its
  common node, and from there it falls only through the driver's body diode, so the current fell
  roughly as one over the time since turn-off (6.8 uA in the first burst, 21 clocks later).
  np_timing now waits a fixed 12 clocks after the pairs turn off before the start count runs: 10.3
  uA at tt and 8.7 uA at ff_cold.
- RZN's VGS in receive after a burst was 0.80 V at tt (burst raw of the first channel), because the
  return turned RZN off for its RZP step and released it with its common node at GND. RZN's command
  now stays asserted through the whole return: 2.84 V at tt, 2.87 V at ff_cold.
- The 12 added clocks moved the modes bench's second burst, so its reset would have landed before
  the burst. The reset now falls 12 clocks later, and still catches OUT at -4.98 V at tt.

## Stress margin against the package on NRZ edges

The benches feed every supply through 0.5 Ohm and 2 nH, which is only an estimate of the package.
On the extracted core the modes bench at ff, 0 C put 2.139 V on a 1.8 V device and 5.330 V of VGS
on a g5v0d10v5 device (`signoff sim signoff/notchpulser.toml modes --corner ff_cold`, extracted
core with schematic shifters). Both peaks were rail differences. VDD against VGND peaked under the
up shifter's enable logic, and HVDD against VGND on the ZB output pfet of the RZP shifter. When MP
turned on with OUT at the negative rail, PG fell at 27 V/ns, all four rails fell 0.8 V against the
board within 40 ps, and HVDD against VGND rang between 4.34 V and 5.33 V. MN's NRZ turn-on, with NG
rising at 56 V/ns, put 2.106 V between VDD and VGND. A package slightly worse than the bench's would
have broken both limits.

MP and MN now turn on through resistor-limited gate drives and still turn off at full strength.
In np_lshv the pull-down of ZB (PG) has 10 kOhm of high-resistance poly under its source. np_lslv
gets a second output, ZS, for MN's gate, whose pull-up has 8 kOhm above its source. Z keeps its
full strength for RZN's driver, because the release of gn through XN sets the slowest edge. At
ff, 0 C PG now falls at 4 V/ns and NG rises at 4.6 V/ns, so each device's current ramps over 2 to
3 ns, longer than the period of the ring. The MN edge's VDD-VGND peak fell from 2.106 V to 2.048 V,
and the MP edge's from 2.138 V to 2.075 V with 5.15 V between HVDD and VGND (hand runs of the
modes deck cut at 800 ns). After the change the largest figures of every bench come from the RZ
edges of the burst, which were not moved.

Figures from `signoff sim signoff/notchpulser.toml BENCH --corner CORNER --samples 0` on the
extracted core with schematic shifters, before any change here and with the design kept:

| bench | corner | 1.8 V pairs before | after | g5v0d10v5 VGS before | after |
| --- | --- | --- | --- | --- | --- |
| modes | ff_cold | 2.139 V | 2.077 V | 5.330 V | 5.182 V |
| modes | ff_hot | not run | 2.075 V | not run | 5.213 V |
| burst | ff_cold | 2.078 V | 2.077 V | 5.182 V | 5.182 V |
| burst | ff_hot | 2.075 V | 2.075 V | 5.212 V | 5.213 V |
| wake | ff_cold | not run | 2.077 V | not run | 5.182 V |
| wake | ff_hot | not run | 2.075 V (12 um) | not run | 5.212 V (12 um) |
| parasitic | tt | 1.903 V | 1.903 V | 5.180 V | 5.179 V |
| parasitic | ff_cold | not run | 2.078 V (12 um) | not run | 5.182 V (12 um) |
| parasitic | ss_hot | stopped | 1.721 V | stopped | 4.693 V |

The slow corners sit far lower (burst at ss_hot and ss_cold: 1.73 V and 4.70 V). The rows
margin_lv_* (2.10 V) and margin_hv_vgs_* (5.30 V) hold the burst, modes and wake figures at every
corner, and the parasitic bench's at tt and ss_hot, where that bench runs. With the design kept, the burst was run at every corner, the modes bench
at ff_cold, ff_hot and tt, the wake bench at ff_cold and ss_cold, and the parasitic bench at tt and
ss_hot. The wake bench at ff_hot and tt and the parasitic bench at ff_cold and ff_hot were run only
with the 12 um pull-up of the third attempt under Edge match, and the rest were not run.

The softer turn-on has two costs. MN's fall now reaches the middle of its swing about 1 ns later,
and during that time RZP's gate waits about 0.95 V above DP after each RZP turn-off, so the
driver's drain junction passes more charge. burst.injection_pc rose from 1.244 to 1.489 pC at
ss_hot, from 1.115 to 1.272 pC at ss_cold and from 1.020 to 1.091 pC at ff_hot. That row was
already missed on the extracted core, and its remedy is in the core. The edges moved within each
corner's slowest edge, which is RZN's return and did not move (9.51 ns at ss_hot). The crowbar and
junction figures improved: burst.shoot_nc fell from 0.0205 to 0.0145 nC at ss_hot, from 0.0141 to
0.0107 nC at ss_cold and from 0.0103 to 0.0089 nC at ff_hot, and burst.well_charge_pc from 2.28 to
1.98 pC at ss_hot.

## Edge match

The stretch row edge_match holds the slowest of the four rail-zero edge kinds within 20% of the
fastest. On the extracted core RZN's return was the slowest edge at every corner, and RZP's return
the fastest, with spreads of 26.7% at ss_hot, 33.0% at ss_cold, 21.2% at ff_cold and 17.2% at
ff_hot (`signoff sim signoff/notchpulser.toml burst --corner CORNER --samples 0`, before any change here).
RZN's return cannot be made faster from the shifters without a faster release of gn, which would
also speed MN's turn-on and add to the junction charge of RZN's driver, so the three attempts slow
the fast edges up to RZN's return and no further. The first two were hand runs of the burst deck
from a sign-off run folder, cut at 1450 ns after the first burst, on the extracted core.

1. MP's soft turn-on alone (ss_hot): the rise went from 7.68 to 8.39 ns, but RZP's return stayed the
   fastest edge at 7.50 ns, so the spread stayed at 26.7%. Missed.
2. In addition, the RZP shifter's Z pull-up went from 30 to 12 um, so gp charges more slowly and RZP
   turns on more gently, and MN got its soft turn-on with 20 kOhm (ss_cold): 18.2%, with MN's fall
   slowed from 7.25 to 7.93 ns. At ss_hot MN's fall (9.26 ns) was already within 0.25 ns of RZN's
   return, so that resistor would have made MN's fall the slowest edge there. It was shortened
   before any ss_hot run, so this attempt is judged missed.
3. MN's resistor at 8 kOhm. The hand run at ss_hot gave 13.4% with MN's fall at 8.97 ns, and the
   full burst runs gave 13.4% at ss_hot, 18.2% at ss_cold, 10.0% at ff_cold and 6.7% at ff_hot.
   Met at every corner run, but with this design the parasitic bench at tt stopped at 2.56 us on
   "timestep too small", at RZP's turn-on in the closing return (`signoff sim
   signoff/notchpulser.toml parasitic --corner tt,ss_hot`). That bench already stopped at 2.04 us at
   ss_hot before any change here, so it is fragile there, but at tt it had run.

Hand runs of the parasitic deck at tt, cut at 2.7 us, ran through with the RZP shifter's pull-up
at 30 um and at 16 um. The channel keeps 16 um, where the full parasitic runs at tt and ss_hot both
finish, and edge_match stays missed at ss_cold. The kept design gives these figures (burst bench,
extracted core):

| corner | rise | RZP return | fall | RZN return | spread before | spread after |
| --- | --- | --- | --- | --- | --- | --- |
| ss_hot | 8.39 ns | 8.05 ns | 8.98 ns | 9.51 ns | 26.7% | 18.1% |
| ss_cold | 7.23 ns | 6.55 ns | 7.30 ns | 8.13 ns | 33.0% | 24.1% |
| ff_cold | 6.00 ns | 5.48 ns | 6.15 ns | 6.28 ns | 21.2% | 14.5% |
| ff_hot | 6.95 ns | 6.70 ns | 7.31 ns | 7.42 ns | 17.2% | 10.8% |

No corner's slowest edge moved by more than 5 ps. The best figure at ss_cold is 18.2% from the
third attempt, against 24.1% kept.

## Crowbar at every fall on the extracted core

The first burst on the extracted core (`signoff sim signoff/notchpulser.toml burst --corner tt
--samples 0`) read 0.0111 nC a cycle of crowbar against the project's 0.01 nC, where the schematic
core had given 0.0029 nC before the RZP shifter's slower fall. Reading the run at the second fall,
RZP's gate still sat 1.2 V above its common node when MN turned on, one dead clock after RZP's
command ended. DP had reached 0.17 V, but the driver's channel had given out about a threshold
above it. RZP then passed about 2 mA from GND into OUT for 5 ns, until its common node fell below
GND by a threshold and the clamp shorted its gate. The soft turn-on of MN brought the figure to
0.0095 nC at tt and 0.0145 nC at ss_hot (`make check`, extracted core). The clamp that shorts
RZP's gate to its common node was 2 um wide, so once the common node fell below GND it still took
about 4 ns to empty the 3 pF on gp. At 8 um (two fingers, layout and schematic) the crowbar fell to
0.0064 nC at tt, 0.0073 nC at ss_cold and 0.0092 nC at ss_hot, with every other burst figure within
a few millivolts and picoseconds, except well_charge_pc at ss_hot (1.98 to 2.05 pC)
(`signoff sim signoff/notchpulser.toml burst --corner C --samples 0`, extracted core). The drain
junction of RZP's driver still carries the same charge (1.49 pC at ss_hot), because the clamp acts
only after MN has pulled the common node down. A path that empties RZP's gate right after
turn-off would remove that too.

## Channel model edge agreement

The model bench fits the Verilog-A model at the corner from the core and shifters benches and
runs one 4-cycle burst on transistors (extracted core, schematic shifters) and on the model
(`signoff sim signoff/notchpulser.toml model --corner C`). The row model_agreement was met at every
corner from the first cut, but with little margin at the slow corners, so the model was reworked
twice.

1. First cut: one conductance per path behind a first-order gate lag, and each shifter as a delay
   lag, a threshold and one output lag. 12.8% at tt, 14.0% at ss_cold, 14.5% at ss_hot, 11.5% at
   ff_cold and 11.7% at ff_hot, worst on RZP's return everywhere, where the model was fast. The
   shifters bench loaded RZP's shifter with a 5 um driver on 2 pF, while the drawn core has 24 um
   on 3 pF. On the real load DP jumps to about 3 V and creeps to HVDD over 8 ns (channel burst at
   ss_hot), and on the bench's load it rose in 0.13 ns. The shifters bench now carries the core's
   driver sizes and gate loads (RZN's gate sees its MIM in series with about 0.5 pF on its common
   node), and the model's shifter output is the sum of a fast and a slow lag fitted to the pin's
   step: 8.5% at tt, 10.1% at ss_cold, 11.6% at ss_hot, 6.6% at ff_cold and 7.6% at ff_hot, worst
   on RZN's return and MN's fall, both fast in the model.
2. A current limit on each output device and pair, square in the gate's overdrive, fitted with the
   conductance and the lag to nine crossing times of each core-bench edge. MN's fall came to 6.2%
   at ss_hot (from 10.0%), but RZN's return got worse: 10.1% at tt, 11.6% at ss_cold and 12.9% at
   ss_hot. In the channel burst at ss_hot, XN reaches GND about 1 ns later than under the core
   bench's stiff drive, so the driver releases gn 0.3 V lower while OUT is already rising, and the
   pair keeps about 0.15 V less VGS through the whole return.
3. RZN's gate in the model is released one way, towards XN less an offset less OUT, and then floats
   on its MIM with a small droop. Both numbers are read from gn and sn in the core run (0.87 V and
   3.1% at ss_hot). This also keeps RZN off in receive until the first burst, as in the channel.
   5.2% at tt, 4.8% at ss_cold, 8.5% at ss_hot (MN's fall), 6.7% at ff_cold and 6.4% at ff_hot.

The model still runs fast on MN's fall when NG rises slowly. With the HVSS shifter's soft pull-up
resistor ten times too long, a hand-made test copy gave 11.6 ns on transistors against 9.6 ns on
the model of the first rework (17% apart, ss_hot).

## Logic bench on the reworked model

The logic bench passed its 159 checks on the model's first cut, and failed 5 once the model had
its current limits and RZN's one-way release (`signoff sim signoff/notchpulser.toml logic --corner
tt`). Two causes, neither in np_timing, whose command checks all passed.

- At pw = 2 a path is driven for one clock, less than the shifter's delay and the output edge take
  together, so OUT reached only 0.8 to 3 V and the pulse count at a quarter of the rail missed
  pulses. Slots of fewer than four clocks are now checked for the direction OUT moves in, by at
  least a tenth of the rail from where the slot found it.
- The last pulse of the NRZ burst read 28.7 ns for a 33.3 ns slot. Widths were read at half
  swing, which a 10 V edge reaches later than a 5 V one, since MP and MN are current-limited.
  Widths are now read where each edge leaves its level by a tenth of its swing, and the half-clock
  tolerance stays.

The bench then gave 0 failures of 154 checks.

## HVDD shifter delay at the crossed corners

The crossed corners hold each shifter's slowest command-to-output delay to the plan's 3 ns budget,
and the HVDD shifter misses it at every crossing, 2.95 to 3.47 ns (`make crossed`). A hand run of
the shifters deck at ff_highrc_hot with the stage nodes saved shows where the 3.46 ns of UP to PG
go: node c of the buffer chain is up 1.6 ns after UP, and PG then needs 2 ns more to reach half
its swing, because MP's gate falls through the 10 kOhm of high-resistance poly that softens the NRZ
edge. Three changes were tried, each judged by `signoff sim corners/crossed.toml shifters --corner
ff_highrc_hot,ss_lowrc_hot,ff_highrc_cold` in a copy of the project (schematic shifters):

1. The soft turn-on resistor cut from 10 to 7 kOhm: UP to PG fell to 2.97 ns at ff_highrc_hot and
   2.77 ns at ff_highrc_cold. At ss_lowrc_hot the slowest delay is then RZP to DP falling, 3.08 ns,
   which this change does not touch. That edge is the slow DP fall that keeps gp within a diode
   of DP at every RZP turn-off, so speeding it up returns the substrate injection that the open
   row substrate_injection already misses.
2. The mirror's output device widened from 6 to 9 um (ratio 3): slower, 3.40 ns at ff_highrc_hot
   and ss_lowrc_hot, because its larger gate loads the mirror node that the 50 uA tail slews.
3. Both halfway (8.3 kOhm and ratio 3): 3.15 ns at ff_highrc_hot and 3.40 ns at ss_lowrc_hot.

None of them meets the budget at every crossing, so the design keeps 10 kOhm and ratio 2, and the
stress margins of the NRZ edge were not rerun for the first change. The budget guards the dead clock
against a path that turns off late. UP to PG is MP's turn-on, which widens the gap after the
previous path, and the turn-off delays (UP to PG rising, RZP to DP falling) are 1.0 to 3.1 ns.

## Generator inputs and the slow corner's setup slack

np_timing took rst_n's release and sleep_req straight into the next-state logic of many flops. A
release that reached `cold` one clock before `state` loaded the 32-clock hold instead of the
256-clock one, and a sleep_req edge at a clock edge could split RECEIVE into ARM on its way to
PARK_TX and start a burst with stale configuration. No bench met either case, because every bench
moves these pins on falling clock edges. The fix is a reset synchronizer (asserted at once,
released on the clock) and a two-flop synchronizer on sleep_req. The sleep_req flops have no reset
on purpose. Reset to 1, they would show the state registers a stale request on their first clock
after release, which clears `cold` and again gives the 32-clock hold.

The first flow run with only the synchronizers added to the RTL of c04d987 (`bash flow/run.sh`,
routed logic) missed the slow corner by -0.982 ns of setup slack, against 0.031 ns in the sign-off
run of c10007b. The worst path ran from the 13-bit counter
through its adder into `count_next != 0`, which decided whether a burst command was on, and on into
the rzp register. The platform maps every adder onto the kit's half-adder cells, about 0.4 ns a bit
at the slow corner, and the synchronizers changed the synthesis enough to bring this path to the
top. We tried three changes, each judged first on the synthesized netlist alone with the slow
Liberty and an ideal clock (ORFS `synth`, then OpenSTA), where the unchanged RTL reads -0.880 ns:

1. The command registers take "the slot is driving" from the slot's end (count equal to the width
   less one) instead of from count_next: -0.092 ns.
2. The slot counts from 1 up to its width, which drops the subtraction: +0.092 ns.
3. The burst gets a 5-bit slot counter of its own, and the 13-bit counter only counts down:
   -0.877 ns, now on the 13-bit decrement, a ripple of half adders from count[0] to count[12].
   With the adders left to ABC (ADDER_MAP_FILE empty in flow/config.mk) the same RTL reads +0.652 ns.

The design keeps the third change with the adders left to ABC. The second flow run gave 0.359 ns
of setup slack at the slow corner, because the timing repair leaves alone any path that meets its
0.1 ns margin. With the setup margin raised to 0.5 ns the third run (on the commit 3b873b9) gives
0.700 ns of setup slack at the slow corner. The worst slack there is now the reset release's
removal check, 0.309 ns, and the fast corner's is 0.0925 ns (hold and removal), with no
violation. The cell area fell from 5947 um2 in the run of c10007b to 4852 um2, and the flow's
power estimate at the fast corner rose from 1.42 to 2.01 mW.

## Wiring resistance and current density of the drawn core

The extraction carries capacitance only, so each switch terminal's via arrays, straps and risers
and each tap ring are written by `layout/np_core.tcl` to `build/layout/np_core.wiring` as they are
drawn, and `measure.wiring` turns that record and the burst's device currents into the figures of
the rows wiring_shunt, wiring_paths and current_rating. The figures below come from that record and
from `signoff sim signoff/notchpulser.toml burst --corner CORNER --samples 0` on the extracted core.

The first layout with via arrays drew no transistor at all, and LVS found none. The script's own
procedures were named array, wire and snap, which replaced Tcl's array command and Magic's wire and
snap commands that the device generators call, so every generated cell lost its diffusion and
poly. They are now viaarray, conductor and rounded.

With the shunt in the 1.8 V p-well of the deep n-well at VDD, 79 um along the xr plate from RZP's
xr device, the shunt's xr and VGND wiring came to 0.415 Ohm against 0.3 Ohm, 0.139 Ohm of it in the
metal4 plate. The shunt now sits in a p-well of its own at GND inside the pairs' deep n-well,
between the RZP and RZN wells, 32 um from the farther xr device. Its straps grew to 2.4 um so that
more via2 and via3 cuts fit, and the source strap moved up to 0.45 um below the fingers. That gave
0.265 Ohm, and 0.276 Ohm once the RXN track went under the VGND track.

RZN's driver first read 18.5% of its channel (8.1 Ohm against 44 Ohm at tt), because its gn and XN
risers were 1 to 2 um wide and ran to tracks at the top of the channel, and MN read 6.4% at ff_cold
(3.8 Ohm against 59 Ohm) through a 3 um source riser 88 um long. The gate drivers' rails, the
floating gates and their common nodes now have their tracks under OUT, HVDD and HVSS sit right above
OUT, and MN and RZN's driver are drawn with 8 and 16 shorter fingers (same width, which LVS merges),
so their risers can be as wide as the devices. MN now reads 3.5% and RZN's driver 3.8% at ff_cold.

In the first run at all corners MN's 0.26 um metal2 leads between its fingers and its straps carried
0.94 of their rms rating at ff_cold. The leads now widen as far as the other net's strips allow
(1 um on the 5 V devices, 0.42 um on the 1.8 V ones), and the worst ratio is 0.25.

### Series switch path, missed after three attempts

The series switch's wiring must stay within 5% of its channel, 9.0 to 19.5 Ohm from the corners'
gds in the kept layout. The generator's single mcon column per strip and the via1 columns above it already come to
about 0.37 Ohm for its 50 um, which is 4.1% of the channel at ff_cold before any strap or riser.

1. In the 1.8 V p-well, 10 fingers, RXN on a 1 um track through a 2 um riser: 2.86 Ohm, 36.3% at
   ff_cold (7.9 Ohm channel) and 23.1% at tt (first run at all corners).
2. Beside the shunt in its p-well, 20 fingers of 2.5 um, xr down into the xr plate and RXN rising
   over the device onto a 2 um track under VGND: 0.761 Ohm, 8.4% at ff_cold, 6.1% at tt, 6.2% at
   ff_hot, 5.2% at ss_cold and 3.9% at ss_hot (second run at all corners, kept).
3. As 2 with 40 fingers of 1.25 um: 0.669 Ohm from the record, 7.4% at ff_cold and 5.3% at tt
   against the channels of the second run. The shunt's path then grows to 0.288 Ohm, so the design
   keeps 20 fingers.

### A compact core misses the 1.8 V margin at start-up

The core is 637 um by 179 um, against the plan's aim of 400 um on its longer side. A compact
version (in the history of `layout/np_core.tcl`) put the VDD gate capacitors in a deep n-well of
their own between the channel and the MIMs, over the pairs' deep n-well, and stacked the MIMs three
to a column: 379 um by 261 um, clean in DRC and LVS, with the same wiring figures. Its burst read
2.108 V at ff_cold and 2.102 V at ff_hot on the switch control's `receive` node against VGND at
4.2 ns, when the command pins take their first values, against the 2.1 V of margin_lv_burst (2.093 V
before). The shorter tracks of the switch control had cut the wiring capacitance of `receive` from
90 to 61 fF, so its first edge overshoots further. The design keeps the wide layout.

## Power-up without VDD

With VDD absent and the HV rails up, nothing but leakage set node a of either HV shifter. A DC
operating point of the channel with VDD, IREF and the commands at 0 and the HV rails at +-5 V
reproduced the design review's case R11 at tt: a at 3.50 V in np_lshv and -3.07 V in np_lslv, PG
and NG at 0 V, OUT at 1.30 V and 17.4 mA from HVDD. That deck and the ramp deck below were written
by hand for this work and are not committed. Both run the extracted core with schematic shifters.
Each shifter now holds its off state from its own rails, and comes up off as its rail ramps.

| block | device | what it does |
| --- | --- | --- |
| np_lshv | xkn, nfet 0.42/10 um gated by b | keeper: holds a at GND once the shifter is off |
| np_lshv | xq, nfet 1/0.5 um from a to the VDD pin, gate at GND | leaks a down while VDD is absent, cut off by the negative VGS once VDD is up |
| np_lshv | xca, pfet 3/2 um in accumulation from a to GND | keeps a low while HVDD ramps, until b has followed HVDD |
| np_lslv | xkp at L 2 um (was 4 um), first buffer 4 um nfet and 1 um pfet (was 1 and 2) | the keeper stays on over most of a's swing |
| np_lslv | xca, nfet 2/2 um in accumulation from a to GND | keeps a near GND while HVSS ramps |

We judged the DC state with that deck at all five corners, once plainly and once with a .nodeset
that starts both kinds of shifter on, which is harsher than the bench.

1. A keeper on np_lshv's a alone (L 2 um): the plain operating point was off at every corner for
   np_lshv, but np_lslv's a sat at HVSS at tt and ss_hot (MN on, OUT at -3.46 and -3.15 V, 13.0
   and 9.4 mA from HVSS).
2. xq added to np_lshv: from the on start np_lshv settles off at every corner, so with VDD absent
   it has one DC state. For np_lslv we tried the switch's n-well on its source, a 20 um pfet from
   GND gated by VDD, and an off nfet across the mirror diode. None moved a at tt. The idle nfet
   mirror sinks 29 pA from a there, because its diode carries about 9 pA of leakage from the
   switch's drain junction (the switch's channel passes 0.02 pA), and a pfet at zero VSG passes
   only 0.06 pA for 20 um.
3. np_lslv's first buffer skewed and its keeper at L 2 um: the plain operating point is off at
   every corner. From the on start np_lslv stays on at every corner, so it keeps a second DC state,
   held by the idle mirror's leakage. Only a VDD collapse while an HVSS shifter is on can reach it,
   and the power-on reset puts every shifter in sleep before VDD falls below 1.62 V.

The first run of the powerup_hv bench at tt with that design came up wrong: np_lshv's a followed
about half of HVDD through its gate loads, the first buffer flipped before the keeper turned on,
and MP switched on. OUT rose to 4.97 V, 1.21 mA flowed from HVDD, and 4.26 V stood across a 1.8 V
device. The MOS capacitors fix it. In the hand deck with the HV rails ramped over 2 us and VDD at 0,
1 um of np_lshv capacitor still came up on at ss_cold (OUT 4.47 V) and ff_cold (4.97 V), and 2 um
came up off at all five corners. np_lshv has 3 um and np_lslv 2 um.

The new devices slow the shifters. Hand runs of benches/shifters.sp at ss_cold (schematic), with
the shifters of commit c04d987 and with the kept ones:

| delay | before | after |
| --- | --- | --- |
| UP to PG falling (MP on), np_lshv's slowest | 3.37 ns | 3.99 ns |
| UP to PG rising (MP off) | 1.58 ns | 1.97 ns |
| RZP to DP falling (RZP off) | 2.80 ns | 3.24 ns |
| DOWN to NG rising (MN on), np_lslv's slowest | 2.69 ns | 3.25 ns |
| DOWN to NG falling (MN off) | 1.75 ns | 1.57 ns |

The plan's 3 ns budget was already missed by MP's soft turn-on before this change.

### Power-up benches

Each supply order is its own bench, with 2 us ramps and the clock running only while VDD is up.
The power-on reset is modelled at the bench: rst_n is low whenever VDD is below 1.62 V. powerup_op
is the operating point of powerup_hv's state without VDD. Figures from `signoff sim
signoff/notchpulser.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2`,
extracted core with schematic shifters:

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| powerup_hv.out_low_mv | 4.08 | 4.38 | 3.48 | 4.25 | 3.29 |
| powerup_hv.hv_current_ua | 0.0059 | 0.0050 | 0.0071 | 0.0053 | 0.0108 |
| powerup_op.out_op_mv | 0.0003 | 0.0005 | 0.0072 | 0.0010 | 0.0496 |
| powerup_vdd.out_low_mv | 0.062 | 0.066 | 0.044 | 0.069 | 0.050 |
| powerup_brownout.out_low_mv | 100.3 | 87.3 | 87.8 | 81.1 | 93.5 |
| powerup_brownout.hv_current_ua | 0.0009 | 0.0006 | 0.0014 | 0.0008 | 0.0051 |
| largest lv_vmax_v of the three | 1.903 | 1.810 | 1.755 | 2.078 | 2.075 |
| largest hv_vgs_max_v of the three | 5.130 | 4.637 | 4.627 | 5.131 | 5.123 |
| smallest swing_pct of the three | 99.34 | 99.33 | 99.13 | 99.42 | 99.26 |

### Existing benches before and after

Each pair is the design before this change (commit c04d987) and the kept design after it, from
`signoff sim signoff/notchpulser.toml BENCH --corner CORNER --samples 0` in an export of each, on
the extracted core with schematic shifters.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| burst.swing_pct | 99.35 / 99.34 | 99.33 / 99.33 | 99.14 / 99.12 | 99.42 / 99.42 | 99.27 / 99.26 |
| burst.edge_max_ns | 7.125 / 7.135 | 8.13 / 8.161 | 9.507 / 9.546 | 6.276 / 6.294 | 7.415 / 7.429 |
| burst.edge_spread_pct | 14.55 / 14.56 | 24.05 / 24.48 | 18.01 / 18.5 | 14.49 / 14.62 | 10.73 / 10.82 |
| burst.hv_vgs_max_v | 5.18 / 5.13 | 4.665 / 4.636 | 4.695 / 4.627 | 5.182 / 5.131 | 5.211 / 5.121 |
| burst.hv_vds_max_v | 9.987 / 9.986 | 8.988 / 8.988 | 8.982 / 8.982 | 9.99 / 9.99 | 9.983 / 9.983 |
| burst.lv_vmax_v | 1.903 / 1.903 | 1.727 / 1.727 | 1.721 / 1.721 | 2.078 / 2.078 | 2.075 / 2.075 |
| burst.feedthrough_mv | 17.63 / 17.63 | 14.69 / 14.68 | 14.93 / 14.93 | 20.3 / 20.3 | 19.45 / 19.45 |
| burst.pair_leak_ua | 12.53 / 12.81 | 11.64 / 11.8 | 11.52 / 11.62 | 10.59 / 10.88 | 15.38 / 15.62 |
| burst.shoot_nc | 0.006408 / 0.005991 | 0.007294 / 0.007159 | 0.009151 / 0.008758 | 0.005335 / 0.005049 | 0.005802 / 0.005422 |
| burst.well_charge_pc | 1.507 / 1.498 | 1.212 / 1.205 | 2.053 / 2.045 | 1.157 / 1.148 | 1.757 / 1.748 |
| burst.injection_pc | 1.13 / 1.156 | 1.273 / 1.281 | 1.49 / 1.512 | 0.6046 / 0.6109 | 1.091 / 1.093 |

| figure | corner | before | after |
| --- | --- | --- | --- |
| sleep.pd_ua | ff_hot | 0.2988 | 0.2991 |
| wake.wake_ns | ss_cold | 315.0 | 315.6 |
| wake.lv_vmax_v | ss_cold | 1.727 | 1.727 |
| wake.pair_leak_ua | ss_cold | 11.60 | 11.77 |
| modes.hv_vgs_max_v | ff_cold | 5.182 | 5.145 |
| modes.lv_vmax_v | ff_cold | 2.078 | 2.078 |
| modes.feedthrough_mv | ff_cold | 20.30 | 20.30 |
| model.edge_err_pct | tt | 5.219 | 7.448 |
| model.model_edge_max_ns | tt | 6.999 | 6.997 |

Every row of these benches that was met stays met. The stretch row edge_match stays missed at
ss_cold (24.05 % before, 24.48 % after). The model bench was run at tt only, and the modes, wake and
sleep benches at the corner named.

### OUT at the brown-out reset

powerup_brownout_out_low is missed at tt (100.3 mV). The brown-out reaches the channel in receive
after a burst, with RZN on. The reset puts the generator in its sleep state at
once, and np_lslv pulls XN to HVSS in about 1 ns. RZN's gate falls with it, and its MIM drags the
common node sn down while the pair still conducts, so OUT gives up about 1.7 pC into sn (tt,
2.302 us, OUT -95 mV on the 18 pF element within that nanosecond). RZP is still on, but through its on-resistance it
cannot return that charge within the nanosecond, and it turns off itself over the next few. The same
dip follows the sleep entry from receive at the end of the burst bench (OUT at 3.07 us: -101 mV at
tt, -87 mV at ss_cold and ss_hot, -102 mV at ff_cold, -106 mV at ff_hot in the runs after this
change, and -121 mV at tt and -122 mV at ff_hot before it), where no row watches OUT. It comes with
RZN's turn-off, not with the supply, and the brown-out bench shows it because the reset lands with
VDD at 1.62 V. At the fast corners the reset falls on the clock edge before VDD reaches 1.62 V, so
only the tail of the dip counts there (81 and 94 mV). A slower fall of XN when RZN turns off would let RZP, still on, return the
charge as it leaves, but it would also move RZN's turn-off in every burst and the dead clock's
margin. It was not tried, so the row stays open.

## Substrate injection of RZP's driver, mended in the core

The three attempts recorded under "RZP's driver drain forward-biased at every RZP turn-off" all
worked on the HVDD shifter, and left 1.49 pC a cycle on the driver's p+ drain (burst bench,
substrate_injection) and 3.48 pC into the substrate through the kit's PNP (parasitic bench,
parasitic_substrate_charge) at ss_hot on the extracted core. Once DP has fallen, the driver's
channel gives out with gp about a threshold above GND, and what is left on gp leaves through the
driver's drain junction. That charge is the gate node's capacitance times the volt or so that the
channel leaves, and 3 pF of the 3.2 pF on gp was RZP's MIM.

RZP's MIM is not needed for holding its VGS. RZP's common node stays near GND through its own RZ
slot and in receive, where the driver holds gp at DP, and in the negative phase the clamp ties gp
to the common node. The MIM only has to keep gp following the common node against the
gate-to-drain coupling of the pair. So the attempts cut the MIM, first in the run decks of the
extracted core (the other MIMs' netlist lines removed, their wiring capacitance kept), then drawn.
Figures are at ss_hot, the worst corner of both rows, from the burst and parasitic decks of
`signoff sim signoff/notchpulser.toml BENCH --corner ss_hot` on the extracted core of c04d987:

| attempt | RZP's MIM | injection_pc | pnp_charge_pc | pair_leak_ua | shoot_nc | edge_max_ns |
| --- | --- | --- | --- | --- | --- | --- |
| before | three of 22 um, 2.96 pF | 1.490 | 3.476 | 11.5 | 0.0092 | 9.51 |
| 1 | one of 22 um, 0.99 pF (deck edited) | 0.878 | 1.423 | 4.9 | 0.0018 | 9.50 |
| 2 | one of 15 um, 0.46 pF (deck edited) | 0.538 | 0.825 | 3.5 | 0.0012 | 9.50 |
| 2, drawn | one of 15 um, 0.46 pF (the layout of c04d987 redrawn) | 0.462 | 0.701 | 3.2 | 0.0010 | 9.50 |
| 2, drawn | one of 15 um, 0.46 pF (the core with its wiring sized for current, f9f3a00) | 0.455 | 0.682 | 3.5 | 0.0012 | 9.74 |

The first attempt met substrate_injection but not the substrate charge through the PNP, which
conducts a hundred times more than the drain junction at the same forward voltage. The second met
both. On the core with its wiring sized for current it gives 0.10 to 0.46 pC of injection at the
five locked corners (`signoff sim signoff/notchpulser.toml burst --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`
on f9f3a00) and 0.50 and 0.68 pC into the substrate at tt and ss_hot (the parasitic bench, with the
substrate and wells tied through the drawn rings). The pair's leak in the first
positive phase and the crowbar at each fall dropped with the MIM, because the smaller gate empties
faster through the clamp. A narrower driver was tried on top of the second attempt at ss_cold and
made things worse, because its channel empties gp more slowly and leaves more to the junction: 12
um gave 0.87 pC and 6 um gave 1.79 pC against 0.32 pC at 24 um. The driver stays at 24 um.

The smaller gate charges faster, so RZP's return from HVDD became the fastest edge by far and the
stretch row edge_match rose from 24.1 % to 54 % at ss_cold (5.42 ns against RZN's 8.36 ns on
f9f3a00). The HVDD shifter's output pull-up on DP, which was sized to charge 3 pF gently, went from
16 um to 2 um. In the ss_cold deck of the redrawn layout of c04d987 that brought RZP's return to
7.15 ns and the spread to 22.9 %, with the injection unchanged (0.32 pC) and the residual at
0.36 mV (4 um gave 34 %). RZP's turn-on delay from its command to DP at half swing grew from 2.05 to
5.27 ns at ss_cold (benches/shifters.sp through `signoff sim` with a configuration of that bench alone at the locked corners, kept under build/ and not committed, schematic shifters). That is the slowest delay of either
shifter and is past the plan's 3 ns budget, but a late turn-on only widens the gap after the
previous path, and the dead clock guards the turn-off delays (2.09 ns for DP's fall).

The 2 um pull-up broke the power-up hold. In the first CI run with it (e44d785), powerup_hv put OUT
at 198 mV at ff_hot while HVDD ramped through 1.15 V with VDD absent: np_lshv's node a sat at
0.43 V, the first buffer was half on and PG lagged HVDD by 0.77 V, so MP conducted. The 16 um
pull-up's gate had carried b up with the rail, and the narrow one does not. A 14 um pfet capacitor
from b to HVDD (xcb in np_lshv) puts that coupling back: 6.1 mV at ff_hot (hand run of
`signoff sim signoff/notchpulser.toml powerup_hv --corner ff_hot`). The same CI run stopped the
parasitic bench at ss_hot on "timestep too small" at the deep n-well tie, 1.0 us into the run. With
xcb in, that run completes (0.67 pC through the PNP, edge 10.36 ns).

The planted layout fault gp_under_out, which straps gp on metal1 under the whole OUT bus, is no
longer caught. With the small gate MIM the driver's channel and the clamp empty the strap's kick
from OUT's rising edge within a few nanoseconds, so core_pair_leak rises only from 4 to 10 uA to
17 to 27 uA against its 50 uA (np_core fault run of the same CI run). The fault stays in as a listed
miss in signoff/pending.

## Brown-out dip of OUT

The brown-out bench's reset lands while the channel sits in receive with both pairs on, and turns
them off and raises tx at once. RZN's gate falls by about 7.7 V while the pair still conducts, and
until RZN's VGS is below its threshold the MIM on its gate draws about C x (VGS - Vt), some 3 pC,
through the pair, much of it from OUT through the wider OUT-side device. OUT dips by 100 mV or more
and recovers through the element. The same dip follows every sleep entry from receive.

1. The shifters' hold alone, on the core of c04d987: 100.3 mV at tt against the 100 mV row, 81 to
   94 mV at the other corners.
2. The same hold on the core with its wiring sized for current and the small RZP MIM: 145 mV at tt,
   97 to 145 mV over the corners (CI run of e44d785), 143 mV with xcb.
3. RZN's shifter pulling XN down through 6 um instead of 16 um, to slow the gate's fall: 131 mV at
   tt (hand run of the brown-out bench). It would also slow RZN's turn-off in every burst, so it
   was not kept.

The row stays in signoff/pending. Fewer coulombs need RZN's VGS in receive lowered before its gate
falls, or the turn-off drawn through the XR side while the shunt holds XR, which is generator and
core work.

## Receive power, latched shifters and VDD loss

In receive the channel drew 664 uW at tt on its analog rails, almost all of it in the RZ shifters'
50 uA tails and the bias, and the generator's clock ran on. The shifters now latch, the bias's
pfet line runs only while TX is high, and the generator's registers run from a gated clock. Each
failure met on the way is below. Figures name their run: `signoff sim signoff/notchpulser.toml
BENCH --corner CORNER` on the extracted core with schematic shifters and bias, or a scratch copy of
a bench's run folder edited by hand (not committed).

### Receive power windows

The first ron bench with latched shifters read 79 uW after wake-up at tt. The HVSS shifters' timer
draws about 10 uA from HVSS for up to 600 ns after each set, and the wake-up window began 600 to
800 ns after RZN's command rose. The fire moved to 2 us and both power windows now start once every
transition has settled (rx_power_wake_uw 0.21 uW, rx_power_uw 0.28 uW at tt).

### np_bias's pfet line in sleep

A switch in the drain of the pfet line's copy, opened in receive, left the copy's drain floating in
sleep, and it rang to 2.13 V at ff_hot (margin_lv_wake). The copy is now cut at its gate, through a
mux that ties the gate to VDD when TX is low, and the figure is 2.083 V.

### The receive bench

1. With the shifters before the latches, the burst fired after 200 us of receive came 62 to 64 ps
   later than one fired from a settled bias: the HVDD shifters' mirror node kept a memory of the
   last edge.
2. The delay was first taken from fire. ngspice places the d_cosim logic's events within its time
   step, so the same fire gave up to 56 ps of spread at the up pin, and the figure is now taken from
   the up command to OUT, with a count of clock slips beside it.
3. Without a burst before the settled reference, the reference started with RZN off and the long
   one with RZN on, a 42 ps difference of state, not of bias. The bench fires a prelude burst first.

With the latched shifters the shift is 40.5 ps at tt and 43.7 ps at ss_cold, against 50 ps.

### The gated clock in the flow

1. The first route with the clock gate drew 249 uW (slow) and 352 uW (fast) idle: clock tree
   synthesis buffered the free clock all the way to the gated flops. CTS_ARGS now names the gated
   net (-clk_nets gated_clk), and the idle figures are 26.1 and 33.0 uW.
2. The report script used all_fanin, which OpenROAD lacks, and a get_pins pattern that caught the
   gate's GATE and CLK pins together; both were rewritten.

### The HVDD shifter, np_lshv

1. A single keeper from k held a at HVDD with VDD absent. A diode in series makes the keeper need
   two thresholds, so leakage turns it off first.
2. A junction diode charged the release reservoir only to 0.64 V at ss, 0 C. A low-Vt nfet diode
   charges it to 1.26 V.
3. An 8 um gate capacitor on b let OUT come up to 166 mV at tt while HVDD ramped with VDD absent;
   14 um holds it.
4. A 12 um first cut of Z's fall left gp 1.2 V above DP and drove the driver's p+ drain into its
   n-well at every RZP turn-off. Z now falls through a pfet that stops a threshold above GND and a
   small nfet.
5. DP's lift of RZP's common node from below GND held DP near 1.6 V for 2 ns at ss, 0 C through
   the weak pull-up. A follower carries it. Without a resistor in its drain, and with 1, 1.5 and
   2 kOhm, the parasitic bench stopped on a too small time step at an RZP turn-on at tt or ss_hot;
   3 kOhm held DP's rise to 3.4 ns at ss_hot. 1.75 kOhm runs at both.

### The HVSS shifter, np_lslv

1. The first latched np_lslv latched its on state too. Every loss bench met its rows (release 1.13
   to 1.21 us), but the plain operating point left its latches on or undecided, RZN's latch was
   not released when VDD was lost in receive, and the brown-out dip was 103 to 127 mV.
2. A keeper from GND on node a, a latch that holds without VDD, came out on from the on guess of
   powerup_op_on at tt, ss_cold and ff_hot. np_lslv now holds its on state only from VDD, through
   its command, and latches only its off state. A MIM kick from a falling VDD feeds the mirror from
   GND.
3. With an 8 um pfet in the first stage, XN fell before the series switch was off at a reset from
   receive, and RXN followed OUT to -156 mV at tt in the brown-out bench (-36 mV with 2 um).
4. A 1 um pfet resetting the timer let a 20 ns return of VDD lift t 0.8 V over GND through its
   capacitor; 8 um holds it near 0.1 V.

### VDD lost in receive with rst_n high

powerup_loss_late drops VDD a third time in receive, with RZN on. The kick releases np_lslv within
25 ns, while the series switch's gate, which no device pulls down once VDD is gone, still sits near
0.6 V and decays over microseconds. RZN's gate falling draws its MIM's charge from OUT and XR, and
RXN follows through the half-on series switch to -255 mV at tt (row 150 mV). A scratch deck with
only that drop (VDD falls at 2.4 us after one burst) and hand edits of np_lslv:

| np_lslv release | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| 1. kick through a 4/0.5 um pfet, 430 kOhm (kept): RXN | -264 mV | not run | not run | not run | not run |
| 2. XN's pull-down 6 um instead of 16 um: RXN | -273 mV | not run | not run | not run | not run |
| 3. kick through a 0.42/8 um pfet, 1.7 MOhm: RXN | -107 mV | -70 mV | -52 mV | -135 mV | -83 mV |
| 3. the same: RZN's gate below GND after the drop | 108 ns | 168 ns | 157 ns | 66 ns | 70 ns |

The third attempt met the RXN row in the whole powerup_loss_late bench at every corner (83, 46, 38,
132 and 80 mV), but it failed as a release. At ss_cold and ss_hot the second drop, 1.2 us after VDD's
return, found k still kicked 0.3 to 0.5 V above GND by that return, through the slower resistor, and
the kick reached only -1.04 V: the long pfet barely conducted, node a of the DOWN shifter stopped
2.46 V above HVSS, and its first stage drew 116 uA (ss_cold) and 72 uA (ss_hot) from HVSS to the end
of the run (rows powerup_loss_late_hv_current and powerup_loss_late_lslv_latch). A release that can
stall part-way is worse than a fast one, so the fast kick is kept and the RXN row of
powerup_loss_late stays in signoff/pending. With rst_n low as VDD passes 1.62 V and VDD lost inside
a slot, RXN stayed within 20 mV (powerup_loss_positive and powerup_loss_negative); a brown-out in
receive reaches 94 mV at ss_cold (powerup_brownout_rxn), so that is no bound for a reset in
receive. A fix needs the series switch's gate pulled to GND without VDD, or RZN's
gate lowered slowly only when VDD is gone, both in the core.

### A slow VDD fall in receive

The kick that releases np_lslv is an edge detector with a 200 ns time constant. In a scratch copy of
the late bench with VDD falling from 1.8 V to 0 over 10 us in receive, rst_n high, k moved by only
35 mV at tt and 41 mV at ss_cold, and RZN's shifter stayed on: node a at its on level and RZN's
gate 2.7 V above sp at tt 3.6 us after VDD reached 0. np_lshv released RZP from its reservoir once
VDD was near 0.4 V (OUT -87 mV, RXN -11 mV at tt). Not mended; listed in signoff/pending.

### Newton iterations from the on state

With both latched shifters, powerup_op_on at ss_cold ran out of the default 100 Newton iterations,
gmin and source stepping failed, and ngspice fell back to a transient, which the figures refuse.
The bench sets itl1=500 and converges from the guess at all five corners, with both HVSS shifters
off.

### The parasitic bench stopped at a tub junction

With both latched shifters in, the parasitic bench stopped on "timestep too small" at the deep
n-well tie, at 2.033 us at ss_hot and at 869 ns at ss_cold (`signoff sim signoff/notchpulser.toml
parasitic --corner ss_cold,ss_hot`), so none of its rows had a value there. Both stops fall during
RZP's return after a positive pulse, while DP lifts RZP's common node and its p-well above GND.

1. Hand copies of the run deck at ss_hot with a finer step limit (tmax 0.2 ns), rshunt 1e12,
   tighter chgtol and trtol, reltol 5e-4 and 1e-4, gmin 1e-10 and 1e-14, abstol 1e-10, itl4 30 and
   100, the Sparse solver instead of KLU, and pivrel 0.1 all stopped at the same point or at an
   earlier one. vntol 1e-7 ran ss_hot but stopped at ss_cold at 869 ns.
2. RZP's follower resistor at 2.2 kOhm instead of 1.75 kOhm ran at ss_hot, but stopped at ss_cold
   and ff_cold, and put RZP's command-to-DP delay at 3.04 ns at ss_hot against the 3 ns row (burst
   bench). Reverted.
3. Cause: copies of the ss_cold deck ran through once the p-well diode of RZP's pair alone was
   taken out, or once its sidewall's fc was raised to 0.9, and its voltage was 0.290 V at the stop,
   fc times the sidewall's potential at 0 C. Past that point ngspice 45's diode builds the sidewall's
   charge from the area's coefficient (F1) instead of the sidewall's, so the charge steps by a few
   femtocoulombs and no time step can follow it. With the kit's card every p-well that rises about
   0.29 V (0 C) or 0.22 V (85 C) above its deep n-well can stop a run. The earlier stops with the
   follower's other resistor values fell at the same point of an RZP turn-on; they were not rerun.
4. Fix: benches/tubs.inc gives each tub junction two diodes, the area on one card and the perimeter
   on a second that carries the kit's sidewall values as an area. Below the step the pair is the
   one-card diode to 1e-6 of its current, and past it the pair's current rises smoothly (test
   tests/test_parasitic.py, deck tests/cases/tub_junction.sp, at 0 C and 85 C). With it the
   parasitic bench runs at all five corners and meets its rows (`signoff sim
   signoff/notchpulser.toml parasitic --corner tt,ff_cold,ff_hot,ss_cold,ss_hot`): substrate charge
   0.33 to 0.69 pC (ss_hot), longest edge 10.31 ns (ss_hot), 1.8 V stress 2.09 V (ff_cold).

### The planted fault of RZN's release

The fault run of the CI on 89dcd77 did not catch tests/faults/lslv_release_pullup.patch: with the
latched np_lslv, its 2.4 um Z pull-up left the model's step fit unconverged at tt, ff_cold and
ff_hot (5.42 % of the swing left over at tt), so model_edge_time had no value there instead of a
miss. At 4.8 um every fit converges and the model's return from the negative rail takes 16.3 ns at
ss_hot against 15 ns (`signoff sim signoff/notchpulser.toml model` at the five corners on a patched
copy). The patch now plants 4.8 um.

### Pair current when MN turns on

pair_peak (50 uA) reads 353 uA at tt and 336 uA at ss_cold in the burst bench: when MN turns on,
RZP's XR-side device still carries current for a few nanoseconds. RZP's driver is a pfet with its
gate at GND, so it stops emptying gp a threshold above DP's low level and leaves gp 0.85 to 0.93 V
above sp; the clamp nfet, gate at GND, acts only once sp is about 0.9 V below GND.

1. The latched np_lshv, whose DP falls within about 1.2 ns of RZP's command: 330 uA at tt, 348 to
   565 uA over the corners (the shifter's own runs).
2. A 0.25 pF and a 0.46 pF MIM from DP to gp, to pull gp down with DP (scratch deck at tt): 1750
   and 2870 uA. The MIM holds gp up as sp falls.
3. The clamp widened to 16 and 40 um by a device added beside it (scratch deck at tt): 320 and
   322 uA. The clamp cannot act before sp falls.

The row stays in signoff/pending. The fix is in the core: gp's off level about 0.3 V lower, from a
driver or clamp that pulls gp to sp while DP is low.

### Brown-out dip of OUT with the latched shifters

With the latched np_lshv, the brown-out's reset turns RZP off within 1.5 ns, together with RZN, and
both pairs' gate charge comes from OUT: 158 mV at tt, 120 to 158 mV over the corners. The row stays
in signoff/pending with the records of the earlier section.

## HVSS ramping after VDD and a reset release

With VDD up, rst_n released 1 us later and the channel in receive, np_lslv of the DOWN path came up
on while HVSS ramped. Its node a lagged HVSS by 0.4 to 0.8 V, the first stage pulled b down, and ZS
turned MN on. In powerup_hvss_last (HVDD, VDD, then HVSS over 1 us) OUT fell to -0.95 V at tt and
RXN to -0.66 V through the series switch: 2.47 V from the switch's gate to RXN (2.60 V at ff_cold,
2.56 V at ff_hot) and 5.90 V of VGS on RZP's OUT-side device (5.81 V at ff_cold, 5.69 V at
ff_hot). powerup_hv_last (VDD, then both HV rails) read 2.46, 2.60 and 2.56 V. ss_cold and
ss_hot held at 1 us ramps (`signoff sim` of both benches, five corners, np_lslv of bdba889).

Cause: while |HVSS| is below a threshold nothing in the shifter conducts, and a and b follow the
rail only by capacitive division. At HVSS = -1 V (tt, 1 us) a sat 0.39 V and b 0.67 V above HVSS,
and the first stage's nfet, 190 times wider than the off keeper, won the race. The first stage's
pfet cannot help before pull is a threshold below GND, and with VDD up pull starts at +0.5 V. The
lag is capacitive at every ramp rate: cutting the pull-up's leakage (a 6/2 um pfet) changed
nothing.

A deck of np_lslv alone (VDD 1.8 V, command low, bias at its held level, core loads on Z and ZS,
HVSS from 0 to its level in 50 ns, 1 us and 5 us) gave the largest a - HVSS over each ramp at the
five corners, and the shifters bench (block level) the slower on edge of DOWN to NG at ss_hot
(2.585 ns before any change). Scratch runs, outside CI:

| change | worst a - HVSS | corner, ramp | DOWN to NG at ss_hot |
| --- | --- | --- | --- |
| none | 1.42 V | ss_cold, 50 ns | 2.585 ns |
| 1. off keeper 0.42/2 um instead of 0.42/10 um | 0.83 V | ff_cold, 50 ns | 2.617 ns (2.641 ns at ss_cold) |
| 1. off keeper 0.42/1 um | 0.69 V | ff_cold, 50 ns | 2.827 ns (3.209 ns at ss_cold) |
| 2. keeper from pull to HVSS, gate b, 0.42/2 um | 0.84 V | ff_cold, 50 ns | 2.821 ns |
| 3. 18 fF MIM from a to HVSS | 0.77 V | ff_cold, 50 ns | 2.920 ns |
| 4. ramp follower (kept) | 0.25 V | ff_cold, 50 ns | 2.610 ns |

Every keeper fights the pull-up at each turn-on and is weakest exactly while |HVSS| is small; the
MIM on a slows the pull-up in the same way. The kept fix adds a node ramp with a 0.14 pF MIM to
GND, a diode-connected 0.42/0.5 um nfet to HVSS and a 4/0.5 um nfet from a to HVSS. The diode
carries the MIM's charging current while HVSS moves and the pull-down copies it about ten times, so
a follows the rail at any ramp rate and b stays above -0.38 V (deck of np_lslv alone). Once HVSS is still the diode lets
ramp down from 0.7 to 0.9 V above HVSS over microseconds, and the pull-down's current falls with it
(about 0.25 uA 0.3 us after the ramp of powerup_hvss_last at tt, from ramp's slope in the CI run of
783e338); the bursts of that run move ramp by 61 mV at most over the five corners.
With it both benches meet their rows at the five corners (CI run of 783e338, extracted core with
schematic shifters): OUT over the ramp 8.5 to 38 mV, RXN 12 to 44 mV, 1.8 V stress 2.059 V and VGS
5.208 V, both at ff_hot. Scratch copies of both run decks at tt,
ff_cold, ff_hot and ss_cold held too with 50 ns ramps (OUT 74 mV, RXN 100 mV at most), with 5 us
ramps (OUT 26 mV, RXN 39 mV at most), and with rst_n held low through the whole ramp (OUT 15 mV at
most), where the same copy of powerup_hvss_last on the earlier shifter swung OUT to -2.25 V at tt.
