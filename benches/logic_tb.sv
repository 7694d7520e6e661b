`timescale 1ns/1ps

module logic_tb;

  localparam int SOURCE_LFSR = 0;
  localparam int SOURCE_SINE = 1;
  localparam int SOURCE_DC   = 2;
  localparam int MAX_EDGES   = 16384;
  localparam int MAX_WORDS   = MAX_EDGES / 64;
  localparam int MID_SCALE   = 131072;   // sinc3 word at a ones density of 0.5
  localparam int MESSAGES    = 30;

  // CLOCK AND DEVICE
  logic               clk = 1'b0;
  logic               rst_n;
  logic               dout;
  logic               rst, cal, valid;
  logic signed [15:0] data;
  logic signed [11:0] data12;

  renda_digital dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .dout   (dout),
    .rst    (rst),
    .cal    (cal),
    .data   (data),
    .data12 (data12),
    .valid  (valid)
  );

  always #25 clk = ~clk;

  // RESULTS
  integer failures = 0;
  integer checks = 0;
  integer unknown_outputs = 0;
  logic   monitoring = 1'b0;

  // RUN SETTINGS
  integer source;
  real    offset_volts;
  integer overload;          // +1 all ones and -1 all zeros once CAL falls, 0 keeps the loop

  // BITSTREAM AND REFERENCE STATE
  integer edge_count = 0;    // rising edges since the logic's own reset was released
  integer sample;
  logic [30:0] lfsr;
  real    x1, x2;
  logic   bits [0:MAX_EDGES];
  integer kernel [0:189];
  integer reference_words [0:MAX_WORDS];
  integer reference_sum;

  // PER-RUN OBSERVATIONS
  integer words_seen, outputs_seen;
  integer rst_clocks, cal_clocks;
  integer first_sum_edge, first_valid_edge;
  integer expected_edge, expected16, expected12;
  logic   expected_pending, offset_checked;
  logic [22:0] previous_sum;

  task automatic check(input logic condition, input string what);
    checks = checks + 1;
    if (condition !== 1'b1) begin
      failures = failures + 1;
      if (failures <= MESSAGES)
        $display("FAIL at %0t ns, edge %0d: %s", $time, edge_count, what);
    end
  endtask

  // SINC3 KERNEL
  // Three 64-tap boxcars convolved, 190 taps summing to 2^18.
  initial begin : build_kernel
    integer box2 [0:126];
    integer i, j;
    for (i = 0; i < 127; i++) box2[i] = 0;
    for (i = 0; i < 64; i++)
      for (j = 0; j < 64; j++)
        box2[i + j] = box2[i + j] + 1;
    for (i = 0; i < 190; i++) kernel[i] = 0;
    for (i = 0; i < 127; i++)
      for (j = 0; j < 64; j++)
        kernel[i + j] = kernel[i + j] + box2[i];
  end

  // Word m is taken on rising edge 64m - 1, and its newest bit is the one consumed on edge 64m - 4.
  function automatic integer reference_word(input integer m);
    integer j, index, total;
    total = 0;
    for (j = 0; j < 190; j++) begin
      index = 64 * m - 4 - j;
      if (index >= 1 && bits[index] === 1'b1)
        total = total + kernel[j];
    end
    return total;
  endfunction

  function automatic integer saturate(input integer value, input integer limit);
    if (value > limit - 1) return limit - 1;
    if (value < -limit) return -limit;
    return value;
  endfunction

  // EDGE COUNT
  always @(posedge clk)
    edge_count <= (dut.reset_n === 1'b1) ? edge_count + 1 : 0;

  // BITSTREAM
  // DOUT is unknown for 12 ns after each rising edge, as the comparator and latch resolve.
  always @(posedge clk) begin
    #1 dout = 1'bx;
    #11 drive_bit();
  end

  task automatic drive_bit;
    logic next;
    real  u, v, x1_next;

    if (rst_n !== 1'b1) begin
      dout = 1'bx;
      return;
    end

    if (source == SOURCE_LFSR) begin
      next = lfsr[30];
      lfsr = {lfsr[29:0], lfsr[30] ^ lfsr[27]};
    end else if (source == SOURCE_DC && overload != 0 && cal === 1'b0) begin
      next = (overload > 0);
    end else begin
      if (rst === 1'b1) begin
        x1 = 0.0;
        x2 = 0.0;
      end
      if (source == SOURCE_SINE)
        u = 0.5 * $sin(2.0 * 3.14159265358979 * 7.0 * sample / 8192.0);
      else
        u = offset_volts;
      v = (x2 >= 0.0) ? 1.0 : -1.0;
      x1_next = x1 + 0.2 * (u - v);
      x2 = x2 + 0.5 * x1 - 0.25 * v;
      x1 = x1_next;
      next = (v > 0.0);
    end

    sample = sample + 1;
    dout = next;
    if (edge_count + 1 <= MAX_EDGES)
      bits[edge_count + 1] = next;
  endtask

  // UNKNOWN OUTPUTS
  always @(negedge clk) begin
    if (monitoring) begin
      if ($isunknown(rst))    unknown_outputs = unknown_outputs + 1;
      if ($isunknown(cal))    unknown_outputs = unknown_outputs + 1;
      if ($isunknown(valid))  unknown_outputs = unknown_outputs + 1;
      if ($isunknown(data))   unknown_outputs = unknown_outputs + 1;
      if ($isunknown(data12)) unknown_outputs = unknown_outputs + 1;
    end
  end

  // CYCLE CHECKS
  always @(negedge clk) begin
    if (dut.reset_n === 1'b1 && edge_count <= MAX_EDGES) begin
      if (rst === 1'b1) rst_clocks = rst_clocks + 1;
      if (cal === 1'b1) cal_clocks = cal_clocks + 1;

      if (first_sum_edge < 0 && dut.calibrator.offset_sum !== previous_sum)
        first_sum_edge = edge_count;
      previous_sum = dut.calibrator.offset_sum;

      if (dut.decimator.valid === 1'b1)
        check_word();

      if (cal === 1'b0 && !offset_checked)
        check_offset();

      check_output();
    end
  end

  task automatic check_word;
    integer m, difference;
    words_seen = words_seen + 1;
    m = words_seen;
    check(edge_count == 64 * m - 1, $sformatf("sinc3 word %0d on edge %0d", m, edge_count));
    reference_words[m] = reference_word(m);
    check(dut.decimator.word === reference_words[m][18:0],
          $sformatf("sinc3 word %0d is %0d, expected %0d", m, dut.decimator.word, reference_words[m]));

    if (m >= 9 && m <= 24)
      reference_sum = reference_sum + reference_words[m];

    if (m >= 29) begin
      difference = 16 * reference_words[m] - reference_sum;
      expected16 = saturate((difference + 32) >>> 6, 32768);
      expected12 = saturate((difference + 512) >>> 10, 2048);
      expected_edge = 64 * m;
      expected_pending = 1'b1;
    end
  endtask

  // The stored sum is exact, and a DC run must store its own offset within 0.1 mV.
  task automatic check_offset;
    real offset_mv;
    offset_checked = 1'b1;
    check(dut.calibrator.offset_sum === reference_sum[22:0],
          $sformatf("stored offset sum %0d, expected %0d", dut.calibrator.offset_sum, reference_sum));
    if (source == SOURCE_DC) begin
      offset_mv = (dut.calibrator.offset_sum / 16.0 - MID_SCALE) / MID_SCALE * 1000.0;
      check(offset_mv > offset_volts * 1000.0 - 0.1 && offset_mv < offset_volts * 1000.0 + 0.1,
            $sformatf("stored offset %.4f mV, injected %.4f mV", offset_mv, offset_volts * 1000.0));
    end
  endtask

  task automatic check_output;
    if (valid === 1'b1) begin
      outputs_seen = outputs_seen + 1;
      if (first_valid_edge < 0) first_valid_edge = edge_count;
      check(expected_pending && edge_count == expected_edge, "valid outside a word slot");
      check(data === 16'(expected16), $sformatf("data %0d, expected %0d", data, expected16));
      check(data12 === 12'(expected12), $sformatf("data12 %0d, expected %0d", data12, expected12));
      if (source == SOURCE_DC && overload != 0)
        check_overload();
      if (source == SOURCE_DC && overload == 0)
        check(data12 >= -1 && data12 <= 1, $sformatf("calibrated DC offset reads %0d LSB", data12));
      expected_pending = 1'b0;
    end else if (expected_pending && edge_count >= expected_edge) begin
      check(1'b0, "word after calibration without valid");
      expected_pending = 1'b0;
    end
  endtask

  // Words saturate where the stored offset pushes them past full scale, and never wrap.
  task automatic check_overload;
    if (overload > 0) begin
      check(data > 0 && data12 > 0, $sformatf("all ones read %0d and %0d", data, data12));
      if (offset_volts < 0.0)
        check(data == 32767 && data12 == 2047, $sformatf("all ones read %0d and %0d", data, data12));
    end else begin
      check(data < 0 && data12 < 0, $sformatf("all zeros read %0d and %0d", data, data12));
      if (offset_volts > 0.0)
        check(data == -32768 && data12 == -2048, $sformatf("all zeros read %0d and %0d", data, data12));
    end
  endtask

  // RUN
  // Each run resets the logic asynchronously, in the middle of a clock and of the previous run.
  task automatic run(input integer run_source, input real run_offset, input integer run_overload,
                     input integer words, input logic complete);
    integer edges;

    @(posedge clk);
    #7 rst_n = 1'b0;
    monitoring = 1'b1;
    #1;
    check(rst === 1'b1 && cal === 1'b1, "RST and CAL asserted by reset");
    check(valid === 1'b0, "valid cleared by reset");
    check(data === 16'sd0 && data12 === 12'sd0, "words cleared by reset");

    source = run_source;
    offset_volts = run_offset;
    overload = run_overload;
    sample = 0;
    lfsr = 31'h2a5f_0c3b;
    x1 = 0.0;
    x2 = 0.0;
    words_seen = 0;
    outputs_seen = 0;
    rst_clocks = 0;
    cal_clocks = 0;
    first_sum_edge = -1;
    first_valid_edge = -1;
    expected_pending = 1'b0;
    offset_checked = !complete;
    previous_sum = '0;
    reference_sum = 0;

    repeat (3) @(posedge clk);
    #13 rst_n = 1'b1;

    // Two clocks of synchronizer, then a whole number of words and half a word.
    edges = 64 * words + 32;
    repeat (edges + 2) @(posedge clk);
    #1;
    check(edge_count == edges, $sformatf("%0d edges after the reset, expected %0d", edge_count, edges));
    check(words_seen == words, $sformatf("%0d sinc3 words, expected %0d", words_seen, words));
    check(rst_clocks == 256, $sformatf("RST held %0d clocks", rst_clocks));

    if (complete) begin
      check(cal_clocks == 1536, $sformatf("CAL held %0d clocks", cal_clocks));
      check(first_sum_edge == 64 * 9, $sformatf("first averaged word taken on edge %0d", first_sum_edge));
      check(first_sum_edge - 4 - 189 > rst_clocks,
            $sformatf("first averaged word starts at edge %0d, RST released on edge %0d",
                      first_sum_edge - 4 - 189, rst_clocks));
      check(first_valid_edge == 64 * 29, $sformatf("first valid word on edge %0d", first_valid_edge));
      check(outputs_seen == words - 28, $sformatf("%0d output words, expected %0d", outputs_seen, words - 28));
    end else begin
      check(cal === 1'b1 && outputs_seen == 0, "CAL held and no valid word while calibrating");
    end
  endtask

  // CASES
  initial begin
    rst_n = 1'b1;
    dout = 1'bx;

    run(SOURCE_LFSR, 0.0, 0, 128, 1'b1);
    run(SOURCE_SINE, 0.0, 0, 12, 1'b0);
    run(SOURCE_SINE, 0.0, 0, 128, 1'b1);
    run(SOURCE_DC, 0.001, 0, 40, 1'b1);
    run(SOURCE_DC, 0.001, 1, 40, 1'b1);
    run(SOURCE_DC, -0.001, 1, 40, 1'b1);
    run(SOURCE_DC, 0.001, -1, 40, 1'b1);
    run(SOURCE_DC, -0.001, -1, 40, 1'b1);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
