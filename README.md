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
| rst_n | 1 | asynchronous reset, active low |
| fire | 1 | starts one transmit period |
| start | 12 | clocks to the first slot, counted after a fixed 12 clocks from the pairs turning off |
| pw | 5 | clocks in each pulse slot, 2 to 31 |
| rzw | 5 | clocks in each RZ slot, 2 to 31, or 0 for NRZ pulses |
| ncyc | 6 | cycles in the burst, 1 to 63 |
| sleep_req | 1 | power-down, taken between bursts |
| up, down, rzp, rzn, tx, sleep | 1 each | registered switch commands |

A cycle is a positive slot, an RZ slot, a negative slot and an RZ slot, so pw = rzw = 5 gives 20
clocks and 7.5 MHz. Each command starts one clock into its slot, which leaves a dead clock between
any two paths to different rails. A burst from receive begins 12 clocks plus the start count after
the pairs turn off, because RZP's driver leaves its gate about 1 V above the common node and the
gate falls from there only through a body diode. Every entry into receive runs a fixed return with
tx high (RZN for 5 clocks, then both pairs for 7), so RZN enters receive with the gate charge of its
RZ slot. After reset the generator holds every HV switch off for 256 clocks so that a charged output
decays through the element first, and after power-down release it holds for 32 clocks while the bias
settles, remembering a fire that arrives meanwhile.

## Results

