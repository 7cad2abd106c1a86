`timescale 1ns / 1ps

module logic_bench;

  localparam real Period = 1000.0 / 2.8;
  localparam real Lsb = 1.6 / 1024.0;
  localparam int  MostConversions = 8192;
  localparam int  Reported = 20;
  localparam real SpareInput = 0.3;  // past the list: the last frame's carrier and the reset test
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

  // results
  int converted = 0;
  int corrections = 0;
  int binary_wrong = 0;

  `include "bench_checks.svh"

  // inputs in LSB, one a conversion, and the conversions in which tst_en toggles
  real   inputs  [MostConversions];
  bit    toggles [MostConversions];
  int    conversions = 0;
  real   margin_lsb;
  int    record;
  int    trace = 0;

  initial begin
    string inputs_name;
    string record_name;
    string trace_name;
    int    file;
    int    found;
    real   value;
    int    toggle;
    if (!$value$plusargs("inputs=%s", inputs_name)) $fatal(1, "logic_bench: no +inputs");
    if (!$value$plusargs("record=%s", record_name)) $fatal(1, "logic_bench: no +record");
    if (!$value$plusargs("margin_lsb=%f", margin_lsb)) $fatal(1, "logic_bench: no +margin_lsb");
    file = $fopen(inputs_name, "r");
    if (file == 0) $fatal(1, "logic_bench: cannot read %s", inputs_name);
    while (conversions < MostConversions) begin
      found = $fscanf(file, "%f %d", value, toggle);
      if (found != 2) break;
      inputs[conversions]  = value;
      toggles[conversions] = toggle != 0;
      conversions++;
    end
    $fclose(file);
    if (conversions < 1) $fatal(1, "logic_bench: no inputs in %s", inputs_name);
    record = $fopen(record_name, "w");
    if (record == 0) $fatal(1, "logic_bench: cannot write %s", record_name);
    $fdisplay(record, "# conversion input_lsb code tst_en tst_out_cycles_0_to_13_after_eoc");
    if ($value$plusargs("trace=%s", trace_name)) begin
      trace = $fopen(trace_name, "w");
      if (trace == 0) $fatal(1, "logic_bench: cannot write %s", trace_name);
      $fdisplay(trace, "# kind time_ps value: i clk rst_n tst_en ch pd cmp, o the outputs, w the window");
    end
  end

  // trace for a replay of the logic: every input change, the outputs a nanosecond before each clock
  // edge, and a window of whole conversions from the second eoc to the last one of the list, opened
  // and closed a quarter period before a rising edge
  function automatic longint picoseconds(input real at);
    return longint'(at * 1000.0 + 0.5);
  endfunction

  always @(clk or rst_n or tst_en or ch or pd or cmp)
    if (trace != 0) $fdisplay(trace, "i %0d %b%b%b%b%b%b", picoseconds($realtime), clk, rst_n, tst_en, ch, pd, cmp);

  // With no unknown value in Verilator, the synchroniser starts at 0 and the reset edge at time zero
  // does not reach the other registers; they take their reset values at the clock edges of the reset
  // instead, all of them by the second rising edge, and the outputs are traced from there
  int rising = 0;

  always @(posedge clk) rising++;

  always @(clk) begin
    #(Period / 2.0 - 1.0);
    if (trace != 0 && rising >= 2)
      $fdisplay(trace, "o %0d %b", picoseconds($realtime),
                {smp0, smp1, hold, cmp_clk, dac_p, dac_n, code, eoc, tst_out});
  end

  int eocs = 0;

  always @(posedge eoc) begin
    eocs++;
    if (eocs == 2 || eocs == conversions + 1) begin
      #(Period * 0.75);
      if (trace != 0) $fdisplay(trace, "w %0d %0d", picoseconds($realtime), eocs == 2);
      if (trace != 0 && eocs > 2) begin
        $fclose(trace);
        trace = 0;
      end
    end
  end

  // stimulus: the level is set as tracking starts and held at the sampling instant
  int          sampled = 0;
  int          held_index = -1;
  real         x_held = 0.0;
  int          decision_count = 0;
  logic [11:0] decisions = '0;

  always @(posedge smp)
    vin = Lsb * ((sampled < conversions) ? inputs[sampled] : SpareInput);

  always @(negedge smp) begin
    held_index = sampled;
    x_held = vin / Lsb;
    sampled++;
    decision_count = 0;
    decisions = '0;
    expect_true(dac_p === SampleP && dac_n === SampleN,
                $sformatf("bottom plates %h %h at the sampling instant", dac_p, dac_n));
  end

  // comparator clocks, and the decisions as the logic takes them at the falling edge
  always @(posedge cmp_clk)
    expect_true(clk === 1'b0 && hold === 1'b1, "cmp_clk high outside the low half of a hold cycle");

  always @(negedge cmp_clk) begin
    decision_count++;
    if (decision_count > 12) fail("more than 12 comparator clocks in a conversion");
    else decisions[12 - decision_count] = cmp;
  end

  // conversion check at eoc
  task automatic check_conversion();
    int binary;
    int lowest;
    int highest;
    binary  = int'(decisions[11:2]);
    lowest  = ideal_code(x_held - margin_lsb);
    highest = ideal_code(x_held + margin_lsb);
    converted++;
    expect_true(decision_count == 12, $sformatf("%0d comparator clocks in a conversion", decision_count));
    expect_true(int'(code) == corrected(decisions), $sformatf("code %0d for raw %b", code, decisions));
    expect_true(int'(code) >= binary, $sformatf("code %0d below binary %0d", code, binary));
    expect_true(int'(code) >= lowest && int'(code) <= highest,
                $sformatf("input %.4f LSB: code %0d outside %0d to %0d (raw %b)",
                          x_held, code, lowest, highest, decisions));
    if (int'(decisions[1]) + int'(decisions[0]) != 1) corrections++;
    if (binary != ideal_binary(x_held)) binary_wrong++;
  endtask

  // cycle monitor
  int          edges = 0;
  int          cycle = -1;
  logic [9:0]  last_code = '0;
  logic [11:0] frame = '0;
  bit          frame_present = 1'b0;
  int          frame_code = 0;
  logic [11:0] stream = '0;

  // record rows: a conversion's code and the tst_out bits of the 14 cycles after its eoc
  int          recorded = 0;
  int          row_index = -1;
  real         row_input = 0.0;
  int          row_code = 0;
  bit          row_tst_en = 1'b0;
  logic [13:0] row_bits = '0;

  // the synchroniser takes the first two rising edges after the release, and the third enters
  // cycle 0 of the first conversion
  int released = 0;

  always @(negedge rst_n) begin
    last_code = '0;
    released = 0;
    edges = 0;
    cycle = -1;
    frame_present = 1'b0;
    row_index = -1;
  end

  always @(posedge clk) begin
    #1;
    if (rst_n) released++;
    if (rst_n && released <= 2) begin
      expect_true(dac_p === SampleP && dac_n === SampleN && {smp0, smp1, hold, cmp_clk, code, eoc, tst_out} === '0,
                  $sformatf("outputs not at their reset values at edge %0d after the release", released));
    end else if (rst_n) begin
      edges++;
      cycle = (edges - 1) % 14;
      expect_true(eoc === (cycle == 0 && edges > 1), $sformatf("eoc %b in cycle %0d", eoc, cycle));
      expect_true(code === last_code || eoc, "code changed outside eoc");
      expect_true(hold === (cycle >= 2), $sformatf("hold %b in cycle %0d", hold, cycle));
      expect_true(smp0 === (cycle == 1) && smp1 === 1'b0,
                  $sformatf("smp0 %b smp1 %b in the high half of cycle %0d", smp0, smp1, cycle));
      expect_true(cmp_clk === 1'b0, "cmp_clk high in a high half");
      if (cycle <= 1)
        expect_true(dac_p === SampleP && dac_n === SampleN, $sformatf("dac not reset in cycle %0d", cycle));
      if (cycle == 2) expect_true(dac_n[0] === 1'b0 && dac_p[0] === 1'b0, "no offset step in cycle 2");
      last_code = code;

      if (eoc) begin
        check_conversion();
        if (held_index < conversions && held_index == recorded) begin
          row_index  = held_index;
          row_input  = x_held;
          row_code   = int'(code);
          row_tst_en = tst_en;
        end
        frame         = decisions;
        frame_present = tst_en;
        frame_code    = int'(code);
      end

      // test stream, bit by bit against the decisions
      if (cycle >= 1 && cycle <= 12) begin
        stream = {stream[10:0], tst_out};
        expect_true(tst_out === (frame_present ? frame[12 - cycle] : 1'b0),
                    $sformatf("tst_out %b in cycle %0d", tst_out, cycle));
      end else begin
        expect_true(tst_out === 1'b0, $sformatf("tst_out %b in cycle %0d", tst_out, cycle));
      end
      if (cycle == 12 && frame_present)
        expect_true(corrected(stream) == frame_code, "reassembled frame does not give the code");

      if (row_index >= 0) begin
        row_bits = {row_bits[12:0], tst_out};
        if (cycle == 13) begin
          $fdisplay(record, "%0d %.6f %0d %0d %b", row_index, row_input, row_code, row_tst_en, row_bits);
          recorded++;
          row_index = -1;
        end
      end
    end
  end

  always @(negedge clk) begin
    #1;
    if (rst_n && cycle >= 0) begin
      expect_true(smp0 === (cycle == 0) && smp1 === 1'b0,
                  $sformatf("smp0 %b smp1 %b in the low half of cycle %0d", smp0, smp1, cycle));
      expect_true(cmp_clk === (cycle >= 2), $sformatf("cmp_clk %b in the low half of cycle %0d", cmp_clk, cycle));
    end
  end

  // tst_en changes mid-frame in both directions
  always @(negedge clk)
    if (rst_n && cycle == 6 && held_index >= 0 && held_index < conversions && toggles[held_index])
      tst_en = !tst_en;

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // an edge at time zero; the Icarus reset test judges the unknown values, which Verilator has not
    rst_n = 1'b0;
    #990;
    expect_true(dac_p === SampleP && dac_n === SampleN && {smp0, smp1, hold, cmp_clk, code, eoc, tst_out} === '0,
                "outputs not at their reset values");
    fork
      begin
        #(Period * 14.0 * (conversions + 20));
        $fatal(1, "logic_bench: %0d of %0d conversions recorded in the time allowed", recorded, conversions);
      end
    join_none
    #10 rst_n = 1'b1;

    wait (recorded == conversions);
    $fclose(record);

    // reset in the middle of a conversion, checked before any clock edge
    wait (cycle == 7);
    @(negedge clk) #50;
    rst_n = 1'b0;
    #1;
    expect_true(dac_p === SampleP && dac_n === SampleN && {smp0, smp1, hold, cmp_clk, code, eoc, tst_out} === '0,
                "outputs not at their reset values after a reset mid-conversion");
    #(3 * Period) rst_n = 1'b1;
    @(posedge eoc) #2;
    expect_true(edges == 15, $sformatf("first eoc at rising edge %0d of the first conversion", edges));
    #(14 * Period);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("conversions = %0d", converted);
    $display("corrections_made = %0d", corrections);
    $display("binary_wrong = %0d", binary_wrong);
    $finish;
  end

endmodule
