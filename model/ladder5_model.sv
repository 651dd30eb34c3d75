// Real-number model of the fifth-order Chebyshev variant: the five integrators of its leapfrog ladder,
// each updated once a period by its charge equation. Integrators 1, 3 and 5 transfer in phase 1 (clk
// high), integrators 2 and 4 in phase 2. vout is V5, held for a whole period. The parameters are read
// at time 0 from +ladder_params=FILE as in ladder3_model, and any fault in that file stops the run.
module ladder5_model (
  input  logic       clk,
  input  logic       int_rst,
  input  logic [4:0] trim,
  input  real        vin,
  output real        vout
);

  localparam int MID_CODE = 16;

  // parameters, in the order of the file's checks
  localparam int COUNT = 48;
  localparam int CAPACITORS = 31;
  function automatic string name_of(int index);
    case (index)
      0: return "ci1";      1: return "ci2";      2: return "ci3";      3: return "ci4";
      4: return "ci5";      5: return "cin";      6: return "ct1";      7: return "ct5";
      8: return "c21";      9: return "c12";      10: return "c32";     11: return "c23";
      12: return "c43";     13: return "c34";     14: return "c54";     15: return "c45";
      16: return "csum1";   17: return "csum2";   18: return "csum3";   19: return "csum4";
      20: return "csum5";   21: return "ctop1";   22: return "ctop2";   23: return "ctop3";
      24: return "ctop4";   25: return "ctop5";   26: return "cgate1";  27: return "cgate2";
      28: return "cgate3";  29: return "cgate4";  30: return "cgate5";  31: return "gain1";
      32: return "gain2";   33: return "gain3";   34: return "gain4";   35: return "gain5";
      36: return "gbw1";    37: return "gbw2";    38: return "gbw3";    39: return "gbw4";
      40: return "gbw5";    41: return "offset1"; 42: return "offset2"; 43: return "offset3";
      44: return "offset4"; 45: return "offset5"; 46: return "settle_time"; 47: return "trim_step";
      default: return "";
    endcase
  endfunction
  real value [COUNT];

  real ci1, ci2, ci3, ci4, ci5, cin, ct1, ct5;
  real c21, c12, c32, c23, c43, c34, c54, c45;
  real csum1, csum2, csum3, csum4, csum5, ctop1, ctop2, ctop3, ctop4, ctop5;
  real cgate1, cgate2, cgate3, cgate4, cgate5;
  real gain1, gain2, gain3, gain4, gain5, gbw1, gbw2, gbw3, gbw4, gbw5;
  real offset1, offset2, offset3, offset4, offset5;
  real settle_time, trim_step, trim_offset;

  // parameter file
  initial begin : read_parameters
    string path, line, name, extra;
    real number;
    bit seen [COUNT];
    int fd, fields, index, line_number;

    if (!$value$plusargs("ladder_params=%s", path))
      $fatal(1, "ladder5_model: no +ladder_params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "ladder5_model: cannot open %s", path);
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      name = "";
      extra = "";
      fields = $sscanf(line, "%s %f %s", name, number, extra);
      if (fields <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
      if (fields != 2)
        $fatal(1, "ladder5_model: %s:%0d: need a name and one number: %s", path, line_number, line);
      if (number != number || number > 1.0e300 || number < -1.0e300)
        $fatal(1, "ladder5_model: %s:%0d: %s is not finite", path, line_number, name);
      index = -1;
      for (int k = 0; k < COUNT; k++) if (name_of(k) == name) index = k;
      if (index < 0) $fatal(1, "ladder5_model: %s:%0d: unknown parameter %s", path, line_number, name);
      if (seen[index]) $fatal(1, "ladder5_model: %s:%0d: %s given twice", path, line_number, name);
      seen[index] = 1;
      value[index] = number;
    end
    $fclose(fd);
    for (int k = 0; k < COUNT; k++)
      if (!seen[k]) $fatal(1, "ladder5_model: %s: parameter %s is missing", path, name_of(k));

    ci1 = value[0];  ci2 = value[1];  ci3 = value[2];  ci4 = value[3];  ci5 = value[4];
    cin = value[5];  ct1 = value[6];  ct5 = value[7];
    c21 = value[8];  c12 = value[9];  c32 = value[10]; c23 = value[11];
    c43 = value[12]; c34 = value[13]; c54 = value[14]; c45 = value[15];
    csum1 = value[16]; csum2 = value[17]; csum3 = value[18]; csum4 = value[19]; csum5 = value[20];
    ctop1 = value[21]; ctop2 = value[22]; ctop3 = value[23]; ctop4 = value[24]; ctop5 = value[25];
    cgate1 = value[26]; cgate2 = value[27]; cgate3 = value[28]; cgate4 = value[29]; cgate5 = value[30];
    gain1 = value[31]; gain2 = value[32]; gain3 = value[33]; gain4 = value[34]; gain5 = value[35];
    gbw1 = value[36]; gbw2 = value[37]; gbw3 = value[38]; gbw4 = value[39]; gbw5 = value[40];
    offset1 = value[41]; offset2 = value[42]; offset3 = value[43]; offset4 = value[44];
    offset5 = value[45]; settle_time = value[46]; trim_step = value[47];

    for (int k = 0; k < CAPACITORS; k++)
      if (value[k] < 0.0) $fatal(1, "ladder5_model: capacitor %s is negative", name_of(k));
    if (!(ci1 > 0.0 && ci2 > 0.0 && ci3 > 0.0 && ci4 > 0.0 && ci5 > 0.0))
      $fatal(1, "ladder5_model: every integrating capacitor must be positive");
    if (!(c21 > 0.0 && c12 > 0.0 && c43 > 0.0 && c34 > 0.0))
      $fatal(1, "ladder5_model: c21, c12, c43 and c34 must be positive");
    if (!(gain1 > 1.0 && gain2 > 1.0 && gain3 > 1.0 && gain4 > 1.0 && gain5 > 1.0))
      $fatal(1, "ladder5_model: every OTA gain must be above 1");
    if (!(gbw1 > 0.0 && gbw2 > 0.0 && gbw3 > 0.0 && gbw4 > 0.0 && gbw5 > 0.0 && settle_time >= 0.0))
      $fatal(1, "ladder5_model: gbw must be positive and settle_time not negative");

    // The trim current acts as an input offset of OTA 5. With ideal gains a charge q a period on
    // integrator 5 moves V5 by q / (ct5 + c45 c54 c32 ct1 c23 / (c34 c12 c21 c43)) at DC, and an
    // offset brings q = (ct5 + c45 + ctop5) offset, so this offset a code moves V5 by trim_step.
    trim_offset = trim_step * (ct5 + c45 * c54 * c32 * ct1 * c23 / (c34 * c12 * c21 * c43))
                  / (ct5 + c45 + ctop5);
  end

  // branch charges and wiring
  // Signs follow the crossed wires: the input and every ahead coupling are crossed. Integrator 5's
  // termination samples V5 at the end of phase 2, so it holds V5 before the update, and is crossed.
  real v1, v2, v3, v4, v5;
  real base1, base2, base3, base4, base5, slope1, slope2, slope3, slope4, slope5;
  real charge1, charge2, charge3, charge4, charge5, offset5_trimmed;
  real cswitched1, cswitched2, cswitched3, cswitched4, cswitched5;

  assign cswitched1 = cin + ct1 + c21 + ctop1;
  assign cswitched2 = c12 + c32 + ctop2;
  assign cswitched3 = c23 + c43 + ctop3;
  assign cswitched4 = c34 + c54 + ctop4;
  assign cswitched5 = c45 + ct5 + ctop5;
  assign charge1 = cin * vin - c21 * v2;
  assign charge2 = c12 * v1 - c32 * v3;
  assign charge3 = c23 * v2 - c43 * v4;
  assign charge4 = c34 * v3 - c54 * v5;
  assign charge5 = c45 * v4 - ct5 * v5;
  // A new code acts from the next transfer on as if it had always been set, as in ladder3_model.
  assign offset5_trimmed = offset5 + trim_offset * (int'(trim) - MID_CODE);

  logic phase2;
  assign phase2 = ~clk;

  integrator integ1 (
    .phase(clk), .rst(int_rst), .ci(ci1), .cz(0.0), .cself(ct1), .cswitched(cswitched1),
    .csum(csum1), .cgate(cgate1), .gain(gain1), .gbw(gbw1), .settle_time(settle_time),
    .offset(offset1), .charge(charge1), .far(0.0), .w(0.0), .v(v1), .base(base1), .slope(slope1));

  integrator integ2 (
    .phase(phase2), .rst(int_rst), .ci(ci2), .cz(0.0), .cself(0.0), .cswitched(cswitched2),
    .csum(csum2), .cgate(cgate2), .gain(gain2), .gbw(gbw2), .settle_time(settle_time),
    .offset(offset2), .charge(charge2), .far(0.0), .w(0.0), .v(v2), .base(base2), .slope(slope2));

  integrator integ3 (
    .phase(clk), .rst(int_rst), .ci(ci3), .cz(0.0), .cself(0.0), .cswitched(cswitched3),
    .csum(csum3), .cgate(cgate3), .gain(gain3), .gbw(gbw3), .settle_time(settle_time),
    .offset(offset3), .charge(charge3), .far(0.0), .w(0.0), .v(v3), .base(base3), .slope(slope3));

  integrator integ4 (
    .phase(phase2), .rst(int_rst), .ci(ci4), .cz(0.0), .cself(0.0), .cswitched(cswitched4),
    .csum(csum4), .cgate(cgate4), .gain(gain4), .gbw(gbw4), .settle_time(settle_time),
    .offset(offset4), .charge(charge4), .far(0.0), .w(0.0), .v(v4), .base(base4), .slope(slope4));

  integrator integ5 (
    .phase(clk), .rst(int_rst), .ci(ci5), .cz(0.0), .cself(0.0), .cswitched(cswitched5),
    .csum(csum5), .cgate(cgate5), .gain(gain5), .gbw(gbw5), .settle_time(settle_time),
    .offset(offset5_trimmed), .charge(charge5), .far(0.0), .w(0.0), .v(v5), .base(base5), .slope(slope5));

  assign vout = v5;

endmodule