Every figure below comes from one `bash .ci/run` (the README's test command, `make check`) in a
fresh clone of the commit "Widen RZP's gate clamp to 8 um, which brings the crowbar at every fall
inside its bound", with an empty HOME, in 20 minutes on 8 cores (`signoff run
signoff/notchpulser.toml` and `signoff run signoff/np_core.toml`). The core np_core is simulated
from its layout, extracted in the same run with capacitance, in every bench. The shifters, the bias
and the channel's wiring are schematic netlists, as the specification allows, and the Verilog-A
model does not exist yet. Corners are tt (27 C, 1.8 V, +-5.0 V), ss_cold and ss_hot (0 C and 85 C,
1.62 V, +-4.5 V, high resistance and capacitance) and ff_cold and ff_hot (0 C and 85 C, 1.98 V,
+-5.0 V, low resistance and capacitance).

| row of the specification | limit | worst | at | bench |
| --- | --- | --- | --- | --- |
| burst swing (function), typical corner | at least 95 % | 99.35 % | tt | burst |
| burst swing (function), every corner | at least 95 % | 99.14 % | ss_hot | burst |
| 10-90% time of every rail-zero edge | at most 15 ns | 9.51 ns | ss_hot | burst |
| the same, core alone driving the element | at most 15 ns | 8.59 ns | ss_hot | core |
| T/R on-resistance in receive at 7.5 MHz | at most 300 Ohm | 110 Ohm | ss_hot | ron |
| feedthrough to RXN during a burst | at most 150 mV | 20.3 mV | ff_cold | burst |
| g5v0d10v5 VGS | at most 5.5 V | 5.21 V | ff_hot | burst |
| g5v0d10v5 VDS | at most 10.5 V | 9.99 V | ff_cold | burst |
| 1.8 V devices, any terminal pair | at most 2.2 V | 2.08 V | ff_cold | burst |
| wake-up to the first good edge | at most 500 ns | 315 ns | ss_cold | wake |
| power-down current, all rails, reference off | at most 2 uA | 0.30 uA | ff_hot | sleep |
| average power, continuous 7.5 MHz burst | at most 25 mW | 9.04 mW | tt | power |
| RZ residual (stretch) | at most 25 mV | 1.13 mV | ss_hot | burst |
| rise and fall within 20% (stretch) | at most 20 % | 24.1 %, missed | ss_cold | burst |
| delay mismatch, 16 samples (reported) | none | sigma 0.046 ns | tt | mismatch |
| model edge agreement | at most 15 % | not built | | |
| logic bench, reset test, flow slack and violations | 0 | not built | | |

The drawn core alone passes the kit's DRC in KLayout and Magic with no marker, matches its
schematic in LVS, and meets its locked edge row at every corner (`signoff run
signoff/np_core.toml`, SIGNOFF PASS). Every row of the specification that the crossed-corner configuration
holds is met at its six crossings as well (doc/crossed_corners.md).

The project holds the plan's own budgets and the review's cases to these rows of its own:

| project row | limit | worst | at | bench |
| --- | --- | --- | --- | --- |
| NRZ burst and mid-burst reset: feedthrough | at most 150 mV | 20.3 mV | ff_cold | modes |
| NRZ burst and mid-burst reset: VGS, VDS, 1.8 V pairs | 5.5 V, 10.5 V, 2.2 V | 5.21 V, 9.99 V, 2.08 V | ff_hot, ff_cold | modes |
| burst fired at power-down release: VGS, VDS, 1.8 V pairs | 5.5 V, 10.5 V, 2.2 V | 5.21 V, 9.99 V, 2.08 V | ff_hot, ff_cold | wake |
| margin against the package: VGS and 1.8 V pairs | 5.30 V, 2.10 V | 5.21 V, 2.08 V | ff_hot, ff_cold | burst, modes, wake, parasitic |
| vertical NPN collector-emitter voltage | at most 5.5 V | 5.13 V | tt | burst, modes |
| pair current in either pulse slot | at most 50 uA | 15.4 uA | ff_hot | burst, wake |
| on-resistance in receive after wake-up, no burst | at most 300 Ohm | 175 Ohm | ss_hot | ron |
| crowbar charge between paths on OUT | at most 0.01 nC a cycle | 0.0092 nC | ss_hot | burst |
| p-well junction charge per cycle | at most 1 pC | 2.05 pC, missed | ss_hot | burst |
| forward charge of p+ in a moving n-well | at most 1 pC a cycle | 1.49 pC, missed | ss_hot | burst |
| tub diodes and bipolars in: swing, edge, VGS, VDS, 1.8 V pairs | as the specification | 99.15 %, 9.98 ns, 5.18 V, 9.99 V, 1.90 V | ss_hot, tt | parasitic |
| the same: charge into the substrate through the PNP | at most 1 pC a cycle | 3.48 pC, missed | ss_hot | parasitic |
| 8 mismatch samples: swing, edge, VGS, VDS, 1.8 V pairs | as the specification | 99.35 %, 7.14 ns, 5.18 V, 9.99 V, 1.91 V | tt | burst |
| output pulse rate | 7.45 to 7.55 MHz | 7.50 MHz | every corner | burst, power |

The burst at the typical corner, drawn by `python3 -m measure.plot` (as `make plots` does) from the
burst run of the same CI run, on the extracted core:

![OUT and RXN through the burst bench at tt](doc/burst_tt.png)

The drawn core (doc/np_core_layout.png, from `make layout-png`) is 553 um by 158 um. The pairs and
RZN's driver sit in one deep n-well at VGND with three isolated p-wells, the 1.8 V switches in a
second deep n-well at VDD, and the MIM capacitors in a row above the devices. Every net is labelled,
so the extracted netlist keeps the schematic's net names.

![drawn core](doc/np_core_layout.png)

Three project rows are open. The p-well junction charge stays above its 1 pC budget after three
recorded attempts. At beta of about 39 the vertical NPN would carry roughly 39 x 2 pC x 7.5 MHz =
0.6 mA from the deep n-well at ss_hot, an estimate from the bench's junction charge and the kit's
nominal beta, not a simulated figure. The parasitic bench, which puts the kit's NPNs in, gives only
0.06 to 0.07 pC a cycle of collector charge. The drain junction of RZP's driver and the substrate
PNP at that junction share one cause: RZP's driver leaves its gate about a threshold above GND,
and the gate leaves that last volt through the junction. signoff/pending gives each figure and its
analysis. The edge-spread stretch row is missed at ss_cold because RZN's return is the slowest edge.
At the crossed corners, outside CI (run before RZP's gate clamp was widened), one more project row
is open: the HVDD shifter's UP-to-PG delay
reaches 3.47 ns against its 3 ns budget, because MP's soft turn-on slows that edge on purpose
(doc/crossed_corners.md).

In receive the channel draws 664 uW at tt (592 uW at ss_hot), the same after wake-up as after a
burst (`ron` bench, same run). Most of it is the tail current of the two RZ shifters, which stay
active to hold both pairs on. The bench prints it as rx_power_uw, with no bound. A shifter that
latches its output and draws current only while switching would remove most of it. The T/R
on-resistance is 79 Ohm at tt after a burst, with both pairs on, and 131 Ohm after wake-up, with
RZP alone.

## Use

```
make demo     # burst bench at the typical corner, plot of OUT and RXN in build/demo/burst_tt.png
make plots    # the same, then copies the plot to doc/burst_tt.png
make probes   # regenerates benches/probes.inc from the extracted core
make layout   # draws the core into build/layout/np_core.gds; make layout-png refreshes its picture
make crossed  # the crossed corners, outside CI (doc/crossed_corners.md)
make model    # compiles the Verilog-A channel model to build/model/np_channel.osdi
make records  # 63-cycle burst, its spectrum and start = 4095 on the model, outside CI (doc/model_records.md)
make check    # pytest and the Icarus test, then signoff run on every configuration, then the open items
```

`make check` is the test command that CI runs through `.ci/run`. It needs ngspice 45 with
d_cosim and Icarus support, Icarus Verilog, Magic, Netgen, KLayout, OpenVAF, GNU make, Python 3 with numpy,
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
