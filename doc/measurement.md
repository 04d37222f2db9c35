# Measurement scripts

The post scripts in post/ turn the waveforms that a bench writes into the figures that sign-off holds against the limits. Each bench deck writes its vectors with `wrdata` (with `wr_vecnames` and `wr_singlescale` set) into its run folder, and the matching script reads them back and prints one `name = number` line per figure. Shared code (file reading, crossings, cycle amplitudes, averaging and the band union) is in post/measure.py.

## Running a script

Sign-off runs a script from the project root with the run folder in `SIGNOFF_DIR`. You can run one by hand on any folder:

```
python3 post/sweep.py /tmp/sweep/run1
```

Figures go to stdout and progress messages go to stderr. If a file is missing, empty or garbled, a column is missing, or a figure cannot be measured, the script prints the reason on stderr, prints no figure at all and exits with 1. A figure that is legitimately undefined (the frequency of a dead point, for example) is left out and named in a progress message.

`phase_noise.py` reads `SIGNOFF_TEMP` in Celsius and falls back to 27 C when it is unset. The other scripts read no setting from the environment apart from the folder.

## File contract

The first column of every file is the scale (time in seconds, or frequency in hertz). Columns are matched by their exact header name, and extra columns are ignored. A deck must therefore name its vectors with `let` so that the header holds plain names (`tank_p`, not `v(tank_p)`).

| Script | Files | Columns |
|---|---|---|
| sweep | `sweep_<code>_<mV>_diff.txt` for codes 0 to 7 at 200 and 1400 mV, `sweep_0_1400_upper.txt`, `sweep_7_1400_upper.txt` | time, tank_p, tank_n, lo_p, lo_n, clk_div, sw_a0, sw_c0, sw_a1, sw_c1, sw_a2, sw_c2, one or more `ox_*` |
| startup | `startup_0.txt`, `startup_7.txt` | time, tank_p, tank_n, en, bias_tail |
| phase_noise | `pn_<code>_<mV>_ac.txt`, `pn_<code>_<mV>_noise.txt`, `pn_<code>_<mV>_tran.txt` for codes 0 to 7 at 200 and 1400 mV | frequency, zre, zim / frequency, si / time, tank_p, tank_n |
| pushing | two or more `push_<vdd in mV>.txt` (the lowest and highest are used) | time, tank_p, tank_n |
| top | `top.txt` | time, tank_p, tank_n, clk_div, en, vdd, i_supply |
| selftest | `selftest.txt` | time, ref_clk, clk_div, gate_retimed, scan_out, scan_valid |

Every sweep record must hold at least one `ox_*` column, so that a deck which loses its oxide probes fails instead of reporting a low oxide voltage. The `sw_*` columns are the two terminals (a and c) of the switch of each bank bit, and every record must hold all six, whatever its code.

## Figures

| Script | Figure | Unit | Meaning |
|---|---|---|---|
| sweep | low_edge_ghz, high_edge_ghz | GHz | ends of the contiguous band union that contains 2.45 GHz |
| sweep | buffer_vpp | V | least differential peak-to-peak of lo_p - lo_n over the `diff` points |
| sweep | wrong_mode | runs | points above 4.5 GHz or with a differential amplitude under 50 mV |
| sweep | div_error | ratio | largest \|f_vco / f_clk_div - 16\| over points in the intended mode |
| sweep | amp_max_v, amp_min_v | V | largest and least differential peak amplitude over the `diff` points |
| sweep | oxide_max_v | V | largest \|ox_*\| over every sample of every record |
| sweep | off_switch_min_v | V | lowest sample of a terminal of an off bank switch over every record |
| sweep | f_\<code\>_\<mV\>_\<start\> | GHz | frequency of each point |
| startup | settle_ns, settle_ns_\<code\> | ns | en edge to the first cycle above 90% of final amplitude that is never followed by one below it |
| startup | droop_mv, droop_mv_\<code\> | mV | largest change of bias_tail after the en edge |
| startup | final_v_\<code\> | V | mean cycle amplitude over the last 10% of the record |
| phase_noise | pn_1mhz_dbc, pn_\<code\>_\<mV\> | dBc/Hz | Leeson-form estimate with the bias-line term at 1 MHz offset, worst point and each point |
| phase_noise | worst_code, worst_mv | code, mV | band code and tuning voltage of the worst point |
| phase_noise | worst_f_ghz, worst_noise_factor, worst_ql, worst_rp_ohm, worst_ps_mw | GHz, 1, 1, ohm, mW | the terms of the worst estimate |
| pushing | mhz_per_v, f_\<mV\> | MHz/V, GHz | frequency change over supply change, and each frequency |
| top | f_vco_ghz, div_ratio, power_mw | GHz, ratio, mW | in the last half of the en-high interval |
| top | div_edges_en_low | edges | clk_div rising edges from 50 ns after en falls to the end |
| selftest | count, edges | counts | scan word and clk_div edges of the fourth gate window (band code 3) |
| selftest | count_error, windows | counts, pairs | largest \|word - edges\| over paired windows, and the number of pairs |

## Measurement rules

Frequency is taken from rising crossings, interpolated linearly between samples, as whole cycles over the time between the first and last crossing. Differential signals cross zero. A single-ended clock (clk_div, ref_clk) crosses half of its own maximum in the window. Unless stated otherwise the window is the last half of the record.

