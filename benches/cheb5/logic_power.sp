power of ladder_ctrl alone as the kit's transistors, with the variant's pin drive and window
.param ain=0 fin=1k ain2=0 fin2=8k ripple=0 fripple=1k vstart={vdd} tramp=1u release=10u tsupply=1 vdd2={vdd}
.param b4=1 b3=0 b2=0 b1=0 b0=0 tcode=1 c4={b4} c3={b3} c2={b2} c1={b1} c0={b0}
.include $ROOT/build/logic/ladder_ctrl.spice

vramp vdd 0 pwl(0 {vstart} {tramp} {vdd})
.include $ROOT/benches/filter_logic.spice
* the fixture's output loads need a DC path here, with no filter to give one
rloadp outp 0 1g
rloadn outn 0 1g

xctrl vdd 0 clk rst_n trim4 trim3 trim2 trim1 trim0 int_rst t4 t3 t2 t1 t0 ladder_ctrl
* int_rst and the registered code drive a few gates and their wires in ladder5; after the release
* they stay still, so these loads draw nothing in the window
cint int_rst 0 20f
ct4 t4 0 20f
ct3 t3 0 20f
ct2 t2 0 20f
ct1 t1 0 20f
ct0 t0 0 20f

* the kit's flops need the damping and time grid of fixture_cells.spice
.options xmu=0.45
vgrid grid 0 pulse(0 1 0 0.8n 0.8n 0.8n 3.90625u)

.save v(vdd) i(vramp)
.control
tran 100n 1.84375m 0 500n
let draw = -v(vdd) * i(vramp)
meas tran logic_w avg draw from=1.7421875m to=1.84375m
let logic = logic_w * 1e3
echo "logic_mw = $&logic"
.endc
.end
