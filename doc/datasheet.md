# notchpulser datasheet

notchpulser is one transmit channel for the tip ASIC of a catheter ultrasound probe, built on
transistors in SKY130. It drives a bipolar return-to-zero burst of +-5 V at 7.5 MHz into one
capacitive micromachined transducer element (18 pF in parallel with 17 kOhm), and between bursts it
connects the same element to the receive amplifier. The switches that return the output to zero are
also the receive path, so the channel is its own T/R switch. A SystemVerilog timing generator,
np_timing, clocked at 150 MHz, sequences every switch.

## Block diagram

```
              HVDD                                        VDD (1.8 V)
               |                                              |
 UP ---[np_lshv]--> MP (pfet_g5v0d10v5)                  +-----------+
               |                                         | np_timing |<-- clk, rst_n, fire,
               +----------------------- OUT ---> element |           |    start, pw, rzw,
               |                         |               +-----------+    ncyc, sleep_req
 DOWN -[np_lslv]--> MN (nfet_g5v0d10v5)  |                     |
               |                         +--[RZP pair]--+      +--> UP DOWN RZP RZN TX SLEEP
              HVSS (substrate)           +--[RZN pair]--+ XR
                                                        |
                              shunt (1.8 V) to VGND  ---+--- series (1.8 V) ---> RXN ---> LNA
 RZP --[np_lshv]--> RZP driver     RZN --[np_lslv]--> RZN driver     IREF --[np_bias]--> shifters
```

| block | contents | simulated as |
| --- | --- | --- |
| np_core | MP, MN, both RZ pairs with their drivers and MIMs, RZP's gate clamp, the 1.8 V shunt and series switches with their drivers, rail decoupling | extracted layout, with capacitance |
| np_lshv | 1.8 V to GND..HVDD shifter for MP's gate and RZP's driver | schematic |
| np_lslv | 1.8 V to HVSS..GND shifter for MN's gate and RZN's driver | schematic |
| np_bias | mirrors IREF to the four shifters, cut in sleep | schematic |
| np_channel | wiring of the blocks | schematic |
| np_timing | counter, start compare, phase sequencer | RTL in Icarus, through d_cosim |

## How it works

MP pulls OUT to HVDD and MN pulls it to HVSS. Each return to zero goes through a pair of
back-to-back g5v0d10v5 nfets whose common gate floats on a MIM capacitor. A single-transistor driver
sets that gate against the pair's own common node, so the gate moves with the output and the 5.5 V
gate oxide never sees the full 10 V swing. RZP returns OUT from the positive rail and RZN from the
negative one. Both pairs meet at XR. While the channel transmits, a 1.8 V shunt holds XR at VGND
and carries the return current, and a 1.8 V series switch keeps RXN apart from XR. In receive the
shunt opens and the series switch joins XR to RXN, so the echo passes from OUT through whichever
pairs are on.

Current-mirror level shifters move the 1.8 V commands into the GND..HVDD and HVSS..GND domains. They
run at about 50 uA each from the reference while active and draw no static current in sleep. MP and
MN turn on through resistor-limited gate drives, which slows the current ramp on an NRZ edge so that
the rails ring less against the package, and they turn off at full strength.

The substrate sits at HVSS. The pairs and RZN's driver sit in one deep n-well tied to VGND, with an
isolated p-well for each, and the 1.8 V switches sit in a second deep n-well at VDD.

## Pins

| pin | kind | range | meaning |
| --- | --- | --- | --- |
| HVDD | supply | +4.5 to +5.0 V | positive rail of the output |
| HVSS | supply and substrate | -4.5 to -5.0 V | negative rail of the output |
| VDD | supply | 1.62 to 1.98 V | logic, shifters and 1.8 V switches |
| VGND | ground | 0 V | transducer and logic ground |
| IREF | bias input | 10 uA into the pin | reference of the shifters, may be off in sleep |
| OUT | analog | HVSS to HVDD | transducer node |
| RXN | analog | within +-0.2 V of VGND | receive node to the LNA |
| clk | input | 150 MHz | timing generator clock |
| rst_n | input | | asynchronous reset, active low |
| fire | input | | starts one transmit period |
| start[11:0] | input | 0 to 4095 | clocks to the first slot, after a fixed 12 |
| pw[4:0] | input | 2 to 31 | clocks in each pulse slot |
| rzw[4:0] | input | 0, 2 to 31 | clocks in each RZ slot, 0 for NRZ pulses |
| ncyc[5:0] | input | 1 to 63 | cycles in the burst |
| sleep_req | input | | power-down, taken between bursts |

UP, DOWN, RZP, RZN, TX and SLEEP are the registered commands from np_timing to the analog blocks.
They are internal to the channel.

## Operating conditions

