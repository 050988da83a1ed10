`timescale 1ns / 1ps

// Reset test of eldrix_cal from power-up, counting unknown output bits
module eldrix_cal_reset_tb;

  localparam real ClockPeriod = 6.536;
  localparam int Units = 8;
  localparam real SampleStep = 0.1;
  localparam int HoldCycles = 3;
  localparam int RunCycles = 14;

  logic clk = 1'b0;
  always #(ClockPeriod / 2) clk = ~clk;

  // Every flop of every unit and each unit's rst_n start unknown. rst_n is driven
  // low by a nonblocking assignment, so the X-to-0 edge reaches the asynchronous
  // resets even at time zero. A reset held low from its declaration has no edge, so
  // only the first clock edge would clear the flops, and the test could not tell an
  // asynchronous reset from a synchronous one.
  logic [Units-1:0] rst_n;
  logic [Units-1:0] asserted = '0;
  logic [Units-1:0] finished = '0;
  logic [4:0] trim [Units];
  logic done [Units];

  // each unit's detector balances at its own code
  for (genvar unit = 0; unit < Units; unit++) begin : units
    logic early;
    assign early = trim[unit] < 5'(4 * unit + 3);
    eldrix_cal cal (
        .clk(clk),
        .rst_n(rst_n[unit]),
        .early(early),
        .trim(trim[unit]),
        .done(done[unit])
    );
  end

  // unknown bit count
  integer unknowns = 0;
  integer samples = 0;

  task automatic sample();
    for (int unit = 0; unit < Units; unit++)
      if (asserted[unit]) begin
        unknowns += $countbits({trim[unit], done[unit]}, 1'bx, 1'bz);
        samples++;
      end
  endtask

  initial forever begin
    #(SampleStep);
    sample();
  end

  always @(posedge clk or negedge clk) begin
    #0.001;
    sample();
  end

  always @(rst_n) begin
    #0.001;
    sample();
  end

  // Each unit asserts reset at its own time after power-up, releases it at its own
  // clock phase, and is reset again during or after the calibration that follows.
  task automatic assert_reset(input int unit, input real delay);
    #(delay);
    rst_n[unit] <= 1'b0;
    asserted[unit] <= 1'b1;
  endtask

  task automatic release_reset(input int unit, input real phase);
    repeat (HoldCycles) @(posedge clk);
    #(phase * ClockPeriod);
    rst_n[unit] = 1'b1;
  endtask

  for (genvar unit = 0; unit < Units; unit++) begin : sequences
    initial begin
      assert_reset(unit, unit * 0.77);
      release_reset(unit, (unit + 0.5) / Units);
      repeat (RunCycles) @(posedge clk);

      assert_reset(unit, (unit + 0.25) * ClockPeriod / Units);
      release_reset(unit, ((5 * unit + 3) % Units + 0.75) / Units);
      repeat (6 + unit) @(posedge clk);

      assert_reset(unit, (unit + 0.6) * ClockPeriod / Units);
      release_reset(unit, ((3 * unit + 1) % Units + 0.35) / Units);
      repeat (RunCycles) @(posedge clk);
      finished[unit] = 1'b1;
    end
  end

  initial begin
    wait (&finished);
    #(ClockPeriod);
    $display("reset test: %0d samples of %0d units, 6 output bits each", samples, Units);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
