# rubvco datasheet

rubvco is a 2.44 GHz LC VCO hard macro on SKY130 for the radio of an industrial sensor node. It covers the 2.40 to 2.4835 GHz ISM band at every corner of process, supply (1.62 to 1.98 V) and temperature (-40 to 85 C), with a buffered differential LO output, a divide-by-16 prescaled clock and a self-test counter that lets a low-speed tester read the frequency of every band.

The resonator is a transformer-coupled tank. A cross-coupled NMOS pair drives the primary coil, and the 3-bit MIM bank and the accumulation-mode varactors sit on the secondary. The secondary has no DC path to the primary, so its centre tap takes vtune straight to the varactor gates, and the switch and varactor parasitics load the primary less. The coils are a lumped model of a stacked pair (1.831 nH each, k = 0.85, Q = 10 at 2.44 GHz) outside the drawn core.

```
            vdd                           vtune
             |                              |
       +-----+-----+   coil model     +-----+-----+
       |  primary  |<===== k =====>   | secondary |
       +--+-----+--+                  +--+-----+--+
  tank_p  |     |  tank_n         sec_p  |     |  sec_n
       +--+-----+--+                  +--+-----+--+
  en ->|   core    |<- b1 b2          |   bank    |<- b0 b1 b2
       | pair, tail|                  | MIM, nfet |
       +-----+-----+                  | varactors |
             | tail gate              +-----------+
       +-----+-----+
ibias->|   bias    |  also feeds the buffer and prescaler sinks
       +-----------+

  tank_p/n -> buffer -> lo_p/lo_n -> LO load
                     \-> AC coupling -> CML /2 -> CML /2 -> CML-to-CMOS
                         -> TSPC /2 -> TSPC /2 -> clk_div (f/16)
  clk_div, ref_clk, test pins -> selftest -> band[2:0], scan_out, pass, done
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, one supply |
| ibias | analog in | 100 uA reference current, sunk into the macro from vdd |
| vtune | analog in | 0.2 to 1.4 V from the loop filter, to the secondary centre tap; frequency falls as vtune rises |
| en | in | core enable, active high |
| band_in[2:0] | in | band code in normal mode; a set bit adds capacitance, so code 0 is the highest band |
| lo_p, lo_n | out | buffered differential LO, at least 0.6 V peak to peak into a mixer switching quad, the same in both LO modes |
| iq_en | in | quadrature LO enable, active high |
| lo_i_p, lo_i_n | out | in-phase LO at f/2, at least 0.6 V peak to peak into a mixer switching quad while iq_en is high |
| lo_q_p, lo_q_n | out | quadrature LO at f/2, 90 degrees behind lo_i, into its own mixer switching quad |
| clk_div | out | VCO frequency over 16, CMOS |
| ref_clk | in | 40 MHz tester reference |
| rst_n | in | logic reset, active low |
| test_mode | in | starts the self-test when it rises; band[2:0] then follows the test sequence |
| short_gate | in | 8 instead of 256 ref_clk cycles a gate, for a fast check |
| limit_high[11:0], limit_low[11:0] | in | pass limits for the counts of code 0 and code 7 |
| scan_out, scan_valid | out | 12-bit counts, MSB first, one bit a ref_clk cycle |
| pass, done | out | self-test result, valid when done is high |
| gate_retimed | out | the counting gate retimed into clk_div, for observation |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Tuning voltage | 0.2 to 1.4 V |
| Reference current | 100 uA |
| LO load, each of lo, lo_i and lo_q | mixer switching quad of four nfet_01v8 (W = 10 um, L = 0.15 um), AC-coupled through 15 x 15 um MIMs with its gates biased at their switching point, and 50 fF a side |
| clk_div load | one sky130_fd_sc_hd__clkbuf_2 and 10 fF |
| ref_clk | 40 MHz |

## Absolute maximum ratings

Outside these limits a gate oxide of the tank (the varactors, the pair and the bank switches) can carry more than 2.0 V. They are not operating conditions.

| Quantity | Limit | Reason |
|---|---|---|
| Supply | 1.98 V | the highest supply simulated, where the largest oxide voltage of the tank's devices in normal operation is 1.94 V (ff_passive_high, doc/crossings.md) against the 2.0 V held for them |
| vtune | 0 to 1.55 V | with vtune at vdd (1.98 V) the varactor oxide reaches 2.37 V at ff_hot (`vtune_rail` bench, doc/crossings.md) |

The first TSPC stage of the prescaler carries more than 2.0 V at the 1.98 V supply, because its dynamic node is driven past both rails by clock feedthrough.

A charge pump that rails at vdd exceeds the vtune limit. Clamp the loop filter at 1.55 V, or keep the charge pump's output range inside it. With vtune at 0 V every oxide of the tank's devices stays under 2.0 V.

## Results

Every row of the specification and of the project is listed with its worst value over tt, ss_cold and ff_hot (and over eight fixed-seed mismatch samples at tt where the row asks for them). The transistor figures come from the drawn core, bank and quadrature generator, extracted by the project (Magic's netlist and capacitances with the fingers of each schematic transistor merged into one instance, and the n-well resistance of the varactors), put back with the coil model, while the bias, buffer and prescaler are xschem schematics with junction areas. Phase noise is a Leeson-form estimate from .noise of the core and the loaded tank Q, because ngspice has no periodic noise analysis, plus the bias-line term (the tail-gate noise from .noise of the bias block times the frequency sensitivity to tail current, as narrowband FM). The table comes from `signoff run signoff/rubvco.toml` in `.ci/run` on a clean clone of commit 23cbc08 (2026-12-25) (verdict SIGNOFF PASS).

<!-- results table: written by doc/plot_datasheet.py from the run's spec/values.csv -->
| Row | Limit | Result | Margin | Where | Source |
|---|---|---|---|---|---|
| coverage_low | at most 2.3 GHz | 2.289 | 0.0112 | ff_hot | extracted core, bank and quadrature generator, other blocks schematic |
| coverage_high | at least 2.6 GHz | 2.611 | 0.0111 | ss_cold | extracted core, bank and quadrature generator, other blocks schematic |
| buffer_swing | at least 0.6 V | 0.9358 | 0.336 | ss_cold | extracted core, bank and quadrature generator, other blocks schematic |
| tank_mode | at most 0 runs | 0 | 0 | tt | extracted core, bank and quadrature generator, other blocks schematic |
| coverage_low_mismatch | at most 2.3 GHz | 2.162 | 0.138 | tt sample 3 | extracted core, bank and quadrature generator, other blocks schematic |
| coverage_high_mismatch | at least 2.6 GHz | 2.717 | 0.117 | tt sample 1 | extracted core, bank and quadrature generator, other blocks schematic |
| buffer_swing_mismatch | at least 0.6 V | 1.018 | 0.418 | tt sample 5 | extracted core, bank and quadrature generator, other blocks schematic |
| phase_noise | at most -110 dBc/Hz | -118.6 | 8.57 | ff_hot | extracted core and bank, other blocks schematic |
| phase_noise_stretch (stretch) | at most -116 dBc/Hz | -118.6 | 2.57 | ff_hot | extracted core and bank, other blocks schematic |
| startup | at most 200 ns | 12.07 | 188 | ss_cold | extracted core and bank, other blocks schematic |
| function_typical | 2.3 to 2.6 GHz | 2.445 | 0.145 | tt | extracted core, bank and quadrature generator, other blocks schematic |
| function_corners | 15.99 to 16.01 ratio | 16 | 0.00933 | ss_cold | extracted core, bank and quadrature generator, other blocks schematic |
| power | at most 22 mW | 16.58 | 5.42 | tt | extracted core, bank and quadrature generator, other blocks schematic |
| selftest_count | at most 0 counts | 0 | 0 | tt | extracted core, bank and quadrature generator, other blocks schematic |
| pushing_stretch (stretch) | at most 30 MHz/V | 6.787 | 23.2 | ff_hot | extracted core and bank, other blocks schematic |
| model_agreement | at most 1.5 % | 0.5769 | 0.923 | ff_hot | model against extracted core |
| logic_bench | at most 0 checks | 0 | 0 | tt | RTL around the model (Icarus) |
| logic_reset | at most 0 outputs | 0 | 0 | tt | RTL around the model (Icarus) |
| flow_setup | at least 0 ns | 0.4617 | 0.462 | tt | routed logic (sky130hd) |
| flow_hold | at least 0 ns | 0.0944 | 0.0944 | tt | routed logic (sky130hd) |
| flow_route | at most 0 violations | 0 | 0 | tt | routed logic (sky130hd) |
| coil_q_primary | 9.8 to 10.2 | 10.01 | 0.188 | tt | coil model |
| coil_q_secondary | 9.8 to 10.2 | 9.967 | 0.167 | tt | coil model |
| loop_gain_wanted | at least 2 | 2.385 | 0.385 | ss_cold | extracted core and bank, other blocks schematic |
| loop_gain_upper | at most 0.6 | 0.3793 | 0.221 | ff_hot | extracted core and bank, other blocks schematic |
| division_everywhere | at most 0.01 | 0.001388 | 0.00861 | ss_cold | extracted core, bank and quadrature generator, other blocks schematic |
| amplitude_max | at most 1.3 V | 1.137 | 0.163 | ff_hot | extracted core, bank and quadrature generator, other blocks schematic |
| amplitude_min | at least 0.6 V | 0.6261 | 0.0261 | ss_cold | extracted core, bank and quadrature generator, other blocks schematic |
| oxide_max | at most 2 V | 1.91 | 0.0904 | ff_hot | extracted core, bank and quadrature generator, other blocks schematic |
| clk_div_static_en_low | at most 0 edges | 0 | 0 | tt | extracted core, bank and quadrature generator, other blocks schematic |
| off_switch_min | at least 0 V | 0.3406 | 0.341 | ss_cold | extracted core, bank and quadrature generator, other blocks schematic |
| bank_off_bias | at least 0.6 V | 0.8016 | 0.202 | ss_cold | extracted bank |
| prescaler_headroom | at least 50 mV | 71.94 | 21.9 | ss_cold | schematic (bias, buffer, prescaler) |
| converter_parked_margin | at least 30 mV | 89.4 | 59.4 | tt sample 6 | schematic (bias, buffer, prescaler) |
| converter_parked_output | at most 0.18 V | 1.028e-06 | 0.18 | tt sample 5 | schematic (bias, buffer, prescaler) |
| model_union_low | at most 2.3 GHz | 2.29 | 0.00972 | ff_hot | model |
| model_union_high | at least 2.6 GHz | 2.625 | 0.0249 | ss_cold | model |
| model_band_order | at most 0 codes | 0 | 0 | tt | model |
| model_kvco | 60 to 240 MHz/V | 89.04 | 29 | ff_hot | model |
| model_amplitude_code0 | 0.6 to 1.3 V | 0.7574 | 0.157 | ss_cold | model |
| model_amplitude_code7 | 0.6 to 1.3 V | 0.7531 | 0.153 | ss_cold | model |
| power_corners | at most 22 mW | 18.71 | 3.29 | ff_hot | extracted core, bank and quadrature generator, other blocks schematic |
| power_direct_corners | at most 22 mW | 15.34 | 6.66 | ff_hot | extracted core, bank and quadrature generator, other blocks schematic |
| power_code7_corners | at most 22 mW | 20.6 | 1.4 | ff_hot | extracted core, bank and quadrature generator, other blocks schematic |
| power_code7_direct_corners | at most 22 mW | 17.23 | 4.77 | ff_hot | extracted core, bank and quadrature generator, other blocks schematic |
| flow_electrical | at most 0 violations | 0 | 0 | tt | routed logic (sky130hd) |
| flow_antenna | at most 0 nets | 0 | 0 | tt | routed logic (sky130hd) |
| core_current_density | at most 1 | 0.8036 | 0.196 | tt | drawn core (GDS) |
| primary_symmetry | at most 2 % | 0.6746 | 1.33 | ff_hot | extracted core and bank |
| secondary_symmetry | at most 2 % | 0.09458 | 1.91 | ff_hot | extracted core and bank |
| iq_phase_error | at most 2 deg | 0.3146 | 1.69 | ss_cold | extracted core, bank and quadrature generator, other blocks schematic |
| iq_phase_error_mismatch | at most 2 deg | 1.674 | 0.326 | tt sample 8 | extracted quadrature generator |
| iq_image_rejection | at least 30 dB | 48.79 | 18.8 | tt | extracted core, bank and quadrature generator, other blocks schematic |
| iq_image_rejection_mismatch | at least 30 dB | 36.19 | 6.19 | tt sample 8 | extracted quadrature generator |
| iq_swing | at least 0.6 V | 0.6288 | 0.0288 | ff_hot | extracted core, bank and quadrature generator, other blocks schematic |
| iq_division | at most 0.001 ratio | 0.0002533 | 0.000747 | ss_cold | extracted core, bank and quadrature generator, other blocks schematic |
| iq_order | at most 0 points | 0 | 0 | tt | extracted core, bank and quadrature generator, other blocks schematic |
| iq_pulling | at most 1 MHz | 0.1888 | 0.811 | ss_cold | extracted core, bank and quadrature generator, other blocks schematic |
| iq_current | at most 2 mA | 1.654 | 0.346 | tt | extracted quadrature generator |
| iq_off_current | at most 1 uA | 0.1615 | 0.839 | ff_hot | extracted quadrature generator |
| model_away_from_corner | at most 1.5 % | 0.3863 | 1.11 | tt | model against extracted core |
| model_amplitude_agreement | at most 10 % | 6.058 | 3.94 | tt | model against extracted core |
<!-- end of results table -->

The rows iq_phase_error_mismatch and iq_image_rejection_mismatch come from the quadrature generator alone with an ideal drive and do not bound every part (see Quadrature LO and supply). The startup row is measured with the bias settled (see Quadrature LO and supply for the time the bias needs after power-up).

After that run the `phase_noise` deck's tail-gate step for the frequency sensitivity went from 10 nA to 2.5 nA, so that it moves the gate by about 1.3 mV through the 500 kohm filter resistor as it did through the earlier 125 kohm. Run again at the three corners (`signoff sim signoff/rubvco.toml phase_noise --corner tt,ss_cold,ff_hot`, 2026-12-25), it gives -118.7 dBc/Hz worst (ff_hot, code 0, vtune 0.2 V), against -118.6 in the table.

The lower end of the band union has 11.2 MHz of margin at ff_hot and the upper end 11.1 MHz at ss_cold. Power is held at 22 mW at every corner in both LO modes, at code 3 and at code 7. The most is 20.60 mW at ff_hot, code 7, with the quadrature LO on, and 20.43 mW at the crossing of fast transistors with high passives at 85 C and 1.98 V (doc/crossings.md).

![Frequency against vtune](datasheet_tuning.png)

Frequency against vtune at tt for every band code. The lines are the real-number model, and the points are transistor transients of the macro (the `sweep` bench at the tuning ends, the `model` bench at 0.8 V). The grey band is the ISM band.

![Kvco against vtune](datasheet_kvco.png)

Kvco magnitude against vtune at tt, from the model.

![Phase noise per code](datasheet_phase_noise.png)

Phase noise at 1 MHz offset at every code and both tuning ends, Leeson-form estimate (`phase_noise` bench). The red line is the -110 dBc/Hz limit.

![Start-up envelope](datasheet_startup.png)

Primary amplitude after en rises, codes 0 and 7 at tt and ss_cold (`startup` bench, with the bias settled and a 1 mV initial imbalance).

The plots come from the records of the same run, and are drawn with the table by `python3 doc/plot_datasheet.py RUN_FOLDER`, here the clone's build/signoff/rubvco.

## Quadrature LO and supply

With iq_en high the quadrature generator divides the buffered LO by 2 in a CML master-slave latch pair and drives lo_i and lo_q at half the VCO frequency (1.08 to 1.40 GHz over the corners), with lo_q 90 degrees behind lo_i. Each output is a source follower into its own mixer switching quad. Its input is AC-coupled to lo_p and lo_n and rebiased, and the direct LO on lo_p and lo_n stays in use in both modes. With iq_en low its tails and sinks are off, each latch rests with one output low, and it draws leakage only. Allow about 25 ns after iq_en rises before you use lo_i and lo_q, and expect the VCO to step by well under 1 MHz (row iq_pulling), which the PLL absorbs.

The mismatch rows of the quadrature generator are eight fixed-seed samples of the generator alone at tt, driven by an ideal sine through 200 ohm (`iq_block` bench). Some mismatch samples of the whole macro, with the buffer driving the generator, exceed 2 degrees of phase error, and some fall below 30 dB of image rejection, so neither figure bounds every part.

The image rejection of a receiver driven by lo_i and lo_q follows from their phase and gain errors, IRR = 10 log10[(1 + 2g cos(phi) + g^2) / (1 - 2g cos(phi) + g^2)], with g the ratio of the two swings and phi the deviation of lo_q from 90 degrees behind lo_i.

The table gives the figures at each corner from the same run as the results table: the `iq`, `top` and `iq_block` benches, and the `supply` bench for the code-7 power and the currents (extracted core, bank and quadrature generator, other blocks schematic). Power includes ibias and excludes the LO loads, which draw from the mixer's own supplies, and the self-test logic (RTL).

<!-- corner table: written by doc/plot_datasheet.py from the run's records -->
| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Phase error of Q against I, largest (deg) | 0.31 | 0.31 | 0.29 |
| Image rejection, least (dB) | 48.8 | 50.0 | 49.7 |
| I and Q swing, least (V peak to peak) | 0.653 | 0.653 | 0.629 |
| Power, code 3, quadrature LO on (mW) | 16.58 | 14.40 | 18.71 |
| Power, code 3, direct LO alone (mW) | 13.60 | 11.86 | 15.34 |
| Power, code 7, quadrature LO on (mW) | 18.31 | 15.93 | 20.60 |
| Power, code 7, direct LO alone (mW) | 15.34 | 13.41 | 17.23 |
| Supply current, code 7, quadrature LO on (mA) | 10.17 | 9.84 | 10.40 |
| Supply current, code 7, direct LO alone (mA) | 8.52 | 8.28 | 8.70 |
| Supply current, code 3, en low (mA) | 7.21 | 7.03 | 7.35 |
| Supply current, ibias removed (mA) | 0.124 | 0.081 | 0.200 |
| LO common mode on lo_p and lo_n (V) | 1.011 | 0.754 | 1.271 |
| Quadrature generator current, iq_en high (mA) | 1.65 | 1.57 | 1.70 |
| Quadrature generator current, iq_en low (uA) | 0.001 | 0.000 | 0.161 |
<!-- end of corner table -->

![I and Q outputs at tt](datasheet_iq.png)

The direct LO (grey) and the I and Q outputs at tt, code 3, vtune 0.8 V, after iq_en has risen (`iq` bench, extracted core, bank and quadrature generator).

With en low the core's tail current is steered to vdd instead of being switched off, so that the tail gate does not move and the core restarts within the start-up time, and the supply current falls only a little. With ibias removed every mirror is off. Note that with ibias removed the buffer outputs rise towards vdd.

The start-up time holds only with the bias settled. When ibias and vdd appear, the tail gate follows the bias filter, about 500 kohm against 12.7 pF of filter capacitor and tail gates (xschem/rubvco_bias.sch), a time constant of about 6.4 us. Reckoned from that time constant, not simulated, the gate comes within 1% of its final value after 4.6 time constants, about 30 us. Raise en no sooner than 30 us after both ibias and vdd are present. With en held high the oscillator may start earlier, but its amplitude is not final until the bias is.

## Using the test mode

Hold rst_n low and then release it, with ref_clk running. Set limit_high and limit_low, choose the gate length with short_gate, and raise test_mode away from a ref_clk rising edge. The self-test then steps codes 0 to 7 on the bank. For each code it waits 8 ref_clk cycles for the VCO to settle, clears the counter, opens the gate for 256 cycles (8 with short_gate), and counts the clk_div rising edges inside the gate after a two-flop retiming. One long-gate count is 2.5 MHz of VCO frequency (976 counts at 2.44 GHz), and one short-gate count is 80 MHz.

Each count is shifted out on scan_out, MSB first, while the next band settles. Sample scan_out on ref_clk falling edges while scan_valid is high. scan_valid stays high for exactly 12 cycles a word, and the k-th word is the count of code k. A long-gate test takes 2157 ref_clk cycles (53.9 us) to done, and a short-gate test 173 cycles (4.3 us).

pass rises with done when all four rules hold on a long-gate run:

| Rule | Reason |
|---|---|
| count(k) < count(k - 1) for codes 1 to 7 | every band lies below the one before |
| count 0 >= limit_high | the highest band reaches the top of the range |
| count 7 <= limit_low | the lowest band reaches the bottom of the range |
| every count in 640 to 1440 (1.6 to 3.6 GHz) | a dead band (count 0) or a band in the upper tank mode cannot pass |

The first three rules are the specification's. The window is the project's own rule beyond them. A count can read one higher or lower from test to test, depending on where the first clk_div edge falls against the gate, so a count within one of a limit or a window edge can read either side of it. Leave one count (2.5 MHz) of margin on each limit.

pass stays low on a short-gate run, because one count is then more than a band step, and it clears when test_mode falls or rst_n is asserted. short_gate is latched when the test starts. In normal mode (test_mode low) band[2:0] follows band_in[2:0], and scan_valid, done and pass are low. The sequence timing and every logic case are in doc/selftest_logic.md.

At tt the model gives long-gate counts of 1068, 1038, 1007, 982, 955, 932, 911 and 891 for codes 0 to 7 at vtune 0.8 V (the nominal case of the `logic` bench in `.ci/run` on a clean clone of 23cbc08, 2026-12-25, with tests/cases/rubvco_model_tt.params). Set limit_high and limit_low from the band union that your PLL needs at the test's vtune.

## Using the model

rtl/rubvco_model.sv is a real-number SystemVerilog model of the macro for link-budget and system simulation.

```systemverilog
rubvco_model #(.PARAMS("build/model/ss_cold.params")) vco (
    .vdd(1.62), .temp(-40.0), .vtune(vtune), .en(en), .iq_en(iq_en), .band(band),
    .clk_div(clk_div), .clk_i(clk_i), .clk_q(clk_q), .f_vco(f_vco), .amplitude(amplitude),
    .pn_1mhz(pn_1mhz), .image_rejection_db(image_rejection_db));
