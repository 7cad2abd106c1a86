`timescale 1ns / 1ps

// vlnggen reorders ports, so there is one input vector. The shim that vlnggen compiles in tests
// output bits with a 32-bit shift and misreads a wider port, so the outputs are split in two.
// d_cosim joins them in this order, smp0 first and tst_out last.
module sar_cosim (
    input  wire [5:0]  din,
    output wire [21:0] dout_high,
    output wire [29:0] dout_low
);

  wire        smp0;
  wire        smp1;
  wire        hold;
  wire        cmp_clk;
  wire [17:0] dac_p;
  wire [17:0] dac_n;
  wire [9:0]  code;
  wire        eoc;
  wire        tst_out;

  sar_logic core (
      .clk    (din[5]),
      .rst_n  (din[4]),
      .tst_en (din[3]),
      .ch     (din[2]),
      .pd     (din[1]),
      .cmp    (din[0]),
      .smp0   (smp0),
      .smp1   (smp1),
      .hold   (hold),
      .cmp_clk(cmp_clk),
      .dac_p  (dac_p),
      .dac_n  (dac_n),
      .code   (code),
      .eoc    (eoc),
      .tst_out(tst_out)
  );

  assign dout_high = {smp0, smp1, hold, cmp_clk, dac_p};
  assign dout_low  = {dac_n, code, eoc, tst_out};

endmodule