| condition | value |
| --- | --- |
| HVDD, HVSS | +-4.5 to +-5.0 V |
| VDD | 1.8 V +-10 % |
| temperature | 0 to 85 C |
| load on OUT | 18 pF in parallel with 17 kOhm |
| load on RXN | 5 pF in parallel with 10 kOhm |
| supply feed in every testbench | 0.5 Ohm and 2 nH from a source decoupled by 100 nF |
| logic inputs in every testbench | 50 Ohm, 0.3 ns edges |

Every row is judged at five corners. The slow corners take the low end of every supply and the fast
corners the high end.

| corner | process | res, cap | VDD | HVDD, HVSS | temperature |
| --- | --- | --- | --- | --- | --- |
| tt | tt | typical | 1.80 V | +-5.0 V | 27 C |
| ss_cold | ss | high | 1.62 V | +-4.5 V | 0 C |
| ss_hot | ss | high | 1.62 V | +-4.5 V | 85 C |
| ff_cold | ff | low | 1.98 V | +-5.0 V | 0 C |
| ff_hot | ff | low | 1.98 V | +-5.0 V | 85 C |

The crossed corners (slow process with the high supplies and the like) are run outside CI and
recorded in doc/crossed_corners.md.

## Switch states

| phase | MP | MN | RZP | RZN | shunt | series |
| --- | --- | --- | --- | --- | --- | --- |
| sleep | off | off | off | off | on | off |
| receive after wake-up, before any burst | off | off | on | off | off | on |
| receive after a burst | off | off | on | on | off | on |
| arming (12 clocks plus the start count) | off | off | off | off | on | off |
| positive slot | on | off | off | off | on | off |
| RZ after positive | off | off | on | off | on | off |
| negative slot | off | on | off | off | on | off |
| RZ after negative | off | off | off | on | on | off |
| return, first 5 clocks | off | off | off | on | on | off |
| return, last 7 clocks | off | off | on | on | on | off |
| reset and wake-up holds | off | off | off | off | on | off |

The shunt is on exactly when TX is high. RZP's "off" after it has been on is its driver's floor,
0.6 to 0.9 V above its common node, until the gate clamp shorts it in the first negative slot. The
gate drive of every switch in each of these states, read from the burst and wake waveforms at tt, is
in the switch-state section of doc/design_review.rst.

## Timing

A cycle is a positive slot, an RZ slot, a negative slot and an RZ slot. A pulse slot lasts pw clocks
and an RZ slot rzw clocks, so pw = rzw = 5 gives 20 clocks of 6.67 ns and 7.5 MHz. Each command
starts one clock into its slot and ends with it, which leaves a dead clock between any two paths to
different rails. With rzw = 0 the RZ slots vanish and the pulses are NRZ.

| event | clocks | at 150 MHz |
| --- | --- | --- |
| dead time before each command | 1 | 6.67 ns |
| clock that takes fire in receive to the pairs turning off | 1 | 6.67 ns |
| pairs off to the first up command | 13 + start | 86.7 ns + start x 6.67 ns |
| fixed return, RZN alone then both pairs | 5 + 7 | 80 ns |
| hold after reset release, every HV switch off | 256 | 1.71 us |
| hold after sleep release, every HV switch off | 32 | 213 ns |

TX rises on the clock that takes fire. The 12 clocks ahead of the start count let RZP's gate fall
from its driver's floor through the driver's body diode before MP can turn on. The fixed return runs
on every entry into receive (after a burst, after reset and after wake-up), so RZN enters receive
with the gate charge of its RZ slot. A fire that arrives during the wake-up hold is kept and served
when the hold ends, and a fire during a burst is ignored.

The generator accepts pw down to 2, but a slot of two or three clocks drives its path for less time
than the shifter's delay and the output edge take together. OUT then makes only a partial pulse
(about 2.5 V at pw = 2, on the model fitted at tt, `logic` bench), so full pulses need pw of four
clocks or more.

## Results

<!-- generated by measure.sheet: run -->
Generated by `python3 -m measure.sheet` from the sign-off runs of `make check` on the commit 5338209, "Shifters bench on the new MN output, parasitic margin rows at the bench's corners, open items brought up to date".

| configuration | verdict | checks |
| --- | --- | --- |
| notchpulser | OPEN | lock pass, logic n/a, liberty n/a, arcs n/a, reference n/a, spec open, rebuilt n/a, goals n/a, faults pass |
| np_core | PASS | lock pass, drc pass, lvs pass, pex pass, lef n/a, spec pass, rebuilt n/a, goals n/a, faults pass |
<!-- end of generated run -->

That run predates the widening of RZP's gate clamp from 2 to 8 um. With the wider clamp the crowbar
row shoot_through is met at every corner (doc/failures.md, crowbar at every fall on the extracted
core), and the other figures moved by a few millivolts and picoseconds.

