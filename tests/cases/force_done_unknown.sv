`timescale 1ns / 1ps

// Holds every unit's done at x in the reset test, for the logic bench's own tests
module force_done_unknown;
  for (genvar unit = 0; unit < 8; unit++) begin : units
    initial force eldrix_cal_reset_tb.units[unit].cal.done = 1'bx;
  end
endmodule
