# Control logic on the stock OpenROAD flow

The calibration search (rtl/bacsub_ctrl.sv) is taken from RTL to a routed, filled block
by the kit's stock OpenROAD flow (ORFS in $FLOW_HOME, platform ihp-sg13g2). The script
flow/orfs.py maps the macro's clock to the Liberty corners, runs the flow and reads its
final reports. The transistor benches keep using the netlist of `make ctrl`; this flow
shows that the same RTL also closes as a placed and routed block.

You can run it by hand, in build/flow:

    python3 flow/orfs.py

or as the command bench `flow`, in the bench's own folder:

    signoff sim -j 1 signoff/bacsub.toml flow --corner tt

Nothing of ORFS is copied into the repository. The flow reads flow/config.mk, the SDC
and the three Tcl hooks from flow/, and writes logs, reports and results under the run
folder. It uses two threads (NUM_CORES=2) and takes about a minute.

## Clock period

The macro runs a 1 us cycle at 0.45 V, but the kit's Liberty starts at 1.08 V. The period
given to the flow is the 1 us cycle scaled by the ratio of one gate delay at the macro's
slowest corner to the same delay in the slow Liberty:

    period = 1000 ns / (FO4 at ss_cold, 0.45 V / FO4 in the slow Liberty)

The gate is sg13g2_inv_1 with a fanout of 4, in a chain of six stages, timed at the
fourth. ngspice simulates it at ss_cold as signoff/bacsub.limits.toml defines it (ss, 0 C,
0.45 V), with the kit's mos_ss section and the cell netlist that signoff hands the bench.
The Liberty delay is read from the tables of sg13g2_stdcell_slow_1p08V_125C.lib, with
the input slew iterated until each stage sees its predecessor's output.

| Quantity | Value |
|---|---|
| FO4, ngspice, ss 0 C 0.45 V (mean of rise and fall) | 65.07 ns |
| FO4, slow Liberty, 1.08 V 125 C | 96.7 ps |
| Ratio | 673.1 |
| Liberty clock period | 1.486 ns |

The script also simulates the chain at the Liberty's own conditions (ss, 1.08 V, 125 C)
and prints the result, 121.4 ps. The kit's transistor netlist is thus about 25 % slower
than its Liberty, so the Liberty-based ratio is the larger one and the period the
shorter. A ratio taken from simulation alone (536) would give 1.87 ns.

## Constraints

flow/bacsub_ctrl.sdc reads the period from the environment (BACSUB_PERIOD_NS), which the
script sets.

| Item | Setting |
|---|---|
| Clock CLK | the mapped period, propagated after the tree |
| Inputs | driven by sg13g2_buf_4, 20 % of the period late, 0 early |
| Outputs | 10 fF, 5 % of the period late, 0 early |
| Derate | 5 % early and late, on cells and nets |

The output budget is small because the registers that capture RD_NEXT and WR_NEXT in the
macro are clocked by CLKI, which lags CLK by the custom clock driver's delay. Only their
setup beyond that lag is charged to the logic.

## Flow settings

| Variable | Value | Reason |
|---|---|---|
| CORNERS | slow fast | the stock flow repairs one corner otherwise |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.05, 0.02 ns | repair with some margin at both corners |
| DFF_MAP_FILE | flow/latch_pair.v | each register as two kit latches, as in the benches' netlist |
| DONT_USE_CELLS | NOR3, NOR4, OR3, OR4, NAND4, AND4, A221OI and MUX cells, before the platform's list | the cells that flow/synth.tcl keeps out of the benches' netlist |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | repair after the SDC is read again on the built tree, then hold on REP_Q and CAL |
| SKIP_BUFFER_REMOVAL | 1 | the repair after global routing keeps the buffers placed before it |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty's fanout limit of 8 binds the clock tree too |
| CTS_BUF_LIST | sg13g2_buf_8 | the tree from the same buffer as the netlist's clock buffer |
| MAKE_TRACKS | flow/tracks.tcl | 0.48 um by 0.42 um on Metal1 to Metal5, on the cells' grid |
| FASTROUTE_TCL | flow/fastroute.tcl | layer adjustment 0.3 |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | no decap cells in the fill |
| POST_FINAL_REPORT_TCL | flow/final_checks.tcl | the bench's figures from the final layout |

Each register is a pair of kit latches (sg13g2_dllrq_1 open while CLK is low, then
sg13g2_dlhrq_1 open while it is high), so the timer sees latches. A first latch that
takes REP_Q or CAL is transparent in the low phase and lends its time to the paths
behind it, and the stock repair then finds no setup room for a hold buffer on those
inputs. With the input budget of 0 early, their hold slack behind the clock tree was
-0.13 ns. flow/post_cts.tcl therefore repairs hold once more on the nets that drive
those latches' D pins alone (it follows the input buffers and any buffer that placement
put behind them), every other net held, with 0.15 ns kept for the routed wires, and
marks the delay cells that it places so that the repair after global routing keeps
them. CAL's path to AZ and PARK does not pass them. In the run below it placed four
sg13g2_dlygate4sd3_1, two of them in series on REP_Q: 1.23 ns in the slow Liberty,
about 830 ns at ss_cold, 0.45 V by the ratio above. They exist only in the routed
block; the transistor netlist of `make ctrl`, which every bench simulates, has none.
Whether the replica settles REP_Q early enough for them at ss_cold is not simulated.

flow/final_checks.tcl runs at the end of the flow's final report, on the filled layout
with the extracted parasitics. It counts the signal nets that join pins but carry no
wire, runs the antenna check, and records the worst setup and hold slack of each corner
in the metrics file 6_report.json and in reports/.../6_corners.rpt.

## Figures

The bench prints these as `name = number` lines. Violations add the detailed router's
final DRC count (5_2_route.json), the antenna nets and the unrouted nets. Each slack is
the worse of setup and hold at that corner. The derate is read back from the flow's
6_final.sdc, and a missing or unreadable report stops the bench with a non-zero exit.

Run: the flow bench in the clean-clone CI run of commit 7602d8e, on two threads, the
flow alone 1.7 minutes.

| Figure | Value | Limit |
|---|---|---|
| violations (DRC 0, antenna 0, unrouted 0) | 0 | at most 0 |
| slack_slow_ns (setup 0.0000, hold 0.2841) | 0.0000 | at least 0 |
| slack_fast_ns (setup 0.0368, hold 0.1181) | 0.0368 | at least 0 |
| derate_pct | 5 | at least 5 |

The block holds 161 cells (2324 um2). The slow corner's setup slack is 0 on REP_Q's path
into the first latch of rep_sample, through the two delay cells of the hold repair: data
arrive while that latch is open and borrow 0.54 ns of the 0.57 ns that it allows. The
clock tree is three sg13g2_buf_8 levels (0.35 ns of latency at the slow corner).
