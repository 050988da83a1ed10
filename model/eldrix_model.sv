`timescale 1ns / 1ps

// Real-number model of eldrix at the carrier's fundamental. Each branch is a
// square of amplitude 2*VDD/pi, rounded by its edges and delayed by its drive,
// its trim and its load, behind the switch resistance and the node capacitance.
// The combiner is its two-port with the load. The supply current is the power
// the squares deliver plus the switching charge and the limiters' current. The
// detector compares the node phases at theta = 90, so the model also gives the
// balance and the end of the five-step search for any skew.
module eldrix_model #(
    parameter string PARAMS = "tests/cases/model_typical.params"
) (
    input  real        theta_deg,
    input  real        skew_ps,
    input  logic [4:0] trim,
    input  real        offset_ps,
    output real        envelope_v,
    output real        supply_ma,
    output logic       early
);

  localparam real Pi = 3.14159265358979;
  localparam real LoadOhm = 50.0;

  // parameters of one corner
  real freq, vdd;
  real ron_a, cnode_a, edge_a, delay_a;
  real ron_b, cnode_b, edge_b, kappa;
  real delay_b[0:31];
  real y11_re, y11_im, y12_re, y12_im, y21_re, y21_im, y22_re, y22_im;
  real ta_re, ta_im, tb_re, tb_im;
  real qswitch, istatic;
  bit  loaded = 0;

  initial begin : read_parameters
    integer file, count, code, index;
    string name, path;
    logic [18:0] seen;

    // +params=FILE takes the place of the parameter, so one build serves every corner
    path = PARAMS;
    if ($value$plusargs("params=%s", path)) $display("eldrix_model: parameters from %s", path);
    seen = '0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "eldrix_model: cannot open %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s", name);
      if (count == 1) begin
        index = -1;
        if (name == "#") count = $fgets(name, file);
        else if (name == "freq") begin index = 0; count = $fscanf(file, "%f", freq); end
        else if (name == "vdd") begin index = 1; count = $fscanf(file, "%f", vdd); end
        else if (name == "ron_a") begin index = 2; count = $fscanf(file, "%f", ron_a); end
        else if (name == "cnode_a") begin index = 3; count = $fscanf(file, "%f", cnode_a); end
        else if (name == "edge_a") begin index = 4; count = $fscanf(file, "%f", edge_a); end
        else if (name == "delay_a") begin index = 5; count = $fscanf(file, "%f", delay_a); end
        else if (name == "ron_b") begin index = 6; count = $fscanf(file, "%f", ron_b); end
        else if (name == "cnode_b") begin index = 7; count = $fscanf(file, "%f", cnode_b); end
        else if (name == "edge_b") begin index = 8; count = $fscanf(file, "%f", edge_b); end
        else if (name == "delay_b") begin
          index = 9;
          for (code = 0; code < 32; code++) begin
            count = $fscanf(file, "%f", delay_b[code]);
            if (count != 1) $fatal(1, "eldrix_model: %s holds %0d of 32 delays", path, code);
          end
        end
        else if (name == "y11") begin index = 10; count = $fscanf(file, "%f %f", y11_re, y11_im); end
        else if (name == "y12") begin index = 11; count = $fscanf(file, "%f %f", y12_re, y12_im); end
        else if (name == "y21") begin index = 12; count = $fscanf(file, "%f %f", y21_re, y21_im); end
        else if (name == "y22") begin index = 13; count = $fscanf(file, "%f %f", y22_re, y22_im); end
        else if (name == "ta") begin index = 14; count = $fscanf(file, "%f %f", ta_re, ta_im); end
        else if (name == "tb") begin index = 15; count = $fscanf(file, "%f %f", tb_re, tb_im); end
        else if (name == "qswitch") begin index = 16; count = $fscanf(file, "%f", qswitch); end
        else if (name == "istatic") begin index = 17; count = $fscanf(file, "%f", istatic); end
        else if (name == "kappa") begin index = 18; count = $fscanf(file, "%f", kappa); end
        else $fatal(1, "eldrix_model: unknown parameter %s in %s", name, path);
        if (count < 1) $fatal(1, "eldrix_model: no value after %s in %s", name, path);
        if (index >= 0) begin
          if (seen[index]) $fatal(1, "eldrix_model: %s given twice in %s", name, path);
          seen[index] = 1'b1;
        end
      end
    end
    $fclose(file);
    if (seen !== '1) $fatal(1, "eldrix_model: %s lacks parameters (found %b)", path, seen);
    if (!(freq > 0 && vdd > 0 && ron_a > 0 && ron_b > 0))
      $fatal(1, "eldrix_model: %s gives no positive freq, vdd or switch resistance", path);
    loaded = 1;
  end

  // complex arithmetic
  task automatic cmul(input real ar, ai, br, bi, output real pr, pi);
    pr = ar * br - ai * bi;
    pi = ar * bi + ai * br;
  endtask

  task automatic cdiv(input real ar, ai, br, bi, output real qr, qi);
    real norm;
    norm = br * br + bi * bi;
    qr = (ar * br + ai * bi) / norm;
    qi = (ai * br - ar * bi) / norm;
  endtask

  function automatic real sinc(input real x);
    return x == 0.0 ? 1.0 : $sin(x) / x;
  endfunction

  // B's delay at a code between the measured ones, straight beyond the ends
  function automatic real delay_at(input real code);
    integer low;
    low = code < 0.0 ? 0 : code >= 31.0 ? 30 : $rtoi($floor(code));
    return delay_b[low] + (code - low) * (delay_b[low + 1] - delay_b[low]);
  endfunction

  // Node voltages, rf and supply current for theta, skew (s) and a code that may be
  // fractional. B lags A by 180 - 2 theta degrees at the carriers. Each square's delay grows
  // by kappa times its node's load susceptance, so the network is solved again with the
  // susceptances it gives until they settle.
  task automatic network(input real theta, skew, code,
                         output real va_re, va_im, vb_re, vb_im, rf_re, rf_im, supply);
    real omega, square, phase_a, phase_b, load_a, load_b, last_a, last_b;
    real sa_re, sa_im, sb_re, sb_im, ia_re, ia_im, ib_re, ib_im;
    real m11_re, m11_im, m22_re, m22_im, det_re, det_im, p_re, p_im, q_re, q_im;
    real n_re, n_im, power_a, power_b;
    integer pass;

    omega = 2.0 * Pi * freq;
    square = 2.0 * vdd / Pi;
    m11_re = y11_re + 1.0 / ron_a;
    m11_im = y11_im + omega * cnode_a;
    m22_re = y22_re + 1.0 / ron_b;
    m22_im = y22_im + omega * cnode_b;
    cmul(m11_re, m11_im, m22_re, m22_im, p_re, p_im);
    cmul(y12_re, y12_im, y21_re, y21_im, q_re, q_im);
    det_re = p_re - q_re;
    det_im = p_im - q_im;

    load_a = 0.0;
    load_b = 0.0;
    for (pass = 0; pass < 40; pass++) begin
      // each branch's square, rounded by its edges
      phase_a = -omega * (delay_a + kappa * load_a);
      phase_b = -omega * (delay_at(code) + kappa * load_b + skew) - (180.0 - 2.0 * theta) * Pi / 180.0;
      sa_re = square * sinc(Pi * freq * edge_a) * $cos(phase_a);
      sa_im = square * sinc(Pi * freq * edge_a) * $sin(phase_a);
      sb_re = square * sinc(Pi * freq * edge_b) * $cos(phase_b);
      sb_im = square * sinc(Pi * freq * edge_b) * $sin(phase_b);

      // Norton currents into the two-port with each node's own admittance, by Cramer's rule
      ia_re = sa_re / ron_a;
      ia_im = sa_im / ron_a;
      ib_re = sb_re / ron_b;
      ib_im = sb_im / ron_b;
      cmul(ia_re, ia_im, m22_re, m22_im, p_re, p_im);
      cmul(y12_re, y12_im, ib_re, ib_im, q_re, q_im);
      cdiv(p_re - q_re, p_im - q_im, det_re, det_im, va_re, va_im);
      cmul(m11_re, m11_im, ib_re, ib_im, p_re, p_im);
      cmul(y21_re, y21_im, ia_re, ia_im, q_re, q_im);
      cdiv(p_re - q_re, p_im - q_im, det_re, det_im, vb_re, vb_im);

      // load susceptance at each node
      last_a = load_a;
      last_b = load_b;
      cmul(y11_re, y11_im, va_re, va_im, p_re, p_im);
      cmul(y12_re, y12_im, vb_re, vb_im, q_re, q_im);
      cdiv(p_re + q_re, p_im + q_im, va_re, va_im, n_re, load_a);
      cmul(y21_re, y21_im, va_re, va_im, p_re, p_im);
      cmul(y22_re, y22_im, vb_re, vb_im, q_re, q_im);
      cdiv(p_re + q_re, p_im + q_im, vb_re, vb_im, n_re, load_b);
      if (pass > 0 && $abs(load_a - last_a) < 1e-8 && $abs(load_b - last_b) < 1e-8) break;
    end

    // output
    cmul(ta_re, ta_im, va_re, va_im, p_re, p_im);
    cmul(tb_re, tb_im, vb_re, vb_im, q_re, q_im);
    rf_re = p_re + q_re;
    rf_im = p_im + q_im;

    // Each square delivers Re(S conj(I)) / 2 through its switch resistance, all of it from vdd
    n_re = (sa_re - va_re) / ron_a;
    n_im = (sa_im - va_im) / ron_a;
    power_a = (sa_re * n_re + sa_im * n_im) / 2.0;
    n_re = (sb_re - vb_re) / ron_b;
    n_im = (sb_im - vb_im) / ron_b;
    power_b = (sb_re * n_re + sb_im * n_im) / 2.0;
    supply = (power_a + power_b) / vdd + freq * qswitch + istatic;
  endtask

  // Output envelope (V) and supply current (A)
  task automatic operate(input real theta, skew, code, output real envelope, supply);
    real va_re, va_im, vb_re, vb_im, rf_re, rf_im;
    network(theta, skew, code, va_re, va_im, vb_re, vb_im, rf_re, rf_im, supply);
    envelope = $sqrt(rf_re * rf_re + rf_im * rf_im);
  endtask

  task automatic output_dbm(input real theta, skew, code, output real dbm);
    real envelope, supply;
    operate(theta, skew, code, envelope, supply);
    dbm = 10.0 * $log10(envelope * envelope / (2.0 * LoadOhm) / 1e-3);
  endtask

  // The detector's residual at theta = 90: how far B's node crossing leads A's, less the
  // detector's own offset (s). B is early while it is positive.
  task automatic residual(input real skew, code, offset, output real lead);
    real va_re, va_im, vb_re, vb_im, rf_re, rf_im, supply, ratio_re, ratio_im;
    network(90.0, skew, code, va_re, va_im, vb_re, vb_im, rf_re, rf_im, supply);
    cdiv(vb_re, vb_im, va_re, va_im, ratio_re, ratio_im);
    lead = $atan2(ratio_im, ratio_re) / (2.0 * Pi * freq) - offset;
  endtask

  // The code at which the residual crosses zero, found between whole codes and carried
  // straight past the ends of the range.
  task automatic balance(input real skew_ps, input real offset_ps, output real code);
    real skew, offset, lower, upper;
    integer step;
    skew = skew_ps * 1e-12;
    offset = offset_ps * 1e-12;
    residual(skew, 0.0, offset, lower);
    code = -1.0;
    for (step = 1; step < 32 && code < 0.0; step++) begin
      residual(skew, step, offset, upper);
      if (lower > 0.0 && upper <= 0.0) code = step - 1 + lower / (lower - upper);
      lower = upper;
    end
    if (code < 0.0) begin
      residual(skew, 0.0, offset, lower);
      residual(skew, 31.0, offset, upper);
      code = lower * 31.0 / (lower - upper);
    end
  endtask

  // The model's own five-step search: a bit stays set while B is early
  task automatic search(input real skew_ps, input real offset_ps, output integer code);
    integer bit_index;
    real lead;
    code = 0;
    for (bit_index = 4; bit_index >= 0; bit_index--) begin
      residual(skew_ps * 1e-12, code + (1 << bit_index), offset_ps * 1e-12, lead);
      if (lead > 0.0) code = code + (1 << bit_index);
    end
  endtask

  // The code between 0 and 31 with the least output at theta = 0: the best whole code, then
  // hundredths of a code within one code of it
  task automatic null_code(input real skew_ps, output real code);
    real best, envelope, supply, trial, centre;
    integer step;
    best = -1.0;
    for (step = 0; step <= 31; step++) begin
      operate(0.0, skew_ps * 1e-12, step, envelope, supply);
      if (best < 0.0 || envelope < best) begin
        best = envelope;
        code = step;
      end
    end
    centre = code;
    for (step = -100; step <= 100; step++) begin
      trial = centre + step / 100.0;
      if (trial >= 0.0 && trial <= 31.0) begin
        operate(0.0, skew_ps * 1e-12, trial, envelope, supply);
        if (envelope < best) begin
          best = envelope;
          code = trial;
        end
      end
    end
  endtask

  always @* begin : outputs
    real envelope, supply, lead;
    if (loaded) begin
      operate(theta_deg, skew_ps * 1e-12, trim, envelope, supply);
      residual(skew_ps * 1e-12, trim, offset_ps * 1e-12, lead);
      envelope_v = envelope;
      supply_ma = supply * 1e3;
      early = lead > 0.0;
    end else begin
      envelope_v = 0.0;
      supply_ma = 0.0;
      early = 1'bx;
    end
  end

endmodule
