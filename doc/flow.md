# Self-test logic flow

The self-test logic (rtl/rubvco_selftest.sv) is synthesised, placed and routed on sky130hd by the kit's stock OpenROAD flow ($FLOW_HOME). flow/config.mk holds the design settings and flow/rubvco_selftest.sdc the constraints. The floorplan follows the cell area at 45% core utilisation, so the die grows with the logic instead of being fixed. The flow repairs timing at a slow and a fast corner in one session, and the routed result is then timed again with each corner loaded alone.

## Running the flow

Run it from the project root:

```sh
bash flow/run.sh
```

The script starts from an empty build/flow/work, runs the flow on two cores and prints its progress. It then times the routed netlist with OpenSTA (flow/timing.tcl) at each corner and ends with three lines of the form `name = value`, for setup_slack_ns, hold_slack_ns and route_violations.

The slacks are the worst of both corners, and the violation count is that of the detailed router's report (5_route_drc.rpt), checked against the router's last iteration in its log. The script exits non-zero, and prints no figure, when a step fails, a report is missing, check_setup finds an untimed endpoint or a number cannot be read. A whole run takes about 2 minutes.

In sign-off the same script is the command bench flow of signoff/rubvco.toml. To run it alone:

```sh
signoff sim signoff/rubvco.toml flow --corner tt --samples 0
```

| Output | Contents |
|--------|----------|
| build/flow/flow.log | the flow's own log |
| build/flow/work | results, reports and logs of every stage (6_final.odb, 6_final.gds, 6_final.spef) |
| build/flow/timing_slow.rpt, timing_fast.rpt | worst paths of every group and the electrical violators |
| build/flow/timing_slow.checks, timing_fast.checks | check_setup output, empty when every endpoint is timed |

The constraints name the registers gate, clear and count[*] of the RTL. If one of these names no longer matches, reading the SDC stops the flow, because an exception that matches nothing would leave its paths timed as synchronous.

## Corners and parasitics

| Corner | Liberty | Role |
|--------|---------|------|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | setup, the project's ss_cold corner |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | hold |

The slow corner is cold because at 1.60 V the cells are slower at -40 C than at 100 C. On the same layout the setup slack is 0.47 ns with ss_n40C_1v60 and 0.72 ns with ss_100C_1v60.

Both corners use the flow's own extraction of the routed layout (OpenRCX with the platform's rules, 6_final.spef). Each corner is timed with a derate of 0.95 early and 1.05 late on cell and net delays. The SDC sets the same derate, so that the flow repairs what is then judged.

## Clocks

| Clock | Port | Period | Note |
|-------|------|--------|------|
| ref_clk | ref_clk | 25.0 ns (40 MHz) | tester reference, sequencer and scan shifter |
| clk_div | clk_div | 5.0 ns (200 MHz) | VCO over 16, retiming, clear synchroniser and counter |

clk_div is timed at 200 MHz, above the 170 MHz of the specification, because code 0 at the fast corner and at the crossings already reaches about 182 MHz. Both clocks have an uncertainty of 0.2 ns for setup and 0.05 ns for hold, and both are propagated after the clock tree is built.

## Ports

| Ports | Clock | Max | Min |
|-------|-------|-----|-----|
| every input except the clocks | ref_clk | 5.0 ns | 0.0 ns |
| band[2:0], scan_out, scan_valid, pass, done | ref_clk | 5.0 ns | 0.0 ns |
| gate_retimed | clk_div | 1.0 ns | 0.0 ns |

Every input, the clocks too, is driven by a sky130_fd_sc_hd__buf_2 and every output carries 10 fF. Once the tree is built, the port delays count from the register clock pin nearest the mean clock arrival (at_mean_arrival of /opt/signoff/sdc.tcl), so that the tree's latency does not eat into the budgets. For that reason the flow skips its own repair after clock tree synthesis and runs it in flow/post_cts.tcl, after the SDC has been read again.

## Exceptions

The two clock domains are asynchronous to each other. No clock group is set, because a group would remove the bound on each crossing. Every crossing has a maximum delay and no hold check instead.

| From | To | Constraint | Reason |
|------|----|------------|--------|
| gate | gate_meta | max 5.0 ns, data path only, no hold | first stage of the two-flop retiming |
| clear | clear_meta, count_clear (asynchronous set) | max 5.0 ns, data path only, no hold | the clear is asserted asynchronously and released by the synchroniser |
| rst_n | gate_meta, gate_retimed (asynchronous reset) | max 10.0 ns with the 5 ns input delay, no hold | released while their D input is low |
| count[11:0] | ref_clk registers | max 25.0 ns, data path only, no hold | quasi-static, taken 4 ref_clk cycles after the gate fell |
| band_in[2:0] | band[2:0] | max 13.0 ns with the 5 ns input and output delays | normal-mode multiplexer, about 2 ns inside the block |

gate_meta to gate_retimed, clear_meta to count_clear and the counter are timed inside clk_div. The asynchronous reset of the counter by count_clear keeps its recovery and removal checks.

## Layout settings

| Setting | Value | Reason |
|---------|-------|--------|
| CORE_UTILIZATION | 45 | small die (100.5 um square for 68 registers) |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.1 ns | margin for the change from the flow's estimate to the final extraction |
| SKIP_CTS_REPAIR_TIMING | 1 | timing is repaired in flow/post_cts.tcl |
| padding of sky130_fd_sc_hd__conb_1 | 1 site each side | next to some cells the tie cell breaks npc.2 |
| DETAILED_ROUTE_END_ITERATION | 20 | bounds the router by iterations |
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |

The flow's `make lvs` target fails as installed, so it is not run.

## Results

The last run was made on 25 December 2026 by `signoff sim CONFIG flow --corner tt --samples 0`, where CONFIG was a copy of signoff/rubvco.toml with the flow bench added. The bench runs `bash flow/run.sh`. The figures come from the routed self-test logic on sky130hd (rtl/rubvco_selftest.sv with the pass rules, 68 registers), timed with 6_final.spef.

| Figure | Slow | Fast | Reported |
|--------|------|------|----------|
| worst setup slack | 0.4717 ns | 2.0907 ns | 0.4717 ns |
| worst hold slack | 0.0746 ns | 0.1047 ns | 0.0746 ns |
| detailed-routing violations | | | 0 |

The worst setup path is the normal-mode band multiplexer (band_in to band). The worst hold check is the removal check of the counter's asynchronous reset by count_clear. The run took 115 s on two cores, of which the flow took 113 s. The flow bench of `signoff run signoff/rubvco.toml` in `.ci/run` on a clean clone of commit c71829c (2026-12-25) printed the same three figures.
