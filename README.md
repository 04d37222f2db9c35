# rubvco

rubvco is a 2.44 GHz LC VCO hard macro on SKY130 for the radio of an
industrial sensor node. A cross-coupled NMOS pair drives the primary of a
transformer, and the 3-bit MIM bank and the accumulation-mode varactors sit on
the secondary. Source followers buffer the tank into a differential LO, a
divide-by-16 prescaler gives clk_div, and a self-test counter in
SystemVerilog measures every band code against a 40 MHz reference. A
real-number SystemVerilog model, characterised from the extracted blocks at
each corner, gives frequency, amplitude and phase noise for system work.

For an image-reject receiver the macro also gives a quadrature LO. With
iq_en high a CML master-slave divide-by-2, AC-coupled to the buffered LO,
drives lo_i and lo_q at half the VCO frequency, with Q 90 degrees behind I.
With iq_en low its tails and sinks are off and it draws leakage only. The
direct LO on lo_p and lo_n is the same in both modes.

The secondary has no DC path to the primary, so its centre tap takes vtune
straight to the varactor gates. No bias resistor or coupling capacitor sits in
the resonator, and the bank switch and varactor parasitics stay off the
primary. This is the technique that sets rubvco apart from a tank with
AC-coupled varactors. The coils are a lumped model of a stacked pair outside
the drawn core (1.831 nH each, k = 0.85, Q = 10 at 2.44 GHz).

```
            vdd                           vtune
             |                              |
       +-----+-----+   coil model     +-----+-----+
       |  primary  |<===== k =====>   | secondary |
       +--+-----+--+                  +--+-----+--+
          |     |                        |     |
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
                     |   -> TSPC /2 -> TSPC /2 -> clk_div (f/16)
                     \-> AC coupling -> CML master-slave /2 (iq_en)
                         -> lo_i_p/n, lo_q_p/n (f/2, Q 90 degrees behind I)
  clk_div, ref_clk, test pins -> selftest -> band[2:0], scan_out, pass, done
```

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), lists every row with its
limit, result, margin, corner and source, with a table of the quadrature
figures, power and supply current at each corner, and shows the tuning
curves, Kvco, phase noise per code, the start-up envelope and the I and Q
outputs.

The binding figures come from the drawn blocks: the project's extraction of
rubvco_core, rubvco_bank and rubvco_iqdiv (Magic's netlist and capacitances,
with the fingers of each schematic transistor merged into one instance, and
the n-well resistance of the varactors), put back with the coil model,
while the bias, buffer and prescaler stay schematic
(xschem cells netlisted with junction areas). The model is characterised
from the same netlists at each corner. Each figure is the worst over tt,
ss_cold and ff_hot (or over the eight mismatch samples at tt, or tt alone
where the specification says so), from `signoff run signoff/rubvco.toml` in `.ci/run` on a clean clone of commit 23cbc08 (2026-12-25), verdict SIGNOFF PASS.

