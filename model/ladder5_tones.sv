// Tone testbench of the fifth-order variant's model, run by invox/model5.py
`timescale 1ns / 1ps

module ladder5_tones;

  localparam real PI = 3.14159265358979323846;
  localparam real PERIOD_NS = 1.0e9 / 128.0e3;
  // rst_n is released 10 us after each start, as in the transistor benches
  localparam real RELEASE_NS = 10.0e3;

  logic clk = 1'b0;
  logic int_rst = 1'b1;
  logic [4:0] trim = 5'd16;
  real vin = 0.0;
  real vout;

  ladder5_model dut (.clk(clk), .int_rst(int_rst), .trim(trim), .vin(vin), .vout(vout));

  // Each line of +tones=FILE is "frequency amplitude periods first": a sine of that frequency (Hz)
  // and amplitude (V differential) from a reset start, with the input sample and V5 of every period
  // from first on written to +samples=FILE as "tone period vin vout". Period n samples vin and
  // updates V5 at the end of its phase 1, (n + 1/2) clock periods after the start. A tone of 0 Hz
  // is a constant input of that amplitude, for the DC point of the response.
  initial begin : run
    string tones_path, samples_path, line;
    int tones, samples, fields, periods, first, tone, code;
    real frequency, amplitude, extra;

    if (!$value$plusargs("tones=%s", tones_path)) $fatal(1, "ladder5_tones: no +tones=FILE");
    if (!$value$plusargs("samples=%s", samples_path)) $fatal(1, "ladder5_tones: no +samples=FILE");
    if ($value$plusargs("trim=%d", code)) begin
      if (code < 0 || code > 31) $fatal(1, "ladder5_tones: trim code %0d is outside 0 to 31", code);
      trim = 5'(code);
    end
    tones = $fopen(tones_path, "r");
    if (tones == 0) $fatal(1, "ladder5_tones: cannot open %s", tones_path);
    samples = $fopen(samples_path, "w");
    if (samples == 0) $fatal(1, "ladder5_tones: cannot write %s", samples_path);

    tone = 0;
    while ($fgets(line, tones) > 0) begin
      fields = $sscanf(line, "%f %f %d %d %f", frequency, amplitude, periods, first, extra);
      if (fields != 4 || frequency < 0.0 || periods < 1 || first < 0 || first >= periods)
        $fatal(1, "ladder5_tones: %s: tone %0d is not 'frequency amplitude periods first': %s",
               tones_path, tone, line);

      int_rst = 1'b1;
      int_rst <= #(RELEASE_NS) 1'b0;
      for (int n = 0; n < periods; n++) begin
        if (frequency == 0.0) vin = amplitude;
        else vin = amplitude * $sin(2.0 * PI * frequency * (n + 0.5) * PERIOD_NS * 1.0e-9);
        clk = 1'b1;
        #(PERIOD_NS / 2.0);
        clk = 1'b0;
        #(PERIOD_NS / 2.0);
        if (n >= first) $fwrite(samples, "%0d %0d %.17g %.17g\n", tone, n, vin, vout);
      end
      tone++;
    end
    if (tone == 0) $fatal(1, "ladder5_tones: %s holds no tone", tones_path);
    $fclose(tones);
    $fclose(samples);
    $finish;
  end

endmodule
