# notchpulser

notchpulser is one transmit channel for the tip ASIC of a catheter ultrasound probe, built on
transistors in SKY130. It drives a bipolar return-to-zero burst of +-5 V at 7.5 MHz into one
capacitive micromachined transducer element (18 pF in parallel with 17 kOhm). Between bursts the
same switches that return the output to zero connect the element to the receive amplifier
(modelled as 5 pF in parallel with 10 kOhm), so the channel is its own T/R switch. A SystemVerilog
timing generator, clocked at 150 MHz, sequences the switches and runs inside every channel bench
through ngspice's d_cosim.

The output stage is a g5v0d10v5 pull-up pfet and pull-down nfet. Each return path is a pair of
back-to-back g5v0d10v5 nfets with a floating gate held on a MIM capacitor and set by a single
transistor driver, which keeps the full output swing off the 5.5 V gate oxide. The pairs meet at
XR, where a 1.8 V shunt holds them at ground while transmitting and a 1.8 V series switch passes
the echo to the receive node RXN. Current-mirror level shifters move the 1.8 V commands into the
GND..HVDD and HVSS..GND domains.

```
            HVDD                                   1.8 V pins
             |                                          |
 UP ---[np_lshv]-- MP (pfet_g5v0d10v5)              +-----------+
             |                                      | np_timing |  clk, rst_n, fire,
             +------------------- OUT ---> element  |   (SV)    |  start, pw, rzw,
             |                     |                +-----------+  ncyc, sleep_req
 DOWN -[np_lslv]-- MN (nfet_g5v0d10v5)                   |
             |                     +--[RZP pair]--+      | UP DOWN RZP RZN TX SLEEP
            HVSS (substrate)       +--[RZN pair]--+ XR
                                                  |
                         shunt (1.8 V) to GND  ---+--- series (1.8 V) ---> RXN ---> LNA
 RZP --[np_lshv]--> RZP driver    RZN --[np_lslv]--> RZN driver    IREF --[np_bias]--> shifters
```

## Blocks

| block | file | contents |
| --- | --- | --- |
| np_core | blocks/np_core.spice, layout/np_core.tcl | MP, MN, both RZ pairs with their drivers and MIMs, RZP's gate clamp, shunt and series switches with their 1.8 V drivers, rail decoupling; drawn and extracted |
| np_lshv | blocks/np_lshv.spice | 1.8 V to GND..HVDD shifter, outputs Z (RZP's driver) and ZB (MP's gate, soft turn-on) |
| np_lslv | blocks/np_lslv.spice | 1.8 V to HVSS..GND shifter, outputs Z (RZN's driver) and ZS (MN's gate, soft turn-on) |
| np_bias | blocks/np_bias.spice | mirrors IREF to the four shifters, cut in sleep |
| np_channel | blocks/np_channel.spice | wires the blocks, included by the benches |
| np_timing | rtl/np_timing.sv | counter, start compare, phase sequencer |
| np_channel_model | model/np_channel.va, model/fit.py | Verilog-A model of np_channel, one smooth conductance per switch path, fitted at each corner from the core and shifters benches |

## Ports

| np_channel port | kind | range |
| --- | --- | --- |
| HVDD | supply | +4.5 to +5.0 V |
| HVSS | supply and substrate | -4.5 to -5.0 V |
| VDD | logic supply | 1.62 to 1.98 V |
| VGND | transducer and logic ground | 0 V |
| IREF | bias input | 10 uA into the pin, off in sleep |
| UP, DOWN, RZP, RZN, TX, SLEEP | commands from np_timing | 1.8 V logic |
| OUT | transducer node | HVSS to HVDD |
| RXN | receive node to the LNA | within +-0.2 V of ground |

| np_timing port | width | meaning |
| --- | --- | --- |
| clk | 1 | 150 MHz |
| rst_n | 1 | reset, active low, asserted asynchronously and released through a two-flop synchronizer |
| fire | 1 | starts one transmit period |
| start | 12 | clocks to the first slot, counted after a fixed 12 clocks from the pairs turning off |
| pw | 5 | clocks in each pulse slot, 2 to 31 |
| rzw | 5 | clocks in each RZ slot, 2 to 31, or 0 for NRZ pulses |
| ncyc | 6 | cycles in the burst, 1 to 63 |
| sleep_req | 1 | power-down through a two-flop synchronizer, taken between bursts |
| up, down, rzp, rzn, tx, sleep | 1 each | registered switch commands |

A cycle is a positive slot, an RZ slot, a negative slot and an RZ slot, so pw = rzw = 5 gives 20
clocks and 7.5 MHz. Each command starts one clock into its slot, which leaves a dead clock between
any two paths to different rails. A burst from receive begins 12 clocks plus the start count after
the pairs turn off, because RZP's driver leaves its gate about 1 V above the common node and the
gate falls from there only through a body diode. Every entry into receive runs a fixed return with
tx high (RZN for 5 clocks, then both pairs for 7), so RZN enters receive with the gate charge of its
RZ slot. After reset the generator holds every HV switch off for 256 clocks so that a charged output
decays through the element first, and after power-down release it holds for 32 clocks while the bias
settles, remembering a fire that arrives meanwhile. A fire with a value out of range (ncyc = 0, pw
below 2, rzw = 1) starts nothing, whether it arrives in receive or in a hold.

