  // self-checks and the ideal converter, shared by the benches around the model

  int failures = 0;
  int checks = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= Reported) $display("FAIL at %0t: %s", $realtime, message);
  endtask

  task automatic expect_true(input bit condition, input string message);
    checks++;
    if (!condition) fail(message);
  endtask

  function automatic int clamp_code(input real value);
    int result;
    result = $rtoi(value);
    if (real'(result) < value) result++;
    if (result < 0) result = 0;
    if (result > 1023) result = 1023;
    return result;
  endfunction

  // the corrected code steps from 511 to 512 at 0 LSB, the binary code one LSB higher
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
