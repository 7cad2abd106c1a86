`timescale 1ns / 1ps

module recovery_bench;

  localparam real Half = 178.571;
  localparam real Period = 2.0 * Half;
  localparam longint HalfPs = 178571;
  localparam real Margin = 10.0;
  localparam real DecisionDelay = 2.5;
  localparam int  Cycles = 14;
  localparam int  Overdue = 2 * Cycles;
  localparam int  FirstLimit = Cycles + 8;
  localparam int  Tries = 2 * Cycles + 2;
  localparam int  MostCases = 1024;
  localparam int  MostInputs = 4096;
  localparam logic [17:0] SampleP = 18'b01_0101_0101_0101_0100;
  localparam logic [17:0] SampleN = 18'b01_0101_0101_0101_0101;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        tst_en = 1'b0;
  logic        ch = 1'b0;
  logic        pd = 1'b0;
  logic        cmp = 1'b0;
  logic        smp0;
  logic        smp1;
  wire         smp = smp0 | smp1;
  logic        hold;
  logic        cmp_clk;
  logic [17:0] dac_p;
  logic [17:0] dac_n;
  logic [9:0]  code;
  logic        eoc;
  logic        tst_out;

  sar_logic dut (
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

  `include "recovery_flops.svh"

  always #(Half) clk = ~clk;

  function automatic longint now_ps();
    return longint'($realtime * 1000.0 + 0.5);
  endfunction

  // waits until the given number of picoseconds after time zero
  task automatic wait_until(input longint at);
    if (at < now_ps()) $fatal(1, "recovery_bench: asked to wait for %0d ps at %0d ps", at, now_ps());
    #((at - now_ps()) / 1000.0);
  endtask

  // edges lie at whole multiples of Half, the rising ones at odd multiples
  function automatic longint next_edge();
    return (now_ps() / HalfPs + 1) * HalfPs;
  endfunction

  function automatic longint next_rising_edge();
    longint index;
    index = now_ps() / HalfPs + 1;
    if (index % 2 == 0) index++;
    return index * HalfPs;
  endfunction

  function automatic int corrected(input logic [11:0] frame);
    int sum;
    sum = int'(frame[11:2]) + int'(frame[1]) + int'(frame[0]);
    return (sum > 1023) ? 1023 : sum;
  endfunction

  // inputs in LSB with their right codes on channel 0 and on channel 1, which carries the opposite
  // input, and the disturbance table
  real    input_value [MostInputs];
  int     input_code  [MostInputs];
  int     input_code1 [MostInputs];
  int     input_count = 0;
  int     next_input = 0;
  string  case_kind   [MostCases];
  int     case_cycle  [MostCases];
  int     case_flop   [MostCases];
  longint case_release[MostCases];
  int     case_tst_en [MostCases];
  longint case_wake   [MostCases];
  int     case_count = 0;
  int     checked_per_case;

  // ideal comparator, with the top plates found by charge conservation from the sampling instant
  // (one unit switched on one side moves the difference by one LSB)
  real         applied = 0.0;
  real         held = 0.0;
  logic [17:0] sampled_p = SampleP;
  logic [17:0] sampled_n = SampleN;
  logic        decision;

  function automatic int weight(input int line);
    return (line >= 2) ? 1 << (line / 2 - 1) : 1;
  endfunction

  function automatic real difference();
    real value;
    value = held;
    for (int line = 0; line < 18; line++)
      value += weight(line) * ((int'(sampled_p[line]) - int'(dac_p[line])) - (int'(sampled_n[line]) - int'(dac_n[line])));
    return value;
  endfunction

  always @(negedge smp0) held = applied;
  always @(negedge smp1) held = -applied;

  always @(negedge smp) begin
    sampled_p = dac_p;
    sampled_n = dac_n;
  end

  always @(posedge cmp_clk) begin
    // $isunknown in Icarus reports wider vectors than 64 bits as unknown, so a reduction is used
    decision = ((^{dac_p, dac_n, sampled_p, sampled_n}) === 1'bx) ? 1'bx : (difference() > 0.0);
    #(DecisionDelay);
    if (cmp_clk === 1'b1) cmp = decision;
  end

  // conversion monitor
  int    case_index = -1;
  int    case_checked = 0;
  int    case_wrong = 0;
  int    checked_total = 0;
  int    wrong_total = 0;
  bit    counting = 1'b0;
  real   disturbed_until = 0.0;

  // the conversion being run; tag is the case that counts it, or -1
  bit    open = 1'b0;
  bit    first = 1'b0;
  int    tag = -1;
  int    cycle = 0;
  int    expected = 0;
  int    pulses = 0;
  bit    plates_off = 1'b0;
  string faults = "";

  // the conversion before it, whose frame shifts out now
  bit          pending = 1'b0;
  int          pending_tag = -1;
  int          pending_expected = 0;
  bit          pending_frame = 1'b0;
  string       pending_faults = "";
  logic [11:0] assembled = '0;

  // Icarus mishandles a conditional operator on strings, so none is used
  function automatic string joined(input string list, input string item);
    if (list.len() == 0) return item;
    return {list, ", ", item};
  endfunction

  // the channel of a judged conversion is the one that ch has held since the disturbance
  task take_input();
    applied  = input_value[next_input % input_count];
    expected = ch ? input_code1[next_input % input_count] : input_code[next_input % input_count];
    next_input++;
  endtask

  task judge(input int owner, input string found);
    if (owner >= 0 && owner == case_index && case_checked < checked_per_case) begin
      case_checked++;
      checked_total++;
      if (found != "") begin
        case_wrong++;
        wrong_total++;
        $display("wrong %0d %0d %s", case_index, case_checked, found);
      end
    end
  endtask

  task finish_pending(input bit cut);
    if (pending_frame) begin
      if (cut) pending_faults = joined(pending_faults, "frame cut short");
      else if ((^assembled) === 1'bx)
        pending_faults = joined(pending_faults, $sformatf("frame %b unknown", assembled));
      else if (corrected(assembled) != pending_expected)
        pending_faults = joined(pending_faults, $sformatf("frame %b gives %0d", assembled, corrected(assembled)));
    end
    judge(pending_tag, pending_faults);
    pending = 1'b0;
  endtask

  task start(input bit after_reset, input int owner);
    open       = 1'b1;
    first      = after_reset;
    tag        = owner;
    cycle      = 0;
    pulses     = 0;
    plates_off = 1'b0;
    faults     = "";
    take_input();
  endtask

  task close(input bit at_eoc);
    if (pending) finish_pending(1'b1);
    if (first && tag >= 0) $display("first %0d %0d", tag, at_eoc ? cycle - Cycles : 0);
    if (!at_eoc && first)
      faults = joined(faults, $sformatf("no eoc within %0d edges of the release", FirstLimit));
    else if (!at_eoc)
      faults = joined(faults, $sformatf("no eoc within %0d cycles", Overdue));
    else if (!first && cycle != Cycles)
      faults = joined(faults, $sformatf("eoc %0d cycles after the previous one", cycle));
    if (pulses != 12) faults = joined(faults, $sformatf("%0d cmp_clk pulses", pulses));
    if (plates_off) faults = joined(faults, "bottom plates off their sampling levels while smp high");
    if (at_eoc && code !== expected) faults = joined(faults, $sformatf("code %0d where %0d is right", code, expected));
    pending          = 1'b1;
    pending_tag      = tag;
    pending_expected = expected;
    pending_frame    = at_eoc && tst_en === 1'b1;
    pending_faults   = faults;
    assembled        = '0;
  endtask

  // a conversion counts for the case when its first edge comes after the disturbance
  task sample();
    cycle++;
    if (pending) begin
      if (pending_frame && cycle >= 1 && cycle <= 12) assembled = {assembled[10:0], tst_out};
      else if (tst_out !== 1'b0)
        pending_faults = joined(pending_faults, $sformatf("tst_out %b in cycle %0d, outside a frame", tst_out, cycle));
      if (cycle == 13) finish_pending(1'b0);
    end
    if (eoc !== 1'b0 && eoc !== 1'b1) faults = joined(faults, "eoc unknown");
    if (eoc === 1'b1) begin
      close(1'b1);
      start(1'b0, (counting && $realtime - Period / 4.0 > disturbed_until) ? case_index : -1);
    end else if (cycle >= (first ? FirstLimit : Overdue)) begin
      close(1'b0);
      start(1'b0, (counting && $realtime - Period / 4.0 > disturbed_until) ? case_index : -1);
    end
  endtask

  always @(posedge cmp_clk) if (open) pulses++;

  always @(smp or dac_p or dac_n)
    if (open && smp !== 1'b0 && (dac_p !== SampleP || dac_n !== SampleN)) plates_off = 1'b1;

  always @(smp0 or smp1)
    if (open && smp0 !== 1'b0 && smp1 !== 1'b0) faults = joined(faults, "smp0 and smp1 high together");

  // outputs are read a quarter period after each rising edge that was not in reset
  int   rises = 0;
  bit   edge_in_reset;
  event sampled;

  always @(posedge clk) begin
    rises++;
    edge_in_reset = (rst_n !== 1'b1);
    #(Period / 4.0);
    if (open && !edge_in_reset) sample();
    ->sampled;
  end

  // A flop is upset by forcing its D wire to the inverse of its own value just before each clock
  // edge, until the flop's clock pin rises inside the window.
  int               rises_seen [Flops];
  logic [Flops-1:0] clock_before = '0;

  always @(flop_clock) begin
    for (int index = 0; index < Flops; index++)
      if (clock_before[index] === 1'b0 && flop_clock[index] === 1'b1) rises_seen[index]++;
    clock_before = flop_clock;
  end

  task upset(input int flop);
    string route;
    logic  value;
    int    seen;
    route = "none";
    for (int attempt = 0; attempt < Tries && route == "none"; attempt++) begin
      wait_until(next_edge() - longint'(Margin * 1000.0));
      value = !flop_d[flop];
      if (value !== 1'bx) begin
        seen = rises_seen[flop];
        force_d(flop, value);
        #(2.0 * Margin);
        if (rises_seen[flop] != seen && flop_q[flop] === value) route = "edge";
        release_d(flop);
      end else begin
        #(2.0 * Margin);
      end
    end

    // a flop without a clock edge of its own: a pulse on its CLK wire, in the middle of a half period
    if (route == "none") begin
      wait_until(next_edge() + HalfPs / 2);
      value = !flop_d[flop];
      force_d(flop, value);
      #1 force_clock(flop, 1'b0);
      #1 force_clock(flop, 1'b1);
      #1 if (flop_q[flop] === value) route = "pulse";
      force_clock(flop, 1'b0);
      #1 release_clock(flop);
      #1 release_d(flop);
    end
    $display("upset %0d %s", case_index, route);
  endtask

  // rst_n falls in the middle of the low half and rises before the third rising edge after that
  task reset_release(input longint release_ps, input int owner);
    longint edge_at;
    #(Period / 2.0);
    rst_n = 1'b0;
    open = 1'b0;
    pending = 1'b0;
    edge_at = next_rising_edge() + 4 * HalfPs;
    wait_until(edge_at - release_ps);
    rst_n = 1'b1;
    start(1'b1, owner);
  endtask

  // pd rises at an instant before the rising edge that leaves the next cycle and stays high until
  // the logic has parked; the channel changes while parked, and pd falls at another instant before
  // a rising edge
  task power_down(input longint rise_ps, input longint fall_ps, input int owner);
    wait_until(next_rising_edge() + 2 * HalfPs - rise_ps);
    pd = 1'b1;
    repeat (2 * Cycles + 4) @(sampled);
    ch = !ch;
    repeat (6) @(sampled);
    wait_until(next_rising_edge() + 2 * HalfPs - fall_ps);
    pd = 1'b0;
    pending = 1'b0;

    // an edge just before the fall is read a quarter period after it, and must not be counted
    if ((now_ps() - HalfPs) % (2 * HalfPs) < HalfPs / 2) @(sampled);
    start(1'b1, owner);
  endtask

  task wait_for_cycle(input int target);
    int waited;
    waited = 0;
    do begin
      @(sampled);
      waited++;
      if (waited > 4 * Overdue) $fatal(1, "recovery_bench: case %0d never reached cycle %0d", case_index, target);
    end while (!(open && !first && cycle == target));
  endtask

  initial begin
    string  cases_name;
    string  inputs_name;
    string  sdf_name;
    string  kind;
    int     file;
    int     found;
    real    value;
    int     right;
    int     right1;
    int     waited;

    if (!$value$plusargs("cases=%s", cases_name)) $fatal(1, "recovery_bench: no +cases");
    if (!$value$plusargs("inputs=%s", inputs_name)) $fatal(1, "recovery_bench: no +inputs");
    if (!$value$plusargs("sdf=%s", sdf_name)) $fatal(1, "recovery_bench: no +sdf");
    if (!$value$plusargs("checked=%d", checked_per_case)) $fatal(1, "recovery_bench: no +checked");
    $sdf_annotate(sdf_name, dut);

    file = $fopen(inputs_name, "r");
    if (file == 0) $fatal(1, "recovery_bench: cannot read %s", inputs_name);
    while (input_count < MostInputs) begin
      found = $fscanf(file, "%f %d %d\n", value, right, right1);
      if (found != 3) break;
      input_value[input_count] = value;
      input_code[input_count]  = right;
      input_code1[input_count] = right1;
      input_count++;
    end
    if (!$feof(file)) $fatal(1, "recovery_bench: %s has an unreadable line after %0d inputs", inputs_name, input_count);
    $fclose(file);
    if (input_count == 0) $fatal(1, "recovery_bench: no inputs in %s", inputs_name);

    file = $fopen(cases_name, "r");
    if (file == 0) $fatal(1, "recovery_bench: cannot read %s", cases_name);
    while (case_count < MostCases) begin
      found = $fscanf(file, "%s %d %d %d %d %d\n", kind, case_cycle[case_count], case_flop[case_count],
                      case_release[case_count], case_tst_en[case_count], case_wake[case_count]);
      if (found != 6) break;
      if (kind != "reset" && kind != "upset" && kind != "powerdown" && kind != "channel")
        $fatal(1, "recovery_bench: unknown disturbance %s", kind);
      if (kind == "upset" && (case_flop[case_count] < 0 || case_flop[case_count] >= Flops))
        $fatal(1, "recovery_bench: case %0d names flop %0d of %0d", case_count, case_flop[case_count], Flops);
      case_kind[case_count] = kind;
      case_count++;
    end
    if (!$feof(file)) $fatal(1, "recovery_bench: %s has an unreadable line after %0d cases", cases_name, case_count);
    $fclose(file);
    if (case_count == 0) $fatal(1, "recovery_bench: no cases in %s", cases_name);

    // from unknown to low at time zero, so that the reset is an edge, then a few conversions
    rst_n = 1'b0;
    wait_until(7 * HalfPs - 2 * HalfPs / 3);
    rst_n = 1'b1;
    start(1'b1, -1);
    repeat (3 * Cycles) @(sampled);

    for (int index = 0; index < case_count; index++) begin
      // A logic that has not recovered would carry its fault into every later case, so it is reset
      // first, and each wrong conversion names its own disturbance.
      if (case_wrong > 0) begin
        @(sampled);
        reset_release(2 * HalfPs / 3, -1);
        repeat (3 * Cycles) @(sampled);
      end

      wait_until(next_rising_edge() + HalfPs * 3 / 2);
      case_index = index;
      case_checked = 0;
      case_wrong = 0;
      counting = 1'b0;
      tst_en = case_tst_en[index];

      wait_for_cycle(0);
      wait_for_cycle(case_cycle[index]);
      if (case_kind[index] == "reset") reset_release(case_release[index], index);
      else if (case_kind[index] == "powerdown") power_down(case_release[index], case_wake[index], index);
      else if (case_kind[index] == "channel") begin
        wait_until(next_rising_edge() + 2 * HalfPs - case_release[index]);
        ch = !ch;
      end else upset(case_flop[index]);
      disturbed_until = $realtime;
      counting = 1'b1;

      waited = 0;
      while (case_checked < checked_per_case) begin
        @(sampled);
        waited++;
        if (waited > (checked_per_case + 3) * Overdue)
          $fatal(1, "recovery_bench: case %0d checked %0d conversions in %0d cycles", index, case_checked, waited);
      end
      $display("checked %0d %0d", index, case_checked);
    end

    $display("flops = %0d", Flops);
    $display("cases = %0d", case_count);
    $display("conversions = %0d", checked_total);
    $display("wrong = %0d", wrong_total);
    $finish;
  end

endmodule
