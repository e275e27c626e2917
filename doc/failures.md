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
