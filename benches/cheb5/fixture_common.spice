* whole-filter fixture of the fifth-order variant, included by fixture.spice or fixture_cells.spice
.include $ROOT/cells/c5i1.spice
.include $ROOT/cells/c5i24.spice
.include $ROOT/cells/c5i3.spice
.include $ROOT/cells/c5i5.spice
.include $ROOT/cells/ladder5.spice

.include $ROOT/benches/filter_supply.spice
.include $ROOT/benches/filter_input.spice
.include $ROOT/benches/filter_logic.spice

xdut vdd 0 inp inn outp outn vcm iref clk rst_n trim4 trim3 trim2 trim1 trim0 ladder5
