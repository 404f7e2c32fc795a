# Logic flow

brolift_logic goes through the stock OpenROAD flow (OpenROAD-flow-scripts, under `FLOW_HOME`) on
sky130hd. `python3 flow/run.py` runs the flow in build/flow/work, or in `$SIGNOFF_DIR/orfs` under
signoff, and never writes into the flow's own tree. flow/config.mk names the design, and
flow/constraint.sdc holds the constraints. Yosys reads rtl/brolift_logic.sv with its include
rtl/brolift_start_coeffs.svh through read_slang. The script prints four slacks and a violation count,
read from the flow's own reports, and exits non-zero when the flow fails or a figure can't be read.
The flow's `make lvs` fails as installed, so we don't use it.

## Floorplan

| Item | Value |
|---|---|
| Cells after synthesis | 6401, 63 000 um2 |
| Core utilisation asked, placement density | 35%, 0.50 |
| Die | 428.2 um square, core margin 2 um |
| Cells after routing | 8968 with taps, buffers and three antenna diodes, 70 100 um2, 39% of the core |
| Threads | one (`NUM_CORES=1`) |

## Corners

The flow repairs and reports both corners in one session (`CORNERS = slow fast`).

| Corner | Liberty | Reason |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | at 1.60 V the ss cells are slower cold than at 100 C |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | the fastest view of the kit |

Synthesis maps to the platform's typical view.

## Constraints

The clock clk is PHI1, 100 ns with the falling edge at 48 ns, as the bench clock gives it between its
1.5 ns gaps to PHI2. The logic uses both edges, so paths of half a period between them are intended.
The SDC derates every cell and net delay by 5%, early and late (`set_timing_derate -early 0.95` and
`-late 1.05`), so repair and the final reports see the derate at both corners.

| Ports | Constraint | Reason |
|---|---|---|
| clk | 100 ns, waveform 0 and 48 ns, uncertainty 0.2 ns setup and 0.05 ns hold | PHI1 from the system |
| d1, d3, d5, d7 | input delay 0 to 5 ns after the falling edge | the odd stages decide when PHI1 falls and their SR latches hold the bits for a period |
| d2, d4, d6, df | input delay -1.5 to 3.5 ns about the rising edge | the even stages and the flash decide when PHI2 falls, 1.5 ns ahead of PHI1 rising |
| cal_start | input delay 0 to 20 ns after the rising edge | synchronous, from a system register on PHI1 |
| rst_n, pd | max delay 10 ns to their registers, no removal check | asynchronous, and pd is synchronized inside |
| cal, cal_level, cal_step, cal_down, cal_d1, preset | output delay 10 ns before the falling edge | the stage-1 decode needs them settled before PHI1 falls |
| dout, valid, ovr, cal_busy | output delay 20 ns before the next rising edge | the system registers the word on PHI1 |

Inputs are driven by an inv_2 (clk by a clkbuf_4), and every output carries 20 fF.

## Hooks

- The stock global-route step redefines clk with the default waveform when it writes its reference
  clock periods, which would move the falling edge to 50 ns for routing and the final reports.
  flow/restore_clock.tcl (`POST_GLOBAL_ROUTE_TCL`) reads the SDC again right after it.
- The stock final report gives the worst path over both corners together. flow/corner_report.tcl
  (`POST_FINAL_REPORT_TCL`) reports the three worst paths of each path group, setup and hold, at each
  corner in the same session, on the routed design with its extracted parasitics, into
  reports/.../6_corners.rpt. The script takes the worst slack of each corner and check from there.
- route_violations adds the detailed router's remaining DRC violations (its metric, which must agree
  with the entries of its DRC report) and the pins that its final antenna check flags.

## Results

The run was `signoff sim build/flow/cfg.toml flow --corner tt`, the bench configuration with the
flow bench added, on the logic with the calibration engine. The corner does not bear on the flow.
The figures are OpenSTA's on the routed layout with its extracted parasitics.

| Figure | Value |
|---|---|
| setup_slack_slow_ns | 5.9262 |
| hold_slack_slow_ns | 0.7730 |
| setup_slack_fast_ns | 8.8563 |
| hold_slack_fast_ns | 0.1949 |
| route_violations | 0 |

The worst setup slack at each corner is the 10 ns bound on rst_n, whose release reaches the
accumulator registers in about 4 ns at the slow corner. The worst register path, from the back-end
word through the LMS products into the eta3 candidate, has 15.0 ns left at the slow corner. The worst
hold paths run between neighbouring registers of the calibration tag line. The router ended with no
violation, after the repair step put three antenna diodes in and routed again.

The run took 49 CPU-minutes (user and system time of `command time -v` around the signoff command)
and 50 minutes of wall time on a shared machine. Pin access took 24 of them, because the flow runs it
for global routing, for detailed routing and again after the antenna repair, at 7 to 9 minutes each.
The detailed router's passes took most of the rest, and synthesis 1.4 minutes. Detailed routing that
reuses the access points of global routing (`-no_pin_access`) stopped with DRT-0218, so we keep the
stock steps. A trial with 45% utilisation, density 0.65 and area-oriented synthesis began detailed
routing with 2243 violations against 2012 and was stopped there.
