`timescale 1ns / 1ps

module replay_bench;

  localparam int Outputs = 52;
  localparam int Reported = 10;

  logic        clk;
  logic        rst_n;
  logic        tst_en;
  logic        ch;
  logic        pd;
  logic        cmp;
  logic        smp0;
  logic        smp1;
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

  // a change at the window's end, so that the dump's last time is the window's end
  logic window = 1'b0;

  initial begin
    string              trace_name;
    string              vcd_name;
    string              sdf_name;
    string              kind;
    int                 trace;
    int                 found;
    longint             at;
    longint             now;
    logic [Outputs-1:0] value;
    logic [Outputs-1:0] outputs;
    int                 samples;
    int                 mismatches;
    int                 windows;

    if (!$value$plusargs("trace=%s", trace_name)) $fatal(1, "replay_bench: no +trace");
    if (!$value$plusargs("vcd=%s", vcd_name)) vcd_name = "";
    if ($value$plusargs("sdf=%s", sdf_name)) $sdf_annotate(sdf_name, dut);
    trace = $fopen(trace_name, "r");
    if (trace == 0) $fatal(1, "replay_bench: cannot read %s", trace_name);

    // from unknown to low at time zero, so that the reset is an edge in every simulator
    {clk, rst_n, tst_en, ch, pd, cmp} = 6'b000000;

    now = 0;
    samples = 0;
    mismatches = 0;
    windows = 0;
    while (windows < 2) begin
      found = $fscanf(trace, "%s %d %b\n", kind, at, value);
      if (found != 3) begin
        // a comment line, or the end of the trace before the window closed
        if ($feof(trace)) $fatal(1, "replay_bench: %s ends before its window closes", trace_name);
        void'($fgets(kind, trace));
        continue;
      end
      if (at < now) $fatal(1, "replay_bench: %s goes back in time at %0d ps", trace_name, at);
      #((at - now) / 1000.0);
      now = at;

      if (kind == "i") begin
        {clk, rst_n, tst_en, ch, pd, cmp} = value[5:0];
      end else if (kind == "o") begin
        outputs = {smp0, smp1, hold, cmp_clk, dac_p, dac_n, code, eoc, tst_out};
        samples++;
        if (outputs !== value) begin
          mismatches++;
          if (mismatches <= Reported)
            $display("mismatch at %0d ps: %b where the trace has %b", at, outputs, value);
        end
      end else if (kind == "w") begin
        windows++;
        if (value[0] && vcd_name != "") begin
          $dumpfile(vcd_name);
          $dumpvars(0, dut);
          $dumpvars(0, window);
        end
        window = value[0];
      end else begin
        $fatal(1, "replay_bench: unknown line kind %s", kind);
      end
    end

    #0.001;
    $dumpflush;
    $display("samples = %0d", samples);
    $display("mismatches = %0d", mismatches);
    $finish;
  end

endmodule
