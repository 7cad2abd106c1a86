`timescale 1ns / 1ps

module reset_test;

  localparam real Period = 1000.0 / 2.8;
  localparam int  Outputs = 52;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        tst_en = 1'b1;
  logic        ch = 1'b0;
  logic        pd = 1'b0;
  logic        cmp = 1'b0;
  logic        smp0;
  logic        smp1;
  logic        hold;
  logic        cmp_clk;
  logic [17:0] dac_p;
  logic [17:0] dac_n;
  logic [9:0]  code;
  logic        eoc;
  logic        tst_out;

  sar_logic dut (.*);

  always #(Period / 2.0) clk = ~clk;

  // random decisions, so that the code and the test stream carry ones
  integer seed = 7;

  always @(posedge cmp_clk) cmp <= #5 $random(seed);

  // each output bit is compared on its own, because Icarus 13 gets a negated $isunknown wrong in
  // some expressions
  int unknown = 0;
  int looks = 0;

  task automatic look(input string when);
    logic [Outputs-1:0] outputs;
    int found;
    outputs = {smp0, smp1, hold, cmp_clk, dac_p, dac_n, code, eoc, tst_out};
    found = 0;
    for (int i = 0; i < Outputs; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) found++;
    if (found > 0) $display("%0d outputs unknown %s at %0t", found, when, $realtime);
    unknown += found;
    looks++;
  endtask

  // every half cycle for a number of conversions
  task automatic look_each_edge(input int conversions, input string when);
    repeat (conversions * 14) begin
      @(posedge clk) #1 look(when);
      @(negedge clk) #1 look(when);
    end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // from time zero, with the clock running
    rst_n = 1'b0;
    #1 look("in reset");
    repeat (9) #100 look("in reset");
    #99 rst_n = 1'b1;
    #1 look("right after release");
    look_each_edge(3, "after release");

    // reset in the middle of a conversion
    @(posedge eoc);
    repeat (7) @(posedge clk);
    @(negedge clk) #50;
    rst_n = 1'b0;
    #1 look("in a reset mid-conversion");
    repeat (4) #(Period / 4.0) look("in a reset mid-conversion");
    rst_n = 1'b1;
    #1 look("right after the second release");
    look_each_edge(2, "after the second release");

    // a reset pulse while parked in power-down, on channel 1
    ch = 1'b1;
    pd = 1'b1;
    look_each_edge(2, "parking");
    rst_n = 1'b0;
    #1 look("in a reset while parked");
    repeat (4) #(Period / 4.0) look("in a reset while parked");
    rst_n = 1'b1;
    #1 look("right after a release while parked");
    look_each_edge(2, "after a release while parked");
    pd = 1'b0;
    look_each_edge(2, "after the wake-up");

    $display("%0d looks at %0d outputs", looks, Outputs);
    $display("reset_unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
