`timescale 1ns / 1ps

// Start-up calibration of branch B's delay trim. After reset is released the
// search waits three control cycles for the carriers and limiters to settle,
// then decides one trim bit per cycle, MSB first, from the phase detector's
// early flag: a bit stays set while B is still early. done rises with the
// last decision and the code holds until the next reset.
module eldrix_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       early,
    output logic [4:0] trim,
    output logic       done
);

  localparam int SettleCycles = 3;

  // reset synchroniser
  logic [1:0] release_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};

  logic running;
  assign running = release_sync[1];

  // The detector flag is taken on the falling edge, so the analog path and a
  // metastable flop each get half a control period.
  logic early_sampled;
  always_ff @(negedge clk or negedge running)
    if (!running) early_sampled <= 1'b0;
    else          early_sampled <= early;

  // settle wait
  logic [1:0] settle_count;
  logic       settled;
  always_ff @(posedge clk or negedge running)
    if (!running)          settle_count <= '0;
    else if (!settled)     settle_count <= settle_count + 2'd1;
  assign settled = settle_count == SettleCycles[1:0];

  // successive approximation
  logic [4:0] trial;
  always_ff @(posedge clk or negedge running)
    if (!running) begin
      trial <= 5'b10000;
      trim  <= 5'b10000;
      done  <= 1'b0;
    end else if (settled && !done) begin
      trim  <= (trim & ~trial) | (early_sampled ? trial : 5'b00000) | (trial >> 1);
      trial <= trial >> 1;
      done  <= trial[0];
    end

endmodule
