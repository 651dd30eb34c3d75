* fifth-order fixture with ladder_ctrl cosimulated through d_cosim, for every transient bench but
* power, which takes fixture_cells.spice; a deck includes exactly one of the two
.include $ROOT/benches/ladder_ctrl_cosim.spice
.include $ROOT/benches/cheb5/fixture_common.spice
