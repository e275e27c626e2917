# Crossed corners

The locked corners move process, supplies and temperature together: slow silicon gets the low
supplies and high resistance and capacitance, fast silicon the high supplies and low passives.
The specification's ranges allow the crossings too, so before the corners count as closed, the
shortest bench of each block also runs once at six crossed corners. They live in
`corners/crossed.toml`, outside `signoff/`, so CI does not run them. `make crossed` runs them
(`signoff run -j 2 corners/crossed.toml`), and the rows there hold the specification's limits
plus the project's own bounds on the shifters.

The figures below come from the design before the core was redrawn for its currents, RZP's gate
MIM was cut to 0.46 pF and the shifters gained their power-up hold and RZP's shifter its 2 um
pull-up. The crossings have not been rerun since, so they describe that earlier design only.

| corner | process | res, cap | VDD | HVDD, HVSS | temperature |
| --- | --- | --- | --- | --- | --- |
| ss_cold_hisup | ss | high | 1.98 V | +-5.0 V | 0 C |
| ff_hot_losup | ff | low | 1.62 V | +-4.5 V | 85 C |
| ss_lowrc_cold | ss | low | 1.62 V | +-4.5 V | 0 C |
| ss_lowrc_hot | ss | low | 1.62 V | +-4.5 V | 85 C |
| ff_highrc_cold | ff | high | 1.98 V | +-5.0 V | 0 C |
| ff_highrc_hot | ff | high | 1.98 V | +-5.0 V | 85 C |

## Benches

| block | bench | figures held |
| --- | --- | --- |
| np_core (extracted) | `core` | longest rail-zero edge of the core alone driving the element |
| whole channel | `burst` | swing, edge time, feedthrough, stress, vertical NPN VCE, pair leakage; residual and edge spread printed |
| np_lshv, np_lslv | `shifters` | slowest delay of each shifter kind at most 3 ns, output swing at least 95% of its domain |
| np_bias | `sleep` | power-down current at most 2 uA |

The core runs extracted from its layout, in the core bench and inside the channel, as in the
channel's own configuration. The shifters and the bias are schematic. The shifter delay bound is
the plan's 3 ns budget, which the 6.67 ns dead clock must cover with margin for the skew between
an off path and the next on path.

## Results

Every figure below comes from one run of the crossed configuration (`signoff run -j 6
corners/crossed.toml`, the command of `make crossed` on six cores) on the commit "Datasheet tables
from the CI run of c10007b", with the extracted core and schematic shifters. The run before it,
made before RZP's gate clamp was widened and before the shifters bench got the core's driver loads,
differed by at most 0.2 ns in the edges, 0.03 uA in the pair current and 3 points in the edge
spread.

| figure | limit | ss_cold_hisup | ff_hot_losup | ss_lowrc_cold | ss_lowrc_hot | ff_highrc_cold | ff_highrc_hot |
| --- | --- | --- | --- | --- | --- | --- | --- |
| burst.swing_pct (%) | at least 95 | 99.37 | 99.21 | 99.33 | 99.12 | 99.42 | 99.27 |
| burst.edge_max_ns (ns) | at most 15 | 7.28 | 8.13 | 7.80 | 9.12 | 6.52 | 7.69 |
| burst.feedthrough_mv (mV) | at most 150 | 19.6 | 15.2 | 14.7 | 14.9 | 20.3 | 19.5 |
| burst.hv_vgs_max_v (V) | at most 5.5 | 5.17 | 4.71 | 4.67 | 4.69 | 5.18 | 5.21 |
| burst.hv_vds_max_v (V) | at most 10.5 | 9.99 | 8.98 | 8.99 | 8.98 | 9.99 | 9.98 |
| burst.lv_vmax_v (V) | at most 2.2 | 2.09 | 1.71 | 1.73 | 1.72 | 2.08 | 2.08 |
| burst.npn_vce_max_v (V) | at most 5.5 | 5.14 | 4.60 | 4.61 | 4.60 | 5.14 | 5.13 |
| burst.pair_leak_ua (uA) | at most 50 | 12.84 | 14.16 | 8.53 | 9.14 | 13.87 | 18.98 |
| burst.rz_residual_mv (mV) | at most 25 (stretch) | 0.28 | 0.36 | 0.24 | 0.85 | 0.24 | 0.43 |
| burst.edge_spread_pct (%) | at most 20 (stretch) | 17.4 | 15.2 | 24.9 | 18.9 | 13.5 | 9.5 |
| core.edge_max_ns (ns) | at most 15 | 6.72 | 7.50 | 7.24 | 8.32 | 6.12 | 7.06 |
| shifters.lshv_delay_ns (ns) | at most 3 | 3.15 | 3.16 | 2.95 | 3.18 | 3.24 | 3.47 |
| shifters.lslv_delay_ns (ns) | at most 3 | 2.36 | 2.42 | 2.44 | 2.59 | 2.31 | 2.47 |
| shifters.lshv_swing_pct (%) | at least 95 | 100.00 | 100.00 | 100.00 | 100.00 | 99.99 | 99.99 |
| shifters.lslv_swing_pct (%) | at least 95 | 100.00 | 100.00 | 100.00 | 100.00 | 100.00 | 100.00 |
| sleep.pd_ua (uA) | at most 2 | 0.007 | 0.144 | 0.001 | 0.006 | 0.016 | 0.299 |

Every row of the specification is met at every crossing, by the core alone and by the whole
channel. The closest figures are the 1.8 V stress at ss_cold_hisup (2.09 V, with VDD at the top of
its range) and the edge time at ss_lowrc_hot (9.12 ns).

One project row misses. The HVDD shifter's slowest delay is 2.95 to 3.47 ns against the 3 ns
budget, worst at ff_highrc_hot. It is UP to PG, the turn-on of MP, which now runs through about
10 kOhm of high-resistance poly to soften the NRZ edge, so it grows with the poly's resistance.
A slow turn-on widens the gap after the off path instead of narrowing it, so the dead clock is not
at risk, but the row holds every delay. Three changes to the shifter were tried afterwards (design
failures record, HVDD shifter delay at the crossed corners). The best, a 7 kOhm resistor, brings UP
to PG to 2.97 ns at ff_highrc_hot, but RZP's turn-off (DP falling) then sets 3.08 ns at
ss_lowrc_hot, so the row stays open in signoff/pending with the design unchanged. The same
crossings on the schematic core, before the soft turn-on, gave 1.57 to 2.44 ns.

The edge-spread stretch row misses only at ss_lowrc_cold (24.9%), where RZN's return is again the
slowest edge.
