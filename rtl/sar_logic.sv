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

  // after reset the first edge enters cycle 0 without a conversion behind it, so no eoc
  localparam logic [3:0] AfterReset = 4'd15;

  // bottom plates while sampling: a halves, b0 and p dummy at vref, b halves and n dummy at vss
  localparam logic [17:0] SampleP = {{8{2'b01}}, 2'b00};
  localparam logic [17:0] SampleN = {{8{2'b01}}, 2'b01};

  // Every register group below that is not on clk runs on an sg13g2_lgcp_1 of its own. The gate
  // latches its enable while clk is low, so each gated clock rises together with clk, and every
  // register, gated or not, takes the values from before the edge. In simulation the gate's model
  // has no delay: an event-driven simulator updates the gated clocks in the active region of the
  // edge, before any nonblocking update, and Verilator evaluates them with clk, ahead of the
  // registers, because they drive edge triggers.

  // A reset that is low from time zero gives Verilator no edge, so the gates are open during reset
  // and every register also takes its reset value at a clock edge, as a register on clk does.
  logic in_reset;
  assign in_reset = !rst_n;

  // sequence, clocked every cycle
  logic [3:0] cycle;
  logic [3:0] next_cycle;

  assign next_cycle = (cycle >= LastCycle) ? 4'd0 : cycle + 4'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle <= AfterReset;
      eoc   <= 1'b0;
      hold  <= 1'b0;
    end else begin
      cycle <= next_cycle;
      eoc   <= (cycle == LastCycle);
      hold  <= (next_cycle >= 4'd2);
    end
  end

  // track from the falling edge of cycle 0 to the falling edge of cycle 1
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) smp <= 1'b0;
    else smp <= (cycle == 4'd0);
  end

  // binary steps 256 ... 2: weight k owns lines 2k+1 (a half) and 2k (b half) of either side and
  // is clocked at its decision and at eoc. Its a halves tell which of the two edges it is, so its
  // next state depends on itself and cmp alone.
  // The gates are an instance array and the registers sit outside the generate block, because
  // Icarus takes a dot in a netlist name for hierarchy when it reads the flow's delays. Each slice
  // drives its own bits on its own clock, which split_var lets Verilator order bit by bit.
  logic [8:1]  slice_enable;
  logic [8:1]  slice_clk;
  logic [17:2] line_p  /*verilator split_var*/;
  logic [17:2] line_n  /*verilator split_var*/;

  sg13g2_lgcp_1 slice_clock_gate[8:1] (
      .GCLK(slice_clk),
      .CLK (clk),
      .GATE(slice_enable)
  );

  for (genvar k = 1; k <= 8; k++) begin : weight
    assign slice_enable[k] = (cycle == 4'(10 - k)) || (cycle == LastCycle) || in_reset;

    always_ff @(posedge slice_clk[k] or negedge rst_n) begin
      if (!rst_n) begin
        line_p[2*k+1:2*k] <= SampleP[2*k+1:2*k];
        line_n[2*k+1:2*k] <= SampleN[2*k+1:2*k];
      end else if (line_p[2*k+1] || line_n[2*k+1]) begin
        line_p[2*k+1:2*k] <= SampleP[2*k+1:2*k];
        line_n[2*k+1:2*k] <= SampleN[2*k+1:2*k];
      end else begin
        line_p[2*k+1:2*k] <= {2{cmp}};
        line_n[2*k+1:2*k] <= {2{!cmp}};
      end
    end
  end

  assign dac_p[17:2] = line_p;
  assign dac_n[17:2] = line_n;

  // b0 and the dummy pair, with D0
  logic [1:0] low_p;
  logic [1:0] low_n;
  logic       d0;
  logic       low_enable;
  logic       low_clk;

  assign low_enable = (cycle == 4'd1) || (cycle >= 4'd10 && cycle <= LastCycle) || in_reset;

  sg13g2_lgcp_1 low_clock_gate (
      .GCLK(low_clk),
      .CLK (clk),
      .GATE(low_enable)
  );

  always_ff @(posedge low_clk or negedge rst_n) begin
    if (!rst_n) begin
      low_p <= SampleP[1:0];
      low_n <= SampleN[1:0];
      d0    <= 1'b0;
    end else begin
      case (next_cycle)
        // offset step
        4'd2: low_n[0] <= 1'b0;
        // last binary step, b0 of the higher side
        4'd11: begin
          low_p[1] <= cmp;
          low_n[1] <= !cmp;
        end
        // dummy pair for E1 (t = D0) and E0 (t = D0 + E1)
        4'd12: begin
          low_n[0] <= !cmp;
          low_p[0] <= 1'b0;
          d0       <= cmp;
        end
        4'd13: begin
          low_n[0] <= !d0 && !cmp;
          low_p[0] <= d0 && cmp;
        end
        default: begin
          low_p <= SampleP[1:0];
          low_n <= SampleN[1:0];
        end
      endcase
    end
  end

  assign dac_p[1:0] = low_p;
  assign dac_n[1:0] = low_n;

  // decisions at eoc: D9 ... D1 on the p side's a halves and b0, E1 from the dummy pair and D0,
  // E0 still on cmp
  logic [9:0]  binary;
  logic        e1;
  logic [11:0] frame;
  logic [10:0] sum;

  assign binary = {dac_p[17], dac_p[15], dac_p[13], dac_p[11], dac_p[9], dac_p[7], dac_p[5], dac_p[3],
                   dac_p[1], d0};
  assign e1    = d0 ? dac_p[0] : !dac_n[0];
  assign frame = {binary, e1, cmp};
  assign sum   = {1'b0, binary} + {10'd0, e1} + {10'd0, cmp};

  // code, clocked at eoc
  logic at_eoc;
  logic code_enable;
  logic code_clk;

  assign at_eoc      = (cycle == LastCycle);
  assign code_enable = at_eoc || in_reset;

  sg13g2_lgcp_1 code_clock_gate (
      .GCLK(code_clk),
      .CLK (clk),
      .GATE(code_enable)
  );

  always_ff @(posedge code_clk or negedge rst_n) begin
    if (!rst_n) code <= '0;
    else code <= sum[10] ? 10'd1023 : sum[9:0];
  end

  // test frame: loaded at eoc with tst_en high, then shifted out from cycle 1. The register is
  // clocked only while it or tst_out holds a one, because shifting zeros changes nothing.
  logic [11:0] stream;
  logic        test_enable;
  logic        test_clk;

  assign test_enable = (at_eoc && tst_en) || tst_out || (|stream) || in_reset;

  sg13g2_lgcp_1 test_clock_gate (
      .GCLK(test_clk),
      .CLK (clk),
      .GATE(test_enable)
  );

  always_ff @(posedge test_clk or negedge rst_n) begin
    if (!rst_n) begin
      stream  <= '0;
      tst_out <= 1'b0;
    end else begin
      tst_out <= stream[11];
      stream  <= (at_eoc && tst_en) ? frame : {stream[10:0], 1'b0};
    end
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