| Figure | Limit | Result | Where |
|---|---|---|---|
| Lower end of the band union | at most 2.30 GHz | 2.289 GHz | ff_hot |
| Upper end of the band union | at least 2.60 GHz | 2.611 GHz | ss_cold |
| Band union at tt | no row | 2.161 to 2.717 GHz | tt |
| Band union under mismatch | at most 2.30, at least 2.60 GHz | 2.162 to 2.717 GHz | tt, 8 samples |
| Least buffer output, peak to peak | at least 0.6 V | 0.936 V | ss_cold |
| Points outside the wanted mode | 0 | 0 | every corner |
| Phase noise at 1 MHz (Leeson-form estimate with the bias-line term) | at most -110 dBc/Hz | -118.6 dBc/Hz | ff_hot |
| Start-up to 90% of final amplitude, with the bias settled | at most 200 ns | 12.1 ns | ss_cold |
| Frequency of the whole circuit at code 3, 0.8 V | 2.3 to 2.6 GHz | 2.445 GHz | tt |
| Division ratio of the whole circuit | 15.99 to 16.01 | 15.999 | every corner |
| Total power including ibias, quadrature LO on | at most 22 mW | 16.58 mW | tt |
| Power at code 3, quadrature LO on, every corner | at most 22 mW | 18.71 mW | ff_hot |
| Power at code 7, quadrature LO on, every corner | at most 22 mW | 20.60 mW | ff_hot |
| Power at code 7, direct LO alone, every corner | at most 22 mW | 17.23 mW | ff_hot |
| Phase error of Q against I | at most 2 degrees | 0.31 degrees | ss_cold |
| Phase error of Q against I under mismatch (generator alone) | at most 2 degrees | 1.67 degrees | tt, 8 samples |
| Image rejection from I and Q | at least 30 dB | 48.8 dB | tt |
| Image rejection under mismatch (generator alone) | at least 30 dB | 36.2 dB | tt, 8 samples |
| I and Q swing, peak to peak | at least 0.6 V | 0.629 V | ff_hot |
| Divide-by-2 ratio error | at most 0.001 | 0.00025 | ss_cold |
| VCO step when iq_en rises | at most 1 MHz | 0.189 MHz | ss_cold |
| Quadrature generator current, iq_en high | at most 2.0 mA | 1.65 mA | tt |
| Quadrature generator current, iq_en low | at most 1 uA | 0.161 uA | ff_hot |
| Short-gate count against counted edges | 0 | 0 | tt |
| Supply pushing | at most 30 MHz/V | 6.8 MHz/V | ff_hot |
| Model frequency against the transistors, codes 0, 3, 7 at 0.2, 0.8, 1.4 V | at most 1.5% | 0.58% | ff_hot |
| Model frequency away from the corner's own supply and temperature | at most 1.5% | 0.39% | tt |
| Model amplitude against the transistors | at most 10% | 6.1% | tt |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | RTL around the model in Icarus |
| Setup and hold slack of the routed logic (clk_div at 200 MHz, 5% derate) | at least 0 ns | 0.462 ns, 0.094 ns | sky130hd slow and fast corners |
| Routing, electrical and antenna violations of the logic | 0 | 0, 0, 0 | sky130hd |
| Loop gain in the wanted mode | at least 2 | 2.38 | ss_cold |
| Loop gain in the upper mode | at most 0.6 | 0.38 | ff_hot |
| Primary amplitude, peak differential | 0.6 to 1.3 V | 0.626 to 1.137 V | ss_cold, ff_hot |
| Largest voltage across a gate oxide of the tank (varactors, pair, bank switches) | at most 2.0 V | 1.910 V | ff_hot |
| Lowest terminal of an off bank switch in the sweep | at least 0 V | 0.341 V | ss_cold |
| Least DC bias of an off bank switch (`bank_op`) | at least 0.6 V | 0.802 V | ss_cold |
| Largest division error over the sweep | at most 0.01 | 0.0014 | ss_cold |
| clk_div edges after en falls | 0 | 0 | every corner |
| Least Vds - Vdsat in the prescaler | at least 50 mV | 72 mV | ss_cold |
| Parked converter input beyond its trip point | at least 30 mV | 89 mV | tt, 8 samples |
| Coil Q at 2.44 GHz, primary and secondary | 9.8 to 10.2 | 10.01 and 9.97 | coil model |
| Model band union (`model_fit`) | at most 2.30, at least 2.60 GHz | 2.290 and 2.625 GHz | ff_hot, ss_cold |
| Tail-current path of the drawn core against the electromigration limit | at most 1 | 0.80 | drawn core |
| Capacitance to ground, tank_p against tank_n and sec_p against sec_n | at most 2% | 0.67% and 0.09% | ff_hot, ff_hot |