Amplitude is half of the peak-to-peak of each whole cycle between rising zero crossings, averaged over the window. When a record holds no whole cycle, half of its span over the window is used instead, so a dead point reads a small amplitude rather than failing.

In the sweep, a point that is dead or in the upper mode is counted in wrong_mode and is left out of div_error, because its clk_div may be static. A code with either tuning end in that state is left out of the band union, so its band shows up as a gap. The union merges bands that overlap or touch, and the script fails when no merged interval contains 2.45 GHz.

In startup, each cycle is placed at the midpoint of its two rising crossings, so settle_ns is resolved to about half a period (0.2 ns). The record must end settled, because the final amplitude comes from its last tenth. A bench that stops during a slow droop recovery will report the drooped amplitude as final.

In sweep, a bank switch is off when its bit of the point's band code is 0 (bit k of code c is the k-th binary digit of c). off_switch_min_v is the lowest sample of sw_a<k> and sw_c<k> of the off bits over the whole record, start-up included, in both start kinds. A code 7 record has no off switch and is left out. A value below 0 V means that a drain or source junction of an off switch is forward-biased during part of the cycle.

Phase noise is estimated at every band code at both tuning ends (16 points), so the codes with bank switches in both states (1 to 6) are covered as well as codes 0 and 7. The worst estimate is reported with its terms, and every point's estimate is listed. The terms of each point go to stderr as progress messages. The transient of each point is only as long as the amplitude needs to settle before the last half of the record, and the deck states the margin.

Each point also carries the bias-line term. The deck takes the noise voltage on the tail gate at 1 MHz from .noise of the bias block, and the frequency sensitivity to tail current from two operating points of the core 1% apart in tail current. The product is a frequency deviation, turned into a sideband of 10 log10((deviation / 1 MHz)^2 / 2) dBc/Hz as narrowband FM, and the point's estimate is the power sum of the Leeson term and this term. The post script prints both terms of the worst point (worst_leeson, worst_bias) beside their sum.

In phase_noise, Rp and the peak frequency come from the largest sample of \|Z\|, QL from the 3 dB points interpolated on each side of it, and Si from si interpolated at the transient frequency f0, then squared. The AC sweep must reach 3 dB below the peak on both sides and the noise sweep must span f0. The estimate is

L(1 MHz) = 10 log10[(2 F k T / Ps)(1 + (f0 / (2 QL 1 MHz))^2)], with F = 1 + Si Rp / (4 k T) and Ps = V^2 / (2 Rp).

Note that ngspice has no periodic noise analysis, so this figure is an estimate from .noise of the running core and the loaded tank Q, and must be labelled as such wherever it is quoted.

In top, en must fall exactly once, and the record must run at least 150 ns past the fall. Power is the trapezoidal mean of vdd times i_supply over the whole clk_div cycles of the window.

In selftest, a gate window runs from a rising to the next falling crossing of gate_retimed, and a clk_div edge belongs to it when gate_retimed was high just before the edge. scan_out is sampled on ref_clk falling edges while scan_valid is high, and each burst of valid samples is cut into 12-bit words, MSB first. A burst that is not a whole number of words fails, unless it is cut off by the end of the record. The k-th complete window is paired with the k-th word, and at least four pairs are needed.

## Tests

You can run the tests with `make test-measure` or `python3 tests/test_measure.py`, which prints one line per test and a final count, and exits with 1 on a failure. The same file can be given to pytest (`python3 -m pytest -q tests/test_measure.py`). Every test writes synthetic records with known answers into a temporary folder and runs the script as sign-off does.

| Test group | Known answer |
|---|---|
| library | 2.4 GHz sine on an uneven time grid, rising crossings of a clock, a clock at f/16, trapezoidal mean over uneven samples |
| band union | shuffled codes with vtune ascending and descending, a gap between codes 5 and 6, touching bands, a list without 2.45 GHz |
| sweep | band ends, least buffer swing at code 0 and at code 7, a negative oxide peak, a dead band and a 7 GHz point, a divide-by-15 point, on-bit terminals at -0.3 V that must be ignored, off-bit terminals at -0.3 V at codes 6, 3, 4 and 1 that must count, off terminals at -0.1 and -0.2 V in both orders and in both start kinds |
| startup | a linear ramp (90 ns) and a ramp with a dip below 90% (63.3 ns) in both code orders, tail droop with a larger step before the edge |
| phase_noise | V = 0.67 V, Rp = 264 ohm, QL = 8, F = 3, f0 = 2.2 GHz at code 7, the worst point at codes 2 and 5 in both orders, SIGNOFF_TEMP = -40, a missing file of a mixed code |
| pushing | 25 MHz/V with the frequency rising and falling with supply |
| top | 16 and 15 division, 14.4 mW, clk_div stopping or running after en falls |
| selftest | five windows with matched words, words off by -2 and +1, only three windows |
| broken input | empty folder, no folder, empty file, garbled number, missing column, missing oxide columns, missing or garbled switch column, short row |

The Leeson example evaluates to -122.57 dBc/Hz at 300.15 K. The architecture document (rubvco architecture, section Budgets) rounds it to near -120 dBc/Hz, and the test holds the exact value.

The design failures met while building this part are in doc/design_notes.md.
