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

The configuration is signoff/crossings/rubvco_crossings.toml. It includes signoff/rubvco.toml, and through it the locked signoff/rubvco.limits.toml, so the benches, the drawn cells, the locked rows and the project rows are exactly those of sign-off, and it adds only the four corners. `signoff lock` passes with it in place. CI runs only the configurations directly under signoff/, so it never runs this one.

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

The run started at 05:22 UTC and simulated the project's extraction of the drawn core and bank (Magic's netlist and capacitances with the fingers of each schematic transistor merged, `make extracted`) with the coil model at L = 1.853 nH, k = 0.85 and Rdc = 2.492 ohm, and the schematic of every other block. The circuit files are those of commit 66c9b9b. It was started with `-j 3` in place of the target's `-j 2`, with the same benches and corners as `make crossings`.

| Row | Limit | Unit | ss_cold_hv | ff_hot_lv | ss_passive_low | ff_passive_high |
|---|---|---|---|---|---|---|
| coverage_low | at most 2.3 | GHz | 2.137, met | 2.184, met | 2.228, met | 2.090, met |
| coverage_high | at least 2.6 | GHz | 2.714, met | 2.716, met | 2.806, met | 2.628, met |
| buffer_swing | at least 0.6 | V | 1.168, met | 1.173, met | 1.099, met | 1.203, met |
| tank_mode | at most 0 | runs | 0, met | 0, met | 0, met | 0, met |
| phase_noise | at most -110 | dBc/Hz | -124.5, met | -123.4, met | -124.1, met | -123.6, met |
| phase_noise_stretch (stretch) | at most -116 | dBc/Hz | -124.5, met | -123.4, met | -124.1, met | -123.6, met |
| startup | at most 200 | ns | 11.13, met | 13.17, met | 10.63, met | 13.78, met |
| function_typical (tt only) | 2.3 to 2.6 | GHz | 2.415, met | 2.462, met | 2.508, met | 2.367, met |
| function_corners | 15.99 to 16.01 | ratio | 16.00, met | 16.00, met | 16.00, met | 16.00, met |
| power (tt only) | at most 22 | mW | 17.59, met | 13.88, met | 13.48, met | 22.47, missed |
| pushing_stretch (stretch) | at most 30 | MHz/V | 5.641, met | 5.251, met | 7.529, met | 5.113, met |
| coil_q_primary (tt only) | 9.8 to 10.2 |  | 10.01, met | 10.01, met | 10.01, met | 10.01, met |
| coil_q_secondary (tt only) | 9.8 to 10.2 |  | 9.969, met | 9.969, met | 9.969, met | 9.969, met |
| loop_gain_wanted | at least 2 |  | 2.808, met | 2.522, met | 2.877, met | 2.467, met |
| loop_gain_upper | at most 0.6 |  | 0.422, met | 0.338, met | 0.449, met | 0.321, met |
| division_everywhere | at most 0.01 |  | 0.0009, met | 0.0014, met | 0.0002, met | 0.0024, met |
| amplitude_max | at most 1.3 | V | 1.104, met | 1.058, met | 1.128, met | 1.007, met |
| amplitude_min | at least 0.6 | V | 0.774, met | 0.808, met | 0.776, met | 0.792, met |
| oxide_max | at most 2.0 | V | 1.930, met | 1.802, met | 1.831, met | 1.940, met |
| clk_div_static_en_low | at most 0 | edges | 0, met | 0, met | 0, met | 0, met |
| off_switch_min | at least 0 | V | 0.433, met | 0.347, met | 0.275, met | 0.509, met |
| bank_off_bias | at least 0.6 | V | 0.981, met | 0.803, met | 0.799, met | 0.984, met |
| prescaler_headroom | at least 50 | mV | 230.4, met | 108.6, met | 72.32, met | 67.32, met |

