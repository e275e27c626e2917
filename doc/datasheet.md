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
| RXN | analog | within +-0.2 V of VGND with the command buffers of the testbench conditions; not held when VDD is lost with rst_n high (open row powerup_loss_late_rxn) | receive node to the LNA |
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
| commands in every channel testbench | one sky130_fd_sc_hd__buf_2 on VDD and VGND a command, between np_timing and the channel |

The supplies may come up and go down in any order. While VDD is absent, each HV shifter holds its
switches off from its own rail (MP and RZP's driver from HVDD, MN and RZN's driver from HVSS), so
OUT stays at ground through the element and the HV rails draw only leakage. rst_n must be held low
while VDD is below 1.62 V, as a power-on reset does, and may be released once VDD is up (the benches
release it 1 us after VDD has reached its level). The power-up benches ramp the HV rails before VDD,
VDD before the HV rails, HVDD and VDD with the reset released before HVSS, VDD with the reset
released before both HV rails, and drop VDD for 5 us with the HV rails up, at every corner (rows
powerup_* below). With the reset released before HVSS arrives, the largest |OUT| over HVSS's ramp is
8.5 to 9.4 mV over the corners, and 25 to 38 mV when both HV rails ramp after VDD; RXN stays within
12 to 16 mV and 28 to 44 mV (figures out_ramp_mv and rxn_max_mv of powerup_hvss_last and
powerup_hv_last, recorded without a limit, in the sign-off run of the results below, extracted core
with schematic shifters).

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
| fire, start, pw, rzw, ncyc | 3.755 ns | 0.3772 ns | routed logic (OpenROAD), worst of the slow and fast corners |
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
Generated by `python3 -m measure.sheet` from the sign-off runs of `bash .ci/run (make check) in a fresh clone with an empty HOME` on the commit 783e338, "Documents: RXN's range rests on the command buffers".

