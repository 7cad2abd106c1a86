`timescale 1ns / 1ps

module tb_sar_logic;

  localparam real Period = 1000.0 / 2.8;
  localparam real ErrorMax = 0.9;
  localparam int RandomCases = 300;
  localparam int Modes = 3;
  localparam int MaxCases = 16 + Modes * RandomCases;
  localparam logic [17:0] SampleP = 18'b01_0101_0101_0101_0100;
  localparam logic [17:0] SampleN = 18'b01_0101_0101_0101_0101;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        tst_en = 1'b0;
  logic        cmp = 1'b0;
  logic        smp;
  logic        hold;
  logic        cmp_clk;
  logic [17:0] dac_p;
  logic [17:0] dac_n;
  logic [9:0]  code;
  logic        eoc;
  logic        tst_out;

  sar_logic dut (.*);

  always #(Period / 2.0) clk = ~clk;

  // cases and results
  real    case_x    [MaxCases];
  int     case_mode [MaxCases];
  int     cases;
  int     case_index = 0;
  bit     cases_done = 1'b0;
  int     failures = 0;
  int     checks = 0;
  int     mode_total     [Modes];
  int     mode_corrected [Modes];
  int     mode_plain     [Modes];
  string  mode_name      [Modes] = '{"ideal", "msb_settling", "all_settling"};
  integer seed = 20240611;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0t: %s", $realtime, message);
  endtask

  task automatic expect_true(input bit condition, input string message);
    checks++;
    if (!condition) fail(message);
  endtask

  // reduction xor, because Icarus 13 gets a negated $isunknown wrong in some expressions
  function automatic bit outputs_known();
    return (^{smp, hold, cmp_clk, dac_p, dac_n, code, eoc, tst_out}) !== 1'bx;
  endfunction

  function automatic real uniform();
    return real'($dist_uniform(seed, 0, 1000000)) / 1.0e6;
  endfunction

  function automatic int clamp_code(input real value);
    int result;
    result = $rtoi(value);
    if (real'(result) < value) result++;
    if (result < 0) result = 0;
    if (result > 1023) result = 1023;
    return result;
  endfunction

  // ideal corrected code has its 511 to 512 step at x = 0, the binary code one LSB lower
  function automatic int ideal_code(input real value);
    return clamp_code(value + 511.0);
  endfunction

  function automatic int ideal_binary(input real value);
    return clamp_code(value + 510.0);
  endfunction

  function automatic int corrected(input logic [11:0] frame);
    int sum;
    sum = int'(frame[11:2]) + int'(frame[1]) + int'(frame[0]);
    return (sum > 1023) ? 1023 : sum;
  endfunction

  // behavioural comparator on ideal capacitors, one unit on one side is 1 LSB
  real         x = 0.0;
  int          mode = 0;
  real         x_held;
  int          mode_held;
  logic [17:0] sampled_p;
  logic [17:0] sampled_n;
  int          decision_count = 0;
  logic [11:0] decisions;
  real         errors [1:12];

  function automatic real units(input int index);
    return (index >= 2) ? real'(1 << (index / 2 - 1)) : 1.0;
  endfunction

  function automatic real residue();
    real result;
    result = x_held;
    for (int i = 0; i < 18; i++) begin
      result += units(i) * (real'(sampled_p[i]) - real'(dac_p[i]));
      result -= units(i) * (real'(sampled_n[i]) - real'(dac_n[i]));
    end
    return result;
  endfunction

  // decisions 2 to 6 follow the switching of b8 to b4, 2 to 10 every binary step
  function automatic bit settles_late(input int model, input int decision);
    case (model)
      1: return decision >= 2 && decision <= 6;
      2: return decision >= 2 && decision <= 10;
      default: return 1'b0;
    endcase
  endfunction

  always @(negedge smp) begin
    x_held    = x;
    mode_held = mode;
    sampled_p = dac_p;
    sampled_n = dac_n;
    decision_count = 0;
    decisions = '0;
    for (int j = 1; j <= 12; j++)
      errors[j] = settles_late(mode, j) ? ErrorMax * (2.0 * uniform() - 1.0) : 0.0;
    expect_true(dac_p === SampleP && dac_n === SampleN,
                $sformatf("bottom plates %h %h at the sampling instant", dac_p, dac_n));
  end

  always @(posedge cmp_clk) begin
    bit decision;
    decision_count++;
    expect_true(clk === 1'b0 && hold === 1'b1, "cmp_clk high outside the low half of a hold cycle");
    if (decision_count > 12) begin
      fail("more than 12 comparator clocks in a conversion");
    end else begin
      decision = residue() + errors[decision_count] > 0.0;
      decisions[12 - decision_count] = decision;
      cmp <= #5 decision;
    end
  end

  // cycle monitor
  int          edges = 0;
  int          cycle = -1;
  logic [9:0]  last_code = '0;
  logic [11:0] frame = '0;
  bit          frame_present = 1'b0;
  int          frame_code;
  logic [11:0] stream = '0;

  always @(negedge rst_n) begin
    last_code = '0;
    edges = 0;
    cycle = -1;
    frame_present = 1'b0;
  end

  always @(posedge clk) begin
    #1;
    if (rst_n) begin
      edges++;
      cycle = (edges - 1) % 14;
      expect_true(outputs_known(), "unknown output");
      expect_true(eoc === (cycle == 0 && edges > 1), $sformatf("eoc %b in cycle %0d", eoc, cycle));
      expect_true(code === last_code || eoc, "code changed outside eoc");
      expect_true(hold === (cycle >= 2), $sformatf("hold %b in cycle %0d", hold, cycle));
      expect_true(smp === (cycle == 1), $sformatf("smp %b in the high half of cycle %0d", smp, cycle));
      expect_true(cmp_clk === 1'b0, "cmp_clk high in a high half");
      if (cycle <= 1)
        expect_true(dac_p === SampleP && dac_n === SampleN, $sformatf("dac not reset in cycle %0d", cycle));
      if (cycle == 2) expect_true(dac_n[0] === 1'b0 && dac_p[0] === 1'b0, "no offset step in cycle 2");
      last_code = code;

      // test stream as a tester reassembles it
      if (cycle >= 1 && cycle <= 12) begin
        stream = {stream[10:0], tst_out};
        expect_true(tst_out === (frame_present ? frame[12 - cycle] : 1'b0),
                    $sformatf("tst_out %b in cycle %0d", tst_out, cycle));
      end else begin
        expect_true(tst_out === 1'b0, $sformatf("tst_out %b in cycle %0d", tst_out, cycle));
      end
      if (cycle == 12 && frame_present)
        expect_true(corrected(stream) == frame_code, "reassembled frame does not give the code");
    end
  end

  always @(negedge clk) begin
    #1;
    if (rst_n && cycle >= 0) begin
      expect_true(smp === (cycle == 0), $sformatf("smp %b in the low half of cycle %0d", smp, cycle));
      expect_true(cmp_clk === (cycle >= 2), $sformatf("cmp_clk %b in the low half of cycle %0d", cmp_clk, cycle));
    end
  end

  // tst_en changes mid-frame in both directions
  always @(negedge clk)
    if (rst_n && cycle == 6 && uniform() < 0.35) tst_en = !tst_en;

  // conversion check at eoc
  always @(posedge eoc) begin
    int expected;
    int binary;
    expect_true(decision_count == 12, $sformatf("%0d comparator clocks in a conversion", decision_count));
    binary   = int'(decisions[11:2]);
    expected = ideal_code(x_held);
    expect_true(code == corrected(decisions), $sformatf("code %0d for raw %b", code, decisions));
    expect_true(code >= binary, $sformatf("code %0d below binary %0d", code, binary));
    if (code != expected)
      fail($sformatf("x %.4f mode %s: code %0d expected %0d (raw %b)",
                     x_held, mode_name[mode_held], code, expected, decisions));
    checks++;

    if (!cases_done) begin
      mode_total[mode_held]++;
      if (code == expected) mode_corrected[mode_held]++;
      if (binary == ideal_binary(x_held)) mode_plain[mode_held]++;
    end

    frame         = decisions;
    frame_present = tst_en;
    frame_code    = code;

    case_index++;
    if (case_index < cases) begin
      x    = case_x[case_index];
      mode = case_mode[case_index];
    end else begin
      cases_done = 1'b1;
    end
  end

  // both ends of the range and mid-scale, in LSB
  real fixed_inputs [14] = '{-600.0, -511.6, -511.2, -510.7, -0.6, -0.3, 0.3, 0.8,
                             509.9, 510.4, 510.6, 511.3, 511.9, 600.0};

  initial begin
    cases = 0;
    foreach (fixed_inputs[i]) begin
      case_x[cases] = fixed_inputs[i];
      case_mode[cases] = 0;
      cases++;
    end
    for (int model = 0; model < Modes; model++)
      for (int i = 0; i < RandomCases; i++) begin
        case_x[cases] = -515.0 + 1030.0 * uniform();
        case_mode[cases] = model;
        cases++;
      end
    x    = case_x[0];
    mode = case_mode[0];

    // reset from time zero
    $timeformat(-9, 1, " ns", 0);
    rst_n = 1'b0;
    #1;
    expect_true(outputs_known(), "unknown output in reset");
    expect_true(dac_p === SampleP && dac_n === SampleN && {smp, hold, cmp_clk, code, eoc, tst_out} === '0,
                "outputs not at their reset values");
    #1000 rst_n = 1'b1;

    wait (cases_done);

    // reset in the middle of a conversion, checked before any clock edge
    wait (cycle == 7);
    @(negedge clk) #50;
    rst_n = 1'b0;
    #1;
    expect_true(dac_p === SampleP && dac_n === SampleN && {smp, hold, cmp_clk, code, eoc, tst_out} === '0,
                "outputs not at their reset values after a reset mid-conversion");
    #(3 * Period) rst_n = 1'b1;
    @(posedge eoc) #2;
    expect_true(edges == 15, $sformatf("first eoc at rising edge %0d after reset", edges));
    #(14 * Period);

    for (int model = 0; model < Modes; model++)
      $display("%-13s corrected %0d/%0d (%.1f %%), binary alone %0d/%0d (%.1f %%)", mode_name[model],
               mode_corrected[model], mode_total[model], 100.0 * mode_corrected[model] / mode_total[model],
               mode_plain[model], mode_total[model], 100.0 * mode_plain[model] / mode_total[model]);
    $display("sar_logic: %0d passed, %0d failed", checks - failures, failures);
    if (failures > 0) $fatal(1, "sar_logic testbench failed");
    $finish;
  end

  initial begin
    #(Period * 14 * (MaxCases + 10));
    $fatal(1, "timeout");
  end

endmodule
