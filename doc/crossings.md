# Crossing runs

The three sign-off corners move process, supply, temperature and the passives together: ss_cold is slow, cold, at low supply with high resistors and capacitors, and ff_hot is the opposite. The crossing corners pull these apart, so that each bench also sees a slow process at high supply, a fast process at low supply, and passives that move against the transistors. Every bench of signoff/rubvco.toml except selftest runs once at each crossing, outside CI, and its rows are held to the same limits as in sign-off.

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 V | -40 C | typical |
| ff_hot_lv | ff | 1.62 V | 85 C | typical |
| ss_passive_low | ss | 1.62 V | -40 C | low |
| ff_passive_high | ff | 1.98 V | 85 C | high |

## Running

To run every bench at the four crossings on two cores, use:

```
make crossings
```

The results go to build/signoff/crossings (set `CROSSING_OUT` to change it), with the table of rows in spec/table.md and every figure in spec/values.csv. The target exits with an error when a row is missed. A run takes about 35 minutes on two cores (67 CPU-minutes).

The configuration is signoff/crossings/rubvco_crossings.toml. It includes the locked signoff/rubvco.limits.toml, so the locked rows and their limits are the same as in sign-off, and it copies the benches (less selftest), the library and the project rows of signoff/rubvco.toml. `signoff lock` passes with it in place. CI runs only the configurations directly under signoff/, so it never runs this one. When a bench or a project row is added to signoff/rubvco.toml, add it here too.

The run uses `--samples 0`, so the mismatch rows (coverage, buffer swing and the parked converter under mismatch) are left out. Rows that the specification states at tt only (function_typical, power and the coil Q rows) are still evaluated at each crossing, because `--corner` replaces every row's own corners. Their figures are shown for information and gate nothing.

## Checking the corners

You can see what each corner hands to ngspice in the first lines of any generated deck (spec/BENCH/CORNER/run.sp in the output folder). The deck names the process, supply and temperature in its title comment, includes the kit's parameter files for that process and those passives (parameters_fet_ss.spice, parameters_res_low.spice and so on, plus the matching rescap files), and sets `.temp` and `.param vdd` after the bench's own parameters.

To confirm that ngspice used them, the bank_op deck of each crossing was run again with a control block that prints the operating point of a few bank devices, with signoff's start-up file. The supply, temperature, resistance and capacitance follow the corner, and the threshold voltage follows the process.

| Corner | v(vdd) | Vth of switch xms0 | High-po bias resistor body, temperature | MIM unit xcp0 |
|---|---|---|---|---|
| ss_cold_hv | 1.98 V | 0.935 V | 96.6 kohm, -40 C | 305.0 fF |
| ff_hot_lv | 1.62 V | 0.765 V | 103.4 kohm, 85 C | 305.0 fF |
| ss_passive_low | 1.62 V | 0.915 V | 82.4 kohm, -40 C | 267.3 fF |
| ff_passive_high | 1.98 V | 0.782 V | 117.7 kohm, 85 C | 345.4 fF |

The switch sits at vdd/2 on its source and drain, so its threshold includes body effect and differs a little between the two supplies of one process.

## Results of 2026-12-25

The run started at 04:20 UTC and simulated the schematic of every block: the seven xschem leaf cells netlisted by `make netlists`, with junction areas and the estimated wire loads, and the coil model at L = 2.01 nH and Rdc = 2.704 ohm. These circuit files are the ones of commit 91b492b. No layout was simulated.

