# rubvco

rubvco is a 2.44 GHz LC VCO hard macro on SKY130 for the radio of an
industrial sensor node. A cross-coupled NMOS pair drives the primary of a
transformer, and the 3-bit MIM bank and the accumulation-mode varactors sit on
the secondary. Source followers buffer the tank into a differential LO, a
divide-by-16 prescaler gives clk_div, and a self-test counter in
SystemVerilog measures every band code against a 40 MHz reference.

The secondary has no DC path to the primary, so its centre tap takes vtune
straight to the varactor gates. No bias resistor or coupling capacitor sits in
the resonator, and the bank switch and varactor parasitics stay off the
primary. This is the technique that sets rubvco apart from a tank with
AC-coupled varactors.

```
            vdd                           vtune
             |                              |
       +-----+-----+   coil model     +-----+-----+
       |  primary  |<===== k =====>   | secondary |
       +--+-----+--+                  +--+-----+--+
          |     |                        |     |
  tank_p  |     |  tank_n         sec_p  |     |  sec_n
       +--+-----+--+                  +--+-----+--+
  en ->|   core    |<- b2             |   bank    |<- b0 b1 b2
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

## Results

Every figure below comes from the schematic (the xschem cells netlisted with
junction areas, plus the estimated wire loads of spice/rubvco_wires.spice).
Each figure is the worst over tt, ss_cold and ff_hot (or over the eight
mismatch samples at tt, or tt alone where the specification says so), from
`signoff run signoff/rubvco.toml` of 2026-12-25, verdict SIGNOFF OPEN.

| Figure | Limit | Result | Where |
|---|---|---|---|
| Lower end of the band union | at most 2.30 GHz | 2.298 GHz | ff_hot |
| Upper end of the band union | at least 2.60 GHz | 2.685 GHz | ss_cold |
| Band union at tt | 2.17 to 2.76 GHz targeted | 2.163 to 2.802 GHz | tt |
| Band union under mismatch | at most 2.30, at least 2.60 GHz | 2.164 to 2.801 GHz | tt, 8 samples |
| Least buffer output, peak to peak | at least 0.6 V | 1.077 V | ss_cold |
| Points outside the wanted mode | 0 | 0 | every corner |
| Phase noise at 1 MHz (Leeson-form estimate) | at most -110 dBc/Hz | -123.0 dBc/Hz | ff_hot |
| Start-up to 90% of final amplitude | at most 200 ns | 11.5 ns | ss_cold |
| Frequency of the whole circuit at code 3, 0.8 V | 2.3 to 2.6 GHz | 2.486 GHz | tt |
| Division ratio of the whole circuit | 15.99 to 16.01 | 15.999 | ss_cold |
| Total power including ibias | at most 22 mW | 15.75 mW | tt |
| Short-gate count against counted edges | 0 | 0 | tt |
| Supply pushing | at most 30 MHz/V | 5.1 MHz/V | ff_hot |
| Loop gain in the wanted mode | at least 2 | 2.46 | ss_cold |
| Loop gain in the upper mode | at most 0.6 | 0.53 | ff_hot |
| Primary amplitude, peak differential | 0.6 to 1.3 V | 0.693 to 1.230 V | ss_cold, ff_hot |
| Largest voltage across a gate oxide | at most 2.0 V | 1.996 V | ff_hot |
| Largest division error over the sweep | at most 0.01 | 0.0031 | ss_cold |
| clk_div edges after en falls | 0 | 0 | tt |
| Least Vds - Vdsat in the prescaler | at least 50 mV | 72 mV | ss_cold |
| Parked converter input beyond its trip point | at least 30 mV | 91 mV | tt, 8 samples |
| Coil Q at 2.44 GHz, primary and secondary | 9.8 to 10.2 | 10.00 and 9.96 | coil model |

The largest oxide voltage is the gate-to-source voltage of an on bank switch
at the 1.98 V supply of ff_hot. The model, the rest of the logic, its flow and
the layout are not built, so their rows are open (see below).

Phase noise is a Leeson-form estimate from an AC sweep of the loaded tank,
.noise of the running core and the transient amplitude, because ngspice has
no periodic noise analysis. The method is in doc/measurement.md.

## Getting started

rubvco needs the SKY130A kit under `$PDK_ROOT` (default /opt/pdk), ngspice
45 with XSPICE and vlnggen, xschem, Verilator, Icarus Verilog, Python 3 with
numpy, GNU make, and `signoff`, the sign-off command that judges every
figure against the specification.

To simulate the whole circuit at typical (the macro with the self-test
logic in Verilator co-simulation, at code 3 and vtune 0.8 V), run:

```
make top
```

To pass the tests of the measurement scripts and the self-test logic, run:

```
make test
```

`make sim BENCH=sweep CORNER=ss_cold` runs any other bench at any corner.
`.ci/run` installs what is missing, builds everything from source, runs the
tests, then `signoff run signoff/rubvco.toml`, and prints signoff/pending.

## Sign-off

`signoff run signoff/rubvco.toml` holds every bench figure against the
limits at tt, ss_cold and ff_hot, with eight fixed-seed mismatch samples
where matching matters. Only SIGNOFF PASS is signed off. Until every part is
built the verdict is SIGNOFF OPEN, and each item still open stands in
signoff/pending with its figure and reason.

| Bench | Circuit | Figures |
|---|---|---|
| sweep | tank, bias, buffer with a mixer-like LO load, whole prescaler, codes 0 to 7 at vtune 0.2 and 1.4 V, codes 0 and 7 kicked in the upper-mode shape | band union, buffer swing, wrong-mode points, division error, largest and least amplitude, largest oxide voltage |
| modes | tank, bias, buffer, AC of the primary with the core enabled | loop gain in the wanted and the upper mode |
| phase_noise | tank, bias, buffer at codes 0 and 7 and both tuning ends | phase noise at 1 MHz with F, QL, Rp and Ps |
| startup | tank, bias, buffer from an operating point with en low | settling time and tail-gate droop |
| top | whole macro with the logic | frequency, division ratio, power, clk_div after en falls |
| selftest | whole macro in test mode with the short gate | scan word against the edges counted in the retimed gate |
| pushing | tank, bias, buffer at vdd ± 50 mV | frequency pushing |
| coil | coil model | L, Q and k at 2.44 GHz |
| prescaler_op | bias, buffer, prescaler with a static input | Vds - Vdsat of every stacked device, parked converter margin and level |

## Not built yet

- rubvco_model, the real-number model, and its agreement with the
  transistors.
- The pass rules of the self-test (long gate only, counts falling with
  code, the code 0 and code 7 limits and the 640 to 1440 window), the
  self-checking logic bench around the model, the Icarus reset test and the
  OpenROAD flow of the logic.
- The layout of rubvco_core and rubvco_bank and their extracted netlists.
- The four planted faults.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: core, bias, bank, buffer, CML divider, CML-to-CMOS converter, TSPC divider |
| spice/ | hand-written levels above them (tank, prescaler, macro), the coil model and the wire loads |
| rtl/ | self-test logic and its co-simulation wrapper |
| benches/ | ngspice decks and their shared harnesses |
| post/ | measurement scripts that turn bench records into figures |
| tests/ | tests of the measurement scripts and the logic |
| signoff/ | sign-off configuration, the limits and the pending list |
| doc/ | design review, design notes, self-test logic and measurement guides |
