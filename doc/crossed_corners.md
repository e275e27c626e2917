# Crossed corners

The locked corners move process, supplies and temperature together: slow silicon gets the low
supplies and high resistance and capacitance, fast silicon the high supplies and low passives.
The specification's ranges allow the crossings too, so before the corners count as closed, the
shortest bench of each block also runs once at six crossed corners. They live in
`corners/crossed.toml`, outside `signoff/`, so CI does not run them. `make crossed` runs them
(`signoff run -j 2 corners/crossed.toml`), and the rows there hold the specification's limits
plus the project's own bounds on the shifters.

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
| core and whole channel | `burst` | swing, edge time, feedthrough, stress, vertical NPN VCE, pair leakage; residual and edge spread printed |
| np_lshv, np_lslv | `shifters` | slowest delay of each shifter kind at most 3 ns, output swing at least 95% of its domain |
| np_bias | `sleep` | power-down current at most 2 uA |

The core has no bench of its own here. Its block bench is becoming the sign-off deck of the drawn
core, so the schematic core is judged through the whole-channel burst, which drives it with its
real shifters. The shifter delay bound is the plan's 3 ns budget, which the 6.67 ns dead clock
must cover with margin for the skew between an off path and the next on path.

## Results

Every figure below comes from the schematic netlists, in one run of
`signoff run -j 1 corners/crossed.toml` (the run of `make crossed`, on one core), made after the
HVDD shifter was changed for the substrate injection of RZP's driver.

| figure | limit | ss_cold_hisup | ff_hot_losup | ss_lowrc_cold | ss_lowrc_hot | ff_highrc_cold | ff_highrc_hot |
| --- | --- | --- | --- | --- | --- | --- | --- |
| burst.swing_pct (%) | at least 95 | 99.33 | 99.16 | 99.30 | 99.12 | 99.33 | 99.20 |
| burst.edge_max_ns (ns) | at most 15 | 7.06 | 7.87 | 7.52 | 8.76 | 6.35 | 7.46 |
| burst.feedthrough_mv (mV) | at most 150 | 18.1 | 14.2 | 13.2 | 13.5 | 19.4 | 18.5 |
| burst.hv_vgs_max_v (V) | at most 5.5 | 5.17 | 4.71 | 4.66 | 4.69 | 5.18 | 5.21 |
| burst.hv_vds_max_v (V) | at most 10.5 | 10.01 | 8.99 | 9.01 | 8.99 | 10.02 | 10.00 |
| burst.lv_vmax_v (V) | at most 2.2 | 2.11 | 1.71 | 1.83 | 1.74 | 2.08 | 2.07 |
| burst.npn_vce_max_v (V) | at most 5.5 | 5.13 | 4.59 | 4.60 | 4.59 | 5.13 | 5.12 |
| burst.pair_leak_ua (uA) | at most 50 | 0.63 | 1.16 | 0.73 | 1.23 | 0.62 | 1.21 |
| burst.rz_residual_mv (mV) | at most 25 (stretch) | 0.23 | 0.26 | 0.22 | 0.58 | 0.22 | 0.28 |
| burst.edge_spread_pct (%) | at most 20 (stretch) | 23.3 | 19.5 | 29.4 | 22.9 | 19.5 | 15.1 |
| burst.well_charge_pc (pC) | printed | 1.87 | 1.61 | 1.15 | 1.91 | 1.60 | 2.59 |
| shifters.lshv_delay_ns (ns) | at most 3 | 1.67 | 1.95 | 2.13 | 2.44 | 1.57 | 1.71 |
| shifters.lslv_delay_ns (ns) | at most 3 | 1.36 | 1.59 | 1.65 | 1.79 | 1.27 | 1.41 |
| shifters.lshv_swing_pct (%) | at least 95 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| shifters.lslv_swing_pct (%) | at least 95 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| sleep.pd_ua (uA) | at most 2 | 0.007 | 0.142 | 0.001 | 0.006 | 0.016 | 0.295 |

Every held row is met at every crossing, so nothing needed mending and no crossing is pending.
The stretch row on edge spread misses at three slow crossings (23 to 29%), as it already does at
the locked ss_cold and ss_hot (30.2% and 23.5%). It is RZN's return from HVSS against RZP's return
from HVDD. The closest held figure is the 1.8 V stress at ss_cold_hisup, 2.11 V, with VDD at the
top of its range.

The slowest HVDD shifter delay, 2.44 ns at ss_lowrc_hot, is the RZP shifter's fall, which is now
shaped to follow RZP's driver (see the design failures). It is still within the 3 ns budget.
