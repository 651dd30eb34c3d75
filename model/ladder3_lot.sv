// Lot testbench of the ladder model: the output offset of many parts, run by scripts/lot.py
`timescale 1ns / 1ps

module ladder3_lot;

  localparam real PERIOD_NS = 1.0e9 / 128.0e3;
  localparam int RESET_PERIODS = 4;
  // 12 time constants of the slowest pole pair (129 us), then the mean of 16 periods
  localparam int SETTLE_PERIODS = 200;
  localparam int MEAN_PERIODS = 16;

  logic clk = 1'b0;
  logic int_rst = 1'b1;
  logic [4:0] trim = 5'd16;
  real vin = 0.0;
  real vout;

  ladder3_model dut (.clk(clk), .int_rst(int_rst), .trim(trim), .vin(vin), .vout(vout));

  task automatic period();
    clk = 1'b1;
    #(PERIOD_NS / 2.0);
    clk = 1'b0;
    #(PERIOD_NS / 2.0);
  endtask

  // Each line of +lot=FILE is "part offset1 offset2 offset3 code", with the OTAs' input offsets in
  // volts; each part is reset, settled at its code, and "part vout" goes to +offsets=FILE.
  initial begin : run
    string lot_path, out_path, line, part;
    int lot, out, fields, code, parts;
    real offset1, offset2, offset3, extra, sum;

    if (!$value$plusargs("lot=%s", lot_path)) $fatal(1, "ladder3_lot: no +lot=FILE");
    if (!$value$plusargs("offsets=%s", out_path)) $fatal(1, "ladder3_lot: no +offsets=FILE");
    lot = $fopen(lot_path, "r");
    if (lot == 0) $fatal(1, "ladder3_lot: cannot open %s", lot_path);
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "ladder3_lot: cannot write %s", out_path);

    // the model reads its parameter file at time 0
    #1;
    parts = 0;
    while ($fgets(line, lot) > 0) begin
      fields = $sscanf(line, "%s %f %f %f %d %f", part, offset1, offset2, offset3, code, extra);
      if (fields != 5 || code < 0 || code > 31)
        $fatal(1, "ladder3_lot: %s: line %0d is not 'part offset1 offset2 offset3 code': %s",
               lot_path, parts + 1, line);
      dut.offset1 = offset1;
      dut.offset2 = offset2;
      dut.offset3 = offset3;
      trim = 5'(code);

      int_rst = 1'b1;
      repeat (RESET_PERIODS) period();
      int_rst = 1'b0;
      repeat (SETTLE_PERIODS) period();
      sum = 0.0;
      repeat (MEAN_PERIODS) begin
        period();
        sum += vout;
      end
      $fwrite(out, "%s %.12g\n", part, sum / MEAN_PERIODS);
      parts++;
    end
    if (parts == 0) $fatal(1, "ladder3_lot: %s holds no part", lot_path);
    $fclose(lot);
    $fclose(out);
    $finish;
  end

endmodule