The band union clears its limits by 11.2 MHz at the low end (ff_hot) and
11.1 MHz at the high end (ss_cold). The design aims at 40 MHz at both ends,
at least 1.5 LSB steps of overlap between adjacent bands (1.46 at ff_hot)
and a least amplitude of 0.65 V (0.626 V at ss_cold), and reaches none of
the three. The drawn bank holds about 177 fF a side of fixed capacitance on
the secondary, and the varactors, drawn for a short well path, are the
lossiest part of the tank. doc/design_notes.md records the attempts. The
largest oxide voltage of the tank's devices is on a bank switch of an on
bit at the 1.98 V supply of ff_hot, whose gate a clamp in its driver holds
about 0.1 V under the supply.

The two quadrature rows under mismatch are eight fixed-seed samples of the
generator alone at tt, driven by an ideal sine through 200 ohm. Some
mismatch samples of the whole macro, with the buffer driving the generator,
exceed 2 degrees of phase error, and some fall below 30 dB of image
rejection, so neither figure bounds every part.

Phase noise is a Leeson-form estimate from an AC sweep of the loaded tank,
.noise of the running core and the transient amplitude at every band code
and both tuning ends, because ngspice has no periodic noise analysis, plus
the bias-line term: the tail-gate noise from .noise of the bias block times
the measured frequency sensitivity to tail current, as narrowband FM. The
method is in doc/measurement.md.

Every bench but selftest also ran once, outside CI, at four crossing
corners (slow and cold at high supply, fast and hot at low supply, and the
passives against the transistors), on the first release's circuit. Every
row was met there but power at the fast, hot, high-supply crossing, which
counted the bench's LO load. With the LO load AC-coupled, `top` and
`supply` were run again at that crossing, where the macro draws 20.43 mW at
code 7 with the quadrature LO on. The other benches were not run again at
the crossings. The results are in doc/crossings.md.

## Drawn blocks

The core, the bank and the quadrature generator are drawn in Magic Tcl, one script a block, with Magic's device
generators and explicit wires (`make layout`). The coils stay outside as
their lumped model.
The sign-off figures in the table come from each block's extracted layout,
in the `.ci/run` of 23cbc08 (2026-12-25).

| Cell | Size | Contents | Sign-off |
|---|---|---|---|
| rubvco_core | 61.0 x 111.7 um (6,816 um2) | pair interdigitated ABBA in one diffusion with end dummies, primary MIM in two anti-parallel halves, steering with every tail-current strip tapped at both ends and strapped in metal 2, tail and boost units in one array with dummies | `signoff run signoff/rubvco_core.toml`: DRC (Magic and KLayout) clean, LVS matched, pair conductance at the code-3 current 7.43 mS worst (ff_hot) against at least 5.8 mS |
| rubvco_bank | 248.7 x 72.3 um (17,980 um2) | 12 varactors a side, each as 12 devices of two 4 um fingers in shared n-tap rings, seven mirrored MIM and switch slices with each switch as two mirrored halves, bit drivers and per-bit off bias | `signoff run signoff/rubvco_bank.toml`: DRC clean, LVS matched, code-7 Q 26.9 worst (ss_cold) against at least 20, with the well resistance of the drawn varactors |
| rubvco_iqdiv | 79.3 x 195.9 um (15,537 um2) | I and Q latches mirrored about one axis with dummies at the ends of each matched row, the clock fed as a balanced tree from the coupling MIMs, four identical output stages and their wires | `signoff run signoff/rubvco_iqdiv.toml`: DRC (Magic and KLayout) clean, LVS matched, phase error of the block alone 0.25 degree worst (ff_hot) against at most 2 degrees |

The benches and the bank's own configuration simulate the project's
extraction: Magic's netlist and capacitances with the fingers of each
schematic transistor merged into one instance, and, for the bank, the
n-well resistance between each varactor's gates and its tap ring, computed
from the drawn geometry and the kit's n-well sheet resistance
(layout/varactor_well.py). In accumulation the varactor's charge reaches
vss only through that well, so the varactors are drawn as two-finger
devices in shared tap rings, which keeps every gate within 0.56 um of a
tap (doc/design_notes.md).

