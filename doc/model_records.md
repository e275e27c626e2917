# Channel model and its long records

The Verilog-A model `np_channel_model` (model/np_channel.va, compiled by OpenVAF with `make model`)
stands in for np_channel in runs too long for the transistors. It has np_channel's ports in the same
order, and every switch path is one smooth current between two nodes, set by an inner gate node that
follows its 1.8 V command. It uses ddt and smooth functions only, with no events.

## The model

| path | between | command | gate node |
| --- | --- | --- | --- |
| MP | HVDD, OUT | UP, not SLEEP | shifter stage, then a lag |
| MN | OUT, HVSS | DOWN, not SLEEP | shifter stage, then a lag |
| RZP pair | OUT, XR | RZP, not SLEEP | shifter stage, then a lag |
| RZN pair | OUT, XR | RZN, not SLEEP | shifter stage, then a one-way release that holds |
| shunt | XR, VGND | TX or SLEEP | a lag |
| series | XR, RXN | neither TX nor SLEEP | a lag |

XR is internal. The commands decode as the core does, so the model has the core's switch states:
the shunt holds XR in transmit and sleep, the series switch joins XR to RXN in receive, and each pair
follows its own command, which np_timing holds high in receive.

Each gate node is a share of its swing (0 off, 1 on). A shifter is a delay lag, a steep threshold at
half its swing, and an output that is the sum of a fast and a slow lag, because a shifter output
that drives a driver and a floating gate jumps most of the way and then creeps. The lags differ for
turn-on and turn-off. An output device or a pair passes g_on times its drop near zero drop, and no
more than i_sat, scaled by the square of the gate's overdrive above a threshold of a quarter of the
swing, across a large drop.

RZN's gate is its VGS as a share of the HVSS span. XN releases it upwards only, towards XN less an
offset less OUT, so a release that ends while OUT is already rising keeps a lower VGS, as the pair's
body-diode release does. The gate then floats on its MIM, losing a small share of OUT's further rise,
until XN falls and pulls it off. For the same reason the model's RZN stays off in receive until the
first burst after wake-up.

OUT carries 2 pF and XR 1 pF of the core's own capacitance. The element and the LNA are the
bench's. Each rail has 15 pF of decoupling, the pins 10 fF, and the model draws 20 uA from VDD while
awake and 50 uA from an HV rail per active shifter. Power from the model counts the load's charge
and these draws only.

## The fit

