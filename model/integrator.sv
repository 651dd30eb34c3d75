// One integrator of the ladder as a real-number model: the OTA with finite gain, input offset and
// single-pole settling, the integrating capacitor and the summing node with everything on it.
// Every voltage is differential and every capacitor is one side's value in farads. The output is
// taken at the falling edge of phase, the end of the transfer. far is the voltage at the far end of
// the unswitched zero-forming capacitor now and w its value at the end of the transfer. base and
// slope give the settled output as an affine function of w, so that the ladder can solve two
// integrators that transfer in the same phase exactly.
module integrator (
  input  logic phase,
  input  logic rst,
  input  real  ci,
  input  real  cz,
  input  real  cself,
  input  real  cswitched,
  input  real  csum,
  input  real  cgate,
  input  real  gain,
  input  real  gbw,
  input  real  settle_time,
  input  real  offset,
  input  real  charge,
  input  real  far,
  input  real  w,
  output real  v,
  output real  base,
  output real  slope
);

  localparam real PI = 3.14159265358979323846;

  // cself is a switched branch from the own output (a delay-free termination) and is counted in
  // cswitched as well; charge is what the other branches bring, the sum of C (x_before - x_after).
  real v_state = 0.0;
  real c_static, c_total, denominator, beta, residue, v_final;

  assign v = v_state;

  // charge balance of the summing node and the top plates over one transfer
  // The virtual ground sits at offset - v / gain, so every capacitor on it takes part in the balance.
  always @* begin
    c_static = ci + cz + csum + cgate;
    c_total = c_static + cswitched;
    denominator = ci + cself + c_total / gain;
    base = (ci * v_state + c_static * v_state / gain + cswitched * offset + cz * far + charge)
           / denominator;
    slope = -cz / denominator;
  end

  // settling in the transfer phase, with the loop's feedback factor
  always @* begin
    beta = (ci + cself) / c_total;
    residue = $exp(-settle_time * 2.0 * PI * gbw * beta);
  end

  // reset ties the summing node to the output, which then sits on the OTA's offset
  always @(posedge rst) v_state <= offset * gain / (1.0 + gain);

  always @(negedge phase) begin
    v_final = base + slope * w;
    if (rst) v_state <= offset * gain / (1.0 + gain);
    else     v_state <= v_final + residue * (v_state - v_final);
  end

endmodule
