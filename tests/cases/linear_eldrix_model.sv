`timescale 1ns / 1ps

// Stand-in for eldrix_model with a straight balance, for the logic bench's own tests
module eldrix_model #(
    parameter string PARAMS = ""
) (
    input  real        theta_deg,
    input  real        skew_ps,
    input  logic [4:0] trim,
    input  real        offset_ps,
    output real        envelope_v,
    output real        supply_ma,
    output logic       early
);

  // 0.9 ps a code, balance at 15.7 with no skew or offset
  task automatic balance(input real skew_ps, input real offset_ps, output real code);
    code = 15.7 - (skew_ps + offset_ps) / 0.9;
  endtask

  always @* begin : outputs
    real code;
    balance(skew_ps, offset_ps, code);
    early = trim < code;
    envelope_v = 0.0;
    supply_ma = 0.0;
  end

endmodule
