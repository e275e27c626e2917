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
| rst_n | input | | reset, active low, asserted asynchronously and released through a two-flop synchronizer |
| fire | input | | starts one transmit period |
| start[11:0] | input | 0 to 4095 | clocks to the first slot, after a fixed 12 |
| pw[4:0] | input | 2 to 31 | clocks in each pulse slot |
| rzw[4:0] | input | 0, 2 to 31 | clocks in each RZ slot, 0 for NRZ pulses |
| ncyc[5:0] | input | 1 to 63 | cycles in the burst |
| sleep_req | input | | power-down through a two-flop synchronizer, taken between bursts |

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

The supplies may come up and go down in any order. While VDD is absent, each HV shifter holds its
switches off from its own rail (MP and RZP's driver from HVDD, MN and RZN's driver from HVSS), so
OUT stays at ground through the element and the HV rails draw only leakage. rst_n must be held low
while VDD is below 1.62 V, as a power-on reset does. The power-up benches ramp the HV rails before
VDD, VDD before the HV rails, and drop VDD for 5 us with the HV rails up, at every corner (rows
powerup_* below).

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
| rst_n released or sleep_req changed, to the first change of the commands | 2 after the edge that samples the pin | 13.3 to 20 ns |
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

### Inputs

fire and the configuration pins (start, pw, rzw and ncyc) are synchronous to clk. Every rising edge
samples them directly, so a fire reaches the pairs exactly one clock later in every channel that
shares the clock. A synchronizer would add a clock of uncertainty and spread the delay between
channels by 6.67 ns, so these pins have none, and they must meet the setup and hold times below.

<!-- generated by measure.sheet: pins -->
| pins | setup time before the rising edge of clk | hold time after it | source |
| --- | --- | --- | --- |
| fire, start, pw, rzw, ncyc | 4.557 ns | 0.1476 ns | routed logic (OpenROAD), worst of the slow and fast corners |
<!-- end of generated pins -->

Each time is the worst over the pins and over the flow's slow and fast corners, with the 5 % derate.
A pin's setup time is the clock period less the largest input delay that flow/constraint.sdc
allows it (a fifth of the period) and less its setup slack. Its hold time is its least input delay
(0.5 ns) less its hold slack, and a negative hold time would mean that the pin may change that long
before the clock edge.

Until the tables are next generated from a sign-off run, the two times above come from `bash
flow/run.sh` on the commit 3b873b9 (routed logic), not from the run named under Results. In that
run the setup time is set by pw[2] at the slow corner and the hold time by start[7] at the fast
corner.

rst_n and sleep_req may change at any time. rst_n asserts asynchronously, so every command takes
the sleep state at once, without a clock. Its release passes a two-flop synchronizer, and so does
every change of sleep_req. The generator acts on either on the second rising edge after the one
that first samples the pin, 2 to 3 clocks after the pin moves.

| sleep_req at reset release | what follows |
| --- | --- |
| low | 256 clocks with TX high and every HV switch off, the fixed return, then receive |
| high | sleep until sleep_req falls, then the 32-clock hold, the fixed return and receive |

With sleep_req high the output has been decaying through the element since reset was asserted,
with every HV switch off, so the shorter hold follows. A reset that may find OUT charged (during a
burst, for example) should therefore be released with sleep_req low, or with sleep_req held high
for 256 clocks (1.71 us) after the release. If sleep_req changes within two clocks of the release,
either sequence can follow.

A fire counts only once the generator has left sleep. A fire sampled on the edge at which it leaves
sleep, or during the hold, is kept for the end of the hold, while a fire at the fall of sleep_req
still finds the generator asleep and is ignored. A sleep request is taken only between bursts. In
receive the generator raises TX on the clock at which the synchronized request arrives, turns the
pairs off on the next one and then sleeps.

## Results

<!-- generated by measure.sheet: run -->
Generated by `python3 -m measure.sheet` from the sign-off runs of `bash .ci/run (make check) in a fresh clone with an empty HOME` on the commit c10007b, "README names the channel model".

