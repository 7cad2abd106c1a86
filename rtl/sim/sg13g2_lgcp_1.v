`timescale 1ns / 1ps

// simulation only, synthesis uses the kit cell of the same name
module sg13g2_lgcp_1 (
    output wire GCLK,
    input  wire CLK,
    input  wire GATE
);

  logic enable;

  always_latch
    if (!CLK) enable = GATE;

  assign GCLK = CLK & enable;

endmodule
