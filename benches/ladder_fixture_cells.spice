* whole-filter fixture with ladder_ctrl as the kit cells' transistors (make logic), for start-up and
* power, so that the reset release is shown on transistors and the logic's current is counted
.include $ROOT/build/logic/ladder_ctrl.spice
.include $ROOT/benches/ladder_fixture_common.spice

* The kit's flops keep their state at the clock edges only with breakpoints after each edge and an
* integration that does not ring on their internal nodes, checked against the trapezoidal rule at
* trtol 1 (doc/notes.md). Otherwise the synchroniser's first flop fell back to 0 with its input high,
* the counter skipped or counted on falling edges, or data raced through both synchroniser flops on
* one edge, and the release came early, late or never. Gear at trtol 7 works too, at 1.5 times the
* CPU time of the trapezoidal rule at the fixture's trtol 14 damped by xmu 0.45.
.options xmu=0.45

* breakpoints 0.8, 1.6 and 2.4 ns after each clock edge, for the time grid only (drives nothing)
vgrid grid 0 pulse(0 1 0 0.8n 0.8n 0.8n 3.90625u)