![rubvco_core](doc/layout_rubvco_core.png)

![rubvco_bank](doc/layout_rubvco_bank.png)

![rubvco_iqdiv](doc/layout_rubvco_iqdiv.png)

## Getting started

rubvco needs the SKY130A kit under `$PDK_ROOT` (default /opt/pdk), ngspice
45 with XSPICE and vlnggen, xschem, Magic, KLayout, Verilator, Icarus
Verilog, OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow)
with Yosys, OpenROAD and OpenSTA, Python 3 with numpy, KLayout's Python
module (for the current-density table) and matplotlib (for the datasheet's
plots), GNU make, and `signoff`, the sign-off command that
judges every figure against the specification. Only SIGNOFF PASS is signed
off.

To build the netlists, the co-simulation library, the layouts and their
extractions, run:

```
make all
```

To simulate the whole circuit at typical (the macro with the self-test
logic in Verilator co-simulation, at code 3 and vtune 0.8 V), run:

```
make top
```

To pass the tests of the measurement scripts, the model and its
characterisation, the finger merge and the self-test logic, run:

```
make test
```

`make sim BENCH=sweep CORNER=ss_cold` runs any other bench at any corner,
`make flow` runs the self-test logic through the OpenROAD flow,
`make model-params` characterises the blocks at tt for the logic bench's
parameter file, and `make crossings` runs the crossing corners. `.ci/run` installs what is
missing, builds everything from source, runs the tests, then `signoff run`
on every configuration in signoff/, and prints signoff/pending.

## Sign-off

`signoff run signoff/rubvco.toml` holds every bench figure against the
limits at tt, ss_cold and ff_hot, with eight fixed-seed mismatch samples
where matching matters. signoff/rubvco_core.toml, signoff/rubvco_bank.toml and
signoff/rubvco_iqdiv.toml check each drawn block alone. An item still open stands in signoff/pending
with its reason.

| Bench | Circuit | Figures |
|---|---|---|
| sweep | tank, bias, buffer with a mixer-like LO load, whole prescaler, codes 0 to 7 at vtune 0.2 and 1.4 V, codes 0 and 7 at 1.4 V kicked at their own upper-mode frequency | band union, least band overlap in LSB steps, buffer swing, wrong-mode points, division error, largest and least amplitude, largest oxide voltage of the varactors, pair and bank switches, lowest off-switch terminal |
| modes | tank, bias, buffer, AC of the primary with the core enabled | loop gain in the wanted and the upper mode |
| phase_noise | tank, bias, buffer at every code and both tuning ends | phase noise at 1 MHz (Leeson term, bias-line term and their sum) with F, QL, Rp and Ps of the worst point |
| startup | tank, bias, buffer from an operating point with en low | settling time and tail-gate droop |
| top | whole macro with the logic, direct LO and then the quadrature LO | frequency, division ratio, power in each LO mode, LO common mode, clk_div after en falls |
| selftest | whole macro in test mode with the short gate | scan word against the edges counted in the retimed gate |
| pushing | tank, bias, buffer at vdd +/- 50 mV | frequency pushing |
| coil | coil model | L, Q and k at 2.44 GHz |
| prescaler_op | bias, buffer, prescaler with a static input | Vds - Vdsat of every stacked device, parked converter margin and level |
| bank_op | bank on the coil's secondary, operating point at every code | least DC bias of an off switch terminal |
| model | blocks characterised through the signoff netlist at the corner and at supply and temperature steps, the model in Icarus, the macro at codes 0, 3, 7 and vtune 0.2, 0.8, 1.4 V and at code 3 away from the corner's own supply and temperature | largest model frequency error at the corner and away from it, largest amplitude error, with every point |
| model_fit | blocks characterised, the model alone at every code | model band union, codes out of order, Kvco at mid band, amplitude at codes 0 and 7 |
| logic | self-test RTL around the model and the reset test, in Icarus | failures, unknown outputs after reset |
| flow | self-test RTL through the OpenROAD flow on sky130hd | setup and hold slack, routing violations |
| supply | macro at code 7 in each LO mode, and at code 3 with en low and with ibias removed | power at code 7 in both LO modes, supply currents for the datasheet |
| iq | whole macro with the quadrature LO on, codes 0 and 7 at the tuning ends, then code 3 with iq_en rising | phase error of Q against I, image rejection, I and Q swing, division ratio, order of I and Q, VCO pulling |
| iq_block | quadrature generator alone, driven by a differential sine at 2.44 GHz through 200 ohm, iq_en low then high | phase error and image rejection (also under mismatch), current with iq_en high and low |
| symmetry | extracted core and bank, AC at codes 0 and 7 | capacitance to ground of tank_p, tank_n, sec_p and sec_n |
| current_density | drawn core's GDS and the schematic's currents at code 7 (no corners) | worst ratio of current to the kit's electromigration limit on the tail-current path |
| vtune_rail | macro with vtune at 0 V and at vdd (no row) | varactor, pair and switch oxide voltages for the absolute-maximum table |
| band_change | macro stepped from code 3 to code 4, running and with en low (no row) | tail gate step, amplitude and start-up across the step |
| core_gm | core fed through the coil, AC at 2.44 GHz (rubvco_core.toml) | negative conductance of the pair at the code-3 current |
| bank_ac | bank, AC at 2.44 GHz (rubvco_bank.toml) | capacitance and Q at code 7 |

