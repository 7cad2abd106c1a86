`timescale 1ns / 1ps

module model_bench;

  localparam real Period = 1000.0 / 2.8;
  localparam real Pi = 3.141592653589793;
  localparam int  MostLevels = 65536;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        tst_en = 1'b1;
  logic        cmp;
  // the model converts channel 0 without power-down: ch and pd stay low, and smp1 never rises
  logic        ch = 1'b0;
  logic        pd = 1'b0;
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

  sar_logic core (.*);

  assign smp = smp0;

  adc_model analog (
      .vin    (vin),
      .smp    (smp),
      .cmp_clk(cmp_clk),
      .dac_p  (dac_p),
      .dac_n  (dac_n),
      .cmp    (cmp)
  );

  always #(Period / 2.0) clk = ~clk;

  // stimulus: a sine (+amplitude_v, +frequency_hz, +phase_rad) or one dc level a conversion
  // from +levels, both differential
  string stimulus;
  string levels_file;
  string record_file;
  real   amplitude_v;
  real   frequency_hz;
  real   phase_rad;
  real   levels [MostLevels];
  int    level_count;
  int    conversions;

  initial begin
    int file;
    int found;
    real value;
    if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "model_bench: no +stimulus");
    if (!$value$plusargs("conversions=%d", conversions)) $fatal(1, "model_bench: no +conversions");
    if (!$value$plusargs("record=%s", record_file)) $fatal(1, "model_bench: no +record");
    if (conversions < 1 || conversions > MostLevels) $fatal(1, "model_bench: %0d conversions", conversions);
    if (stimulus == "sine") begin
      if (!$value$plusargs("amplitude_v=%f", amplitude_v)) $fatal(1, "model_bench: no +amplitude_v");
      if (!$value$plusargs("frequency_hz=%f", frequency_hz)) $fatal(1, "model_bench: no +frequency_hz");
      if (!$value$plusargs("phase_rad=%f", phase_rad)) phase_rad = 0.0;
    end else if (stimulus == "levels") begin
      if (!$value$plusargs("levels=%s", levels_file)) $fatal(1, "model_bench: no +levels");
      file = $fopen(levels_file, "r");
      if (file == 0) $fatal(1, "model_bench: cannot read %s", levels_file);
      level_count = 0;
      while (level_count < MostLevels) begin
        found = $fscanf(file, "%f", value);
        if (found != 1) break;
        levels[level_count] = value;
        level_count++;
      end
      $fclose(file);
      if (level_count != conversions)
        $fatal(1, "model_bench: %s holds %0d levels for %0d conversions", levels_file, level_count, conversions);
    end else begin
      $fatal(1, "model_bench: unknown stimulus %s", stimulus);
    end
  end

  // the level of a conversion is set as its tracking starts, the sine moves at every smp edge
  int sampled = 0;

  always @(smp) begin
    if (stimulus == "sine")
      vin = amplitude_v * $sin(2.0 * Pi * frequency_hz * 1e-9 * $realtime + phase_rad);
    else if (smp && sampled < level_count)
      vin = levels[sampled];
  end

  real inputs [MostLevels];

  always @(negedge smp) begin
    #0.002;
    if (sampled < MostLevels) inputs[sampled] = vin;
    sampled++;
  end

  // records: the code comes with eoc, its raw frame in cycles 1 to 12 of the next conversion
  int          cycle = -1;
  int          codes_seen = 0;
  int          frames_seen = 0;
  int          record;
  int          codes [MostLevels];
  logic [11:0] frame;

  always @(posedge clk) begin
    #1;
    if (rst_n) begin
      if (eoc) begin
        cycle = 0;
        if (codes_seen < MostLevels) codes[codes_seen] = int'(code);
        codes_seen++;
      end else if (cycle >= 0) begin
        cycle++;
      end
      if (cycle >= 1 && cycle <= 12 && codes_seen >= 1) begin
        frame = {frame[10:0], tst_out};
        if (cycle == 12) begin
          if (frames_seen < conversions)
            $fdisplay(record, "%0d %.9f %0d %0d", frames_seen, inputs[frames_seen], codes[frames_seen], frame);
          frames_seen++;
          if (frames_seen == conversions) begin
            $fclose(record);
            $finish;
          end
        end
      end
    end
  end

  initial begin
    record = $fopen(record_file, "w");
    if (record == 0) $fatal(1, "model_bench: cannot write %s", record_file);
    $fdisplay(record, "# index input_v code stream");
    #(1000.0) rst_n = 1'b1;
    #(Period * 14.0 * (conversions + 4));
    $fatal(1, "model_bench: %0d of %0d conversions after the time allowed", frames_seen, conversions);
  end

endmodule