## Results

The datasheet, doc/datasheet.md, holds every figure: each row of both sign-off configurations with
its limit, worst value, corner, status and source (extracted core, extracted layout, model or
logic), the receive state, power, power-down and wake-up, stress margins, the parasitic bipolars,
delay mismatch, the model's agreement and the logic's area, slack and power. Its tables are
generated by `make datasheet` from the last `signoff run` of each configuration, and the first
table names the commit and command of that run. signoff/pending lists every row that is still open,
with its best figure and the reason.

The core np_core is simulated from its layout, extracted in the same run with capacitance, in every
channel bench. The shifters, the bias and the channel's wiring are schematic netlists, as the
specification allows.

The burst at the typical corner, drawn by `python3 -m measure.plot` (as `make plots` does) from the
burst run of `bash .ci/run` in a fresh clone of the commit "Widen RZP's gate clamp to 8 um, which
brings the crowbar at every fall inside its bound", on the extracted core:

![OUT and RXN through the burst bench at tt](doc/burst_tt.png)

The drawn core (doc/np_core_layout.png, from `make layout-png`) is 553 um by 158 um. The pairs and
RZN's driver sit in one deep n-well at VGND with three isolated p-wells, the 1.8 V switches in a
second deep n-well at VDD, and the MIM capacitors in a row above the devices. Every net is labelled,
so the extracted netlist keeps the schematic's net names.

![drawn core](doc/np_core_layout.png)

## Channel model

model/np_channel.va (module np_channel_model, compiled by OpenVAF) has np_channel's ports and one
smooth conductance per switch path (MP, MN, both pairs, shunt and series), each behind an inner
gate node that follows its 1.8 V command through lags. It uses ddt and smooth functions only.
The model bench (`python3 -m model.bench`, bench `model`) fits it at each corner from the core and
shifters benches of that run, then runs one 4-cycle burst on the transistors and on the model and
compares every edge kind. `make records` runs the 63-cycle bursts with their spectra and a burst at
start = 4095 on the model, outside CI. doc/model_records.md describes the model, the fit and those
records.

## Timing generator

np_timing samples fire and the configuration pins directly on the rising edge of clk, so every
channel on one clock fires on the same edge. Their setup and hold times at the pins come from the
flow and are given in the datasheet. rst_n asserts asynchronously. Its release, and sleep_req, each
pass a two-flop synchronizer, so the generator acts on them on the second rising edge after the one
that samples the pin. What follows a reset release depends on sleep_req at that moment:

| sleep_req at reset release | what follows |
| --- | --- |
| low | 256 clocks with tx high and every HV switch off, the fixed return, then receive |
| high | sleep until sleep_req falls, then the 32-clock hold, the fixed return and receive |

With sleep_req high the output has decayed through the element during the sleep, so the shorter
hold follows. A reset that may find OUT charged should be released with sleep_req low, or with
sleep_req held high for 256 clocks afterwards. A fire counts from the edge at which the generator
leaves sleep, so one that comes with the fall of sleep_req is ignored.

The Icarus testbench of `make test-rtl` checks every sequence clock by clock. It also releases reset
(with sleep_req low and high) and moves sleep_req, on a clock edge and at 0.1, 0.3, 0.5, 0.7 and 0.9
of the period after it. Each time it counts the clock edges from the pin to the first change of the
commands, two after the edge that samples the pin (or three for a change on the edge itself), and
checks that exactly the 256-clock or 32-clock hold, the return and receive follow.

np_timing is checked in three more ways.

The reset test (tests/rtl/np_timing_reset_tb.sv) holds reset while every input, the clock included,
is unknown, then toggles the clock and sweeps the inputs through known values and back to unknown.
It releases reset twice, once with the configuration pins still unknown and once with a burst
fired, and counts every output bit that is unknown at any sampled clock from reset onwards.

The logic bench (`python3 -m measure.logic`, bench `logic`) fits the Verilog-A channel model at the
typical corner, then runs np_timing through d_cosim against that model in two decks
(benches/logic.inc, with the pins written per run). The decks cover RZ and NRZ bursts, start = 0 and
4095, 1 and 63 cycles, the shortest and longest slots, every out-of-range value in receive and at
sleep release, sleep and wake, a sleep request during a burst, and a reset while OUT sits at HVDD,
followed by a fire during the reset hold. Every clock's commands are compared with the documented
sequence twice, at the generator's logic nodes after the bridges and at the model's pins. The
expected sequence carries the synchronizers' two clocks after every reset release and sleep_req
change, and one sleep release and one reset release come 0.4 of the period after a rising edge, so
the synchronizers take them a clock later. On the model's waveforms the bench checks the order of
the pulses on OUT, that each slot of four clocks or more takes OUT to 90 % of its rail, that each
pulse lasts its slot within half a clock, that OUT ends each RZ slot within 5 % of the rail from
zero, that no two paths to different rails are ever on together and a clock separates them, and that
OUT has decayed by the end of every reset hold. RXN must stay within 150 mV during each burst. A 10
mV echo at 7.5 MHz is fed into OUT throughout, and RXN must carry at least half of it in receive and
at most a fifth in sleep and in the holds. Each failed check is printed as a note with its name.

