# Control logic

ladder_ctrl (`rtl/ladder_ctrl.sv`) is the only digital block of the macro. It stretches the codec's
power-on reset into the integrator reset int_rst and registers the trim code for the trim DAC. When
rst_n falls, int_rst rises at once through the asynchronous clear of a two-stage synchroniser. When
rst_n rises again, the synchroniser lets go on the second clock edge and a 3-bit counter holds int_rst
for 8 more periods, so int_rst falls on the 10th rising edge after rst_n. The trim register reads 16
(mid-scale) while the synchroniser holds, and from then on it takes trim_in on every rising edge, so a
new code reaches the DAC in one step rather than bit by bit.

| Pin | Direction | Description |
|---|---|---|
| clk | input | 128 kHz clock, shared with the codec's DSP |
| rst_n | input | reset from the codec, low active, asserted asynchronously |
| trim_in[4:0] | input | trim code from the DSP, offset binary |
| int_rst | output | shorts every integrating capacitor while high |
| trim[4:0] | output | registered code into the trim DAC |

## Layout

`make flow` takes the block through the stock OpenROAD flow ($FLOW_HOME) on sky130hd into
`build/flow/`, and `make flow-picture` redraws `doc/ladder_ctrl.png` from its GDS. The script is
`flow/run.sh` with `flow/config.mk` and `flow/constraint.sdc`. Synthesis reads the SystemVerilog
through slang. The flow repairs the slow and fast corners together: ss at 100 C and 1.60 V, just
beyond the specification's slow end, and ff at -40 C and 1.95 V, the kit's fastest view, which is
30 mV short of 1.98 V. Hold is repaired once
the clock tree is built, with the SDC read again so that the port budgets count from the tree
(`flow/post_cts.tcl`). `flow/slack.tcl` runs in the final report's session and writes the worst slack
of each corner, because the flow's own metrics give only the worst over both.

| Constraint | Value | Why |
|---|---|---|
| Clock | 7812.5 ns | 128 kHz at the pin |
| Derate | 0.95 early, 1.05 late, cells and nets | the specification's 5% |
| Clock uncertainty, repair margins | 0.1 ns each for setup and hold | hold margin beyond the derate |
| Input delay of rst_n and trim_in | 0 to 1953 ns (a quarter period) | the DSP launches them on the same edge from its own flops |
| Output delay | 0 to 3906 ns (half the period) | int_rst and trim drive static analog controls through ladder3's buffers |
| Output load | 20 fF | buffer gates of a few fF and their wire |
| Input driver | sky130_fd_sc_hd__buf_2 | |

The port delays count from the mean clock arrival at the registers (`at_mean_arrival` of the sign-off
tool's SDC helpers). The -min of 0 means that hold is checked against a change right at the edge,
since the DSP's fastest clock-to-output time is not known here. Removal from rst_n is not checked,
because the synchroniser takes a release anywhere in the period. Recovery stays checked.

The synthesised block has 18 cells, 11 of them flip-flops. The routed block is 50 um square and
holds 42 cells besides its 16 tap cells and the fill: the 18 of synthesis, 12 port buffers (which the
hold repair sized as delay buffers), 8 hold buffers on trim_in and the synchroniser's outputs, and 4
cells of the clock tree.

| Figure | Slow | Fast | Row |
|---|---|---|---|
| Worst setup slack | 3904.23 ns | 3905.53 ns | logic_setup, at least 0 |
| Worst hold slack | 0.821 ns | 0.187 ns | logic_hold, at least 0 |
| Routing DRC, antenna, max slew, capacitance and fanout violations | 0 | | logic_route, at most 0 |

These come from `signoff sim signoff/ladder.toml flow --corner tt` on a clean clone of commit
c542cb4, on the routed layout with the parasitics that OpenRCX extracted in the final report. The
setup figure is the output path against its half-period budget. The flow command (`benches/flow.py`)
runs the whole flow in its own run folder and reads the router's log and DRC report, the final report
and the slack report. It fails with no figure if the flow fails or a report is missing or unreadable,
and also if the final SDC lacks the 5% derates. The run took 80 s of user and 12 s of system CPU, most
of it in pin access and detailed routing.

![ladder_ctrl after routing](ladder_ctrl.png)

## Logic bench

`benches/logic_tb.sv` is a self-checking Icarus bench around ladder_ctrl and the ladder's real-number
model (`model/ladder3_model.sv`). The logic command (`benches/logic.py`) runs it on the RTL and on the
synthesised netlist of the flow (`1_2_yosys.v`, made in the command's own run folder, with the kit's
cell models at unit delay), and adds the failed checks of both. It checks the following.

- int_rst rises and trim reads 16 within 50 ns of rst_n falling, with no clock edge in between, at
  power-up with unknown registers and at three later resets.
- After rst_n rises at 0.1, 0.5 and 0.9 of a period past an edge, int_rst stays high for 9 edges and
  falls on the 10th, within 50 ns of that edge. trim reads 16 after the first two edges and trim_in
  from the third.
- A 200 ns rst_n pulse between two edges asserts int_rst and starts the same count.
- For all 32 codes, trim holds its old value after trim_in changes at mid-period and takes the new one
  at the next rising edge.
- With the model's parameters (charge-equation capacitors, ideal OTAs and the nominal trim step of
  1.5 mV), the output 512 periods after each code lies within 1% of a step of (code - 16) times the
  step, and each of the 31 steps is within 1% of the step with its sign.

logic.unknown_outputs counts the output bits that are x or z at any sample after the first reset, in
both views. The DSP's trim_in starts unknown, so a trim register without a reset would show there.
On commit c542cb4 the bench runs 270 checks in each view, with 0 failures and 0 unknown outputs, in
9 s of CPU with the synthesis.

The planted fault `tests/faults/ctrl_early_release.patch` releases int_rst one period early. On a patched copy the
logic command gives 16 failures (8 in each view), so the logic_bench row catches it.