Each configuration also plants slips with `[[fault]]` entries: the coil
model with the full resistance in one half of the primary (caught by the
primary Q row), the coil model with one coupling line left out (caught by
the model's band union row `model_union_low`), the falling-count rule of
the self-test made non-strict (caught by the logic bench), a tail unit
of the core wired to the wrong bus (caught by LVS), a probe pad left on the
quadrature generator's lo_q_p output (invisible to LVS, caught by the
block's phase-error row) and one Q load of the generator drawn longer than
its I twin (caught by LVS, which compares resistor lengths).

## Open items

signoff/pending is empty: every row of the specification and of the
project is met on the extracted core, bank and quadrature generator. These
are not met or not built:

- The design targets of the band union (40 MHz of margin at both ends, at
  least 1.5 LSB steps of overlap at every corner and a least amplitude of
  0.65 V) are not reached. They are targets, not rows, and the figures are
  above.
- The quadrature generator loads each buffer output with 35.1 fF on its
  extracted layout, against the 30 fF planned. The buffer's swing rows hold
  with it.
- The macro has no power-down. With en low the core's tail current is
  steered, and the macro still draws 7.21 mA at tt (`supply` bench in the
  same CI run, extracted core, bank and quadrature generator, other blocks
  schematic).
- The bias, buffer and prescaler are not drawn yet, so they are simulated as
  schematics with estimated wire loads.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: core, bias, bank, buffer, CML divider, CML-to-CMOS converter, TSPC divider, quadrature generator |
| spice/ | hand-written levels above them (tank, prescaler, macro) and the coil model |
| layout/ | Magic Tcl scripts of the drawn core, bank and quadrature generator, the finger merge, the varactor well resistance, the current-density table and the layout plot |
| rtl/ | self-test logic, its co-simulation wrapper and the real-number model |
| flow/ | OpenROAD flow script, configuration and constraints of the self-test logic |
| benches/ | ngspice decks and their shared harnesses |
| post/ | measurement scripts that turn bench records into figures, and the model's characterisation |
| tests/ | tests of the measurement scripts, the model, the finger merge and the logic, the logic bench and reset test in tests/logic/, the model parameters of tt in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configurations, the limits, the pending list and the crossing configuration |
| doc/ | datasheet and its plot script, design review, design notes, crossing runs, flow, self-test logic and measurement guides, layout pictures |