The flow (`make flow`, bench `flow`) runs the kit's stock OpenROAD-flow-scripts from the RTL on
sky130hd at 150 MHz (flow/config.mk, flow/constraint.sdc), repairing at the slow corner (ss, 100 C,
1.60 V) and the fast corner (ff, -40 C, 1.95 V) together with a 5 % derate, early and late. The
timing repair after the clock tree runs with the clock propagated (flow/post_cts.tcl). The adders go
to ABC with the rest of the logic rather than onto the kit's adder cells, which would make the
13-bit counter a ripple chain. fire and the configuration pins are synchronous inputs with a largest
input delay of a fifth of the period and a least one of 0.5 ns. rst_n and sleep_req reach only
synchronizer flops and are false paths, while the synchronized reset's release at the state
registers is timed as recovery and removal from its flop. The outputs drive the channel's 1.8 V
buffers next to the block and have a fifth of the period outside. Then flow/report.tcl reads the
routed block into OpenROAD once per corner, with only that corner's Liberty, the committed SDC and
the extracted parasitics, and reports the worst setup and hold slack, the recovery and removal slack
of the reset release, each synchronous pin's worst setup and hold path, the cell area without fill
and tap cells, and the antenna check. From the pin paths measure.flow takes each pin's setup time
(the period less the input delay less the setup slack) and hold time (the input delay less the hold
slack), and prints the worst over the pins and both corners (pin_setup_ns and pin_hold_ns). The
routing DRC count comes from the detailed router's report and metrics. The power figure is the
flow's own final report at the fast corner, with OpenSTA's default activity (every input toggling on
a tenth of the clocks).

A slot of fewer than four clocks drives its path for less time than the shifter's delay and the
output edge take, so OUT makes only a partial pulse there (about 2.5 V at pw = 2 on the model
fitted at tt, `logic` bench). For
such slots the bench checks that OUT moves towards each commanded rail, and leaves order, width and
rail reach to the slots of four clocks or more. Pulse widths are read where each edge leaves its
level by a tenth of its swing, so a rail-to-rail NRZ edge and a rail-to-zero edge are read alike.
The figures of all three are in the datasheet.

## Use

```
make demo         # burst bench at the typical corner, plot of OUT and RXN in build/demo/burst_tt.png
make plots        # the same, then copies the plot to doc/burst_tt.png
make probes       # regenerates benches/probes.inc from the extracted core
make layout       # draws the core into build/layout/np_core.gds; make layout-png refreshes its picture
make model        # compiles the Verilog-A channel model to build/model/np_channel.osdi
make crossed      # the crossed corners, outside CI (doc/crossed_corners.md)
make records      # 63-cycle burst, its spectrum and start = 4095 on the model, outside CI (doc/model_records.md)
make flow         # np_timing through the OpenROAD flow into build/flow/orfs, with its slack and violations
make datasheet    # rewrites the generated tables of doc/datasheet.md from the last sign-off runs
make sheet-plots  # the datasheet's plots, with the on-resistance sweep at tt (outside CI)
make check        # pytest and the Icarus test, then signoff run on every configuration, then the open items
```

`make check` is the test command that CI runs through `.ci/run`. It needs ngspice 45 with
d_cosim and Icarus support, Icarus Verilog, Magic, Netgen, KLayout, OpenVAF, OpenROAD and Yosys
with OpenROAD-flow-scripts under `$FLOW_HOME`, GNU make, Python 3 with numpy,
pytest and matplotlib, the SKY130 kit under `$PDK_ROOT`, and the `signoff` command. `signoff` is the project's sign-off
tool and judges every row of the specification. Only its last line `SIGNOFF PASS` means signed
off; while any row or part is open it ends `SIGNOFF OPEN`, and `signoff/pending` lists what is
open and why.

## Notes for users of the netlists

- ngspice joins every node called `gnd`, inside subcircuits too, to its ground. The chip ground
  is therefore called VGND in every netlist.
- The tub junctions (wells to deep n-well, deep n-well to substrate) are not in the schematics,
  and Magic's extraction does not produce them. The kit's diode models for them stall ngspice and
  add milliamps of numerical noise to the rail currents (the design failures record has the
  details). The parasitic bench adds copies of those models without their series resistance,
  with the vertical NPNs and the substrate PNP, at the drawn areas (`benches/tubs.inc`).
- `benches/probes.inc` names the extracted core's devices, which the extraction numbers afresh.
  After any change of the layout, `make probes` regenerates it, and a test fails until it is
  current. For the same reason `signoff sim --schematic` does not run the channel benches.
- Every channel deck runs with Gear integration (`method=gear`), which the sign-off
  configuration sets.
