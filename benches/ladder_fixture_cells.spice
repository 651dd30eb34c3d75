* whole-filter fixture with ladder_ctrl as the kit cells' transistors (make logic), for start-up and
* power, so that the reset release is shown on transistors and the logic's current is counted
.include $ROOT/build/logic/ladder_ctrl.spice
.include $ROOT/benches/ladder_fixture_common.spice
