// Real-number model of invox-ladder: the three integrators of the leapfrog ladder, each updated once
// a period by its charge equation. Integrators 1 and 3 transfer in phase 1 (clk high) and settle at
// its end, integrator 2 in phase 2 (clk low). vin and vout are differential volts, and vout is V3,
// held for a whole period. The capacitors, OTA figures and trim step are read at time 0 from the
// text file named by +ladder_params=FILE, one "name value" a line in SI units ('#' starts a
// comment); a missing file, or a missing, repeated, unknown or garbled parameter stops the run.
module ladder3_model (
  input  logic       clk,
  input  logic       int_rst,
  input  logic [4:0] trim,
  input  real        vin,
  output real        vout
);

  localparam int MID_CODE = 16;

  // parameters, in the order of the file's checks
  localparam int COUNT = 32;
  function automatic string name_of(int index);
    case (index)
      0: return "ci1";     1: return "ci2";     2: return "ci3";     3: return "cz1";
      4: return "cz3";     5: return "cin";     6: return "ct1";     7: return "c21";
      8: return "c12";     9: return "c32";     10: return "c23";    11: return "ct3";
      12: return "csum1";  13: return "csum2";  14: return "csum3";  15: return "ctop1";
      16: return "ctop2";  17: return "ctop3";  18: return "cgate1"; 19: return "cgate2";
      20: return "cgate3"; 21: return "gain1";  22: return "gain2";  23: return "gain3";
      24: return "gbw1";   25: return "gbw2";   26: return "gbw3";   27: return "offset1";
      28: return "offset2"; 29: return "offset3"; 30: return "settle_time"; 31: return "trim_step";
      default: return "";
    endcase
  endfunction
  real value [COUNT];

  real ci1, ci2, ci3, cz1, cz3, cin, ct1, c21, c12, c32, c23, ct3;
  real csum1, csum2, csum3, ctop1, ctop2, ctop3, cgate1, cgate2, cgate3;
  real gain1, gain2, gain3, gbw1, gbw2, gbw3, offset1, offset2, offset3;
  real settle_time, trim_step, trim_offset;

  // parameter file
  initial begin : read_parameters
    string path, line, name, extra;
    real number;
    bit seen [COUNT];
    int fd, fields, index, line_number;

    if (!$value$plusargs("ladder_params=%s", path))
      $fatal(1, "ladder3_model: no +ladder_params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "ladder3_model: cannot open %s", path);
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      name = "";
      extra = "";
      fields = $sscanf(line, "%s %f %s", name, number, extra);
      if (fields <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
      if (fields != 2)
        $fatal(1, "ladder3_model: %s:%0d: need a name and one number: %s", path, line_number, line);
      if (number != number || number > 1.0e300 || number < -1.0e300)
        $fatal(1, "ladder3_model: %s:%0d: %s is not finite", path, line_number, name);
      index = -1;
      for (int k = 0; k < COUNT; k++) if (name_of(k) == name) index = k;
      if (index < 0) $fatal(1, "ladder3_model: %s:%0d: unknown parameter %s", path, line_number, name);
      if (seen[index]) $fatal(1, "ladder3_model: %s:%0d: %s given twice", path, line_number, name);
      seen[index] = 1;
      value[index] = number;
    end
    $fclose(fd);
    for (int k = 0; k < COUNT; k++)
      if (!seen[k]) $fatal(1, "ladder3_model: %s: parameter %s is missing", path, name_of(k));

    ci1 = value[0];  ci2 = value[1];  ci3 = value[2];  cz1 = value[3];  cz3 = value[4];
    cin = value[5];  ct1 = value[6];  c21 = value[7];  c12 = value[8];  c32 = value[9];
    c23 = value[10]; ct3 = value[11];
    csum1 = value[12]; csum2 = value[13]; csum3 = value[14];
    ctop1 = value[15]; ctop2 = value[16]; ctop3 = value[17];
    cgate1 = value[18]; cgate2 = value[19]; cgate3 = value[20];
    gain1 = value[21]; gain2 = value[22]; gain3 = value[23];
    gbw1 = value[24]; gbw2 = value[25]; gbw3 = value[26];
    offset1 = value[27]; offset2 = value[28]; offset3 = value[29];
    settle_time = value[30]; trim_step = value[31];

    for (int k = 0; k <= 20; k++)
      if (value[k] < 0.0) $fatal(1, "ladder3_model: capacitor %s is negative", name_of(k));
    if (!(ci1 > 0.0 && ci2 > 0.0 && ci3 > 0.0 && c12 > 0.0 && c21 > 0.0))
      $fatal(1, "ladder3_model: ci1, ci2, ci3, c12 and c21 must be positive");
    if (!(gain1 > 1.0 && gain2 > 1.0 && gain3 > 1.0))
      $fatal(1, "ladder3_model: every OTA gain must be above 1");
    if (!(gbw1 > 0.0 && gbw2 > 0.0 && gbw3 > 0.0 && settle_time >= 0.0))
      $fatal(1, "ladder3_model: gbw must be positive and settle_time not negative");

    // The trim current acts as an input offset of OTA 3. With ideal gains a charge q a period on
    // integrator 3 moves V3 by q / (ct3 + c23 ct1 c32 / (c12 c21)) at DC, and an offset brings
    // q = (ct3 + c23 + ctop3) offset, so this offset a code moves V3 by trim_step.
    trim_offset = trim_step * (ct3 + c23 * ct1 * c32 / (c12 * c21)) / (ct3 + c23 + ctop3);
  end

  // branch charges and wiring
  // Signs follow the crossed wires: the input and both zero-forming capacitors are crossed, and
  // integrator 3's termination samples V3 at the end of phase 2, so it holds V3 before the update.
  real v1, v2, v3;
  real base1, base2, base3, slope1, slope2, slope3;
  real charge1, charge2, charge3, w1, w3, offset3_trimmed, denominator;
  real cswitched1, cswitched2, cswitched3;

  assign cswitched1 = cin + ct1 + c21 + ctop1;
  assign cswitched2 = c12 + c32 + ctop2;
  assign cswitched3 = c23 + ct3 + ctop3;
  assign charge1 = cin * vin - c21 * v2;
  assign charge2 = c12 * v1 - c32 * v3;
  assign charge3 = c23 * v2 - ct3 * v3;
  // A new code acts from the next transfer on as if it had always been set, so the output settles
  // to the right level but the step of the code change itself is not modelled.
  assign offset3_trimmed = offset3 + trim_offset * (int'(trim) - MID_CODE);

  // integrators 1 and 3 through Cz1 and Cz3: solve the pair for their new outputs
  // V1' = base1 - slope1 V3' and V3' = base3 - slope3 V1', since each far end is the other output
  // crossed. In reset both outputs go to their offsets instead.
  assign denominator = 1.0 - slope1 * slope3;
  assign w1 = int_rst ? -offset3_trimmed * gain3 / (1.0 + gain3) : -(base3 - slope3 * base1) / denominator;
  assign w3 = int_rst ? -offset1 * gain1 / (1.0 + gain1) : -(base1 - slope1 * base3) / denominator;

  logic phase2;
  assign phase2 = ~clk;

  integrator integ1 (
    .phase(clk), .rst(int_rst), .ci(ci1), .cz(cz1), .cself(ct1), .cswitched(cswitched1),
    .csum(csum1), .cgate(cgate1), .gain(gain1), .gbw(gbw1), .settle_time(settle_time),
    .offset(offset1), .charge(charge1), .far(-v3), .w(w1), .v(v1), .base(base1), .slope(slope1));

  integrator integ2 (
    .phase(phase2), .rst(int_rst), .ci(ci2), .cz(0.0), .cself(0.0), .cswitched(cswitched2),
    .csum(csum2), .cgate(cgate2), .gain(gain2), .gbw(gbw2), .settle_time(settle_time),
    .offset(offset2), .charge(charge2), .far(0.0), .w(0.0), .v(v2), .base(base2), .slope(slope2));

  integrator integ3 (
    .phase(clk), .rst(int_rst), .ci(ci3), .cz(cz3), .cself(0.0), .cswitched(cswitched3),
    .csum(csum3), .cgate(cgate3), .gain(gain3), .gbw(gbw3), .settle_time(settle_time),
    .offset(offset3_trimmed), .charge(charge3), .far(-v1), .w(w3), .v(v3), .base(base3), .slope(slope3));

  assign vout = v3;

endmodule
