* fifth-order fixture with ladder_ctrl as the kit cells' transistors (make logic), for power, so
* that the logic's current is counted
.include $ROOT/build/logic/ladder_ctrl.spice
.include $ROOT/benches/cheb5/fixture_common.spice

* the damping and the time grid that the kit's flops need, as in ladder_fixture_cells.spice
.options xmu=0.45
vgrid grid 0 pulse(0 1 0 0.8n 0.8n 0.8n 3.90625u)
