* whole-filter fixture with ladder_ctrl cosimulated through d_cosim, for every transient bench but
* start-up and power, which take ladder_fixture_cells.spice
* ngspice keeps the first of two definitions of a subcircuit without an error, so each variant brings
* its own ladder_ctrl ahead of the common part and a deck includes exactly one variant
* (tests/test_fixtures.py reads every bench for that).
.include $ROOT/benches/ladder_ctrl_cosim.spice
.include $ROOT/benches/ladder_fixture_common.spice