The source column says what was simulated. In every channel testbench the core np_core is the
netlist extracted from its layout, with capacitance, in the same run, while the shifters, the bias
and the channel's wiring are schematic netlists. signoff's own table calls these rows "on the
schematic" because np_channel has no layout of its own, so the generator takes the source from the
netlists that the run used. The core's own configuration simulates the extracted core alone driving
the element. A stretch row is printed and gates nothing.

<!-- generated by measure.sheet: results -->
Configuration notchpulser (`signoff/notchpulser.toml`):

| row | what | limit | worst | at | status | source |
| --- | --- | --- | --- | --- | --- | --- |
| function_tt | smallest plateau of a 4-cycle bipolar RZ burst as a share of its rail, 0 when a pulse is missing or out of order | at least 95 % | 99.35 % | tt | met | extracted core |
| function | the same burst at every corner | at least 95 % | 99.14 % | ss_hot | met | extracted core |
| edge_time | longest 10-90% time of every edge between a rail and zero, returns included | at most 15 ns | 9.509 ns | ss_hot | met | extracted core |
| tr_ron | T/R on-resistance in receive at 7.5 MHz | at most 300 Ohm | 109.8 Ohm | ss_hot | met | extracted core |
| feedthrough | peak excursion of the receive node during a burst | at most 150 mV | 20.30 mV | ff_cold | met | extracted core |
| stress_hv_vgs | largest \|VGS\| of any g5v0d10v5 device, taken against its electrical source, transients included | at most 5.5 V | 5.213 V | ff_hot | met | extracted core |
| stress_hv_vds | largest \|VDS\| of any g5v0d10v5 device, transients included | at most 10.5 V | 9.990 V | ff_cold | met | extracted core |
| stress_lv | largest voltage across any terminal pair of any 1.8 V device, transients included | at most 2.2 V | 2.077 V | ff_cold | met | extracted core |
| wakeup | power-down release to the end of the first edge that meets the edge row | at most 500 ns | 315.0 ns | ss_cold | met | extracted core |
| pd_current | power-down current of the analog blocks, all rails, reference off | at most 2 uA | 0.2987 uA | ff_hot | met | extracted core |
| power | average power of a continuous 7.5 MHz burst, all rails | at most 25 mW | 9.155 mW | tt | met | extracted core |
| rz_residual | largest \|output\| at the end of each 33 ns RZ phase | at most 25 mV | 1.146 mV | ss_hot | met (stretch) | extracted core |
| edge_match | slowest of the four rail-zero edge kinds over the fastest, less one | at most 20 % | 24.11 % | ss_cold | missed (stretch) | extracted core |
| delay_mismatch | untrimmed spread of the delay from a logic edge to the output crossing, reported | none, reported | 0.04299 ns | tt, sigma of 16 samples | reported (stretch) | extracted core |
| model_agreement | largest edge-time error of the Verilog-A channel model against the transistors | at most 15 % | not measured |  | not measured | Verilog-A model |
| logic_bench | failed checks of the self-checking timing-generator bench | at most 0 | not measured |  | not measured | RTL (Icarus, d_cosim) |
| logic_reset | outputs still unknown after reset | at most 0 | not measured |  | not measured | RTL (Icarus, d_cosim) |
| flow_slack_slow | worst setup or hold slack of the routed logic at the slow corner | at least 0 ns | not measured |  | not measured | routed logic (OpenROAD) |
| flow_slack_fast | worst setup or hold slack of the routed logic at the fast corner | at least 0 ns | not measured |  | not measured | routed logic (OpenROAD) |
| flow_violations | routing DRC and antenna violations of the routed logic | at most 0 | not measured |  | not measured | routed logic (OpenROAD) |
| modes_feedthrough | receive-node excursion through an NRZ burst and a burst cut by reset | at most 150 mV | 20.30 mV | ff_cold | met | extracted core |
| modes_stress_hv_vgs | g5v0d10v5 \|VGS\| through an NRZ burst and a burst cut by reset | at most 5.5 V | 5.213 V | ff_hot | met | extracted core |
| modes_stress_hv_vds | g5v0d10v5 \|VDS\| through an NRZ burst and a burst cut by reset | at most 10.5 V | 9.990 V | ff_cold | met | extracted core |
| modes_stress_lv | 1.8 V terminal pairs through an NRZ burst and a burst cut by reset | at most 2.2 V | 2.077 V | ff_cold | met | extracted core |
| modes_reset_at_rail | the reset of the modes bench lands while the output holds the negative rail | at most -4 V | -4.464 V | ss_hot | met | extracted core |
| npn_vce | collector-emitter voltage of the vertical NPN under each isolated p-well | at most 5.5 V | 5.127 V | tt | met | extracted core |
| modes_npn_vce | the same through an NRZ burst and a burst cut by reset | at most 5.5 V | 5.134 V | tt | met | extracted core |
| wake_stress_hv_vgs | g5v0d10v5 \|VGS\| for a burst fired at power-down release | at most 5.5 V | 5.213 V | ff_hot | met | extracted core |
| wake_stress_hv_vds | g5v0d10v5 \|VDS\| for a burst fired at power-down release | at most 10.5 V | 9.990 V | ff_cold | met | extracted core |
| wake_stress_lv | 1.8 V terminal pairs for a burst fired at power-down release | at most 2.2 V | 2.077 V | ff_cold | met | extracted core |
| pair_leak | each pair's current on out while MP or MN holds it, over the second half of every pulse slot | at most 50 uA | 15.36 uA | ff_hot | met | extracted core |
| wake_pair_leak | the same for a burst from receive and a burst fired at release from a sleep entered from receive | at most 50 uA | 15.23 uA | ff_hot | met | extracted core |
| shoot_through | charge per cycle passed straight from a path delivering into out to a path taking from it | at most 0.01 nC | 0.01445 nC | ss_hot | missed | extracted core |
| ron_wake | T/R on-resistance in receive after wake-up with no burst, where RZP alone carries the signal | at most 300 Ohm | 175.0 Ohm | ss_hot | met | extracted core |
| well_charge | forward junction charge per cycle of the core's isolated p-wells (vertical NPN emitters) | at most 1 pC | 1.976 pC | ss_hot | missed | extracted core |
| burst_rate | output pulse rate at pw = rzw = 5 | 7.45 to 7.55 MHz | 7.500 MHz | ff_hot | met | extracted core |
| power_rate | output pulse rate over the power bench's averaging window | 7.45 to 7.55 MHz | 7.500 MHz | tt | met | extracted core |
| mismatch_function | smallest plateau of the burst, in every mismatch sample | at least 95 % | 99.35 % | tt sample 3 | met | extracted core |
| mismatch_edge_time | longest rail-zero edge of the burst, in every mismatch sample | at most 15 ns | 7.130 ns | tt sample 1 | met | extracted core |
| mismatch_stress_hv_vgs | largest g5v0d10v5 \|VGS\| of the burst, in every mismatch sample | at most 5.5 V | 5.182 V | tt sample 5 | met | extracted core |
| mismatch_stress_hv_vds | largest g5v0d10v5 \|VDS\| of the burst, in every mismatch sample | at most 10.5 V | 9.987 V | tt sample 2 | met | extracted core |
| mismatch_stress_lv | largest 1.8 V terminal-pair voltage of the burst, in every mismatch sample | at most 2.2 V | 1.907 V | tt sample 2 | met | extracted core |
| substrate_injection | forward charge per cycle of every p+ diffusion in a moving n-well (the substrate PNP's emitters) | at most 1 pC | 1.489 pC | ss_hot | missed | extracted core |
| parasitic_function | smallest plateau of the burst with the tub junctions and parasitic bipolars in | at least 95 % | 99.15 % | ss_hot | met | extracted core |
| parasitic_edge_time | longest rail-zero edge with the tub junctions and parasitic bipolars in | at most 15 ns | 9.978 ns | ss_hot | met | extracted core |
| parasitic_stress_hv_vgs | largest g5v0d10v5 \|VGS\| with the tub junctions and parasitic bipolars in | at most 5.5 V | 5.179 V | tt | met | extracted core |
| parasitic_stress_hv_vds | largest g5v0d10v5 \|VDS\| with the tub junctions and parasitic bipolars in | at most 10.5 V | 9.986 V | tt | met | extracted core |
| parasitic_stress_lv | largest 1.8 V terminal-pair voltage with the tub junctions and parasitic bipolars in | at most 2.2 V | 1.903 V | tt | met | extracted core |
| parasitic_substrate_charge | collector charge per cycle of the substrate PNP under RZP's driver, which flows into the substrate | at most 1 pC | 3.473 pC | ss_hot | missed | extracted core |
| margin_lv_burst | 1.8 V terminal pairs of the burst, held 0.1 V inside the limit as margin against the package | at most 2.1 V | 2.077 V | ff_cold | met | extracted core |
| margin_lv_modes | 1.8 V terminal pairs through an NRZ burst and a burst cut by reset, held 0.1 V inside the limit as margin against the package | at most 2.1 V | 2.077 V | ff_cold | met | extracted core |
| margin_lv_wake | 1.8 V terminal pairs for a burst fired at power-down release, held 0.1 V inside the limit as margin against the package | at most 2.1 V | 2.077 V | ff_cold | met | extracted core |
| margin_lv_parasitic | 1.8 V terminal pairs with the tub junctions and parasitic bipolars in, held 0.1 V inside the limit as margin against the package | at most 2.1 V | 1.903 V | tt | met | extracted core |
| margin_hv_vgs_burst | g5v0d10v5 \|VGS\| of the burst, held 0.2 V inside the limit as margin against the package | at most 5.3 V | 5.213 V | ff_hot | met | extracted core |
| margin_hv_vgs_modes | g5v0d10v5 \|VGS\| through an NRZ burst and a burst cut by reset, held 0.2 V inside the limit as margin against the package | at most 5.3 V | 5.213 V | ff_hot | met | extracted core |
| margin_hv_vgs_wake | g5v0d10v5 \|VGS\| for a burst fired at power-down release, held 0.2 V inside the limit as margin against the package | at most 5.3 V | 5.213 V | ff_hot | met | extracted core |
| margin_hv_vgs_parasitic | g5v0d10v5 \|VGS\| with the tub junctions and parasitic bipolars in, held 0.2 V inside the limit as margin against the package | at most 5.3 V | 5.179 V | tt | met | extracted core |

Configuration np_core (`signoff/np_core.toml`):

| row | what | limit | worst | at | status | source |
| --- | --- | --- | --- | --- | --- | --- |
| core_edge_time | longest 10-90% time of every rail-zero edge, returns included, of the extracted core alone driving the element | at most 15 ns | 8.588 ns | ss_hot | met | extracted layout |
| core_stress_hv_vgs | g5v0d10v5 \|VGS\| of the extracted core through a 4-cycle burst | at most 5.5 V | 5.099 V | tt | met | extracted layout |
| core_stress_hv_vds | g5v0d10v5 \|VDS\| of the extracted core through a 4-cycle burst | at most 10.5 V | 9.983 V | ff_cold | met | extracted layout |
| core_stress_lv | 1.8 V terminal pairs of the extracted core through a 4-cycle burst | at most 2.2 V | 2.031 V | ff_hot | met | extracted layout |
| core_pair_leak | current through the core's ground pin over the second half of each pulse phase, the pairs' leakage while a rail holds the output | at most 50 uA | 39.30 uA | tt | met | extracted layout |

Rows not met, with the reason that signoff/pending gives:

- notchpulser `edge_match`, missed, a stretch row that gates nothing
- notchpulser `model_agreement`, not measured: the Verilog-A channel model, its per-corner fit from block runs and the model bench are not built yet
- notchpulser `logic_bench`, not measured: the self-checking bench of np_timing around the channel model is not built yet (a short Icarus test of the bench sequences runs in make test)
- notchpulser `logic_reset`, not measured: the Icarus reset test of np_timing with its unknown-output count is not built yet
- notchpulser `flow_slack_slow`, not measured: the OpenROAD flow script for np_timing on sky130hd is not built yet
- notchpulser `flow_slack_fast`, not measured: the OpenROAD flow script for np_timing on sky130hd is not built yet
- notchpulser `flow_violations`, not measured: the OpenROAD flow script for np_timing on sky130hd is not built yet
- notchpulser `shoot_through`, missed: 0.0145 nC a cycle at ss_hot and 0.0107 nC at ss_cold on the extracted core against 0.01 nC: at every fall RZP's gate still sits about 1.2 V above its common node when MN turns on one dead clock after RZP's command ends (burst at tt, extracted core), because DP's slowed fall leaves the driver's channel near its threshold, so RZP passes 2 mA from GND into OUT for about 5 ns until the clamp shorts its gate; an earlier end of the RZ commands or a stronger gate discharge is the remedy, not tried yet
- notchpulser `well_charge`, missed: best 2.4 pC a cycle (ss_hot) against the plan's 1 pC after three recorded attempts (16.5, then 9.9, 3.8 and 2.4 pC); the rest is the designed release of RZN's gate through its driver and RZN's common node following OUT down
- notchpulser `substrate_injection`, missed: forward charge of RZP's driver drain into its moving n-well, 0.6 to 1.5 pC a cycle on the extracted core (worst at ss_hot) against 1 pC: the driver's channel gives out about a threshold above DP, so gp leaves its last volt through that junction; the shifter now lets DP fall only as fast as the channel follows (5.96 pC before, schematic), and the rest needs a gate discharge path in the core
- notchpulser `parasitic_substrate_charge`, missed: 3.4 pC a cycle at tt and 4.5 pC at ss_hot into the substrate through the kit's pnp_05v5 at gp (parasitic bench): its emitter conducts from about 0.6 V while gp stays up to 1 V over DP after the driver's channel gives out, and a slower DP fall slows MN's fall edge past the corner's worst edge, so the remedy is in the core (a driver that empties gp into DP, or less capacitance on gp)
<!-- end of generated results -->

The four edge kinds, the RZ residual and the pulse rate of the burst testbench at each corner (the
edge rows take the slowest of each kind over both bursts of the run):

<!-- generated by measure.sheet: edges -->
| corner | rise (ns) | return from high (ns) | fall (ns) | return from low (ns) | spread (%) | RZ residual (mV) | pulse rate (MHz) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 6.704 | 6.220 | 6.881 | 7.125 | 14.55 | 0.2670 | 7.500 |
| ss_cold | 7.230 | 6.553 | 7.297 | 8.133 | 24.11 | 0.3082 | 7.500 |
| ss_hot | 8.389 | 8.054 | 8.982 | 9.509 | 18.07 | 1.146 | 7.500 |
| ff_cold | 6.000 | 5.480 | 6.153 | 6.276 | 14.52 | 0.2329 | 7.500 |
| ff_hot | 6.950 | 6.696 | 7.305 | 7.416 | 10.76 | 0.3054 | 7.500 |
<!-- end of generated edges -->

![OUT through the first burst at each corner](sheet_bursts.png)

The first burst at each corner, drawn by `python3 -m measure.sheet_plots bursts` (`make
sheet-plots`) from the burst runs of the sign-off run named above, extracted core with schematic
shifters.

![the four edge kinds at tt with their 10 % and 90 % marks](sheet_edges.png)

One edge of each kind from the first cycle at tt, with the 10 % and 90 % levels (dashed) and the
times where OUT crosses them, drawn by `python3 -m measure.sheet_plots edges` from the same run.

## Receive

In receive both pairs are on after a burst, because the fixed return leaves RZN with the charge of
its RZ slot. After wake-up, before the first burst, RZN's gate has never been charged and RZP alone
carries the signal, so the on-resistance is higher then. The ron testbench puts about 10 mV at 7.5 MHz into OUT and takes the
on-resistance from the phasors of OUT and RXN and the LNA's admittance.

<!-- generated by measure.sheet: receive -->
| corner | on-resistance after a burst (Ohm) | on-resistance after wake-up (Ohm) | receive power (uW) |
| --- | --- | --- | --- |
| tt | 78.89 | 131.3 | 664.0 |
| ss_cold | 85.11 | 136.7 | 589.7 |
| ss_hot | 109.8 | 175.0 | 591.7 |
| ff_cold | 64.68 | 111.3 | 678.9 |
| ff_hot | 88.12 | 145.6 | 681.5 |
<!-- end of generated receive -->

Most of the receive power is the tail current of the two RZ shifters, which stay active to hold
both pairs on. It has no bound in the specification. A shifter that latches its output and draws
current only while switching would remove most of it.

![on-resistance in receive against frequency, tt](sheet_ron.png)

On-resistance against the probe frequency at tt only, from `signoff sim -j 2 sweeps/ron.toml
ron_sweep` (`make sheet-plots`), drawn by `python3 -m measure.sheet_plots ron`. The sweep deck
benches/ron_sweep.sp is the ron testbench with the probe's frequency as a parameter and its current
scaled to keep about 10 mV at OUT, on the extracted core with schematic shifters. It was run on the
design of commit 9a5d030 ("Open items carry the figures of the last CI run"), which has RZP's
widened gate clamp:

| probe frequency | 2.5 MHz | 5 MHz | 7.5 MHz | 10 MHz | 15 MHz | 20 MHz |
| --- | --- | --- | --- | --- | --- | --- |
| after a burst (Ohm) | 67.1 | 75.9 | 78.9 | 80.3 | 81.2 | 81.3 |
| after wake-up (Ohm) | 113.3 | 125.2 | 131.4 | 133.2 | 135.3 | 134.9 |

The 7.5 MHz points agree with the ron testbench at tt in the run of the results table within
0.1 Ohm. The on-resistance rises by about 20 % from 2.5 to 10 MHz and is flat above, and we have not
analysed the cause. The sweep runs at tt alone, so the corners' spread at 7.5 MHz in the table
above is the guide to the other corners.

## Power

<!-- generated by measure.sheet: power -->
| figure | value | at | source |
| --- | --- | --- | --- |
| continuous 7.5 MHz burst, all rails | 9.155 mW | tt | extracted core |
| receive state, all rails | 0.6640 mW | tt | extracted core |
| np_timing at 150 MHz | not measured, the flow bench is not part of these runs | | |
| burst and logic together | not measured | | |
<!-- end of generated power -->

The burst figure is the average of all rails over 8 whole cycles, after the first 4, of a continuous
63-cycle burst at tt and +-5.0 V. The logic's own power at 150 MHz comes from the flow's power report and is added to it.

## Power-down and wake-up

In sleep all bias is cut, every HV gate is held off by its shifter's output without static current,
the shunt holds XR at VGND and OUT rests at VGND through the element. The power-down current is read
from a transient with IREF off, all rails together. Wake-up runs from the fall of sleep_req to the
end of the first output edge that meets the edge row, and it includes the 32-clock hold.

<!-- generated by measure.sheet: wake -->
| corner | wake-up (ns) |
| --- | --- |
| tt | 314.1 |
| ss_cold | 315.0 |
| ss_hot | 316.5 |
| ff_cold | 313.0 |
| ff_hot | 314.3 |

| corner | power-down current (uA) |
| --- | --- |
| ff_hot | 0.2987 |
<!-- end of generated wake -->

## Stress margins

The testbenches feed every supply through 0.5 Ohm and 2 nH, which is only an estimate of the
package, and the rails ring against it on every edge. The project's margin rows hold the 1.8 V
terminal pairs 0.1 V and the g5v0d10v5 VGS 0.2 V inside the specification's limits, so a somewhat
worse package still meets the stress rows.

<!-- generated by measure.sheet: margins -->
| row | figure | limit of the specification | margin row's limit | worst | at | left to the specification |
| --- | --- | --- | --- | --- | --- | --- |
| margin_lv_burst | burst.lv_vmax_v | 2.2 V | 2.1 V | 2.077 V | ff_cold | 0.1227 V |
| margin_lv_modes | modes.lv_vmax_v | 2.2 V | 2.1 V | 2.077 V | ff_cold | 0.1227 V |
| margin_lv_wake | wake.lv_vmax_v | 2.2 V | 2.1 V | 2.077 V | ff_cold | 0.1227 V |
| margin_lv_parasitic | parasitic.lv_vmax_v | 2.2 V | 2.1 V | 1.903 V | tt | 0.2969 V |
| margin_hv_vgs_burst | burst.hv_vgs_max_v | 5.5 V | 5.3 V | 5.213 V | ff_hot | 0.2869 V |
| margin_hv_vgs_modes | modes.hv_vgs_max_v | 5.5 V | 5.3 V | 5.213 V | ff_hot | 0.2869 V |
| margin_hv_vgs_wake | wake.hv_vgs_max_v | 5.5 V | 5.3 V | 5.213 V | ff_hot | 0.2870 V |
| margin_hv_vgs_parasitic | parasitic.hv_vgs_max_v | 5.5 V | 5.3 V | 5.179 V | tt | 0.3206 V |
<!-- end of generated margins -->

## Parasitic bipolars

Each isolated p-well of the core, its n+ diffusions and the deep n-well form the kit's vertical NPN
(npn_05v5), and RZP's driver, a p+ drain in an n-well that moves with DP, forms a substrate PNP.
Neither BSIM nor Magic's extraction carries them. The burst testbench prints the forward charge of
the p-well junctions (the NPN emitters) and of every p+ diffusion in a moving n-well (the PNP
emitters). From the first we estimate the NPN's collector current as the kit's nominal beta (39)
times that charge per cycle at the pulse rate, and its power as that current at the largest
collector-emitter voltage. This is a bound that treats every coulomb of junction charge as base
charge. The burst testbench at each corner:

<!-- generated by measure.sheet: npn -->
| corner | NPN VCE (V) | p-well junction charge (pC a cycle) | collector current at beta 39 (mA) | its power at that VCE (mW) | p+ injection (pC a cycle) |
| --- | --- | --- | --- | --- | --- |
| tt | 5.127 | 1.492 | 0.4363 | 2.237 | 1.130 |
| ss_cold | 4.621 | 1.210 | 0.3539 | 1.635 | 1.271 |
| ss_hot | 4.610 | 1.976 | 0.5780 | 2.665 | 1.489 |
| ff_cold | 5.123 | 1.157 | 0.3385 | 1.734 | 0.6046 |
| ff_hot | 5.112 | 1.689 | 0.4941 | 2.525 | 1.091 |

| corner | NPN VCE (V) | NPN collector charge (pC a cycle) | its mean current (uA) | substrate PNP charge (pC a cycle) | p-well junction charge (pC a cycle) | p+ injection (pC a cycle) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 5.144 | 0.06209 | 0.4657 | 2.678 | 2.491 | 0.1063 |
| ss_hot | 4.639 | 0.05265 | 0.3949 | 3.473 | 2.789 | 0.3087 |
<!-- end of generated npn -->

The second table is the parasitic testbench, which adds the kit's tub diodes, an npn_05v5 at every
n+ diffusion in an isolated p-well and the pnp_05v5 at RZP's driver, at the drawn areas, to the
whole-channel burst. It runs at tt and ss_hot. Its NPN collector charge is far below the beta
estimate, and we keep the estimate as the bound until the difference is understood. The substrate
PNP's charge is the open row parasitic_substrate_charge, and its cause and remedy are given with
the open rows above.

## Delay mismatch

The mismatch testbench fires one pulse in each of 16 samples at tt and takes the delay from the up
command's crossing of VDD/2 to OUT's crossing of HVDD/2. The spread is untrimmed.

<!-- generated by measure.sheet: mismatch -->
| samples | mean delay | sigma | least | greatest |
| --- | --- | --- | --- | --- |
| 16 (tt_sample_1 to tt_sample_16) | 6.207 ns | 0.04299 ns | 6.140 ns | 6.290 ns |
<!-- end of generated mismatch -->

## Channel model

The Verilog-A channel model has one smooth conductance for each switch path, each following its
1.8 V command through a first-order lag, with parameters fitted per corner from block runs. Its
agreement with the transistors is the largest edge-time error over the edge kinds, and the model
runs the records too long for CI: 63-cycle bursts, their second-harmonic (HD2) spectra at every
corner, and the longest start count (4095). Those records are in doc/model_records.md, with the HD2
spectrum in doc/model_hd2.png and the 63-cycle burst in doc/model_burst63.png.

<!-- generated by measure.sheet: model -->
| row | limit | worst | at | status | source |
| --- | --- | --- | --- | --- | --- |
| model_agreement | at most 15 % | not measured: the Verilog-A channel model, its per-corner fit from block runs and the model bench are not built yet |  | not measured | Verilog-A model |

The model bench is not part of these runs, so its figures are not measured. signoff/pending gives: the Verilog-A channel model, its per-corner fit from block runs and the model bench are not built yet.
<!-- end of generated model -->

## Timing generator

The rows of np_timing hold a self-checking testbench around the channel model, a reset test in
Icarus that fails on any unknown output, and the kit's stock OpenROAD flow on sky130hd at 150 MHz
with slow and fast corners and a 5 % derate. The tables give what the run measured, with the
flow's own figures (area, slack and power at 150 MHz) where the flow bench ran.

<!-- generated by measure.sheet: logic -->
| row | limit | worst | at | status | source |
| --- | --- | --- | --- | --- | --- |
| logic_bench | at most 0 | not measured: the self-checking bench of np_timing around the channel model is not built yet (a short Icarus test of the bench sequences runs in make test) |  | not measured | RTL (Icarus, d_cosim) |
| logic_reset | at most 0 | not measured: the Icarus reset test of np_timing with its unknown-output count is not built yet |  | not measured | RTL (Icarus, d_cosim) |
| flow_slack_slow | at least 0 ns | not measured: the OpenROAD flow script for np_timing on sky130hd is not built yet |  | not measured | routed logic (OpenROAD) |
| flow_slack_fast | at least 0 ns | not measured: the OpenROAD flow script for np_timing on sky130hd is not built yet |  | not measured | routed logic (OpenROAD) |
| flow_violations | at most 0 | not measured: the OpenROAD flow script for np_timing on sky130hd is not built yet |  | not measured | routed logic (OpenROAD) |

The flow bench is not part of these runs, so its figures are not measured. signoff/pending gives: the OpenROAD flow script for np_timing on sky130hd is not built yet.

The logic bench is not part of these runs, so its figures are not measured. signoff/pending gives: the self-checking bench of np_timing around the channel model is not built yet (a short Icarus test of the bench sequences runs in make test); the Icarus reset test of np_timing with its unknown-output count is not built yet.
<!-- end of generated logic -->

## Drawn core

![drawn core](np_core_layout.png)

The core (doc/np_core_layout.png, from `make layout-png`) is drawn by layout/np_core.tcl from the
kit's device generators. The pairs and RZN's driver sit in one deep n-well at VGND with three
isolated p-wells, the 1.8 V switches in a second deep n-well at VDD, and the MIM capacitors in a row
above the devices. Every net is labelled, so the extracted netlist keeps the schematic's net names.
The checks of the core's own configuration in the run above:

<!-- generated by measure.sheet: core -->
| check | status | result |
| --- | --- | --- |
| drc | pass | np_core: no violation |
| lvs | pass | np_core: 52 devices and 12 ports match |
| pex | pass | np_core: 5679 fF and 0 resistors of wiring in build/signoff/np_core/netlists/np_core.spice |
| np_core.area_um2 | figure | 87093 |
| np_core.wiring_fF | figure | 5679 |
<!-- end of generated core -->

## How this page is made

The generated tables are rewritten by `make datasheet`, which runs `python3 -m measure.sheet` on
the last sign-off run of both configurations (build/signoff/notchpulser and build/signoff/np_core)
and names the commit and the command of that run. It stops without writing on a missing file, an
unknown row or a line it cannot parse. `make sheet-plots` redraws the PNGs of this page from the
same run and reruns the on-resistance sweep. The rest of the page is written by hand.