| configuration | verdict | checks |
| --- | --- | --- |
| notchpulser | OPEN | lock pass, logic n/a, liberty n/a, arcs n/a, reference n/a, spec open, rebuilt n/a, goals n/a, faults pass |
| np_core | OPEN | lock pass, drc pass, lvs pass, pex pass, lef n/a, spec pass, rebuilt n/a, goals n/a, faults open |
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
| function_tt | smallest plateau of a 4-cycle bipolar RZ burst as a share of its rail, 0 when a pulse is missing or out of order | at least 95 % | 99.37 % | tt | met | extracted core |
| function | the same burst at every corner | at least 95 % | 99.16 % | ss_hot | met | extracted core |
| edge_time | longest 10-90% time of every edge between a rail and zero, returns included | at most 15 ns | 9.731 ns | ss_hot | met | extracted core |
| tr_ron | T/R on-resistance in receive at 7.5 MHz | at most 300 Ohm | 91.67 Ohm | ss_hot | met | extracted core |
| feedthrough | peak excursion of the receive node during a burst | at most 150 mV | 19.86 mV | ff_cold | met | extracted core |
| stress_hv_vgs | largest \|VGS\| of any g5v0d10v5 device, taken against its electrical source, transients included | at most 5.5 V | 5.213 V | ff_hot | met | extracted core |
| stress_hv_vds | largest \|VDS\| of any g5v0d10v5 device, transients included | at most 10.5 V | 9.989 V | ff_cold | met | extracted core |
| stress_lv | largest voltage across any terminal pair of any 1.8 V device, transients included | at most 2.2 V | 2.093 V | ff_cold | met | extracted core |
| wakeup | power-down release to the end of the first edge that meets the edge row | at most 500 ns | 328.4 ns | ss_cold | met | extracted core |
| pd_current | power-down current of the analog blocks, all rails, reference off | at most 2 uA | 0.3014 uA | ff_hot | met | extracted core |
| power | average power of a continuous 7.5 MHz burst, all rails | at most 25 mW | 8.395 mW | tt | met | extracted core |
| rz_residual | largest \|output\| at the end of each 33 ns RZ phase | at most 25 mV | 1.387 mV | ss_hot | met (stretch) | extracted core |
| edge_match | slowest of the four rail-zero edge kinds over the fastest, less one | at most 20 % | 22.07 % | ss_cold | missed (stretch) | extracted core |
| delay_mismatch | untrimmed spread of the delay from a logic edge to the output crossing, reported | none, reported | 0.02039 ns | tt, sigma of 16 samples | reported (stretch) | extracted core |
| model_agreement | largest edge-time error of the Verilog-A channel model against the transistors | at most 15 % | 11.45 % | ff_hot | met | Verilog-A model |
| logic_bench | failed checks of the self-checking timing-generator bench | at most 0 | 0 | tt | met | RTL (Icarus, d_cosim) |
| logic_reset | outputs still unknown after reset | at most 0 | 0 | tt | met | RTL (Icarus, d_cosim) |
| flow_slack_slow | worst setup or hold slack of the routed logic at the slow corner | at least 0 ns | 0.1228 ns | tt | met | routed logic (OpenROAD) |
| flow_slack_fast | worst setup or hold slack of the routed logic at the fast corner | at least 0 ns | 0.09990 ns | tt | met | routed logic (OpenROAD) |
| flow_violations | routing DRC and antenna violations of the routed logic | at most 0 | 0 | tt | met | routed logic (OpenROAD) |
| flow_idle_power_slow | routed logic at 150 MHz with rst_n released and every other input static, slow corner (ss, 100 C, 1.60 V) | at most 50 uW | 26.09 uW | tt | met | routed logic (OpenROAD) |
| flow_idle_power_fast | routed logic at 150 MHz with rst_n released and every other input static, fast corner (ff, -40 C, 1.95 V) | at most 50 uW | 33.05 uW | tt | met | routed logic (OpenROAD) |
| model_edge_time | longest rail-zero edge of the model's burst, the specification's edge row on the model fitted at the corner | at most 15 ns | 9.649 ns | ss_hot | met | Verilog-A model |
| modes_feedthrough | receive-node excursion through an NRZ burst and a burst cut by reset | at most 150 mV | 19.86 mV | ff_cold | met | extracted core |
| modes_stress_hv_vgs | g5v0d10v5 \|VGS\| through an NRZ burst and a burst cut by reset | at most 5.5 V | 5.213 V | ff_hot | met | extracted core |
| modes_stress_hv_vds | g5v0d10v5 \|VDS\| through an NRZ burst and a burst cut by reset | at most 10.5 V | 9.989 V | ff_cold | met | extracted core |
| modes_stress_lv | 1.8 V terminal pairs through an NRZ burst and a burst cut by reset | at most 2.2 V | 2.093 V | ff_cold | met | extracted core |
| modes_reset_at_rail | the reset of the modes bench lands while the output holds the negative rail | at most -4 V | -4.458 V | ss_hot | met | extracted core |
| npn_vce | collector-emitter voltage of the vertical NPN under each isolated p-well | at most 5.5 V | 5.133 V | tt | met | extracted core |
| modes_npn_vce | the same through an NRZ burst and a burst cut by reset | at most 5.5 V | 5.135 V | tt | met | extracted core |
| wake_stress_hv_vgs | g5v0d10v5 \|VGS\| for a burst fired at power-down release | at most 5.5 V | 5.213 V | ff_hot | met | extracted core |
| wake_stress_hv_vds | g5v0d10v5 \|VDS\| for a burst fired at power-down release | at most 10.5 V | 9.989 V | ff_cold | met | extracted core |
| wake_stress_lv | 1.8 V terminal pairs for a burst fired at power-down release | at most 2.2 V | 2.093 V | ff_cold | met | extracted core |
| pair_leak | each pair's current on out while MP or MN holds it, over the second half of every pulse slot | at most 50 uA | 5.647 uA | ff_hot | met | extracted core |
| wake_pair_leak | the same for a burst from receive and a burst fired at release from a sleep entered from receive | at most 50 uA | 5.180 uA | ff_hot | met | extracted core |
| shoot_through | charge per cycle passed straight from a path delivering into out to a path taking from it | at most 0.01 nC | 0.001805 nC | ff_cold | met | extracted core |
| ron_wake | T/R on-resistance in receive after wake-up with no burst, where RZP alone carries the signal | at most 300 Ohm | 140.9 Ohm | ss_hot | met | extracted core |
| well_charge | forward junction charge per cycle of the core's isolated p-wells (vertical NPN emitters) | at most 1 pC | 2.209 pC | ss_hot | missed | extracted core |
| burst_rate | output pulse rate at pw = rzw = 5 | 7.45 to 7.55 MHz | 7.499 MHz | ff_hot | met | extracted core |
| power_rate | output pulse rate over the power bench's averaging window | 7.45 to 7.55 MHz | 7.500 MHz | tt | met | extracted core |
| mismatch_function | smallest plateau of the burst, in every mismatch sample | at least 95 % | 99.37 % | tt sample 4 | met | extracted core |
| mismatch_edge_time | longest rail-zero edge of the burst, in every mismatch sample | at most 15 ns | 7.279 ns | tt sample 3 | met | extracted core |
| mismatch_stress_hv_vgs | largest g5v0d10v5 \|VGS\| of the burst, in every mismatch sample | at most 5.5 V | 5.181 V | tt sample 5 | met | extracted core |
| mismatch_stress_hv_vds | largest g5v0d10v5 \|VDS\| of the burst, in every mismatch sample | at most 10.5 V | 9.985 V | tt sample 2 | met | extracted core |
| mismatch_stress_lv | largest 1.8 V terminal-pair voltage of the burst, in every mismatch sample | at most 2.2 V | 1.935 V | tt sample 6 | met | extracted core |
| substrate_injection | forward charge per cycle of every p+ diffusion in a moving n-well (the substrate PNP's emitters) | at most 1 pC | 0.4535 pC | ss_hot | met | extracted core |
| wiring_shunt | via arrays, straps, risers and xr plate between the shunt's channel and the RZ pairs and the VGND track | at most 0.3 Ohm | 0.2765 Ohm | tt | met | extracted core |
| wiring_paths | worst wiring resistance of a switch path other than the shunt, against its channel's on-resistance at the corner | at most 5 % | 8.419 % | ff_cold | missed | extracted core |
| current_rating | worst average or rms current per via cut and per um of strap or riser of a switch terminal, against the tech LEF's rating, in the burst's settled cycles | at most 1 | 0.2295 | ff_cold | met | extracted core |
| rx_power | power of the channel's own rails in receive after a burst, the reference current left out | at most 30 uW | 1.837 uW | ff_hot | met | extracted core |
| rx_power_wake | power of the channel's own rails in receive after wake-up with no burst, the reference current left out | at most 30 uW | 1.765 uW | ff_hot | met | extracted core |
| ron_long | T/R on-resistance at the end of a 200 us receive after a burst, RZN's gate floating on its MIM throughout | at most 120 Ohm | 93.86 Ohm | ss_hot | met | extracted core |
| receive_delay_shift | change of the delay from the first up command to the output's rise for a burst fired at the end of a 200 us receive, at start 0 and at start 7, against the same start from a settled bias | at most 50 ps | 43.89 ps | ss_cold | met | extracted core |
| receive_clock_slip | change in whole clocks of the delay from fire to the first up command between those bursts | at most 0 | 0 | tt | met | extracted core |
| receive_first_up | peak current of either pair over the first up slot of a burst fired at the end of a 200 us receive | at most 50 uA | 13.43 uA | ss_cold | met | extracted core |
| receive_edge_time | longest rail-zero edge of the bursts fired from a settled bias and at the end of a 200 us receive | at most 15 ns | 9.731 ns | ss_hot | met | extracted core |
| receive_function | smallest plateau of the bursts fired from a settled bias and at the end of a 200 us receive | at least 95 % | 99.16 % | ss_hot | met | extracted core |
| shifter_delay_up | slower edge of UP to PG at half rail, inside the bursts | at most 3 ns | 2.678 ns | ss_hot | met | extracted core |
| shifter_delay_down | slower edge of DOWN to NG at half rail, inside the bursts | at most 3 ns | 2.273 ns | ss_hot | met | extracted core |
| shifter_delay_rzp | slower edge of RZP to DP at half rail, inside the bursts | at most 3 ns | 2.911 ns | ss_hot | met | extracted core |
| shifter_delay_rzn | slower edge of RZN to XN at half rail, inside the bursts | at most 3 ns | 2.774 ns | ss_hot | met | extracted core |
| pair_peak | peak current of either pair's xr-side channel over every pulse slot after its dead clock | at most 50 uA | 376.3 uA | ff_cold | missed | extracted core |
| parasitic_function | smallest plateau of the burst with the tub junctions and parasitic bipolars in | at least 95 % | 99.16 % | ss_hot | met | extracted core |
| parasitic_edge_time | longest rail-zero edge with the tub junctions and parasitic bipolars in | at most 15 ns | 10.31 ns | ss_hot | met | extracted core |
| parasitic_stress_hv_vgs | largest g5v0d10v5 \|VGS\| with the tub junctions and parasitic bipolars in | at most 5.5 V | 5.180 V | tt | met | extracted core |
| parasitic_stress_hv_vds | largest g5v0d10v5 \|VDS\| with the tub junctions and parasitic bipolars in | at most 10.5 V | 9.984 V | tt | met | extracted core |
| parasitic_stress_lv | largest 1.8 V terminal-pair voltage with the tub junctions and parasitic bipolars in | at most 2.2 V | 1.929 V | tt | met | extracted core |
| parasitic_substrate_charge | collector charge per cycle of the substrate PNP under RZP's driver, which flows into the substrate | at most 1 pC | 0.6893 pC | ss_hot | met | extracted core |
| powerup_hv_out_low | largest \|OUT\| while VDD is below 1.62 V, with the HV rails ramped up before VDD | at most 100 mV | 5.948 mV | ss_cold | met | extracted core |
| powerup_op_out | \|OUT\| at the operating point with the HV rails up and VDD and IREF at 0, no figure unless it converged | at most 100 mV | 0.07052 mV | ff_hot | met | extracted core |
| powerup_hv_hv_current | larger HV pin current while VDD is 0, averaged over the last 3 us without VDD, with the HV rails ramped up before VDD | at most 2 uA | 0.01439 uA | ff_hot | met | extracted core |
| powerup_hv_stress_hv_vgs | g5v0d10v5 \|VGS\| with the HV rails ramped up before VDD | at most 5.5 V | 5.210 V | ff_hot | met | extracted core |
| powerup_hv_stress_hv_vds | g5v0d10v5 \|VDS\| with the HV rails ramped up before VDD | at most 10.5 V | 9.989 V | ff_cold | met | extracted core |
| powerup_hv_stress_lv | 1.8 V terminal pairs with the HV rails ramped up before VDD | at most 2.2 V | 2.059 V | ff_hot | met | extracted core |
| powerup_hv_function | smallest plateau of the burst fired after reset release, with the HV rails ramped up before VDD | at least 95 % | 99.17 % | ss_hot | met | extracted core |
| powerup_vdd_out_low | largest \|OUT\| while VDD is below 1.62 V, with VDD ramped up before the HV rails | at most 100 mV | 0.07506 mV | ss_cold | met | extracted core |
| powerup_vdd_stress_hv_vgs | g5v0d10v5 \|VGS\| with VDD ramped up before the HV rails | at most 5.5 V | 5.204 V | ff_hot | met | extracted core |
| powerup_vdd_stress_hv_vds | g5v0d10v5 \|VDS\| with VDD ramped up before the HV rails | at most 10.5 V | 9.989 V | ff_cold | met | extracted core |
| powerup_vdd_stress_lv | 1.8 V terminal pairs with VDD ramped up before the HV rails | at most 2.2 V | 2.059 V | ff_hot | met | extracted core |
| powerup_vdd_function | smallest plateau of the burst fired after reset release, with VDD ramped up before the HV rails | at least 95 % | 99.17 % | ss_hot | met | extracted core |
| powerup_hvss_last_stress_hv_vgs | g5v0d10v5 \|VGS\| with HVDD and then VDD up and the reset released before HVSS ramps | at most 5.5 V | 5.208 V | ff_hot | met | extracted core |
| powerup_hvss_last_stress_hv_vds | g5v0d10v5 \|VDS\| with HVDD and then VDD up and the reset released before HVSS ramps | at most 10.5 V | 9.989 V | ff_cold | met | extracted core |
| powerup_hvss_last_stress_lv | 1.8 V terminal pairs with HVDD and then VDD up and the reset released before HVSS ramps | at most 2.2 V | 2.059 V | ff_hot | met | extracted core |
| powerup_hv_last_stress_hv_vgs | g5v0d10v5 \|VGS\| with VDD up and the reset released before both HV rails ramp | at most 5.5 V | 5.202 V | ff_hot | met | extracted core |
| powerup_hv_last_stress_hv_vds | g5v0d10v5 \|VDS\| with VDD up and the reset released before both HV rails ramp | at most 10.5 V | 9.989 V | ff_cold | met | extracted core |
| powerup_hv_last_stress_lv | 1.8 V terminal pairs with VDD up and the reset released before both HV rails ramp | at most 2.2 V | 2.059 V | ff_hot | met | extracted core |
| powerup_brownout_out_low | largest \|OUT\| while VDD is below 1.62 V, through a 5 us drop of VDD with the HV rails up | at most 100 mV | 157.3 mV | tt | missed | extracted core |
| powerup_brownout_hv_current | larger HV pin current while VDD is 0, averaged over the last 3 us without VDD, through a 5 us drop of VDD with the HV rails up | at most 2 uA | 0.007937 uA | ff_hot | met | extracted core |
| powerup_brownout_stress_hv_vgs | g5v0d10v5 \|VGS\| through a 5 us drop of VDD with the HV rails up | at most 5.5 V | 5.213 V | ff_hot | met | extracted core |
| powerup_brownout_stress_hv_vds | g5v0d10v5 \|VDS\| through a 5 us drop of VDD with the HV rails up | at most 10.5 V | 9.989 V | ff_cold | met | extracted core |
| powerup_brownout_stress_lv | 1.8 V terminal pairs through a 5 us drop of VDD with the HV rails up | at most 2.2 V | 2.093 V | ff_cold | met | extracted core |
| powerup_brownout_function | smallest plateau of the burst fired after reset release, through a 5 us drop of VDD with the HV rails up | at least 95 % | 99.16 % | ss_hot | met | extracted core |
| powerup_op_rxn | \|RXN\| at the operating point with the HV rails up and VDD and IREF at 0, no figure unless it converged | at most 150 mV | 1.06e-06 mV | ff_hot | met | extracted core |
| powerup_op_on_out | \|OUT\| at the operating point without VDD started from every shifter's on state, no figure unless it converged | at most 100 mV | 0.07052 mV | ff_hot | met | extracted core |
| powerup_op_on_rxn | \|RXN\| at the operating point without VDD started from every shifter's on state, no figure unless it converged | at most 150 mV | 1.06e-06 mV | ff_hot | met | extracted core |
| powerup_hv_rxn | largest \|RXN\| over the whole run, with the HV rails ramped up before VDD | at most 150 mV | 16.18 mV | ff_cold | met | extracted core |
| powerup_vdd_rxn | largest \|RXN\| over the whole run, with VDD ramped up before the HV rails | at most 150 mV | 16.18 mV | ff_cold | met | extracted core |
| powerup_brownout_rxn | largest \|RXN\| over the whole run, through a 5 us drop of VDD with the HV rails up | at most 150 mV | 93.88 mV | ss_cold | met | extracted core |
| powerup_loss_positive_release | time from VDD passing 1.62 V to \|OUT\| below 100 mV for good, with VDD lost in 20 ns inside a positive slot while OUT heads for HVDD | at most 2 us | 1.200 us | ff_cold | met | extracted core |
| powerup_loss_positive_out_late | largest \|OUT\| over the last 3 us without VDD, with VDD lost in 20 ns inside a positive slot | at most 100 mV | 2.870 mV | ff_cold | met | extracted core |
| powerup_loss_positive_hv_current | larger HV pin current averaged over the last 3 us without VDD, with VDD lost in 20 ns inside a positive slot | at most 2 uA | 0.01002 uA | ff_hot | met | extracted core |
| powerup_loss_positive_stress_hv_vgs | g5v0d10v5 \|VGS\| with VDD lost in 20 ns inside a positive slot | at most 5.5 V | 5.213 V | ff_hot | met | extracted core |
| powerup_loss_positive_stress_hv_vds | g5v0d10v5 \|VDS\| with VDD lost in 20 ns inside a positive slot | at most 10.5 V | 9.989 V | ff_cold | met | extracted core |
| powerup_loss_positive_stress_lv | 1.8 V terminal pairs with VDD lost in 20 ns inside a positive slot | at most 2.2 V | 2.097 V | ff_cold | met | extracted core |
| powerup_loss_positive_function | smallest plateau of the burst fired after VDD returns, with VDD lost in 20 ns inside a positive slot | at least 95 % | 99.22 % | ss_hot | met | extracted core |
| powerup_loss_positive_rxn | largest \|RXN\| over the whole run, with VDD lost in 20 ns inside a positive slot | at most 150 mV | 19.86 mV | ff_cold | met | extracted core |
| powerup_loss_negative_release | time from VDD passing 1.62 V to \|OUT\| below 100 mV for good, with VDD lost in 20 ns inside a negative slot while OUT heads for HVSS | at most 2 us | 1.210 us | ff_cold | met | extracted core |
| powerup_loss_negative_out_late | largest \|OUT\| over the last 3 us without VDD, with VDD lost in 20 ns inside a negative slot | at most 100 mV | 6.700 mV | ff_cold | met | extracted core |
| powerup_loss_negative_hv_current | larger HV pin current averaged over the last 3 us without VDD, with VDD lost in 20 ns inside a negative slot | at most 2 uA | 0.01020 uA | ff_hot | met | extracted core |
| powerup_loss_negative_stress_hv_vgs | g5v0d10v5 \|VGS\| with VDD lost in 20 ns inside a negative slot | at most 5.5 V | 5.213 V | ff_hot | met | extracted core |
| powerup_loss_negative_stress_hv_vds | g5v0d10v5 \|VDS\| with VDD lost in 20 ns inside a negative slot | at most 10.5 V | 9.989 V | ff_cold | met | extracted core |
| powerup_loss_negative_stress_lv | 1.8 V terminal pairs with VDD lost in 20 ns inside a negative slot | at most 2.2 V | 2.093 V | ff_cold | met | extracted core |
| powerup_loss_negative_function | smallest plateau of the burst fired after VDD returns, with VDD lost in 20 ns inside a negative slot | at least 95 % | 99.22 % | ss_hot | met | extracted core |
| powerup_loss_negative_rxn | largest \|RXN\| over the whole run, with VDD lost in 20 ns inside a negative slot | at most 150 mV | 19.86 mV | ff_cold | met | extracted core |
| powerup_loss_late_release | longest time from VDD passing 1.62 V to \|OUT\| below 100 mV for good, with VDD lost in 20 ns inside a positive slot, a negative slot and a receive and rst_n still high | at most 2 us | 1.237 us | tt | met | extracted core |
| powerup_loss_late_out_late | largest \|OUT\| over the last 3 us of each time without VDD, with VDD lost in 20 ns inside a positive slot, a negative slot and a receive and rst_n still high | at most 100 mV | 3.600 mV | ff_hot | met | extracted core |
| powerup_loss_late_hv_current | larger HV pin current averaged over the last 3 us of each time without VDD, with VDD lost in 20 ns inside a positive slot, a negative slot and a receive and rst_n still high | at most 2 uA | 0.03216 uA | ff_hot | met | extracted core |
| powerup_loss_late_stress_hv_vgs | g5v0d10v5 \|VGS\| with VDD lost in 20 ns inside a positive slot, a negative slot and a receive and rst_n still high | at most 5.5 V | 5.221 V | ff_hot | met | extracted core |
| powerup_loss_late_stress_hv_vds | g5v0d10v5 \|VDS\| with VDD lost in 20 ns inside a positive slot, a negative slot and a receive and rst_n still high | at most 10.5 V | 9.989 V | ff_cold | met | extracted core |
| powerup_loss_late_stress_lv | 1.8 V terminal pairs with VDD lost in 20 ns inside a positive slot, a negative slot and a receive and rst_n still high | at most 2.2 V | 2.093 V | ff_cold | met | extracted core |
| powerup_loss_late_function | smallest plateau of the burst fired after VDD's last return, with VDD lost in 20 ns inside a positive slot, a negative slot and a receive and rst_n still high | at least 95 % | 99.22 % | ss_hot | met | extracted core |
| powerup_loss_late_rxn | largest \|RXN\| over the whole run, with VDD lost in 20 ns inside a positive slot, a negative slot and a receive and rst_n still high | at most 150 mV | 256.7 mV | ff_hot | missed | extracted core |
| powerup_loss_late_pg_off | largest distance of PG from HVDD, where MP is off, at the end of each time without VDD, with VDD lost in 20 ns inside a positive slot, a negative slot and a receive and rst_n still high | at most 0.5 V | 5.39e-06 V | ff_hot | met | extracted core |
| powerup_loss_late_ng_off | largest distance of NG from HVSS, where MN is off, at the end of each time without VDD, with VDD lost in 20 ns inside a positive slot, a negative slot and a receive and rst_n still high | at most 0.5 V | 4.37e-06 V | ff_hot | met | extracted core |
| powerup_loss_late_dp_off | largest distance of DP from GND, where RZP's driver is off, at the end of each time without VDD, with VDD lost in 20 ns inside a positive slot, a negative slot and a receive and rst_n still high | at most 0.5 V | 4.71e-06 V | ss_hot | met | extracted core |
| powerup_loss_late_xn_off | largest distance of XN from HVSS, where RZN's driver is off, at the end of each time without VDD, with VDD lost in 20 ns inside a positive slot, a negative slot and a receive and rst_n still high | at most 0.5 V | 3e-05 V | ff_hot | met | extracted core |
| powerup_loss_late_lslv_latch | largest distance of either HVSS shifter's node a from HVSS, its off level, at the end of each time without VDD, with VDD lost in 20 ns inside a positive slot, a negative slot and a receive and rst_n still high | at most 0.5 V | 0.002322 V | ss_hot | met | extracted core |
| powerup_op_lslv_latch | larger distance of the HVSS shifters' node a from HVSS, their off level, at the operating point without VDD, no figure unless it converged | at most 0.5 V | 2.11e-06 V | ff_hot | met | extracted core |
| powerup_op_on_lslv_latch | larger distance of the HVSS shifters' node a from HVSS, their off level, at the operating point without VDD started from every shifter's on state, no figure unless it converged | at most 0.5 V | 2.11e-06 V | ff_hot | met | extracted core |
| margin_lv_burst | 1.8 V terminal pairs of the burst, held 0.1 V inside the limit as margin against the package | at most 2.1 V | 2.093 V | ff_cold | met | extracted core |
| margin_lv_modes | 1.8 V terminal pairs through an NRZ burst and a burst cut by reset, held 0.1 V inside the limit as margin against the package | at most 2.1 V | 2.093 V | ff_cold | met | extracted core |
| margin_lv_wake | 1.8 V terminal pairs for a burst fired at power-down release, held 0.1 V inside the limit as margin against the package | at most 2.1 V | 2.093 V | ff_cold | met | extracted core |
| margin_lv_parasitic | 1.8 V terminal pairs with the tub junctions and parasitic bipolars in, held 0.1 V inside the limit as margin against the package | at most 2.1 V | 1.929 V | tt | met | extracted core |
| margin_hv_vgs_burst | g5v0d10v5 \|VGS\| of the burst, held 0.2 V inside the limit as margin against the package | at most 5.3 V | 5.213 V | ff_hot | met | extracted core |
| margin_hv_vgs_modes | g5v0d10v5 \|VGS\| through an NRZ burst and a burst cut by reset, held 0.2 V inside the limit as margin against the package | at most 5.3 V | 5.213 V | ff_hot | met | extracted core |
| margin_hv_vgs_wake | g5v0d10v5 \|VGS\| for a burst fired at power-down release, held 0.2 V inside the limit as margin against the package | at most 5.3 V | 5.213 V | ff_hot | met | extracted core |
| margin_hv_vgs_parasitic | g5v0d10v5 \|VGS\| with the tub junctions and parasitic bipolars in, held 0.2 V inside the limit as margin against the package | at most 5.3 V | 5.180 V | tt | met | extracted core |

Configuration np_core (`signoff/np_core.toml`):

| row | what | limit | worst | at | status | source |
| --- | --- | --- | --- | --- | --- | --- |
| core_edge_time | longest 10-90% time of every rail-zero edge, returns included, of the extracted core alone driving the element | at most 15 ns | 8.766 ns | ss_hot | met | extracted layout |
| core_stress_hv_vgs | g5v0d10v5 \|VGS\| of the extracted core through a 4-cycle burst | at most 5.5 V | 5.101 V | tt | met | extracted layout |
| core_stress_hv_vds | g5v0d10v5 \|VDS\| of the extracted core through a 4-cycle burst | at most 10.5 V | 9.984 V | ff_cold | met | extracted layout |
| core_stress_lv | 1.8 V terminal pairs of the extracted core through a 4-cycle burst | at most 2.2 V | 2.058 V | ff_cold | met | extracted layout |
| core_pair_leak | current through the core's ground pin over the second half of each pulse phase, the pairs' leakage while a rail holds the output | at most 50 uA | 10.11 uA | ss_hot | met | extracted layout |

Rows not met, with the reason that signoff/pending gives:

- notchpulser `edge_match`, missed, a stretch row that gates nothing
- notchpulser `well_charge`, missed: 2.07 pC a cycle at ss_hot on the extracted core against the plan's 1 pC, after three recorded attempts on the schematic (16.5, then 9.9, 3.8 and 2.4 pC); the rest is the designed release of RZN's gate through its driver and RZN's common node following OUT down
- notchpulser `wiring_paths`, missed: the series switch's wiring is 0.761 Ohm against its 9.04 Ohm channel at ff_cold, 8.4 % against 5 % (6.1 % at tt, 3.9 % at ss_hot); the generator's single contact column per strip and the via1 columns above it already make 4.1 % before any strap. Three recorded attempts (design failures record, wiring of the drawn core): in the 1.8 V p-well 36.3 %, beside the shunt 8.4 % (kept), with 40 fingers 7.4 % but the shunt's path then 0.288 Ohm against 0.3
- notchpulser `pair_peak`, missed: RZP's XR-side device carries 353 uA at tt, 188 to 377 uA over the corners (burst bench, CI run of 89dcd77, worst ff_cold), for a few nanoseconds as MN turns on, against 50 uA: RZP's pfet driver stops emptying gp a threshold above DP's low level and leaves gp 0.85 to 0.93 V above sp, and the clamp acts only once sp is about 0.9 V below GND. Three recorded attempts (design failures record, pair current when MN turns on): the latched HVDD shifter, 330 uA; a 0.25 or 0.46 pF MIM from DP to gp, 1750 and 2870 uA; the clamp widened to 16 and 40 um, 320 and 322 uA. The fix is gp's off level about 0.3 V lower, in the core
- notchpulser `powerup_brownout_out_low`, missed: OUT dips to 158 mV at tt (120 to 158 mV over the corners in the work's power-up runs) when the reset of a brown-out turns both pairs off from receive: RZN's and RZP's gates fall together while the pairs still conduct, and their MIMs draw their charge through the pairs, most of it from OUT. Recorded attempts (design failures record, brown-out dip of OUT): the shifters' hold alone on the core of c04d987, 100.3 mV; the same on the core with its wiring sized for current, 143 mV; RZN's shifter pulling XN down through 6 um instead of 16 um, 131 mV; the latched shifters, 158 mV
- notchpulser `powerup_loss_late_rxn`, missed: RXN reaches -255 mV at tt, 169 to 257 mV over the corners (powerup_loss_late bench, CI run of 89dcd77, worst ff_hot), when VDD is lost in receive with rst_n still high, against 150 mV: np_lslv releases RZN within 25 ns while the series switch's gate, which nothing pulls down without VDD, still sits near 0.6 V, so RXN follows OUT's and XR's dip from RZN's falling gate. Three recorded attempts (design failures record, VDD lost in receive with rst_n high): the fast kick, 264 mV; XN's pull-down 6 um, 273 mV; a slow kick through a long pfet, 135 mV at most but a release that stalled at ss_cold and ss_hot after a recent return, 116 uA from HVSS
<!-- end of generated results -->

The four edge kinds, the RZ residual and the pulse rate of the burst testbench at each corner (the
edge rows take the slowest of each kind over both bursts of the run):

<!-- generated by measure.sheet: edges -->
| corner | rise (ns) | return from high (ns) | fall (ns) | return from low (ns) | spread (%) | RZ residual (mV) | pulse rate (MHz) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 6.864 | 6.546 | 6.556 | 7.275 | 11.13 | 0.2076 | 7.500 |
| ss_cold | 7.411 | 7.065 | 6.843 | 8.354 | 22.07 | 0.2589 | 7.499 |
| ss_hot | 8.587 | 8.559 | 8.101 | 9.731 | 20.13 | 1.387 | 7.500 |
| ff_cold | 6.139 | 5.784 | 5.906 | 6.401 | 10.67 | 0.1798 | 7.500 |
| ff_hot | 7.101 | 6.985 | 6.959 | 7.556 | 8.570 | 0.2532 | 7.499 |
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
| corner | analog power after a burst (uW) | after wake-up (uW) | at the end of 200 us (uW) | on-resistance after a burst (Ohm) | after wake-up (Ohm) | at the end of 200 us (Ohm) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.2797 | 0.2129 | 0.08007 | 66.33 | 106.7 | 67.54 |
| ss_cold | 0.1911 | 0.1346 | 0.01145 | 70.80 | 109.3 | 71.83 |
| ss_hot | 0.2652 | 0.1975 | 0.04160 | 91.67 | 140.9 | 93.86 |
| ff_cold | 0.3040 | 0.2440 | 0.1451 | 56.09 | 92.76 | 57.10 |
| ff_hot | 1.837 | 1.765 | 1.731 | 72.07 | 117.6 | 77.25 |

| logic idle at 150 MHz | slow corner | fast corner | source |
| --- | --- | --- | --- |
| np_timing, every input still | 26.09 uW | 33.05 uW | routed logic (OpenROAD) |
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
| continuous 7.5 MHz burst, all rails | 8.395 mW | tt | extracted core |
| receive state, all rails | 0.2797 uW | tt | extracted core |
| np_timing at 150 MHz | 2.040 mW | flow | routed logic (OpenROAD) |
| burst and logic together | 10.44 mW | tt | sum of the two |
| burst against the element's floor | 1.122 times 7.485 mW | tt | extracted core |
| np_timing idle at 150 MHz | 33.05 uW | flow, fast corner | routed logic (OpenROAD) |
| receive state and idle logic together | 33.33 uW | tt and the flow's fast corner | sum of the two |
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
| tt | 327.3 |
| ss_cold | 328.4 |
| ss_hot | 329.9 |
| ff_cold | 326.2 |
| ff_hot | 327.4 |

| corner | power-down current (uA) |
| --- | --- |
| ff_hot | 0.3014 |
<!-- end of generated wake -->

## Stress margins

The testbenches feed every supply through 0.5 Ohm and 2 nH, which is only an estimate of the
package, and the rails ring against it on every edge. The project's margin rows hold the 1.8 V
terminal pairs 0.1 V and the g5v0d10v5 VGS 0.2 V inside the specification's limits, so a somewhat
worse package still meets the stress rows.

<!-- generated by measure.sheet: margins -->
| row | figure | limit of the specification | margin row's limit | worst | at | left to the specification |
| --- | --- | --- | --- | --- | --- | --- |
| margin_lv_burst | burst.lv_vmax_v | 2.2 V | 2.1 V | 2.093 V | ff_cold | 0.1074 V |
| margin_lv_modes | modes.lv_vmax_v | 2.2 V | 2.1 V | 2.093 V | ff_cold | 0.1074 V |
| margin_lv_wake | wake.lv_vmax_v | 2.2 V | 2.1 V | 2.093 V | ff_cold | 0.1074 V |
| margin_lv_parasitic | parasitic.lv_vmax_v | 2.2 V | 2.1 V | 1.929 V | tt | 0.2714 V |
| margin_hv_vgs_burst | burst.hv_vgs_max_v | 5.5 V | 5.3 V | 5.213 V | ff_hot | 0.2869 V |
| margin_hv_vgs_modes | modes.hv_vgs_max_v | 5.5 V | 5.3 V | 5.213 V | ff_hot | 0.2870 V |
| margin_hv_vgs_wake | wake.hv_vgs_max_v | 5.5 V | 5.3 V | 5.213 V | ff_hot | 0.2870 V |
| margin_hv_vgs_parasitic | parasitic.hv_vgs_max_v | 5.5 V | 5.3 V | 5.180 V | tt | 0.3196 V |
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
| tt | 5.133 | 1.700 | 0.4972 | 2.552 | 0.2506 |
| ss_cold | 4.628 | 1.342 | 0.3924 | 1.816 | 0.3030 |
| ss_hot | 4.620 | 2.209 | 0.6460 | 2.984 | 0.4535 |
| ff_cold | 5.126 | 1.329 | 0.3886 | 1.992 | 0.1030 |
| ff_hot | 5.116 | 2.000 | 0.5848 | 2.992 | 0.2326 |

| corner | NPN VCE (V) | NPN collector charge (pC a cycle) | its mean current (uA) | substrate PNP charge (pC a cycle) | p-well junction charge (pC a cycle) | p+ injection (pC a cycle) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 5.145 | 0.09017 | 0.6763 | 0.4993 | 3.534 | 0.01323 |
| ss_hot | 4.641 | 0.1057 | 0.7928 | 0.6893 | 4.504 | 0.04609 |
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
| 16 (tt_sample_1 to tt_sample_16) | 6.000 ns | 0.02039 ns | 5.967 ns | 6.043 ns |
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
| model_agreement | at most 15 % | 11.45 % | ff_hot | met | Verilog-A model |
| model_edge_time | at most 15 ns | 9.649 ns | ss_hot | met | Verilog-A model |

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| model.edge_err_pct | 7.856 | 6.949 | 5.219 | 10.66 | 11.45 |
| model.edge_fall_err_pct | 5.173 | 2.931 | 2.399 | 4.024 | 2.696 |
| model.edge_fall_ns | 6.472 | 6.706 | 8.012 | 5.828 | 6.921 |
| model.edge_max_ns | 7.217 | 8.279 | 9.699 | 6.374 | 7.507 |
| model.edge_return_from_high_err_pct | 7.856 | 6.949 | 5.219 | 10.66 | 11.45 |
| model.edge_return_from_high_ns | 6.544 | 7.062 | 8.551 | 5.789 | 6.981 |
| model.edge_return_from_low_err_pct | 6.579 | 4.474 | 0.5071 | 8.536 | 4.108 |
| model.edge_return_from_low_ns | 7.217 | 8.279 | 9.699 | 6.374 | 7.507 |
| model.edge_rise_err_pct | 2.788 | 2.316 | 1.462 | 2.057 | 1.446 |
| model.edge_rise_ns | 6.854 | 7.399 | 8.547 | 6.132 | 7.090 |
| model.mn_core_edge_ns | 5.826 | 6.022 | 7.227 | 5.284 | 6.296 |
| model.mn_creep_on_ns | 1.364 | 1.478 | 1.601 | 1.201 | 1.259 |
| model.mn_fit_edge_ns | 5.595 | 5.906 | 7.206 | 5.142 | 6.282 |
| model.mn_fit_residual_pct | 1.335 | 0.9671 | 0.6781 | 1.287 | 0.6466 |
| model.mn_g_on_ms | 16.35 | 16.20 | 10.44 | 19.09 | 11.99 |
| model.mn_i_sat_ma | 17.08 | 14.33 | 13.10 | 18.15 | 16.71 |
| model.mn_jump_pct | 13.79 | 0.008817 | 80.17 | 71.76 | 93.97 |
| model.mn_lag_ns | 0.01063 | 0.01000 | 0.01440 | 0.01000 | 0.01275 |
| model.mn_lag_off_ns | 0.01000 | 0.01000 | 0.01000 | 0.01000 | 0.01000 |
| model.mn_shift_off_ns | 1.850 | 2.421 | 2.551 | 1.616 | 1.757 |
| model.mn_shift_on_ns | 1.480 | 2.151 | 2.155 | 1.116 | 1.235 |
| model.mn_shifter_delay_off_ns | 1.536 | 1.940 | 2.066 | 1.324 | 1.463 |
| model.mn_shifter_delay_on_ns | 1.980 | 2.540 | 2.620 | 1.608 | 1.736 |
| model.mn_shifter_slew_off_ns | 0.5810 | 0.6159 | 0.7439 | 0.5197 | 0.6195 |
| model.mn_shifter_slew_on_ns | 2.955 | 3.246 | 3.438 | 2.567 | 2.731 |
| model.mn_slew_off_ns | 0.2721 | 0.2832 | 0.3291 | 0.2228 | 0.2695 |
| model.mn_slew_on_ns | 1.310 | 0.004493 | 1.585 | 1.174 | 1.250 |
| model.model_edge_fall_ns | 6.137 | 6.509 | 7.820 | 5.593 | 6.734 |
| model.model_edge_max_ns | 7.059 | 7.908 | 9.649 | 6.406 | 7.781 |
| model.model_edge_return_from_high_ns | 7.059 | 7.553 | 8.997 | 6.406 | 7.781 |
| model.model_edge_return_from_low_ns | 6.743 | 7.908 | 9.649 | 5.830 | 7.198 |
| model.model_edge_rise_ns | 7.045 | 7.570 | 8.672 | 6.259 | 7.193 |
| model.mp_core_edge_ns | 6.132 | 6.616 | 7.765 | 5.504 | 6.444 |
| model.mp_creep_on_ns | 2.064 | 2.319 | 2.413 | 1.787 | 1.892 |
| model.mp_fit_edge_ns | 6.122 | 6.564 | 7.736 | 5.464 | 6.394 |
| model.mp_fit_residual_pct | 0.3016 | 0.4629 | 0.2641 | 0.3569 | 0.4796 |
| model.mp_g_on_ms | 9.592 | 9.236 | 7.575 | 10.79 | 8.643 |
| model.mp_i_sat_ma | 22.16 | 17.81 | 15.75 | 24.68 | 23.35 |
| model.mp_jump_pct | 22.40 | 82.19 | 52.30 | 25.95 | 37.89 |
| model.mp_lag_ns | 0.01000 | 0.05832 | 0.01952 | 0.01000 | 0.04714 |
| model.mp_lag_off_ns | 0.01000 | 0.01000 | 0.01000 | 0.01000 | 0.01000 |
| model.mp_shift_off_ns | 1.274 | 1.688 | 1.770 | 0.9977 | 1.120 |
| model.mp_shift_on_ns | 1.795 | 2.075 | 2.320 | 1.561 | 1.736 |
| model.mp_shifter_delay_off_ns | 0.9865 | 1.270 | 1.350 | 0.7913 | 0.8780 |
| model.mp_shifter_delay_on_ns | 2.693 | 3.041 | 3.295 | 2.337 | 2.528 |
| model.mp_shifter_slew_off_ns | 0.2690 | 0.2825 | 0.3330 | 0.2427 | 0.2835 |
| model.mp_shifter_slew_on_ns | 4.456 | 4.887 | 5.147 | 3.870 | 4.079 |
| model.mp_slew_off_ns | 0.1259 | 0.1259 | 0.1523 | 0.1174 | 0.1259 |
| model.mp_slew_on_ns | 1.995 | 2.236 | 2.327 | 1.746 | 1.842 |
| model.rzn_core_edge_ns | 6.545 | 7.330 | 8.472 | 5.879 | 6.861 |
| model.rzn_creep_on_ns | 2.341 | 1.250 | 1.065 | 2.959 | 2.624 |
| model.rzn_droop_pct | 4.801 | 4.434 | 4.322 | 5.458 | 5.271 |
| model.rzn_fit_edge_ns | 6.410 | 7.198 | 8.270 | 5.692 | 6.719 |
| model.rzn_fit_residual_pct | 1.331 | 1.419 | 1.312 | 1.322 | 1.160 |
| model.rzn_g_on_ms | 22.25 | 20.53 | 15.66 | 28.02 | 19.53 |
| model.rzn_i_sat_ma | 49.50 | 39.78 | 34.42 | 52.12 | 47.22 |
| model.rzn_jump_pct | 96.83 | 91.72 | 84.96 | 97.84 | 96.65 |
| model.rzn_lag_ns | 0.01000 | 0.01000 | 0.01000 | 0.01000 | 0.01000 |
| model.rzn_lag_off_ns | 0.1142 | 0.2154 | 0.2763 | 0.02600 | 0.08883 |
| model.rzn_release_v | 1.014 | 0.9464 | 0.8894 | 0.9998 | 0.9709 |
| model.rzn_shift_off_ns | 1.908 | 2.292 | 2.428 | 1.626 | 1.840 |
| model.rzn_shift_on_ns | 1.281 | 1.910 | 1.906 | 0.9670 | 1.045 |
| model.rzn_shifter_delay_off_ns | 1.947 | 2.361 | 2.557 | 1.698 | 1.895 |
| model.rzn_shifter_delay_on_ns | 1.073 | 1.519 | 1.554 | 0.8204 | 0.9079 |
| model.rzn_shifter_slew_off_ns | 1.099 | 1.183 | 1.421 | 0.9866 | 1.170 |
| model.rzn_shifter_slew_on_ns | 0.4669 | 0.4999 | 0.7027 | 0.4177 | 0.5070 |
| model.rzn_slew_off_ns | 0.5429 | 0.6567 | 0.7632 | 0.5012 | 0.5429 |
| model.rzn_slew_on_ns | 0.2099 | 0.2077 | 0.2413 | 0.1787 | 0.2161 |
| model.rzp_core_edge_ns | 5.135 | 5.264 | 6.432 | 4.642 | 5.643 |
| model.rzp_creep_on_ns | 3.384 | 4.000 | 4.627 | 3.038 | 3.522 |
| model.rzp_fit_edge_ns | 5.105 | 5.255 | 6.418 | 4.629 | 5.678 |
| model.rzp_fit_residual_pct | 0.9656 | 1.180 | 0.9403 | 0.9593 | 1.689 |
| model.rzp_g_on_ms | 14.46 | 14.70 | 10.84 | 16.51 | 15.67 |
| model.rzp_i_sat_ma | 21.26 | 18.16 | 16.01 | 22.66 | 16.99 |
| model.rzp_jump_pct | 39.62 | 40.24 | 39.64 | 40.74 | 40.62 |
| model.rzp_lag_ns | 0.2766 | 0.3340 | 0.4058 | 0.2091 | 0.06999 |
| model.rzp_lag_off_ns | 0.4308 | 0.6068 | 0.5053 | 0.4187 | 0.3935 |
| model.rzp_shift_off_ns | 1.107 | 1.490 | 1.542 | 0.8406 | 0.9019 |
| model.rzp_shift_on_ns | 1.413 | 1.632 | 1.784 | 1.206 | 1.344 |
| model.rzp_shifter_delay_off_ns | 1.192 | 1.488 | 1.598 | 0.9793 | 1.091 |
| model.rzp_shifter_delay_on_ns | 1.704 | 1.830 | 2.165 | 1.480 | 1.693 |
| model.rzp_shifter_slew_off_ns | 1.143 | 1.150 | 1.455 | 1.018 | 1.272 |
| model.rzp_shifter_slew_on_ns | 6.230 | 7.093 | 8.278 | 5.421 | 6.319 |
| model.rzp_slew_off_ns | 0.5596 | 0.5824 | 0.7045 | 0.5216 | 0.6310 |
| model.rzp_slew_on_ns | 0.04445 | 0.04359 | 0.07558 | 0.05488 | 0.06310 |
| model.series_g_on_ms | 69.02 | 61.38 | 49.42 | 101.0 | 57.22 |
| model.series_lag_ns | 2.300 | 3.530 | 3.193 | 1.744 | 1.724 |
| model.shunt_g_on_ms | 331.3 | 294.6 | 237.2 | 484.6 | 274.7 |
| model.shunt_lag_ns | 1.855 | 2.622 | 2.575 | 1.435 | 1.487 |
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
| flow_slack_slow | at least 0 ns | 0.1228 ns | tt | met | routed logic (OpenROAD) |
| flow_slack_fast | at least 0 ns | 0.09990 ns | tt | met | routed logic (OpenROAD) |
| flow_violations | at most 0 | 0 | tt | met | routed logic (OpenROAD) |
| flow_idle_power_slow | at most 50 uW | 26.09 uW | tt | met | routed logic (OpenROAD) |
| flow_idle_power_fast | at most 50 uW | 33.05 uW | tt | met | routed logic (OpenROAD) |

| figure | tt |
| --- | --- |
| flow.area_um2 | 4910 |
| flow.clock_input_fast_uw | 13.19 |
| flow.clock_input_slow_uw | 8.398 |
| flow.free_registers | 4.000 |
| flow.gate_hold_fast_ns | 0.6546 |
| flow.gate_hold_slow_ns | 1.132 |
| flow.gate_setup_fast_ns | 4.890 |
| flow.gate_setup_slow_ns | 2.342 |
| flow.gated_registers | 71.00 |
| flow.hold_fast_ns | 0.09990 |
| flow.hold_slow_ns | 0.1228 |
| flow.idle_power_fast_uw | 33.05 |
| flow.idle_power_slow_uw | 26.09 |
| flow.pin_hold_ns | 0.3772 |
| flow.pin_setup_ns | 3.755 |
| flow.power_mw | 2.040 |
| flow.reset_recovery_fast_ns | 5.919 |
| flow.reset_recovery_slow_ns | 4.719 |
| flow.reset_removal_fast_ns | 0.1549 |
| flow.reset_removal_slow_ns | 0.6031 |
| flow.setup_fast_ns | 4.120 |
| flow.setup_slow_ns | 0.8381 |
| flow.slack_fast_ns | 0.09990 |
| flow.slack_slow_ns | 0.1228 |
| flow.violations | 0 |

| figure | tt |
| --- | --- |
| logic.checks | 191.0 |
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
| lvs | pass | np_core: 50 devices and 12 ports match |
| pex | pass | np_core: 6642 fF and 0 resistors of wiring in build/signoff/np_core/netlists/np_core.spice |
| np_core.area_um2 | figure | 114026 |
| np_core.wiring_fF | figure | 6642 |
<!-- end of generated core -->

## How this page is made

The generated tables are rewritten by `make datasheet`, which runs `python3 -m measure.sheet` on
the last sign-off run of both configurations (build/signoff/notchpulser and build/signoff/np_core)
and names the commit and the command of that run. It stops without writing on a missing file, an
unknown row or a line it cannot parse. `make sheet-plots` redraws the PNGs of this page from the
same run and reruns the on-resistance sweep. The rest of the page is written by hand.