| configuration | verdict | checks |
| --- | --- | --- |
| notchpulser | OPEN | lock pass, logic n/a, liberty n/a, arcs n/a, reference n/a, spec open, rebuilt n/a, goals n/a, faults pass |
| np_core | PASS | lock pass, drc pass, lvs pass, pex pass, lef n/a, spec pass, rebuilt n/a, goals n/a, faults pass |
<!-- end of generated run -->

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
| edge_time | longest 10-90% time of every edge between a rail and zero, returns included | at most 15 ns | 9.507 ns | ss_hot | met | extracted core |
| tr_ron | T/R on-resistance in receive at 7.5 MHz | at most 300 Ohm | 109.8 Ohm | ss_hot | met | extracted core |
| feedthrough | peak excursion of the receive node during a burst | at most 150 mV | 20.30 mV | ff_cold | met | extracted core |
| stress_hv_vgs | largest \|VGS\| of any g5v0d10v5 device, taken against its electrical source, transients included | at most 5.5 V | 5.211 V | ff_hot | met | extracted core |
| stress_hv_vds | largest \|VDS\| of any g5v0d10v5 device, transients included | at most 10.5 V | 9.990 V | ff_cold | met | extracted core |
| stress_lv | largest voltage across any terminal pair of any 1.8 V device, transients included | at most 2.2 V | 2.078 V | ff_cold | met | extracted core |
| wakeup | power-down release to the end of the first edge that meets the edge row | at most 500 ns | 315.0 ns | ss_cold | met | extracted core |
| pd_current | power-down current of the analog blocks, all rails, reference off | at most 2 uA | 0.2987 uA | ff_hot | met | extracted core |
| power | average power of a continuous 7.5 MHz burst, all rails | at most 25 mW | 9.043 mW | tt | met | extracted core |
| rz_residual | largest \|output\| at the end of each 33 ns RZ phase | at most 25 mV | 1.132 mV | ss_hot | met (stretch) | extracted core |
| edge_match | slowest of the four rail-zero edge kinds over the fastest, less one | at most 20 % | 24.06 % | ss_cold | missed (stretch) | extracted core |
| delay_mismatch | untrimmed spread of the delay from a logic edge to the output crossing, reported | none, reported | 0.04552 ns | tt, sigma of 16 samples | reported (stretch) | extracted core |
| model_agreement | largest edge-time error of the Verilog-A channel model against the transistors | at most 15 % | 8.474 % | ss_hot | met | Verilog-A model |
| logic_bench | failed checks of the self-checking timing-generator bench | at most 0 | 0 | tt | met | RTL (Icarus, d_cosim) |
| logic_reset | outputs still unknown after reset | at most 0 | 0 | tt | met | RTL (Icarus, d_cosim) |
| flow_slack_slow | worst setup or hold slack of the routed logic at the slow corner | at least 0 ns | 0.03140 ns | tt | met | routed logic (OpenROAD) |
| flow_slack_fast | worst setup or hold slack of the routed logic at the fast corner | at least 0 ns | 0.08800 ns | tt | met | routed logic (OpenROAD) |
| flow_violations | routing DRC and antenna violations of the routed logic | at most 0 | 0 | tt | met | routed logic (OpenROAD) |
| model_edge_time | longest rail-zero edge of the model's burst, the specification's edge row on the model fitted at the corner | at most 15 ns | 9.434 ns | ss_hot | met | Verilog-A model |
| modes_feedthrough | receive-node excursion through an NRZ burst and a burst cut by reset | at most 150 mV | 20.30 mV | ff_cold | met | extracted core |
| modes_stress_hv_vgs | g5v0d10v5 \|VGS\| through an NRZ burst and a burst cut by reset | at most 5.5 V | 5.211 V | ff_hot | met | extracted core |
| modes_stress_hv_vds | g5v0d10v5 \|VDS\| through an NRZ burst and a burst cut by reset | at most 10.5 V | 9.990 V | ff_cold | met | extracted core |
| modes_stress_lv | 1.8 V terminal pairs through an NRZ burst and a burst cut by reset | at most 2.2 V | 2.078 V | ff_cold | met | extracted core |
| modes_reset_at_rail | the reset of the modes bench lands while the output holds the negative rail | at most -4 V | -4.464 V | ss_hot | met | extracted core |
| npn_vce | collector-emitter voltage of the vertical NPN under each isolated p-well | at most 5.5 V | 5.129 V | tt | met | extracted core |
| modes_npn_vce | the same through an NRZ burst and a burst cut by reset | at most 5.5 V | 5.134 V | tt | met | extracted core |
| wake_stress_hv_vgs | g5v0d10v5 \|VGS\| for a burst fired at power-down release | at most 5.5 V | 5.213 V | ff_hot | met | extracted core |
| wake_stress_hv_vds | g5v0d10v5 \|VDS\| for a burst fired at power-down release | at most 10.5 V | 9.990 V | ff_cold | met | extracted core |
| wake_stress_lv | 1.8 V terminal pairs for a burst fired at power-down release | at most 2.2 V | 2.078 V | ff_cold | met | extracted core |
| pair_leak | each pair's current on out while MP or MN holds it, over the second half of every pulse slot | at most 50 uA | 15.38 uA | ff_hot | met | extracted core |
| wake_pair_leak | the same for a burst from receive and a burst fired at release from a sleep entered from receive | at most 50 uA | 15.25 uA | ff_hot | met | extracted core |
| shoot_through | charge per cycle passed straight from a path delivering into out to a path taking from it | at most 0.01 nC | 0.009151 nC | ss_hot | met | extracted core |
| ron_wake | T/R on-resistance in receive after wake-up with no burst, where RZP alone carries the signal | at most 300 Ohm | 175.1 Ohm | ss_hot | met | extracted core |
| well_charge | forward junction charge per cycle of the core's isolated p-wells (vertical NPN emitters) | at most 1 pC | 2.053 pC | ss_hot | missed | extracted core |
| burst_rate | output pulse rate at pw = rzw = 5 | 7.45 to 7.55 MHz | 7.501 MHz | ff_hot | met | extracted core |
| power_rate | output pulse rate over the power bench's averaging window | 7.45 to 7.55 MHz | 7.500 MHz | tt | met | extracted core |
| mismatch_function | smallest plateau of the burst, in every mismatch sample | at least 95 % | 99.35 % | tt sample 8 | met | extracted core |
| mismatch_edge_time | longest rail-zero edge of the burst, in every mismatch sample | at most 15 ns | 7.140 ns | tt sample 5 | met | extracted core |
| mismatch_stress_hv_vgs | largest g5v0d10v5 \|VGS\| of the burst, in every mismatch sample | at most 5.5 V | 5.182 V | tt sample 5 | met | extracted core |
| mismatch_stress_hv_vds | largest g5v0d10v5 \|VDS\| of the burst, in every mismatch sample | at most 10.5 V | 9.987 V | tt sample 2 | met | extracted core |
| mismatch_stress_lv | largest 1.8 V terminal-pair voltage of the burst, in every mismatch sample | at most 2.2 V | 1.909 V | tt sample 4 | met | extracted core |
| substrate_injection | forward charge per cycle of every p+ diffusion in a moving n-well (the substrate PNP's emitters) | at most 1 pC | 1.490 pC | ss_hot | missed | extracted core |
| parasitic_function | smallest plateau of the burst with the tub junctions and parasitic bipolars in | at least 95 % | 99.15 % | ss_hot | met | extracted core |
| parasitic_edge_time | longest rail-zero edge with the tub junctions and parasitic bipolars in | at most 15 ns | 9.978 ns | ss_hot | met | extracted core |
| parasitic_stress_hv_vgs | largest g5v0d10v5 \|VGS\| with the tub junctions and parasitic bipolars in | at most 5.5 V | 5.180 V | tt | met | extracted core |
| parasitic_stress_hv_vds | largest g5v0d10v5 \|VDS\| with the tub junctions and parasitic bipolars in | at most 10.5 V | 9.986 V | tt | met | extracted core |
| parasitic_stress_lv | largest 1.8 V terminal-pair voltage with the tub junctions and parasitic bipolars in | at most 2.2 V | 1.903 V | tt | met | extracted core |
| parasitic_substrate_charge | collector charge per cycle of the substrate PNP under RZP's driver, which flows into the substrate | at most 1 pC | 3.476 pC | ss_hot | missed | extracted core |
| margin_lv_burst | 1.8 V terminal pairs of the burst, held 0.1 V inside the limit as margin against the package | at most 2.1 V | 2.078 V | ff_cold | met | extracted core |
| margin_lv_modes | 1.8 V terminal pairs through an NRZ burst and a burst cut by reset, held 0.1 V inside the limit as margin against the package | at most 2.1 V | 2.078 V | ff_cold | met | extracted core |
| margin_lv_wake | 1.8 V terminal pairs for a burst fired at power-down release, held 0.1 V inside the limit as margin against the package | at most 2.1 V | 2.078 V | ff_cold | met | extracted core |
| margin_lv_parasitic | 1.8 V terminal pairs with the tub junctions and parasitic bipolars in, held 0.1 V inside the limit as margin against the package | at most 2.1 V | 1.903 V | tt | met | extracted core |
| margin_hv_vgs_burst | g5v0d10v5 \|VGS\| of the burst, held 0.2 V inside the limit as margin against the package | at most 5.3 V | 5.211 V | ff_hot | met | extracted core |
| margin_hv_vgs_modes | g5v0d10v5 \|VGS\| through an NRZ burst and a burst cut by reset, held 0.2 V inside the limit as margin against the package | at most 5.3 V | 5.211 V | ff_hot | met | extracted core |
| margin_hv_vgs_wake | g5v0d10v5 \|VGS\| for a burst fired at power-down release, held 0.2 V inside the limit as margin against the package | at most 5.3 V | 5.213 V | ff_hot | met | extracted core |
| margin_hv_vgs_parasitic | g5v0d10v5 \|VGS\| with the tub junctions and parasitic bipolars in, held 0.2 V inside the limit as margin against the package | at most 5.3 V | 5.180 V | tt | met | extracted core |

Configuration np_core (`signoff/np_core.toml`):

| row | what | limit | worst | at | status | source |
| --- | --- | --- | --- | --- | --- | --- |
| core_edge_time | longest 10-90% time of every rail-zero edge, returns included, of the extracted core alone driving the element | at most 15 ns | 8.588 ns | ss_hot | met | extracted layout |
| core_stress_hv_vgs | g5v0d10v5 \|VGS\| of the extracted core through a 4-cycle burst | at most 5.5 V | 5.099 V | tt | met | extracted layout |
| core_stress_hv_vds | g5v0d10v5 \|VDS\| of the extracted core through a 4-cycle burst | at most 10.5 V | 9.983 V | ff_cold | met | extracted layout |
| core_stress_lv | 1.8 V terminal pairs of the extracted core through a 4-cycle burst | at most 2.2 V | 2.031 V | ff_hot | met | extracted layout |
| core_pair_leak | current through the core's ground pin over the second half of each pulse phase, the pairs' leakage while a rail holds the output | at most 50 uA | 39.27 uA | tt | met | extracted layout |

Rows not met, with the reason that signoff/pending gives:

- notchpulser `edge_match`, missed, a stretch row that gates nothing
- notchpulser `well_charge`, missed: 2.05 pC a cycle at ss_hot on the extracted core against the plan's 1 pC, after three recorded attempts on the schematic (16.5, then 9.9, 3.8 and 2.4 pC); the rest is the designed release of RZN's gate through its driver and RZN's common node following OUT down
- notchpulser `substrate_injection`, missed: forward charge of RZP's driver drain into its moving n-well, 0.6 to 1.5 pC a cycle on the extracted core (worst at ss_hot) against 1 pC: the driver's channel gives out about a threshold above DP, so gp leaves its last volt through that junction; the shifter now lets DP fall only as fast as the channel follows (5.96 pC before, schematic), and the rest needs a gate discharge path in the core
- notchpulser `parasitic_substrate_charge`, missed: 2.7 pC a cycle at tt and 3.5 pC at ss_hot on the extracted core (4.5 pC at ss_hot on the schematic core) into the substrate through the kit's pnp_05v5 at gp (parasitic bench): its emitter conducts from about 0.6 V while gp stays up to 1 V over DP after the driver's channel gives out, and a slower DP fall slows MN's fall edge past the corner's worst edge, so the remedy is in the core (a driver that empties gp into DP, or less capacitance on gp)
<!-- end of generated results -->

The four edge kinds, the RZ residual and the pulse rate of the burst testbench at each corner (the
edge rows take the slowest of each kind over both bursts of the run):

<!-- generated by measure.sheet: edges -->
| corner | rise (ns) | return from high (ns) | fall (ns) | return from low (ns) | spread (%) | RZ residual (mV) | pulse rate (MHz) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 6.704 | 6.221 | 6.648 | 7.126 | 14.55 | 0.2683 | 7.500 |
| ss_cold | 7.231 | 6.554 | 6.995 | 8.130 | 24.06 | 0.3074 | 7.500 |
| ss_hot | 8.389 | 8.055 | 8.408 | 9.507 | 18.01 | 1.132 | 7.500 |
| ff_cold | 6.000 | 5.481 | 5.994 | 6.276 | 14.49 | 0.2334 | 7.500 |
| ff_hot | 6.950 | 6.697 | 7.054 | 7.415 | 10.73 | 0.3088 | 7.501 |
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
| tt | 78.94 | 131.4 | 664.0 |
| ss_cold | 85.15 | 136.8 | 589.7 |
| ss_hot | 109.8 | 175.1 | 591.7 |
| ff_cold | 64.71 | 111.3 | 678.9 |
| ff_hot | 88.16 | 145.7 | 681.5 |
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
| continuous 7.5 MHz burst, all rails | 9.043 mW | tt | extracted core |
| receive state, all rails | 0.6640 mW | tt | extracted core |
| np_timing at 150 MHz | 1.420 mW | flow | routed logic (OpenROAD) |
| burst and logic together | 10.46 mW | tt | sum of the two |
<!-- end of generated power -->

The burst figure is the average of all rails over 8 whole cycles, after the first 4, of a continuous
63-cycle burst at tt and +-5.0 V. The logic's own power at 150 MHz comes from the flow's final
power report at its fast corner (ff, -40 C, 1.95 V) with OpenSTA's default activity, every input
toggling on a tenth of the clocks, and is added to it as an upper estimate.

## Power-down and wake-up

In sleep all bias is cut, every HV gate is held off by its shifter's output without static current,
the shunt holds XR at VGND and OUT rests at VGND through the element. The power-down current is read
from a transient with IREF off, all rails together. Wake-up runs from the fall of sleep_req to the
end of the first output edge that meets the edge row, and it includes the two clocks of sleep_req's
synchronizer and the 32-clock hold.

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
| margin_lv_burst | burst.lv_vmax_v | 2.2 V | 2.1 V | 2.078 V | ff_cold | 0.1224 V |
| margin_lv_modes | modes.lv_vmax_v | 2.2 V | 2.1 V | 2.078 V | ff_cold | 0.1224 V |
| margin_lv_wake | wake.lv_vmax_v | 2.2 V | 2.1 V | 2.078 V | ff_cold | 0.1224 V |
| margin_lv_parasitic | parasitic.lv_vmax_v | 2.2 V | 2.1 V | 1.903 V | tt | 0.2969 V |
| margin_hv_vgs_burst | burst.hv_vgs_max_v | 5.5 V | 5.3 V | 5.211 V | ff_hot | 0.2889 V |
| margin_hv_vgs_modes | modes.hv_vgs_max_v | 5.5 V | 5.3 V | 5.211 V | ff_hot | 0.2890 V |
| margin_hv_vgs_wake | wake.hv_vgs_max_v | 5.5 V | 5.3 V | 5.213 V | ff_hot | 0.2875 V |
| margin_hv_vgs_parasitic | parasitic.hv_vgs_max_v | 5.5 V | 5.3 V | 5.180 V | tt | 0.3203 V |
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
| tt | 5.129 | 1.507 | 0.4408 | 2.261 | 1.130 |
| ss_cold | 4.625 | 1.212 | 0.3546 | 1.640 | 1.273 |
| ss_hot | 4.620 | 2.053 | 0.6004 | 2.774 | 1.490 |
| ff_cold | 5.123 | 1.157 | 0.3385 | 1.734 | 0.6046 |
| ff_hot | 5.114 | 1.757 | 0.5139 | 2.628 | 1.091 |

| corner | NPN VCE (V) | NPN collector charge (pC a cycle) | its mean current (uA) | substrate PNP charge (pC a cycle) | p-well junction charge (pC a cycle) | p+ injection (pC a cycle) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 5.144 | 0.06516 | 0.4887 | 2.679 | 2.609 | 0.1064 |
| ss_hot | 4.642 | 0.06204 | 0.4653 | 3.476 | 3.163 | 0.3090 |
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
| 16 (tt_sample_1 to tt_sample_16) | 6.206 ns | 0.04552 ns | 6.133 ns | 6.284 ns |
<!-- end of generated mismatch -->

## Channel model

The Verilog-A channel model has one smooth conductance for each switch path, each following its
1.8 V command through a first-order lag, with parameters fitted per corner from block runs. Its
agreement with the transistors is the largest edge-time error over the edge kinds, and the model
runs the records too long for CI: 63-cycle bursts, their second-harmonic (HD2) spectra at every
corner, and the longest start count (4095). Those records are in doc/model_records.md, with the HD2
spectrum in doc/model_hd2.png and the 63-cycle burst in doc/model_burst63.png.

The long records come from `make records` (outside CI) on the commit "Review findings of the
model, the logic bench and the flow", with the model fitted at each corner from that corner's block
runs. HD2 and HD3 are taken over 60 whole cycles (8.0 us) of the 63-cycle burst at pw = rzw = 5.

| corner | fundamental (V) | HD2 (dBc) | HD3 (dBc) | start = 4095, fire to first rise (us) |
| --- | --- | --- | --- | --- |
| tt | 4.29 | -26.8 | -9.1 | 27.401 |
| ss_cold | 3.87 | -27.4 | -9.2 | 27.402 |
| ss_hot | 3.86 | -26.8 | -9.6 | 27.403 |
| ff_cold | 4.32 | -27.9 | -9.1 | 27.401 |
| ff_hot | 4.33 | -26.9 | -9.5 | 27.401 |

HD2 is set by the positive pulse being about 1.3 ns wider than the negative one at half swing, on
the transistors as on the model, because MP's soft turn-on delays the rise more than MN's delays
the fall. The specification sets no bound on it.

![spectrum of the 63-cycle burst on the model](model_hd2.png)

<!-- generated by measure.sheet: model -->
| row | limit | worst | at | status | source |
| --- | --- | --- | --- | --- | --- |
| model_agreement | at most 15 % | 8.474 % | ss_hot | met | Verilog-A model |
| model_edge_time | at most 15 ns | 9.434 ns | ss_hot | met | Verilog-A model |

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| model.edge_err_pct | 5.173 | 4.751 | 8.474 | 6.664 | 6.412 |
| model.edge_fall_err_pct | 4.176 | 4.072 | 8.474 | 2.856 | 6.412 |
| model.edge_fall_ns | 6.562 | 6.852 | 8.303 | 5.916 | 7.010 |
| model.edge_max_ns | 7.044 | 8.041 | 9.455 | 6.222 | 7.329 |
| model.edge_return_from_high_err_pct | 0.7540 | 1.035 | 5.540 | 3.970 | 3.064 |
| model.edge_return_from_high_ns | 6.239 | 6.564 | 8.051 | 5.488 | 6.705 |
| model.edge_return_from_low_err_pct | 5.173 | 4.751 | 0.2178 | 6.664 | 0.9169 |
| model.edge_return_from_low_ns | 7.044 | 8.041 | 9.455 | 6.222 | 7.329 |
| model.edge_rise_err_pct | 4.498 | 4.059 | 3.033 | 4.162 | 3.522 |
| model.edge_rise_ns | 6.698 | 7.224 | 8.362 | 5.998 | 6.939 |
| model.mn_core_edge_ns | 5.808 | 5.962 | 7.056 | 5.347 | 6.276 |
| model.mn_creep_on_ns | 1.310 | 1.477 | 1.523 | 1.154 | 1.201 |
| model.mn_fit_edge_ns | 5.726 | 5.925 | 6.916 | 5.288 | 6.073 |
| model.mn_fit_residual_pct | 0.7580 | 0.6937 | 1.211 | 0.7133 | 1.128 |
| model.mn_g_on_ms | 15.75 | 14.85 | 13.03 | 17.11 | 14.20 |
| model.mn_i_sat_ma | 16.51 | 14.47 | 12.23 | 17.93 | 15.86 |
| model.mn_jump_pct | 24.94 | 75.27 | 14.61 | 93.58 | 10.20 |
| model.mn_lag_ns | 0.01000 | 0.01578 | 0.01000 | 0.01000 | 0.01095 |
| model.mn_lag_off_ns | 0.01000 | 0.01000 | 0.01000 | 0.01000 | 0.01000 |
| model.mn_shift_off_ns | 1.628 | 2.351 | 2.407 | 1.260 | 1.350 |
| model.mn_shift_on_ns | 1.983 | 2.295 | 2.421 | 1.777 | 1.917 |
| model.mn_shifter_delay_off_ns | 1.242 | 1.748 | 1.792 | 0.9630 | 1.066 |
| model.mn_shifter_delay_on_ns | 2.302 | 2.624 | 2.769 | 2.042 | 2.185 |
| model.mn_shifter_slew_off_ns | 0.2868 | 0.2889 | 0.3534 | 0.2591 | 0.3075 |
| model.mn_shifter_slew_on_ns | 2.799 | 3.088 | 3.267 | 2.440 | 2.581 |
| model.mn_slew_off_ns | 0.1310 | 0.1351 | 0.1463 | 0.1041 | 0.1463 |
| model.mn_slew_on_ns | 1.259 | 1.420 | 1.478 | 1.127 | 1.162 |
| model.model_edge_fall_ns | 6.288 | 6.573 | 7.599 | 5.747 | 6.561 |
| model.model_edge_max_ns | 6.999 | 7.659 | 9.434 | 6.248 | 7.262 |
| model.model_edge_return_from_high_ns | 6.286 | 6.497 | 7.605 | 5.706 | 6.910 |
| model.model_edge_return_from_low_ns | 6.680 | 7.659 | 9.434 | 5.807 | 7.262 |
| model.model_edge_rise_ns | 6.999 | 7.517 | 8.616 | 6.248 | 7.184 |
| model.mp_core_edge_ns | 6.086 | 6.567 | 7.707 | 5.462 | 6.396 |
| model.mp_creep_on_ns | 2.064 | 2.236 | 2.413 | 1.787 | 1.892 |
| model.mp_fit_edge_ns | 6.074 | 6.516 | 7.677 | 5.451 | 6.384 |
| model.mp_fit_residual_pct | 0.3845 | 0.5185 | 0.2917 | 0.5073 | 0.5886 |
| model.mp_g_on_ms | 9.665 | 9.303 | 7.632 | 10.77 | 8.625 |
| model.mp_i_sat_ma | 22.32 | 17.94 | 15.87 | 24.87 | 23.53 |
| model.mp_jump_pct | 25.36 | 0.07910 | 48.02 | 19.41 | 25.03 |
| model.mp_lag_ns | 0.01000 | 0.05832 | 0.01952 | 0.01000 | 0.05324 |
| model.mp_lag_off_ns | 0.01000 | 0.01000 | 0.01000 | 0.01000 | 0.01000 |
| model.mp_shift_off_ns | 1.613 | 2.129 | 2.292 | 1.203 | 1.344 |
| model.mp_shift_on_ns | 2.344 | 2.487 | 2.708 | 2.155 | 2.355 |
| model.mp_shifter_delay_off_ns | 1.209 | 1.578 | 1.723 | 0.9244 | 1.038 |
| model.mp_shifter_delay_on_ns | 3.072 | 3.315 | 3.569 | 2.751 | 2.963 |
| model.mp_shifter_slew_off_ns | 0.2630 | 0.2823 | 0.3350 | 0.2424 | 0.2827 |
| model.mp_shifter_slew_on_ns | 4.458 | 4.889 | 5.150 | 3.872 | 4.081 |
| model.mp_slew_off_ns | 0.1162 | 0.1298 | 0.1650 | 0.1117 | 0.1310 |
| model.mp_slew_on_ns | 1.995 | 0.004493 | 2.327 | 1.746 | 1.842 |
| model.rzn_core_edge_ns | 6.367 | 7.124 | 8.269 | 5.727 | 6.687 |
| model.rzn_creep_on_ns | 1.354 | 1.073 | 0.7943 | 1.917 | 1.364 |
| model.rzn_droop_pct | 3.450 | 3.156 | 3.075 | 3.948 | 3.792 |
| model.rzn_fit_edge_ns | 6.237 | 6.999 | 8.099 | 5.556 | 6.537 |
| model.rzn_fit_residual_pct | 1.289 | 1.415 | 1.300 | 1.320 | 1.146 |
| model.rzn_g_on_ms | 20.52 | 19.77 | 15.03 | 26.25 | 18.90 |
| model.rzn_i_sat_ma | 45.51 | 38.71 | 34.61 | 48.75 | 44.14 |
| model.rzn_jump_pct | 93.10 | 90.32 | 76.91 | 96.36 | 91.97 |
| model.rzn_lag_ns | 0.01000 | 0.01000 | 0.01000 | 0.01000 | 0.01000 |
| model.rzn_lag_off_ns | 0.1163 | 0.2059 | 0.2666 | 0.03648 | 0.09553 |
| model.rzn_release_v | 0.8878 | 0.8998 | 0.8666 | 0.9172 | 0.8916 |
| model.rzn_shift_off_ns | 1.425 | 2.128 | 2.120 | 1.054 | 1.173 |
| model.rzn_shift_on_ns | 1.826 | 2.076 | 2.191 | 1.625 | 1.758 |
| model.rzn_shifter_delay_off_ns | 1.292 | 1.756 | 1.808 | 1.026 | 1.140 |
| model.rzn_shifter_delay_on_ns | 1.416 | 1.630 | 1.732 | 1.271 | 1.380 |
| model.rzn_shifter_slew_off_ns | 0.6407 | 0.6840 | 0.8286 | 0.5842 | 0.7050 |
| model.rzn_shifter_slew_on_ns | 0.4354 | 0.4954 | 0.8511 | 0.3911 | 0.4760 |
| model.rzn_slew_off_ns | 0.3675 | 0.3825 | 0.4627 | 0.3426 | 0.3825 |
| model.rzn_slew_on_ns | 0.1717 | 0.2099 | 0.2200 | 0.1719 | 0.1842 |
| model.rzp_core_edge_ns | 5.546 | 5.766 | 7.030 | 4.953 | 6.007 |
| model.rzp_creep_on_ns | 2.751 | 2.980 | 3.522 | 2.512 | 2.919 |
| model.rzp_fit_edge_ns | 5.583 | 5.834 | 6.988 | 4.988 | 6.021 |
| model.rzp_fit_residual_pct | 2.739 | 4.015 | 3.675 | 2.434 | 1.859 |
| model.rzp_g_on_ms | 13.50 | 14.59 | 9.146 | 15.75 | 11.95 |
| model.rzp_i_sat_ma | 24.84 | 20.34 | 40.15 | 25.34 | 22.51 |
| model.rzp_jump_pct | 55.43 | 58.43 | 56.88 | 55.82 | 53.46 |
| model.rzp_lag_ns | 1.100 | 1.328 | 2.592 | 0.8215 | 0.9979 |
| model.rzp_lag_off_ns | 1.289 | 2.578 | 1.830 | 1.162 | 1.032 |
| model.rzp_shift_off_ns | 1.064 | 1.594 | 1.632 | 0.6720 | 0.6696 |
| model.rzp_shift_on_ns | 1.785 | 1.856 | 2.056 | 1.695 | 1.786 |
| model.rzp_shifter_delay_off_ns | 2.319 | 2.783 | 3.083 | 1.925 | 2.159 |
| model.rzp_shifter_delay_on_ns | 1.376 | 1.403 | 1.539 | 1.287 | 1.402 |
| model.rzp_shifter_slew_off_ns | 4.171 | 4.198 | 5.302 | 3.705 | 4.622 |
| model.rzp_shifter_slew_on_ns | 4.057 | 4.231 | 5.150 | 3.646 | 4.417 |
| model.rzp_slew_off_ns | 2.077 | 2.161 | 2.614 | 1.917 | 2.319 |
| model.rzp_slew_on_ns | 0.06835 | 0.06122 | 0.05216 | 0.05066 | 0.08187 |
| model.series_g_on_ms | 66.62 | 58.65 | 47.26 | 97.01 | 55.16 |
| model.series_lag_ns | 1.326 | 1.997 | 1.826 | 1.013 | 1.003 |
| model.shunt_g_on_ms | 319.8 | 281.5 | 226.9 | 465.6 | 264.8 |
| model.shunt_lag_ns | 1.169 | 1.614 | 1.597 | 0.9137 | 0.9454 |
<!-- end of generated model -->

## Timing generator

The rows of np_timing hold a self-checking testbench around the channel model, a reset test in
Icarus that fails on any unknown output, and the kit's stock OpenROAD flow on sky130hd at 150 MHz
with slow and fast corners and a 5 % derate. The tables give what the run measured, with the
flow's own figures (area, slack, the pins' setup and hold times and power at 150 MHz) where the
flow bench ran. The Icarus testbench of `make test-rtl` also releases reset, with sleep_req low and
high, and moves sleep_req, on a clock edge and at 0.1, 0.3, 0.5, 0.7 and 0.9 of the period after
it, and checks the synchronizers' delay and the exact hold that follows each time.

