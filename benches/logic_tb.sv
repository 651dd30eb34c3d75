// Self-checking bench of ladder_ctrl around the ladder's model, for its RTL and its synthesised netlist
`timescale 1ns / 1ps

module ladder_ctrl_tb;

  localparam realtime PERIOD = 7812.5;
  localparam int SYNC_STAGES = 2;
  localparam int STRETCH = 8;
  localparam int RELEASE_EDGES = SYNC_STAGES + STRETCH;
  localparam logic [4:0] TRIM_RESET = 5'd16;
  localparam int OUTPUTS = 6;
  // Every sample is taken this long after the event, well past the netlist's unit delays.
  localparam realtime SETTLE = 50;
  // periods for the ladder to settle after a code step, as in the model's tone bench
  localparam int SETTLE_PERIODS = 512;
  localparam real STEP_TOLERANCE = 0.01;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  // The DSP's pins are unknown until it leaves its own reset.
  logic [4:0] trim_in = 'x;
  wire int_rst;
  wire [4:0] trim;

  ladder_ctrl dut (.clk, .rst_n, .trim_in, .int_rst, .trim);

  // the ladder's real-number model behind the control, with no input
  real vin = 0.0;
  real vout;
  ladder3_model ladder (.clk, .int_rst, .trim, .vin, .vout);

  always #(PERIOD / 2) clk = ~clk;

  // bookkeeping
  int checks = 0;
  int failures = 0;
  bit reset_applied = 1'b0;
  logic [OUTPUTS-1:0] unknown = '0;
  realtime last_rise = -1;
  realtime last_release = -1;

  always @(posedge clk) last_rise = $realtime;
  always @(negedge int_rst) last_release = $realtime;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.3f ns: %s (int_rst %b, trim %b)", $realtime, what, int_rst, trim);
    end
  endtask

  // unknown outputs, a settle time after each clock edge once the reset has been applied
  task automatic sample_unknown();
    logic [OUTPUTS-1:0] outputs;
    outputs = {int_rst, trim};
    if (reset_applied)
      for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
        if ($isunknown(outputs[bit_index])) unknown[bit_index] = 1'b1;
  endtask

  always @(clk) begin
    #(SETTLE);
    sample_unknown();
  end

  // rst_n falls between edges: int_rst and the reset code must follow without a clock edge
  task automatic assert_reset(input string what);
    realtime fall;
    rst_n = 1'b0;
    fall = $realtime;
    reset_applied = 1'b1;
    #(SETTLE);
    sample_unknown();
    check(last_rise < fall, {what, ": no clock edge before the check"});
    check(int_rst === 1'b1, {what, ": int_rst asserted without a clock edge"});
    check(trim === TRIM_RESET, {what, ": trim reads 16 in reset"});
  endtask

  // rst_n rises here, between edges: int_rst must stay high for RELEASE_EDGES - 1 edges and fall
  // on the next one, and trim must hold the reset code until the synchroniser lets go
  task automatic release_now(input logic [4:0] code, input string what);
    realtime edge_time;
    trim_in = code;
    rst_n = 1'b1;
    #(SETTLE);
    check(int_rst === 1'b1, {what, ": int_rst held when rst_n rises"});
    check(trim === TRIM_RESET, {what, ": trim reads 16 when rst_n rises"});
    for (int count = 1; count <= RELEASE_EDGES; count++) begin
      @(posedge clk);
      edge_time = $realtime;
      #(SETTLE);
      check(int_rst === (count < RELEASE_EDGES),
            $sformatf("%s: int_rst after edge %0d of %0d", what, count, RELEASE_EDGES));
      check(trim === (count <= SYNC_STAGES ? TRIM_RESET : code), $sformatf("%s: trim after edge %0d", what, count));
    end
    check(last_release >= edge_time && last_release <= edge_time + SETTLE,
          {what, ": int_rst falls on the clock edge"});
  endtask

  // the same at a fraction of the period after a rising edge
  task automatic release_at(input real phase, input logic [4:0] code, input string what);
    @(posedge clk);
    #(phase * PERIOD);
    release_now(code, what);
  endtask

  // a new code one edge after it is set, never before
  task automatic register_code(input logic [4:0] code);
    logic [4:0] held;
    @(negedge clk);
    held = trim;
    trim_in = code;
    #(SETTLE);
    check(trim === held, $sformatf("code %0d: trim holds until the edge", code));
    @(posedge clk);
    #(SETTLE);
    check(trim === code, $sformatf("code %0d: trim follows trim_in one edge later", code));
    check(int_rst === 1'b0, $sformatf("code %0d: int_rst stays low", code));
  endtask

  // the output step of every code, against the trim_step of the model's parameters
  task automatic output_steps(input real trim_step);
    real level [32];
    real expected;
    for (int code = 0; code < 32; code++) begin
      @(negedge clk);
      trim_in = 5'(code);
      repeat (SETTLE_PERIODS) @(posedge clk);
      #(SETTLE);
      level[code] = vout;
    end
    for (int code = 0; code < 32; code++) begin
      expected = (code - int'(TRIM_RESET)) * trim_step;
      check(abs(level[code] - level[TRIM_RESET] - expected) <= STEP_TOLERANCE * abs(trim_step),
            $sformatf("code %0d: output %0.4f mV from code 16, expected %0.4f", code,
                      1e3 * (level[code] - level[TRIM_RESET]), 1e3 * expected));
      if (code > 0)
        check(abs(level[code] - level[code - 1] - trim_step) <= STEP_TOLERANCE * abs(trim_step),
              $sformatf("code %0d: step %0.4f mV, expected %0.4f", code, 1e3 * (level[code] - level[code - 1]),
                        1e3 * trim_step));
    end
  endtask

  function automatic real abs(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // release phases, as fractions of the period after a rising edge
  real phases[3] = '{0.5, 0.1, 0.9};
  realtime fall;
  real trim_step;

  initial begin
    if (!$value$plusargs("trim_step=%f", trim_step) || trim_step == 0.0)
      $fatal(1, "logic bench: no +trim_step=VOLTS, or a zero step");

    // power-up with unknown registers, then the power-on reset
    repeat (3) @(posedge clk);
    #(0.3 * PERIOD);
    trim_in = 5'd7;
    assert_reset("power-on reset");
    repeat (3) begin
      @(posedge clk);
      #(SETTLE);
      check(int_rst === 1'b1 && trim === TRIM_RESET, "power-on reset: held over clock edges");
    end

    // release at three phases of the period, with a new reset before each but the first
    foreach (phases[index]) begin
      if (index > 0) begin
        @(posedge clk);
        #(0.4 * PERIOD);
        assert_reset($sformatf("reset %0d", index));
      end
      release_at(phases[index], 5'd7 + 5'(index), $sformatf("release at %0.1f of the period", phases[index]));
    end

    // a 200 ns rst_n pulse between two edges
    register_code(5'd21);
    @(posedge clk);
    #(0.25 * PERIOD);
    fall = $realtime;
    assert_reset("short pulse");
    #(200 - SETTLE);
    check(last_rise < fall, "short pulse: no clock edge within the pulse");
    release_now(5'd21, "short pulse");

    // every code, in an order where each step changes several bits
    for (int step = 0; step < 32; step++) register_code(5'((step * 13 + 5) % 32));

    // the model's output at every code
    output_steps(trim_step);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish(0);
  end

endmodule
