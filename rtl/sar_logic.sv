`timescale 1ns / 1ps

module sar_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        tst_en,
    input  logic        cmp,
    output logic        smp,
    output logic        hold,
    output logic        cmp_clk,
    output logic [17:0] dac_p,
    output logic [17:0] dac_n,
    output logic [9:0]  code,
    output logic        eoc,
    output logic        tst_out
);

  localparam logic [3:0] LastCycle = 4'd13;

  // bottom plates while sampling: a halves, b0 and p dummy at vref, b halves and n dummy at vss
  localparam logic [17:0] SampleP = {{8{2'b01}}, 2'b00};
  localparam logic [17:0] SampleN = {{8{2'b01}}, 2'b01};

  logic [3:0]  cycle;
  logic [3:0]  next_cycle;
  logic        running;
  logic [10:0] raw;
  logic [11:0] stream;
  logic [10:0] sum;

  assign next_cycle = (cycle == LastCycle) ? 4'd0 : cycle + 4'd1;

  // raw holds D9 ... D0 in [10:1] and E1 in [0], cmp is E0 at cycle 0
  assign sum = {1'b0, raw[10:1]} + {10'd0, raw[0]} + {10'd0, cmp};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle   <= LastCycle;
      running <= 1'b0;
      raw     <= '0;
      stream  <= '0;
      code    <= '0;
      eoc     <= 1'b0;
      tst_out <= 1'b0;
      hold    <= 1'b0;
      dac_p   <= SampleP;
      dac_n   <= SampleN;
    end else begin
      cycle   <= next_cycle;
      eoc     <= 1'b0;
      tst_out <= stream[11];
      stream  <= {stream[10:0], 1'b0};

      // decisions
      for (int i = 0; i <= 10; i++)
        if (next_cycle == 4'(13 - i)) raw[i] <= cmp;

      // end of conversion
      if (next_cycle == 4'd0) begin
        running <= 1'b1;
        hold    <= 1'b0;
        dac_p   <= SampleP;
        dac_n   <= SampleN;
        // the first cycle 0 after reset has no conversion behind it
        if (running) begin
          code <= sum[10] ? 10'd1023 : sum[9:0];
          eoc  <= 1'b1;
          if (tst_en) stream <= {raw, cmp};
        end
      end

      // offset step
      if (next_cycle == 4'd2) begin
        hold     <= 1'b1;
        dac_n[0] <= 1'b0;
      end

      // binary steps 256 ... 2
      for (int k = 1; k <= 8; k++)
        if (next_cycle == 4'(11 - k)) begin
          if (cmp) begin
            dac_p[2*k+1] <= 1'b1;
            dac_n[2*k]   <= 1'b0;
          end else begin
            dac_n[2*k+1] <= 1'b1;
            dac_p[2*k]   <= 1'b0;
          end
        end

      // last binary step, b0 of the higher side
      if (next_cycle == 4'd11) begin
        if (cmp) dac_p[1] <= 1'b1;
        else dac_n[1] <= 1'b1;
      end

      // dummy pair for E1 (t = D0) and E0 (t = D0 + E1)
      if (next_cycle == 4'd12) begin
        dac_n[0] <= !cmp;
        dac_p[0] <= 1'b0;
      end
      if (next_cycle == LastCycle) begin
        dac_n[0] <= !raw[1] && !cmp;
        dac_p[0] <= raw[1] && cmp;
      end
    end
  end

  // track from the falling edge of cycle 0 to the falling edge of cycle 1
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) smp <= 1'b0;
    else smp <= (cycle == 4'd0);
  end

  // comparator clock
  logic clk_n;
  logic gated_clk;
  assign clk_n = ~clk;

  sg13g2_lgcp_1 cmp_clock_gate (
      .GCLK(gated_clk),
      .CLK (clk_n),
      .GATE(hold)
  );

  // the gate's latch has no reset and starts unknown, so reset holds the comparator clock low
  assign cmp_clk = gated_clk & rst_n;

endmodule