The table above is the run of the first release, whose power row read 22.47 mW at ff_passive_high against 22 mW. That figure held the bench's mixer quad, whose drains sat on vdd and whose gates followed the LO common mode. The quad is now AC-coupled with its own gate bias and its drains and sources on the mixer's own sources, so the supply carries the macro alone. `top` and `supply` were run again at ff_passive_high with `signoff sim signoff/crossings/rubvco_crossings.toml top supply --corner ff_passive_high --samples 0` on 2026-12-25 (extracted core and bank, other blocks schematic, the quadrature generator included).

| Figure at ff_passive_high | Value | Limit |
|---|---|---|
| power, code 3, quadrature LO on (top.power_mw) | 18.51 mW | at most 22 mW |
| power, code 3, direct LO alone (top.power_direct_mw) | 15.19 mW | at most 22 mW |
| power, code 7, quadrature LO on (supply.power_code7_iq1_mw) | 20.43 mW | at most 22 mW |
| power, code 7, direct LO alone (supply.power_code7_iq0_mw) | 17.12 mW | at most 22 mW |

Every power row is met there. The other three crossings were not rerun for power.

Every other row is met at every crossing. The smallest margins are coverage_high at ff_passive_high (2.628 GHz against at least 2.60 GHz), oxide_max at ff_passive_high (1.940 V against 2.0 V) and prescaler_headroom at ff_passive_high (67.3 mV against 50 mV). Mismatch and selftest were not run at the crossings.

An earlier run of 2026-12-25 on the schematic of every block, with the coil at 2.01 nH and k = 0.8, found the upper-mode loop gain at 0.622 at ss_passive_low against at most 0.6. The coil coupling was raised to 0.85 for it (see doc/design_notes.md), and the run above gives 0.449 there.

One figure that no row holds moves at a crossing. In prescaler_op at ff_hot_lv, with the prescaler input static, clk_div does not stay at the rail: static_clk_div_pp_mv is 229 mV between 200 and 300 ns, against 0.005 mV or less at the other three crossings. The second TSPC stage is dynamic, and its output node leaks while the clock is still. The record ends before clk_div reaches half the supply, and top counts no clk_div edge after en falls at any crossing. A slow leak can give at most one edge after the clock stops, so a dead band still reads far outside the 640 to 1440 window of the pass rules. A longer idle time was not simulated.

## vtune railed

A charge pump that rails holds vtune at 0 V or at vdd, outside the 0.2 to 1.4 V of the tuning range. The `vtune_rail` bench runs the macro at codes 0 and 7 with vtune at each rail and prints the largest voltage across the varactor, pair and bank-switch oxides over 30 to 50 ns. It has no row, so `signoff run` does not run it. It was run at ff_hot with `signoff sim signoff/rubvco.toml vtune_rail --corner ff_hot` and at the two crossings at 1.98 V with `signoff sim signoff/crossings/rubvco_crossings.toml vtune_rail --corner ff_passive_high,ss_cold_hv --samples 0`, on 2026-12-25 with the circuit of commit c477331 (extracted core, bank and quadrature generator, other blocks schematic).

| Corner | Varactor, vtune 0 V | Varactor, vtune = vdd | Pair, either rail | Bank switch, either rail |
|---|---|---|---|---|
| ff_hot (1.98 V, 85 C) | 0.57 V | 2.37 V | 1.20 V | 1.91 V |
| ff_passive_high (1.98 V, 85 C) | 0.48 V | 2.30 V | 1.13 V | 1.92 V |
| ss_cold_hv (1.98 V, -40 C) | 0.62 V | 2.35 V | 1.25 V | 1.92 V |

The varactor gates sit on the secondary, whose centre tap is vtune, and the well is on vss, so the varactor oxide carries vtune plus the secondary peak (about 0.39 V). With vtune at vdd it reaches 2.37 V, above the 2.0 V that the sign-off holds for the tank's oxides. With vtune at 0 V every oxide of the varactors, the pair and the bank switches stays under 2.0 V. The datasheet therefore gives vtune an absolute maximum of 1.55 V, which keeps the varactor oxide under 2.0 V with the largest secondary peak seen here and 60 mV to spare. The loop filter or the charge pump must clamp vtune at that level.