<!-- generated by measure.sheet: logic -->
| row | limit | worst | at | status | source |
| --- | --- | --- | --- | --- | --- |
| logic_bench | at most 0 | 0 | tt | met | RTL (Icarus, d_cosim) |
| logic_reset | at most 0 | 0 | tt | met | RTL (Icarus, d_cosim) |
| flow_slack_slow | at least 0 ns | 0.03140 ns | tt | met | routed logic (OpenROAD) |
| flow_slack_fast | at least 0 ns | 0.08800 ns | tt | met | routed logic (OpenROAD) |
| flow_violations | at most 0 | 0 | tt | met | routed logic (OpenROAD) |

| figure | tt |
| --- | --- |
| flow.area_um2 | 5947 |
| flow.hold_fast_ns | 0.08800 |
| flow.hold_slow_ns | 0.5644 |
| flow.power_mw | 1.420 |
| flow.setup_fast_ns | 3.603 |
| flow.setup_slow_ns | 0.03140 |
| flow.slack_fast_ns | 0.08800 |
| flow.slack_slow_ns | 0.03140 |
| flow.violations | 0 |

| figure | tt |
| --- | --- |
| logic.checks | 154.0 |
| logic.failures | 0 |
| logic.unknown_outputs | 0 |
<!-- end of generated logic -->

