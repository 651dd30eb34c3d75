* whole-filter fixture with ladder_ctrl as the kit cells' transistors (make logic), for start-up and
* power, so that the reset release is shown on transistors and the logic's current is counted
.include $ROOT/build/logic/ladder_ctrl.spice
.include $ROOT/benches/ladder_fixture_common.spice

* Breakpoints at 0.8, 1.6 and 2.4 ns after each clock edge, for ngspice's time grid only (the source
* drives nothing). Without them the steps that suit the analog blocks stepped over the flops'
* internal switching just after an edge, the counter's flops let data through on the falling edge,
* and the start-up bench saw the release a period late at tt and 14 periods late at ss_cold.
vgrid grid 0 pulse(0 1 0 0.8n 0.8n 0.8n 3.90625u)
