`timescale 1ns / 1ps

// Self-checking testbench of eldrix_cal around the real-number model
module eldrix_cal_tb #(
    parameter int MaxCycles = 12,
    // codes added to the expected code, so the tests can show that a wrong one fails
    parameter int ExpectedShift = 0
);

  localparam real ClockPeriod = 6.536;
  localparam int EdgeLimit = 20;
  localparam int HoldCycles = 4;
  localparam int PhaseSteps = 64;

  logic clk = 1'b0;
  always #(ClockPeriod / 2) clk = ~clk;

  logic       rst_n;
  logic       early;
  logic [4:0] trim;
  logic       done;
  real        skew_ps = 0.0;
  real        offset_ps = 0.0;
  real        envelope_v, supply_ma;

  eldrix_cal cal (
      .clk(clk),
      .rst_n(rst_n),
      .early(early),
      .trim(trim),
      .done(done)
  );

  eldrix_model model (
      .theta_deg(90.0),
      .skew_ps(skew_ps),
      .trim(trim),
      .offset_ps(offset_ps),
      .envelope_v(envelope_v),
      .supply_ma(supply_ma),
      .early(early)
  );

  integer failures = 0;
  integer checks = 0;
  integer cases = 0;

  task automatic check(input bit passed, input string message);
    checks++;
    if (!passed) begin
      failures++;
      $display("FAIL skew %+0.1f ps, offset %+0.1f ps: %s", skew_ps, offset_ps, message);
    end
  endtask

  // One calibration: reset asserted and released at the given fractions of the
  // clock period after a rising edge, then the edges counted up to done.
  task automatic run_case(input real assert_phase, input real release_phase);
    integer edges;
    integer final_code;
    real balance, expected;
    logic [4:0] held_trim;
    bit held;

    @(posedge clk);
    #(assert_phase * ClockPeriod);
    rst_n = 1'b0;
    #0.001;
    check(trim === 5'b10000 && done === 1'b0,
          $sformatf("trim %b and done %b in reset, expected 10000 and 0", trim, done));

    repeat (2) @(posedge clk);
    #(release_phase * ClockPeriod);
    rst_n = 1'b1;

    edges = 0;
    while (edges < EdgeLimit && done !== 1'b1) begin
      @(posedge clk);
      edges++;
      #0.001;
    end
    if (done !== 1'b1) begin
      check(0, $sformatf("done still %b %0d rising edges after release, expected high within %0d",
                         done, EdgeLimit, MaxCycles));
      return;
    end
    check(edges <= MaxCycles,
          $sformatf("done after %0d rising edges, expected at most %0d", edges, MaxCycles));

    model.balance(skew_ps, offset_ps, balance);
    expected = balance < 0.0 ? 0.0 : balance > 31.0 ? 31.0 : balance;
    expected += ExpectedShift;
    final_code = trim;
    check(!$isunknown(trim) && $abs(final_code - expected) <= 1.0,
          $sformatf("final code %0d, expected %0.2f within 1 (balance %0.2f)",
                    final_code, expected, balance));

    held_trim = trim;
    held = 1;
    repeat (HoldCycles) begin
      @(posedge clk);
      #0.001;
      held &= trim === held_trim && done === 1'b1;
    end
    check(held, $sformatf("code or done changed after done, code %b, then %b with done %b",
                          held_trim, trim, done));
  endtask

  // skews across the trim range and past it, times the detector's offsets
  initial begin
    for (int skew = -20; skew <= 20; skew += 2)
      for (int offset = -2; offset <= 2; offset++) begin
        skew_ps = skew;
        offset_ps = offset;
        run_case(((cases * 29) % PhaseSteps + 0.5) / PhaseSteps,
                 ((cases * 41 + 17) % PhaseSteps + 0.5) / PhaseSteps);
        cases++;
      end

    $display("logic bench: %0d cases, %0d checks", cases, checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