## Drawn core

![drawn core](np_core_layout.png)

The core (doc/np_core_layout.png, from `make layout-png`) is drawn by layout/np_core.tcl from the
kit's device generators. The pairs and RZN's driver sit in one deep n-well at VGND with isolated
p-wells, and the shunt and the series switch share a p-well at VGND between the two pairs, on a
metal4 plate that carries XR. The switch control and the VDD gate capacitors sit in a second deep
n-well at VDD, and the MIM capacitors in a row above the devices. Every net is labelled, so the
extracted netlist keeps the schematic's net names.

The extraction carries capacitance only, so the wiring of each switch terminal is sized from the
kit's tech LEF and checked from what the script draws. Each drain and source reaches its net
through via arrays on every level and straps and risers wide enough for its average and rms current
in a continuous burst. The script writes each terminal's cuts per level and every strap's width and
length to a record, from which the burst bench computes each path's wiring resistance and the worst
current against its rating (rows wiring_shunt, wiring_paths and current_rating above, and the
ring figures of the burst bench). Every tap ring is strapped in metal1 along its length, a double
ring separates MP's n-well from MN and the substrate, and substrate taps surround both deep n-wells.
The parasitic bench ties the wells and the substrate through the rings' computed resistances. The
core is 637 um by 179 um, against the aim of 400 um on its longer side. A compact core of 379 um by
261 um was drawn and dropped, because its start-up stress missed the 1.8 V margin row (design
failures record).

The checks of the core's own configuration in the run above:

<!-- generated by measure.sheet: core -->
| check | status | result |
| --- | --- | --- |
| drc | pass | np_core: no violation |
| lvs | pass | np_core: 52 devices and 12 ports match |
| pex | pass | np_core: 5684 fF and 0 resistors of wiring in build/signoff/np_core/netlists/np_core.spice |
| np_core.area_um2 | figure | 87217 |
| np_core.wiring_fF | figure | 5684 |
<!-- end of generated core -->

## How this page is made

The generated tables are rewritten by `make datasheet`, which runs `python3 -m measure.sheet` on
the last sign-off run of both configurations (build/signoff/notchpulser and build/signoff/np_core)
and names the commit and the command of that run. It stops without writing on a missing file, an
unknown row or a line it cannot parse. `make sheet-plots` redraws the PNGs of this page from the
same run and reruns the on-resistance sweep. The rest of the page is written by hand.
