`timescale 1ns / 1ps

module adc_model (
    input  real         vin,
    input  logic        smp,
    input  logic        cmp_clk,
    input  logic [17:0] dac_p,
    input  logic [17:0] dac_n,
    output logic        cmp
);

  localparam real Boltzmann = 1.380649e-23;
  localparam real CommonMode = 0.6;
  localparam int  Lines = 18;
  localparam int  InputSampled = 13;
  localparam int  SamplerPoints = 11;

  // block figures of the corner, from the parameter run
  real vref_v;
  real temperature_c;
  real group_cap_ff [Lines];
  real unit_cap_sigma_pct;
  real top_parasitic_ff;
  real tau_ns [Lines];
  real comparator_offset_mv;
  real comparator_noise_mv;
  real comparator_integration_ns;
  real comparator_delay_ns;
  real comparator_regeneration_ns;
  real sampler_first_v;
  real sampler_step_v;
  real sampler_error_mv [SamplerPoints];
  int  seed;

  function automatic real required(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "adc_model: no +%s", name);
    return value;
  endfunction

  // units of a line: bd, b0, then b1b b1a ... b8b b8a
  function automatic int units(input int line);
    return (line >= 2) ? 1 << (line / 2 - 1) : 1;
  endfunction

  function automatic string line_name(input int line);
    if (line == 0) return "bd";
    if (line == 1) return "b0";
    return $sformatf("b%0d", line / 2);
  endfunction

  function automatic string group_name(input int line);
    if (line < 2) return line_name(line);
    return {line_name(line), (line % 2 == 1) ? "a" : "b"};
  endfunction

  // three fixed-seed streams, so that the mismatch draw does not move with the number of decisions
  longint unsigned state [3];

  function automatic real uniform(input int stream);
    state[stream] ^= state[stream] >> 12;
    state[stream] ^= state[stream] << 25;
    state[stream] ^= state[stream] >> 27;
    return (real'((state[stream] * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian(input int stream);
    return $sqrt(-2.0 * $ln(uniform(stream))) * $cos(6.283185307179586 * uniform(stream));
  endfunction

  localparam int Mismatch = 0;
  localparam int Sampling = 1;
  localparam int Decision = 2;

  // bottom plates, each settling exponentially from the level it had when its driver switched
  real start_p  [Lines];
  real start_n  [Lines];
  real target_p [Lines];
  real target_n [Lines];
  real since_p  [Lines];
  real since_n  [Lines];

  // capacitances in fF, each unit drawn on its own
  real cap_p [Lines];
  real cap_n [Lines];
  real total_p;
  real total_n;

  initial begin
    vref_v                     = required("vref_v");
    temperature_c              = required("temperature_c");
    unit_cap_sigma_pct         = required("unit_cap_sigma_pct");
    top_parasitic_ff           = required("top_parasitic_ff");
    comparator_offset_mv       = required("comparator_offset_mv");
    comparator_noise_mv        = required("comparator_noise_mv");
    comparator_integration_ns  = required("comparator_integration_ns");
    comparator_delay_ns        = required("comparator_delay_ns");
    comparator_regeneration_ns = required("comparator_regeneration_ns");
    sampler_first_v            = required("sampler_first_v");
    sampler_step_v             = required("sampler_step_v");
    for (int point = 0; point < SamplerPoints; point++)
      sampler_error_mv[point] = required($sformatf("sampler_error_mv_%0d", point));
    for (int line = 0; line < Lines; line++) tau_ns[line] = required({"tau_", line_name(line), "_ns"});
    for (int line = 0; line < Lines; line++) group_cap_ff[line] = required({"cap_", group_name(line), "_ff"});
    if (!$value$plusargs("seed=%d", seed)) seed = 1;

    for (int stream = 0; stream < 3; stream++)
      state[stream] = 64'h9E3779B97F4A7C15 * (64'(seed) * 64'd3 + 64'(stream) + 64'd1);

    total_p = 0.0;
    total_n = 0.0;
    for (int line = 0; line < Lines; line++) begin
      cap_p[line] = 0.0;
      cap_n[line] = 0.0;
      for (int unit = 0; unit < units(line); unit++) begin
        cap_p[line] += group_cap_ff[line] / units(line) * (1.0 + 0.01 * unit_cap_sigma_pct * gaussian(Mismatch));
        cap_n[line] += group_cap_ff[line] / units(line) * (1.0 + 0.01 * unit_cap_sigma_pct * gaussian(Mismatch));
      end
      total_p += cap_p[line];
      total_n += cap_n[line];
      start_p[line]  = vref_v;
      start_n[line]  = vref_v;
      target_p[line] = vref_v;
      target_n[line] = vref_v;
      since_p[line]  = 0.0;
      since_n[line]  = 0.0;
    end
  end

  function automatic real level(input logic bit_value);
    return bit_value ? 0.0 : vref_v;
  endfunction

  function automatic real plate(input real start, input real target, input real since, input int line,
                                input real at);
    return target + (start - target) * $exp(-(at - since) / tau_ns[line]);
  endfunction

  // a line that has never switched sits at vref, as a driver input of 0 puts it
  logic [17:0] last_p = '0;
  logic [17:0] last_n = '0;

  always @(dac_p or dac_n) begin
    for (int line = 0; line < Lines; line++) begin
      if (dac_p[line] !== last_p[line]) begin
        start_p[line]  = plate(start_p[line], target_p[line], since_p[line], line, $realtime);
        target_p[line] = level(dac_p[line]);
        since_p[line]  = $realtime;
      end
      if (dac_n[line] !== last_n[line]) begin
        start_n[line]  = plate(start_n[line], target_n[line], since_n[line], line, $realtime);
        target_n[line] = level(dac_n[line]);
        since_n[line]  = $realtime;
      end
    end
    last_p = dac_p;
    last_n = dac_n;
  end

  // held difference less the input, read where the first decision starts after the hold has put
  // the b6a plates back at vref; linear between the block run's inputs and carried on along the
  // end segments
  function automatic real sampler_error(input real differential);
    real position;
    int  index;
    position = (differential - sampler_first_v) / sampler_step_v;
    index = $rtoi(position);
    if (position < 0.0) index = 0;
    if (index > SamplerPoints - 2) index = SamplerPoints - 2;
    return 1e-3 * (sampler_error_mv[index] + (position - real'(index))
                   * (sampler_error_mv[index + 1] - sampler_error_mv[index]));
  endfunction

  // sampling: the held transfer, then kT/C on each top plate. The b6a plates' return to vref is
  // part of the block run's transfer, so the model starts them at vref and never applies it again.
  real held_p;
  real held_n;
  real sampled_p [Lines];
  real sampled_n [Lines];

  always @(negedge smp) begin
    real differential;
    real held;
    real kt;
    #0.001;
    differential = vin;
    held = differential + sampler_error(differential);
    kt = Boltzmann * (temperature_c + 273.15) * 1e15;
    held_p = CommonMode + held / 2.0 + $sqrt(kt / (total_p + top_parasitic_ff)) * gaussian(Sampling);
    held_n = CommonMode - held / 2.0 + $sqrt(kt / (total_n + top_parasitic_ff)) * gaussian(Sampling);
    for (int line = 0; line < Lines; line++) begin
      sampled_p[line] = plate(start_p[line], target_p[line], since_p[line], line, $realtime);
      sampled_n[line] = plate(start_n[line], target_n[line], since_n[line], line, $realtime);
    end
    sampled_p[InputSampled] = vref_v;
    sampled_n[InputSampled] = vref_v;
    start_p[InputSampled] = vref_v;
    start_n[InputSampled] = vref_v;
    target_p[InputSampled] = vref_v;
    target_n[InputSampled] = vref_v;
  end

  // top plates by charge conservation from the sampling instant
  function automatic real top_p(input real at);
    real value;
    value = held_p;
    for (int line = 0; line < Lines; line++)
      value = value + cap_p[line] * (plate(start_p[line], target_p[line], since_p[line], line, at)
                                     - sampled_p[line]) / (total_p + top_parasitic_ff);
    return value;
  endfunction

  function automatic real top_n(input real at);
    real value;
    value = held_n;
    for (int line = 0; line < Lines; line++)
      value = value + cap_n[line] * (plate(start_n[line], target_n[line], since_n[line], line, at)
                                     - sampled_n[line]) / (total_n + top_parasitic_ff);
    return value;
  endfunction

  // comparator: the input at mid-integration, offset and noise, then a decision time that grows as
  // the overdrive falls. The SR latch keeps its old state when the decision comes after reset.
  initial cmp = 1'b0;
  int evaluation = 0;

  function automatic real decision_time(input real overdrive);
    real magnitude;
    real result;
    magnitude = (overdrive < 0.0) ? -overdrive : overdrive;
    if (magnitude < 1e-12) magnitude = 1e-12;
    result = comparator_delay_ns + comparator_regeneration_ns * $ln(1e-3 / magnitude);
    return (result < 0.01) ? 0.01 : result;
  endfunction

  task automatic latch(input bit decision, input real delay, input int this_evaluation);
    #(delay);
    if (cmp_clk && evaluation == this_evaluation) cmp = decision;
  endtask

  always @(posedge cmp_clk) begin
    real at;
    real overdrive;
    at = $realtime + comparator_integration_ns / 2.0;
    overdrive = top_p(at) - top_n(at) - 1e-3 * comparator_offset_mv
                + 1e-3 * comparator_noise_mv * gaussian(Decision);
    evaluation++;
    fork
      latch(overdrive > 0.0, decision_time(overdrive), evaluation);
    join_none
  end

endmodule
