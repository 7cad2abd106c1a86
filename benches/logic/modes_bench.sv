`timescale 1ns / 1ps

module modes_bench;

  localparam real Period = 1000.0 / 2.8;
  localparam real Lsb = 1.6 / 1024.0;
  localparam int  Reported = 20;
  localparam int  Idle = 15;
  localparam logic [17:0] SampleP = 18'b01_0101_0101_0101_0100;
  localparam logic [17:0] SampleN = 18'b01_0101_0101_0101_0101;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        tst_en = 1'b0;
  logic        ch = 1'b0;
  logic        pd = 1'b0;
  logic        cmp;
  logic        smp0;
  logic        smp1;
  logic        smp;
  logic        hold;
  logic        cmp_clk;
  logic [17:0] dac_p;
  logic [17:0] dac_n;
  logic [9:0]  code;
  logic        eoc;
  logic        tst_out;
  real         vin = 0.0;

  sar_logic core (
      .clk    (clk),
      .rst_n  (rst_n),
      .tst_en (tst_en),
      .ch     (ch),
      .pd     (pd),
      .cmp    (cmp),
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

  assign smp = smp0 | smp1;

  adc_model analog (
      .vin    (vin),
      .smp    (smp),
      .cmp_clk(cmp_clk),
      .dac_p  (dac_p),
      .dac_n  (dac_n),
      .cmp    (cmp)
  );

  always #(Period / 2.0) clk = ~clk;

  `include "bench_checks.svh"

  // the two channels' inputs in LSB; the switches make the multiplexer
  real level0 = 448.0;
  real level1 = -448.0;

  always_latch
    if (smp0) vin = Lsb * level0;
    else if (smp1) vin = Lsb * level1;

  always @(smp0 or smp1) begin
    checks++;
    if (smp0 === 1'b1 && smp1 === 1'b1) fail("smp0 and smp1 high together");
  end

  real margin_lsb;
  int  trace = 0;

  initial begin
    string trace_name;
    if (!$value$plusargs("margin_lsb=%f", margin_lsb)) $fatal(1, "modes_bench: no +margin_lsb");
    if ($value$plusargs("trace=%s", trace_name)) begin
      trace = $fopen(trace_name, "w");
      if (trace == 0) $fatal(1, "modes_bench: cannot write %s", trace_name);
      $fdisplay(trace, "# kind time_ps value: i clk rst_n tst_en ch pd cmp, o the outputs, w the window");
    end
  end

  // trace for a replay: every input change and the outputs a nanosecond before each clock edge;
  // the window is a stretch of the first power-down
  function automatic longint picoseconds(input real at);
    return longint'(at * 1000.0 + 0.5);
  endfunction

  always @(clk or rst_n or tst_en or ch or pd or cmp)
    if (trace != 0) $fdisplay(trace, "i %0d %b%b%b%b%b%b", picoseconds($realtime), clk, rst_n, tst_en, ch, pd, cmp);

  int rising = 0;

  always @(posedge clk) rising++;

  always @(clk) begin
    #(Period / 2.0 - 1.0);
    if (trace != 0 && rising >= 2)
      $fdisplay(trace, "o %0d %b", picoseconds($realtime),
                {smp0, smp1, hold, cmp_clk, dac_p, dac_n, code, eoc, tst_out});
  end

  // Reference sequence, stepped at every rising edge of clk whether or not the logic's clock runs:
  // the edges that leave cycle 13 or the idle state enter cycle 0 on the channel asked for, or stay
  // idle where pd is high. The idle state after reset is left the same way.
  int          expected = -1;
  bit          channel = 1'b0;
  int          released = 0;
  bit          parked_since = 1'b0;
  logic [9:0]  last_code = '0;

  // conversions
  int          decision_count = 0;
  logic [11:0] decisions = '0;
  real         x_expected = 0.0;
  bit          converting_channel = 1'b0;
  bit          sampled_channel = 1'b0;
  bit          after_wake = 1'b0;
  bit          sampled_after_wake = 1'b0;

  // frames
  logic [11:0] frame = '0;
  bit          frame_present = 1'b0;
  bit          frame_across = 1'b0;
  int          frame_code = 0;
  logic [11:0] stream = '0;

  // tallies of what the stimulus reached
  int conversions = 0;
  int channel1_conversions = 0;
  int parks = 0;
  int wakeups = 0;
  int wake_conversions = 0;
  int parks_at_eoc = 0;
  int frames_across = 0;
  int frames_across_512 = 0;
  int resets_parked = 0;
  int cut = 0;

  always @(negedge rst_n) begin
    expected = -1;
    released = 0;
    frame_present = 1'b0;
    last_code = '0;
    decision_count = 0;
    if (parked_since) resets_parked++;
  end

  always @(negedge smp) begin
    sampled_channel = converting_channel;
    x_expected = converting_channel ? level1 : level0;
    expect_true(vin == Lsb * x_expected, "the model tracked the other channel");
    decision_count = 0;
    decisions = '0;
    sampled_after_wake = after_wake;
    expect_true(dac_p === SampleP && dac_n === SampleN,
                $sformatf("bottom plates %h %h at the sampling instant", dac_p, dac_n));
  end

  always @(negedge cmp_clk) begin
    decision_count++;
    if (decision_count > 12) fail("more than 12 comparator clocks in a conversion");
    else decisions[12 - decision_count] = cmp;
  end

  task automatic check_conversion();
    int lowest;
    int highest;
    lowest  = ideal_code(x_expected - margin_lsb);
    highest = ideal_code(x_expected + margin_lsb);
    conversions++;
    if (sampled_channel) channel1_conversions++;
    if (decision_count != 12) cut++;
    expect_true(decision_count == 12, $sformatf("%0d comparator clocks in a conversion", decision_count));
    expect_true(int'(code) == corrected(decisions), $sformatf("code %0d for raw %b", code, decisions));
    expect_true(int'(code) >= lowest && int'(code) <= highest,
                $sformatf("channel %0d at %.4f LSB: code %0d outside %0d to %0d", sampled_channel,
                          x_expected, code, lowest, highest));
    if (sampled_after_wake) wake_conversions++;
  endtask

  always @(posedge clk) begin
    bit pd_before;
    bit ch_before;
    bit tst_before;
    int previous;
    pd_before  = pd;
    ch_before  = ch;
    tst_before = tst_en;
    #1;
    if (rst_n) released++;
    if (rst_n && released <= 2) begin
      expect_true(dac_p === SampleP && dac_n === SampleN &&
                  {smp0, smp1, hold, cmp_clk, code, eoc, tst_out} === '0,
                  $sformatf("outputs not at their reset values at edge %0d after the release", released));
    end else if (rst_n) begin
      previous = expected;
      if (expected == 13 || expected == Idle || expected == -1) begin
        if (pd_before) begin
          if (expected != Idle) parks++;
          if (expected == 13) parks_at_eoc++;
          expected = Idle;
          parked_since = 1'b1;
        end else begin
          expected = 0;
          channel = ch_before;
          converting_channel = ch_before;
          after_wake = parked_since;
          if (parked_since) wakeups++;
          parked_since = 1'b0;
        end
      end else begin
        expected++;
      end

      expect_true(eoc === (previous == 13), $sformatf("eoc %b in state %0d after %0d", eoc, expected, previous));
      expect_true(code === last_code || eoc, "code changed outside eoc");
      expect_true(hold === (expected >= 2 && expected <= 13), $sformatf("hold %b in state %0d", hold, expected));
      expect_true(smp0 === (expected == 1 && !channel) && smp1 === (expected == 1 && channel),
                  $sformatf("smp0 %b smp1 %b in the high half of state %0d, channel %0d", smp0, smp1,
                            expected, channel));
      expect_true(cmp_clk === 1'b0, "cmp_clk high in a high half");
      if (expected <= 1 || expected == Idle)
        expect_true(dac_p === SampleP && dac_n === SampleN, $sformatf("dac not reset in state %0d", expected));
      last_code = code;

      if (eoc) begin
        check_conversion();
        frame         = decisions;
        frame_present = tst_before;
        frame_across  = 1'b0;
        frame_code    = int'(code);
      end
      if (expected == Idle && frame_present) frame_across = 1'b1;

      if (expected >= 1 && expected <= 12) begin
        stream = {stream[10:0], tst_out};
        expect_true(tst_out === (frame_present ? frame[12 - expected] : 1'b0),
                    $sformatf("tst_out %b in cycle %0d", tst_out, expected));
      end else begin
        expect_true(tst_out === 1'b0, $sformatf("tst_out %b in state %0d", tst_out, expected));
      end
      if (expected == 12 && frame_present) begin
        expect_true(corrected(stream) == frame_code, "reassembled frame does not give the code");
        if (frame_across) frames_across++;
        if (frame_across && frame_code == 512) frames_across_512++;
      end
    end
  end

  always @(negedge clk) begin
    #1;
    if (rst_n && released > 2) begin
      expect_true(smp0 === (expected == 0 && !channel) && smp1 === (expected == 0 && channel),
                  $sformatf("smp0 %b smp1 %b in the low half of state %0d", smp0, smp1, expected));
      expect_true(cmp_clk === (expected >= 2 && expected <= 13),
                  $sformatf("cmp_clk %b in the low half of state %0d", cmp_clk, expected));
    end
  end

  // stimulus
  task automatic enter(input int state);
    do @(posedge clk); while (expected != state);
    @(negedge clk);
    #20;
  endtask

  task automatic edges(input int count);
    repeat (count) @(posedge clk);
    @(negedge clk);
    #20;
  endtask

  // a fixed-seed generator of its own, so that every simulator draws the same stimulus
  int unsigned state_word = 32'd12345;

  function automatic int unsigned draw(input int unsigned span);
    state_word = state_word * 32'd1664525 + 32'd1013904223;
    return (state_word >> 8) % span;
  endfunction

  // waits a drawn time, then moves away from the rising edges by 2 ns or more
  task automatic random_wait(input int unsigned most_ns);
    real phase;
    #(real'(draw(most_ns)) + 0.5);
    phase = $realtime - Period * $floor($realtime / Period);
    if (phase > Period / 2.0 - 2.0 && phase < Period / 2.0 + 2.0) #5;
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    rst_n = 1'b0;
    #1000 rst_n = 1'b1;

    // channel changes in the middle of conversions, both ways
    enter(2);
    enter(5);
    ch = 1'b1;
    enter(3);
    ch = 1'b0;
    enter(12);
    ch = 1'b1;
    enter(1);
    ch = 1'b0;
    enter(13);

    // pd raised mid-conversion: the conversion ends, then the logic parks; the channel changes
    // while parked, and the wake-up converts the channel asked for
    enter(6);
    pd = 1'b1;
    enter(Idle);
    edges(6);
    if (trace != 0) $fdisplay(trace, "w %0d 1", picoseconds($realtime));
    edges(40);
    if (trace != 0) begin
      $fdisplay(trace, "w %0d 0", picoseconds($realtime));
      $fclose(trace);
      trace = 0;
    end
    ch = 1'b1;
    edges(3);
    #37 pd = 1'b0;
    enter(13);

    // pd raised a nanosecond before an eoc edge, and a nanosecond after one
    ch = 1'b0;
    enter(13);
    #(Period / 2.0 - 21.0) pd = 1'b1;
    edges(10);
    pd = 1'b0;
    enter(13);
    @(posedge clk);
    #1 pd = 1'b1;
    enter(13);
    edges(4);
    pd = 1'b0;

    // tst_en high across a power-down, with code 512 in the frame
    level0 = 0.5;
    repeat (3) begin
      enter(13);
      enter(6);
      tst_en = 1'b1;
      enter(13);
      pd = 1'b1;
      edges(20);
      pd = 1'b0;
      enter(13);
      tst_en = 1'b0;
    end
    level0 = 448.0;

    // a reset pulse while parked: the logic parks again and converts only after pd falls
    pd = 1'b1;
    enter(Idle);
    edges(8);
    ch = 1'b1;
    rst_n = 1'b0;
    #(2 * Period) ch = 1'b0;
    #(Period / 3.0) rst_n = 1'b1;
    edges(12);
    pd = 1'b0;
    enter(13);

    // the channel changed during a reset with pd low
    enter(7);
    rst_n = 1'b0;
    ch = 1'b1;
    #(Period * 1.4) rst_n = 1'b1;
    enter(13);

    // a pd pulse inside a conversion changes nothing
    enter(4);
    pd = 1'b1;
    enter(9);
    pd = 1'b0;
    enter(13);

    // pd and ch at drawn instants, with tst_en and the inputs moving too
    repeat (400) begin
      random_wait(3 * 14 * 357);
      case (draw(10))
        0, 1, 2, 3: pd = !pd;
        4, 5, 6: ch = !ch;
        7: tst_en = !tst_en;
        8: level0 = real'(draw(1100)) - 550.0;
        default: level1 = real'(draw(1100)) - 550.0;
      endcase
    end
    pd = 1'b0;
    edges(40);

    // what the stimulus reached
    expect_true(parks >= 20, $sformatf("%0d parks", parks));
    expect_true(parks_at_eoc >= 2, $sformatf("%0d parks with pd raised just before eoc", parks_at_eoc));
    expect_true(wakeups >= 20, $sformatf("%0d wake-ups", wakeups));
    expect_true(wake_conversions >= 20, $sformatf("%0d conversions checked after a wake-up", wake_conversions));
    expect_true(channel1_conversions >= 20, $sformatf("%0d conversions of channel 1", channel1_conversions));
    expect_true(frames_across_512 >= 1, "no frame of code 512 across a power-down");
    expect_true(resets_parked >= 1, "no reset while parked");

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("conversions = %0d", conversions);
    $display("channel1_conversions = %0d", channel1_conversions);
    $display("parks = %0d", parks);
    $display("parks_at_eoc = %0d", parks_at_eoc);
    $display("wakeups = %0d", wakeups);
    $display("wake_conversions = %0d", wake_conversions);
    $display("frames_across = %0d", frames_across);
    $display("frames_across_512 = %0d", frames_across_512);
    $display("resets_parked = %0d", resets_parked);
    $display("cut_conversions = %0d", cut);
    $finish;
  end

endmodule