```

| Port | Unit | Description |
|---|---|---|
| vdd, temp, vtune | V, C, V | operating point, real |
| en, iq_en, band[2:0] | | core enable, quadrature enable and band code |
| f_vco | Hz | oscillation frequency, 0 while en is low |
| amplitude | V | primary differential peak amplitude |
| pn_1mhz | dBc/Hz | Leeson-form phase noise at 1 MHz offset with the bias-line term |
| clk_div | | logic clock at f_vco / 16 |
| clk_i, clk_q | | quadrature clocks at f_vco / 2 while iq_en is high, clk_q behind clk_i by 90 degrees plus the characterised phase error |
| image_rejection_db | dB | image rejection from the characterised phase and gain errors of the quadrature generator |

The frequency is the lower root of the coupled-resonator equation, (1 - k²) w⁴ - (w1² + w2²) w² + w1² w2² = 0 with w1² = 1/(L1 C1) and w2² = 1/(L2 C2). L1, L2 and k are the coil model's, taken from its open-circuit impedances over 2.0 to 3.0 GHz. C1 is the large-signal capacitance of the enabled core and its loads at the primary amplitude. C2 is that of the bank at the band code, vtune and the secondary amplitude, which the mode shape sets (V2/V1 = (1 - w² L1 C1)/(w² k √(L1 L2) C2)). The amplitude is (2/π) Itail Rp, limited by the supply, with Rp from the loads, the bank loss seen through the mode shape and the coil resistance. Phase noise is 10 log10[(2 F k T / Ps)(1 + (f / (2 QL 1 MHz))²)], with F = 1 + Si Rp / (4 k T) from the core's noise current Si, Ps = V² / (2 Rp) and QL = w Rp (C1 + (V2/V1)² C2).

The parameters of one corner come from ngspice runs of the blocks through the sign-off netlist at that corner: the extracted core and bank, the other blocks schematic. Each block is driven with a differential sine at 2.44 GHz, and the fundamental of its current gives its capacitance and conductance averaged over the swing, because the varactor and the pair are large-signal (three primary amplitudes, seven tuning voltages and three secondary amplitudes, interpolated linearly in amplitude and along a cubic Hermite curve in vtune, so that Kvco stays continuous). Every block (coil, primary loads, bank and core) is also characterised at a supply step and a temperature step, in both directions where the corner allows and inward at the ends of the ranges, so the model follows vdd and temp away from the corner's own conditions. The bias block's .noise at the tail gate gives the bias-line term, and the quadrature generator, driven by a differential sine at the corner, gives its phase and gain errors. No parameter comes from the oscillator transients that the model is compared with.

To make a parameter file, run the `model_fit` bench at the corner you want and take model.params from its run folder:

```
signoff sim signoff/rubvco.toml model_fit --corner ss_cold --samples 0 --out build/model_ss_cold
cp build/model_ss_cold/spec/model_fit/ss_cold/model.params build/model/ss_cold.params
```

`make model-params` does this at tt and refreshes tests/cases/rubvco_model_tt.params, which the logic bench uses. The file is plain text, one row a parameter, in the order that the model reads it. The model stops with an error if the file is missing or a row is out of order, short or garbled.

The `model` bench compares the model with the macro's transistor transients at codes 0, 3 and 7 and vtune 0.2, 0.8 and 1.4 V at every corner, and at code 3, vtune 0.8 V away from the corner's own conditions (1.62 V, 1.98 V, and 27 C at ss_cold and ff_hot or 85 C at tt). The errors are in the results table (rows model_agreement, model_away_from_corner and model_amplitude_agreement). The model reads a little high, because each block is characterised with a pure sine while the oscillator's harmonics pull its frequency down slightly.

The model does not represent start-up, the upper tank mode, pushing through the bank, or jitter on clk_div. A band or vtune change takes effect within one half period of clk_div.