| Row | Limit | Unit | ss_cold_hv | ff_hot_lv | ss_passive_low | ff_passive_high |
|---|---|---|---|---|---|---|
| coverage_low | at most 2.30 | GHz | 2.134, met | 2.187, met | 2.231, met | 2.089, met |
| coverage_high | at least 2.60 | GHz | 2.787, met | 2.791, met | 2.893, met | 2.690, met |
| buffer_swing | at least 0.6 | V | 1.170, met | 1.157, met | 1.095, met | 1.208, met |
| tank_mode | at most 0 | runs | 0, met | 0, met | 0, met | 0, met |
| phase_noise | at most -110 | dBc/Hz | -124.0, met | -122.9, met | -123.6, met | -123.0, met |
| phase_noise_stretch | at most -116 | dBc/Hz | -124.0, met | -122.9, met | -123.6, met | -123.0, met |
| startup | at most 200 | ns | 10.1, met | 12.2, met | 9.7, met | 13.2, met |
| function_typical (tt only) | 2.30 to 2.60 | GHz | 2.452, met | 2.504, met | 2.553, met | 2.401, met |
| function_corners | 15.99 to 16.01 | ratio | 16.0001, met | 16.0000, met | 16.0000, met | 16.0000, met |
| power (tt only) | at most 22 | mW | 17.62, met | 13.91, met | 13.45, met | 22.66, missed |
| pushing_stretch | at most 30 | MHz/V | 4.68, met | 5.89, met | 6.74, met | 5.85, met |
| coil_q_primary (tt only) | 9.8 to 10.2 | | 10.00, met | 10.00, met | 10.00, met | 10.00, met |
| coil_q_secondary (tt only) | 9.8 to 10.2 | | 9.95, met | 9.95, met | 9.95, met | 9.95, met |
| loop_gain_wanted | at least 2 | | 2.712, met | 2.472, met | 2.784, met | 2.398, met |
| loop_gain_upper | at most 0.6 | | 0.578, met | 0.460, met | 0.622, missed | 0.433, met |
| division_everywhere | at most 0.01 | | 0.0008, met | 0.0010, met | 0.0002, met | 0.0034, met |
| amplitude_max | at most 1.3 | V | 1.109, met | 1.081, met | 1.149, met | 1.038, met |
| amplitude_min | at least 0.6 | V | 0.782, met | 0.778, met | 0.789, met | 0.768, met |
| oxide_max | at most 2.0 | V | 1.921, met | 1.810, met | 1.840, met | 1.934, met |
| clk_div_static_en_low | at most 0 | edges | 0, met | 0, met | 0, met | 0, met |
| off_switch_min | at least 0 | V | 0.355, met | 0.285, met | 0.183, met | 0.459, met |
| bank_off_bias | at least 0.6 | V | 0.980, met | 0.802, met | 0.798, met | 0.983, met |
| prescaler_headroom | at least 50 | mV | 230.4, met | 108.6, met | 72.3, met | 67.3, met |

Two rows are missed:

- loop_gain_upper is 0.622 at ss_passive_low against at most 0.6. The worst point is code 7 at vtune 1.4 V, and code 6 at 1.4 V follows with 0.594. Low capacitors leave less primary capacitance against the upper mode, and the slow, cold pair has the most gm per unit current. The circuit still oscillated in the wanted mode at this crossing (the sweep's upper-mode start at code 7, vtune 1.4 V settled at 2.23 GHz, and wrong_mode is 0), but the rule that sizes the pair is broken.
- power is 22.66 mW at ff_passive_high against 22 mW. The specification states power at tt only, so this row does not gate sign-off, but the macro draws more than the specified power at the fast, hot, high-supply crossing.

Every other row is met at every crossing. The smallest margins are prescaler_headroom at ff_passive_high (67.3 mV against 50 mV), oxide_max at ff_passive_high (1.934 V against 2.0 V) and coverage_low at ss_passive_low (2.231 GHz against 2.30 GHz).

The sweep of this run probed the gate oxides of the bank switches of bits 0 and 2 only. The bench has probed bit 1 as well since then, and in a later sweep at ff_hot (coil at 1.90 nH) the bit 1 switch read 1.906 V against 1.905 V for the other two, so the oxide_max figures above may be low by about 1 mV.

One figure that no row holds moved at a crossing. In prescaler_op at ff_hot_lv, with the prescaler input static, clk_div does not stay at the rail: it falls from 1.62 V at 100 ns to 1.37 V at 300 ns (static_clk_div_pp_mv = 229 mV between 200 and 300 ns), while the converter output stays at ground and the first TSPC output stays at vdd. The same figure is 0.005 mV or less at the other three crossings and 0.39 mV at ff_hot. By the end of the record clk_div had not fallen to half the supply, and the top bench, whose record ends 170 ns after en falls, counts no clk_div edge at this crossing. A longer idle time was not simulated.

In phase_noise, the amplitude of every point settled within 0.1% of its final value by 16.9 ns at the latest (ff_passive_high), before the 18 ns start of the averaging window.
