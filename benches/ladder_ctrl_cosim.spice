* ladder_ctrl as its synthesised netlist of kit cells, run by Icarus inside ngspice (d_cosim)
* Kept under benches/ because it is a simulation model of the logic, not a circuit of the macro. The
* transistor version of the same netlist is build/logic/ladder_ctrl.spice (make logic).

* the d_cosim model, written by make logic with the path of the compiled netlist
.include $ROOT/build/logic/ladder_ctrl_cosim.model

* With an XSPICE device in the deck ngspice takes xtrtol in place of trtol, and its default of 1
* costs a whole-filter transient three to four times its CPU time. 14 is the trtol that the shared
* fixture sets for the decks without XSPICE devices (ladder_fixture_common.spice, doc/notes.md).
.control
set xtrtol=14
.endc

.subckt ladder_ctrl vdd vss clk rst_n trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 int_rst trim4 trim3 trim2 trim1 trim0

* inputs
* One threshold at half the supply, as a kit gate switches. Two thresholds would give an unknown
* state between them, which the flops read as a second clock edge.
ain [%vd(clk vss) %vd(rst_n vss) %vd(trim_in4 vss) %vd(trim_in3 vss) %vd(trim_in2 vss) %vd(trim_in1 vss) %vd(trim_in0 vss)]
+ [dclk drst_n din4 din3 din2 din1 din0] ladder_ctrl_in
.model ladder_ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* the logic, each vector from its top bit; int_rst and trim4 leave it inverted (see the wrapper)
acore [dclk drst_n din4 din3 din2 din1 din0] [dint_b dq4_b dq3 dq2 dq1 dq0] ladder_ctrl_vvp

* outputs
* At the supply's own level, with 0.2 ns edges through 1 kohm: the typical Liberty gives a
* dfrtp_1 output 0.1 to 0.2 ns into 10 to 25 fF, and the gates that take them are about 10 fF or less.
aout [dint_b dq4_b dq3 dq2 dq1 dq0] [uint_b uq4_b uq3 uq2 uq1 uq0] ladder_ctrl_out
.model ladder_ctrl_out dac_bridge out_low=0 out_high=1 t_rise=0.2n t_fall=0.2n
bint sint vss v = v(vdd, vss) * (1 - v(uint_b))
bq4 sq4 vss v = v(vdd, vss) * (1 - v(uq4_b))
bq3 sq3 vss v = v(vdd, vss) * v(uq3)
bq2 sq2 vss v = v(vdd, vss) * v(uq2)
bq1 sq1 vss v = v(vdd, vss) * v(uq1)
bq0 sq0 vss v = v(vdd, vss) * v(uq0)
rint sint int_rst 1k
rq4 sq4 trim4 1k
rq3 sq3 trim3 1k
rq2 sq2 trim2 1k
rq1 sq1 trim1 1k
rq0 sq0 trim0 1k
.ends ladder_ctrl
