* phase_gen: non-overlap, early-to-late lead and output edges

* 128 kHz clock through 1 kohm with 2 ns edges
.param period=7.8125u
vsup vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 1u 2n 2n {period/2-2n} {period})
rclk clk_src clk 1k

xdut vdd 0 clk p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b phase_gen

* each output drives the gates of about 30 transmission gates plus wire
cp1e p1e 0 0.5p
cp1eb p1e_b 0 0.5p
cp1 p1 0 0.5p
cp1b p1_b 0 0.5p
cp2e p2e 0 0.5p
cp2eb p2e_b 0 0.5p
cp2 p2 0 0.5p
cp2b p2_b 0 0.5p

.save v(vdd) v(clk) v(p1e) v(p1e_b) v(p1) v(p1_b) v(p2e) v(p2e_b) v(p2) v(p2_b)

.control
tran 0.5n 17.5u

* second period: clk falls near 12.72 us (phase 1 to 2) and rises near 16.63 us (2 to 1)
let fall_at = 1u + 1.5*7.8125u - 50n
let rise_at = 1u + 2*7.8125u - 50n
.endc
.include $ROOT/benches/phase_gen_measure.spice
.end
