`timescale 1ns / 1ps

// Runs the model at one point or over a sweep, chosen by plusargs:
//   +params=FILE +theta=30 +skew=0 +code=16 +offset=0   one point, as "name = value" lines
//   +sweep=theta     output power, supply and efficiency against theta, at +code
//   +sweep=skew      the searched code, the balance and the null against skew
//   +sweep=search    the searched code and the null over skews and detector offsets
// A sweep writes its table to +out=FILE as comma-separated lines.
module eldrix_model_run;

  real theta = 30.0, skew = 0.0, offset = 0.0, code = 16.0;
  string sweep = "", out = "";
  integer sheet;

  real        envelope, supply;
  logic       early;
  logic [4:0] trim = 5'd16;

  eldrix_model model (
      .theta_deg(theta), .skew_ps(skew), .trim(trim), .offset_ps(offset),
      .envelope_v(envelope), .supply_ma(supply), .early(early)
  );

  // output power (dBm), supply (mA) and efficiency (%) at any code
  task automatic figures(input real at_theta, at_skew, at_code, output real dbm, milliamps, efficiency);
    real volts, amps;
    model.operate(at_theta, at_skew * 1e-12, at_code, volts, amps);
    dbm = 10.0 * $log10(volts * volts / 100.0 / 1e-3);
    milliamps = amps * 1e3;
    efficiency = 100.0 * volts * volts / 100.0 / (amps * model.vdd);
  endtask

  task automatic null_depth(input real at_skew, at_code, output real depth);
    real peak, floor_, amps;
    model.operate(90.0, at_skew * 1e-12, at_code, peak, amps);
    model.operate(0.0, at_skew * 1e-12, at_code, floor_, amps);
    depth = 20.0 * $log10(peak / floor_);
  endtask

  // node fundamentals, and how far B's lags A's
  task automatic nodes(input real at_theta, at_skew, at_code);
    real va_re, va_im, vb_re, vb_im, rf_re, rf_im, amps;
    model.network(at_theta, at_skew * 1e-12, at_code, va_re, va_im, vb_re, vb_im, rf_re, rf_im, amps);
    $display("node_a_v = %.5f", $sqrt(va_re * va_re + va_im * va_im));
    $display("node_b_v = %.5f", $sqrt(vb_re * vb_re + vb_im * vb_im));
    $display("node_b_lag_deg = %.3f", ($atan2(va_im, va_re) - $atan2(vb_im, vb_re)) * 180.0 / 3.14159265358979);
  endtask

  initial begin : run
    real dbm, milliamps, efficiency, balance, nulled, depth;
    integer searched, step, index;

    if ($value$plusargs("theta=%f", theta)) ;
    if ($value$plusargs("skew=%f", skew)) ;
    if ($value$plusargs("offset=%f", offset)) ;
    if ($value$plusargs("code=%f", code)) ;
    if ($value$plusargs("sweep=%s", sweep)) ;
    if ($value$plusargs("out=%s", out)) ;
    if (sweep != "") begin
      if (out == "") $fatal(1, "eldrix_model_run: a sweep needs +out=FILE");
      sheet = $fopen(out, "w");
      if (sheet == 0) $fatal(1, "eldrix_model_run: cannot write %s", out);
    end
    #1;

    if (sweep == "") begin
      figures(theta, skew, code, dbm, milliamps, efficiency);
      model.balance(skew, offset, balance);
      model.search(skew, offset, searched);
      model.null_code(skew, nulled);
      null_depth(skew, searched, depth);
      $display("pout_dbm = %.6f", dbm);
      $display("supply_ma = %.6f", milliamps);
      $display("eff_pct = %.6f", efficiency);
      $display("balance_code = %.4f", balance);
      $display("search_code = %0d", searched);
      $display("null_code = %.4f", nulled);
      $display("null_db = %.4f", depth);
      nodes(theta, skew, code);

    end else if (sweep == "theta") begin
      $fdisplay(sheet, "theta_deg,pout_dbm,supply_ma,eff_pct,code");
      for (step = 0; step <= 90; step++) begin
        figures(step, skew, code, dbm, milliamps, efficiency);
        $fdisplay(sheet, "%0d,%.4f,%.4f,%.4f,%0d", step, dbm, milliamps, efficiency, $rtoi(code));
      end

    end else if (sweep == "skew") begin
      $fdisplay(sheet, "skew_ps,search_code,balance_code,null_code,null_db");
      for (step = -40; step <= 40; step++) begin
        model.search(step / 2.0, offset, searched);
        model.balance(step / 2.0, offset, balance);
        model.null_code(step / 2.0, nulled);
        null_depth(step / 2.0, searched, depth);
        $fdisplay(sheet, "%.1f,%0d,%.4f,%.4f,%.4f", step / 2.0, searched, balance, nulled, depth);
      end

    end else if (sweep == "search") begin
      $fdisplay(sheet, "skew_ps,offset_ps,search_code,balance_code,null_db");
      for (step = -10; step <= 10; step++)
        for (index = -4; index <= 4; index++) begin
          model.search(2.0 * step, index / 2.0, searched);
          model.balance(2.0 * step, index / 2.0, balance);
          null_depth(2.0 * step, searched, depth);
          $fdisplay(sheet, "%.1f,%.1f,%0d,%.4f,%.4f", 2.0 * step, index / 2.0, searched, balance, depth);
        end

    end else $fatal(1, "eldrix_model_run: unknown sweep %s", sweep);
    if (sweep != "") $fclose(sheet);
    $finish;
  end

endmodule
