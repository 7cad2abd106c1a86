`timescale 1ns / 1ps

module sar_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        tst_en,
    input  logic        ch,
    input  logic        pd,
    input  logic        cmp,
    output logic        smp0,
    output logic        smp1,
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

  // The counter steps through a reflected Gray code with its middle pair left out, so that exactly
  // one bit changes at every edge, 13 to 0 included, and each pair of cycles 2k and 2k + 1 shares
  // three bits. The two codes left out stand for 14 and 15.
  function automatic logic [3:0] gray(input logic [3:0] step);
    logic [3:0] place;
    place = (step < 4'd7) ? step : (step >= 4'd14) ? step - 4'd7 : step + 4'd2;
    return place ^ (place >> 1);
  endfunction

  // The logic runs on core_clk, clk behind the root gate below. Every register group that is not on
  // core_clk runs on an sg13g2_lgcp_1 of its own. The gate latches its enable while its clock is
  // low, so each gated clock rises together with its clock, and every register, gated or not, takes
  // the values from before the edge. In simulation the gate's model has no delay: an event-driven
  // simulator updates the gated clocks in the active region of the edge, before any nonblocking
  // update, and Verilator evaluates them with clk, ahead of the registers, because they drive edge
  // triggers.
  // No group's enable depends on reset. While reset holds the counter at AfterReset, the groups
  // with a rest state are clocked every cycle, so they reach it at a clock edge even where a
  // simulator sees no reset edge, and they leave it on the first edge after the release as well.
  // The root gate's enable depends on the pd register, which reset clears.

  // Power-down. pd and ch are sampled on every edge that enters cycle 0: at eoc, on the first edge
  // after reset and on the wake-up edge. With pd high that edge sends the counter to AfterReset
  // instead of cycle 0, so no sampling starts, and sets the pd register. The root gate stops the
  // logic's clock only once the pd register is set, eoc has been cleared by one more edge, and pd
  // is still high. While parked every register group sits at rest, as in reset: the switches in
  // hold, the comparator in reset, the bottom plates at their sampling levels, the code at its last
  // value. pd low opens the root gate at once, so the next rising edge enters cycle 0 as the first
  // edge after reset does. Reset clears the pd register and with it opens the root gate, so that
  // the synchroniser releases and the logic parks again on its first edge with pd high.
  // The conditions on the counter and eoc keep an upset of the pd register from stopping a
  // conversion.
  logic        core_clk;
  logic        root_enable;
  logic        parked;
  logic        channel;
  logic [15:0] state;
  logic        at_eoc;
  logic        past_eoc;

  assign root_enable = !(pd && parked && state[AfterReset] && !eoc);

  sg13g2_lgcp_1 root_clock_gate (
      .GCLK(core_clk),
      .CLK (clk),
      .GATE(root_enable)
  );

  // reset synchroniser, stopped once it has released. Its gate takes its clock from the phase gate,
  // which reset holds open, so that it idles in three cycles of 14 only.
  logic [1:0] sync;
  logic       sync_clk;
  logic       reset_n;
  logic       phase_clk;

  sg13g2_lgcp_1 sync_clock_gate (
      .GCLK(sync_clk),
      .CLK (phase_clk),
      .GATE(!sync[1])
  );

  always_ff @(posedge sync_clk or negedge rst_n) begin
    if (!rst_n) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};
  end

  assign reset_n = sync[1];

  // sequence; 14 and 15 go to cycle 0 as well. Synthesis keeps the Gray code instead of recoding
  // the counter one-hot. The two upper bits change on four edges of 14 and sit behind a gate, which
  // also passes the edge that leaves cycle 0: its code shares its lower bits with the reset code,
  // so the upper bits too reach their reset value at a clock edge while reset holds the lower ones.
  (* fsm_encoding = "none" *)
  logic [3:0] cycle /*verilator split_var*/;
  logic [3:0] next_cycle;
  logic       upper_enable;
  logic       upper_clk;

  localparam logic [3:0] ResetCode = gray(AfterReset);

  // one-hot decode of the counter, and the states whose next edge changes its upper bits
  logic [15:0] upper_change;

  for (genvar step = 0; step < 16; step++) begin : decode
    localparam logic [3:0] Code = gray(4'(step));
    localparam logic [3:0] Next = (step < 13) ? gray(4'(step + 1)) : gray(4'd0);

    assign state[step]        = (cycle == Code);
    assign upper_change[step] = state[step] && (Next[3:2] != Code[3:2]);
  end

  assign at_eoc   = state[LastCycle];
  assign past_eoc = state[13] || state[14] || state[15];

  // from 13, 14 and 15 the next state is cycle 0, or AfterReset where pd is high. Both codes share
  // their lower bits with those three, so the upper gate is open there already.
  always_comb begin
    next_cycle = pd ? ResetCode : gray(4'd0);
    for (int step = 0; step < 13; step++)
      if (state[step]) next_cycle = gray(4'(step + 1));
  end

  assign upper_enable = (|upper_change) || (cycle[1:0] == ResetCode[1:0]);

  sg13g2_lgcp_1 upper_clock_gate (
      .GCLK(upper_clk),
      .CLK (core_clk),
      .GATE(upper_enable)
  );

  always_ff @(posedge core_clk or negedge reset_n) begin
    if (!reset_n) cycle[1:0] <= ResetCode[1:0];
    else cycle[1:0] <= next_cycle[1:0];
  end

  always_ff @(posedge upper_clk or negedge reset_n) begin
    if (!reset_n) cycle[3:2] <= ResetCode[3:2];
    else cycle[3:2] <= next_cycle[3:2];
  end

  // hold and eoc change only on the edges that leave cycles 13, 0 and 1
  logic phase_enable;

  assign phase_enable = past_eoc || state[0] || state[1];

  sg13g2_lgcp_1 phase_clock_gate (
      .GCLK(phase_clk),
      .CLK (core_clk),
      .GATE(phase_enable)
  );

  always_ff @(posedge phase_clk or negedge reset_n) begin
    if (!reset_n) begin
      eoc  <= 1'b0;
      hold <= 1'b0;
    end else begin
      eoc  <= at_eoc;
      hold <= state[1];
    end
  end

  // pd and the channel, sampled on the edges that leave 13, 14 and 15, which enter cycle 0 or park.
  // Their gate hangs on the phase gate, so that it idles in three cycles of 14 only.
  logic entry_clk;

  sg13g2_lgcp_1 entry_clock_gate (
      .GCLK(entry_clk),
      .CLK (phase_clk),
      .GATE(past_eoc)
  );

  always_ff @(posedge entry_clk or negedge reset_n) begin
    if (!reset_n) begin
      parked  <= 1'b0;
      channel <= 1'b0;
    end else begin
      parked  <= pd;
      channel <= ch;
    end
  end

  // track from the falling edge of cycle 0 to the falling edge of cycle 1, on the channel sampled
  // as cycle 0 began; smp0 and smp1 are registers of their own, so neither glitches and they are
  // never high together
  logic clk_n;
  logic sample_enable;
  logic sample_clk;

  assign clk_n         = ~core_clk;
  assign sample_enable = state[0] || state[1];

  sg13g2_lgcp_1 sample_clock_gate (
      .GCLK(sample_clk),
      .CLK (clk_n),
      .GATE(sample_enable)
  );

  always_ff @(posedge sample_clk or negedge reset_n) begin
    if (!reset_n) begin
      smp0 <= 1'b0;
      smp1 <= 1'b0;
    end else begin
      smp0 <= state[0] && !channel;
      smp1 <= state[0] && channel;
    end
  end

  // binary steps 256 ... 2: weight k owns lines 2k+1 (a half) and 2k (b half) of either side. Only
  // the a halves are registers; each b half is the complement of the other side's a half. Weights
  // 2j and 2j - 1 share a gate, which passes their two decision edges and eoc. A slice takes cmp at
  // its own decision, keeps its value at its partner's, and returns to rest on any other edge, so
  // it is back in phase after one eoc whatever it held.
  // The gates are an instance array and the registers sit outside the generate block, because
  // Icarus takes a dot in a netlist name for hierarchy when it reads the flow's delays. Each slice
  // drives its own bits on its own clock, which split_var lets Verilator order bit by bit.
  // The pair gates hang on one gate open over the binary decisions and past eoc, so that they idle
  // in nine cycles of 14, and the root gate keeps to eight sinks.
  logic       slice_enable;
  logic       slice_clk;
  logic [4:1] pair_enable;
  logic [4:1] pair_clk;
  logic [8:1] decide;
  logic [8:1] half_p /*verilator split_var*/;
  logic [8:1] half_n /*verilator split_var*/;

  assign slice_enable = (|state[9:2]) || past_eoc;

  sg13g2_lgcp_1 slice_clock_gate (
      .GCLK(slice_clk),
      .CLK (core_clk),
      .GATE(slice_enable)
  );

  sg13g2_lgcp_1 pair_clock_gate[4:1] (
      .GCLK(pair_clk),
      .CLK (slice_clk),
      .GATE(pair_enable)
  );

  for (genvar k = 1; k <= 8; k++) begin : weight
    localparam int Pair = (k + 1) / 2;
    localparam int Partner = (k % 2 == 1) ? k + 1 : k - 1;

    assign decide[k] = state[10-k];

    always_ff @(posedge pair_clk[Pair] or negedge reset_n) begin
      if (!reset_n) begin
        half_p[k] <= 1'b0;
        half_n[k] <= 1'b0;
      end else begin
        half_p[k] <= decide[k] ? cmp : decide[Partner] && half_p[k];
        half_n[k] <= decide[k] ? !cmp : decide[Partner] && half_n[k];
      end
    end

    assign dac_p[2*k+1] = half_p[k];
    assign dac_p[2*k]   = !half_n[k];
    assign dac_n[2*k+1] = half_n[k];
    assign dac_n[2*k]   = !half_p[k];
  end

  for (genvar j = 1; j <= 4; j++) begin : pair
    assign pair_enable[j] = decide[2*j] || decide[2*j-1] || past_eoc;
  end

  // b0 and the dummy pair, with D0; at rest b0 and the p dummy at vref, the n dummy at vss
  logic [1:0] low_p;
  logic [1:0] low_n;
  logic       d0;
  logic       low_enable;
  logic       low_clk;

  assign low_enable = state[1] || state[10] || state[11] || state[12] || past_eoc;

  sg13g2_lgcp_1 low_clock_gate (
      .GCLK(low_clk),
      .CLK (core_clk),
      .GATE(low_enable)
  );

  always_ff @(posedge low_clk or negedge reset_n) begin
    if (!reset_n) begin
      low_p <= 2'b00;
      low_n <= 2'b01;
      d0    <= 1'b0;
    end else begin
      // offset step
      if (state[1]) begin
        low_n[0] <= 1'b0;
      // last binary step, b0 of the higher side
      end else if (state[10]) begin
        low_p[1] <= cmp;
        low_n[1] <= !cmp;
      // dummy pair for E1 (t = D0) and E0 (t = D0 + E1)
      end else if (state[11]) begin
        low_n[0] <= !cmp;
        low_p[0] <= 1'b0;
        d0       <= cmp;
      end else if (state[12]) begin
        low_n[0] <= !d0 && !cmp;
        low_p[0] <= d0 && cmp;
      end else begin
        low_p <= 2'b00;
        low_n <= 2'b01;
      end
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

  assign binary = {half_p, low_p[1], d0};
  assign e1     = d0 ? low_p[0] : !low_n[0];
  assign frame  = {binary, e1, cmp};

  // e1 and cmp reach the adder only at eoc, so that it does not ripple at every decision
  assign sum = {1'b0, binary} + {10'd0, e1 && at_eoc} + {10'd0, cmp && at_eoc};

  // code, clocked at eoc; its gate hangs on the phase gate too
  logic code_clk;

  sg13g2_lgcp_1 code_clock_gate (
      .GCLK(code_clk),
      .CLK (phase_clk),
      .GATE(at_eoc)
  );

  always_ff @(posedge code_clk or negedge reset_n) begin
    if (!reset_n) code <= '0;
    else code <= sum[10] ? 10'd1023 : sum[9:0];
  end

  // test frame: tst_en is sampled at eoc alone, where a frame is loaded; the frame then shifts out
  // on the edges that leave cycles 0 to 12, so tst_out carries it in cycles 1 to 12. The register
  // is clocked only while it holds a one, because shifting zeros changes nothing.
  logic [11:0] stream;
  logic        shifting;
  logic        test_enable;
  logic        test_clk;

  assign shifting    = tst_out || (|stream);
  assign test_enable = (at_eoc && tst_en) || (shifting && !past_eoc);

  sg13g2_lgcp_1 test_clock_gate (
      .GCLK(test_clk),
      .CLK (core_clk),
      .GATE(test_enable)
  );

  always_ff @(posedge test_clk or negedge reset_n) begin
    if (!reset_n) begin
      stream  <= '0;
      tst_out <= 1'b0;
    end else begin
      tst_out <= stream[11];
      stream  <= at_eoc ? frame : {stream[10:0], 1'b0};
    end
  end

  // comparator clock
  logic gated_clk;

  sg13g2_lgcp_1 cmp_clock_gate (
      .GCLK(gated_clk),
      .CLK (clk_n),
      .GATE(hold)
  );

  // the gate's latch has no reset and starts unknown, so reset holds the comparator clock low
  assign cmp_clk = gated_clk & rst_n;

endmodule
