* whole-filter fixture shared by the transient benches, included by one of the two variants that
* bring ladder_ctrl (ladder_fixture.spice or ladder_fixture_cells.spice)
* integ2 is a listed cell, so the sign-off netlist brings it and this file never includes it
.include $ROOT/cells/integ1.spice
.include $ROOT/cells/integ3.spice
.include $ROOT/cells/ladder3.spice

.include $ROOT/benches/filter_supply.spice
.include $ROOT/benches/filter_input.spice
.include $ROOT/benches/filter_logic.spice

xdut vdd 0 inp inn outp outn vcm iref clk rst_n trim4 trim3 trim2 trim1 trim0 ladder3