`python3 -m model.fit --dir DIR` runs the core bench (benches/core.sp, the extracted core alone,
driven through 100 Ohm with 1 ns edges) and the shifters bench (benches/shifters.sp, np_bias and the
four schematic shifters on the core's driver and gate loads) under the corner's header and netlist,
as signoff runs a deck. It writes DIR/np_channel_model.inc with the card `np_fit` and prints every
fitted value. The bench's defaults in the Verilog-A file are never used.

| value | from |
| --- | --- |
| shifter delay lag, fast and slow output lags and their shares | each pin's mean step after its command, shifters bench |
| g_on, i_sat and turn-on lag of MP, MN and the pairs | the crossing times at 10% to 90% of every rail-zero edge of OUT and its settled level, core bench, with the core's own pin as input |
| turn-off lag of each pair | where its VGS falls through a quarter of its on value, core bench |
| RZN's release offset and droop | gn, sn, XN and OUT at RZN's VGS peak and at the slot's end, core bench |
| shunt conductance | XR against the return current of both pairs, core bench |
| series conductance | the shunt's per width, scaled by the switches' widths in the corner's netlist, because the series switch carries no current in the core bench |
| shunt and series lags | the core's own decode of TX, core bench |

The fit fails (exit status 1) on a run that fails, a missing vector, a grid search that does not
converge or runs to the edge of its range, and any value that is not positive.

Other decks use the model the same way the model bench does:

```
.include np_channel_model.inc
N1 hvdd hvss vdd vgnd iref up down rzp rzn tx sleep out rxn np_fit
```

with `osdi '<project>/build/model/np_channel.osdi'` in the .spiceinit of the run folder, which
ngspice reads before the deck (`model.spice.run(..., osdi=True)` writes it).

## Agreement with the transistors

The model bench (`[[bench]] model` in signoff/notchpulser.toml, about 2.5 minutes a corner on one
core) fits the model at the corner and then runs one 4-cycle 7.5 MHz RZ burst from receive twice,
on the transistors (np_channel's wiring of the extracted core and the schematic shifters and bias)
and on the model, with the same PWL commands from the generator's sequence through 50 Ohm, the same
supplies and loads. Both are measured by measure.channel.edges. The figure edge_err_pct is the
largest relative difference over the four edge kinds. These figures come from
`signoff sim signoff/notchpulser.toml model --corner C` on the commit that added RZN's release to
the model.

| corner | rise (ns) | return from high (ns) | fall (ns) | return from low (ns) | edge_err_pct |
| --- | --- | --- | --- | --- | --- |
| tt | 6.70 / 7.00 | 6.24 / 6.29 | 6.56 / 6.29 | 7.04 / 6.68 | 5.2 |
| ss_cold | 7.22 / 7.52 | 6.56 / 6.50 | 6.85 / 6.57 | 8.04 / 7.66 | 4.8 |
| ss_hot | 8.36 / 8.62 | 8.05 / 7.60 | 8.30 / 7.60 | 9.46 / 9.43 | 8.5 |
| ff_cold | 6.00 / 6.25 | 5.49 / 5.71 | 5.92 / 5.75 | 6.22 / 5.81 | 6.7 |
| ff_hot | 6.94 / 7.18 | 6.70 / 6.91 | 7.01 / 6.56 | 7.33 / 7.26 | 6.4 |

Each cell gives transistors / model. The model's rise is a little slow and its fall a little fast
at every corner. The row model_agreement (at most 15%) and the project's row model_edge_time (the
specification's 15 ns edge row held on the model's burst) are met at every corner.

## Long records

`make records` runs `signoff run -j 2 corners/records.toml` (outside CI, about 4 minutes a corner
on one core) and then draws the two plots below with `python3 -m model.plot`. At each corner the
records bench fits the model from that corner's block runs, exactly as the model bench does, and
then runs the model alone twice, with PWL commands built clock by clock from np_timing's sequence
(model/commands.py): a 63-cycle burst at pw = rzw = 5 fired from receive, and a 4-cycle burst fired
at start = 4095. The spectrum is taken over 60 whole cycles (8.0 us) from the second cycle on,
with a rectangular window, which is exact for a burst that repeats at 7.5 MHz, on a 0.1 ns grid.
HD2 and HD3 are the 15 MHz and 22.5 MHz bins against the 7.5 MHz bin. The figures below come from
one `make records` on the commit "Receive power and shifter review findings, failures and open rows
recorded; operating point from the on state gets 500 Newton iterations", with both latched shifters
in, and every row of that configuration passed.

| corner | fundamental (V) | HD2 (dBc) | HD3 (dBc) | longest edge, 63 cycles (ns) | pulse rate (MHz) | start = 4095: fire to first rise (us) | start = 4095: longest edge (ns) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 4.32 | -25.6 | -9.3 | 7.06 | 7.500 | 27.401 | 7.06 |
| ss_cold | 3.88 | -26.9 | -9.4 | 7.84 | 7.500 | 27.402 | 7.84 |
| ss_hot | 3.88 | -25.7 | -9.9 | 9.50 | 7.500 | 27.403 | 9.51 |
| ff_cold | 4.34 | -26.3 | -9.3 | 6.40 | 7.500 | 27.400 | 6.41 |
| ff_hot | 4.34 | -25.2 | -9.7 | 7.78 | 7.500 | 27.401 | 7.78 |

At start = 4095 the up command comes 4109 clocks (27.393 us) after the fire, and OUT crosses half
its rail 8 to 10 ns later. The burst then runs as one fired at start = 0, with the same edges.

HD2 sits near -26 dBc at every corner because the positive and negative pulses are not mirror
images. On the model of this run their half-swing widths are 33.1 and 31.4 ns at tt, 1.7 ns apart
(1.5 to 2.4 ns over the corners, medians over the 63 cycles of burst63.raw), against 1.3 ns in the
records before the latched shifters. On transistors the burst bench prints the same difference as
width_difference_ns, 0.73 ns at tt, so the model now overstates the asymmetry and HD2 with it. An
earlier check of the model bench's 4-cycle burst, before the latched shifters, gave -27.8 dBc on
transistors and -26.9 dBc on the model at tt, -26.3 and -26.9 dBc at ss_hot, and -29.2 and -27.9
dBc at ff_cold; it was not rerun.

![spectrum of the 63-cycle burst on the model, every corner](model_hd2.png)

![the 63-cycle burst on the model at tt](model_burst63.png)

## What the model does not show

The model follows the edges and their timing. It has no stress, junction charge, pair leakage,
crowbar, tub or noise figures, its switches inject no charge into RXN, and its rail currents hold
no gate charge, so the channel's power, stress, feedthrough and parasitic rows stay with the
transistor benches. The node capacitances of OUT and XR are
estimates, which the fitted g_on absorbs. The series switch is scaled from the shunt and not fitted
to a receive run.
