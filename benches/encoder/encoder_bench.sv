`timescale 1ns/1ps

module encoder_bench;
  localparam int BITS = 4;
  localparam int LEVELS = 2**BITS;
  localparam realtime PERIOD = 5.0;
  localparam int SHOWN = 20;

  logic [LEVELS-1:1] t = '0;
  logic              clock = 1'b0;
  logic              clock_enable = 1'b1;
  logic              rclk;
  logic              rst_n;
  logic [BITS-1:0]   d;

  encoder dut (.t(t), .rclk(rclk), .rst_n(rst_n), .d(d));

  // 200 MHz, stopped low the way the macro blocks RCLK in power-down
  always #(PERIOD / 2) clock = ~clock;
  assign rclk = clock & clock_enable;

  // reference model

  function automatic logic [LEVELS-1:1] thermometer(input int code);
    logic [LEVELS-1:1] word = '0;
    for (int level = 1; level < LEVELS; level++)
      word[level] = level <= code;
    return word;
  endfunction

  // a level is taken as set when at least two of the three levels centred on it are set,
  // with 1 below level 1 and 0 above the top; the code is the number of levels set, or -1
  // when the corrected word is no thermometer code
  function automatic int corrected_code(input logic [LEVELS-1:1] word);
    int votes;
    int ones = 0;
    int rising = 0;
    logic previous = 1'b1;
    logic [LEVELS-1:0] corrected;
    if ($isunknown(word))
      return -1;
    for (int level = 1; level < LEVELS; level++) begin
      votes = (level == 1 ? 1 : int'(word[level-1])) + int'(word[level])
            + (level == LEVELS - 1 ? 0 : int'(word[level+1]));
      corrected[level] = votes >= 2;
      ones += int'(corrected[level]);
      if (corrected[level] && !previous)
        rising++;
      previous = corrected[level];
    end
    return rising == 0 ? ones : -1;
  endfunction

  function automatic logic [BITS-1:0] to_gray(input int code);
    return BITS'(code) ^ BITS'(code >> 1);
  endfunction

  logic [BITS-1:0] gray_table [LEVELS];

  initial
    for (int code = 0; code < LEVELS; code++)
      gray_table[code] = to_gray(code);

  function automatic int from_gray(input logic [BITS-1:0] gray);
    for (int code = 0; code < LEVELS; code++)
      if (gray_table[code] === gray)
        return code;
    return -1;
  endfunction

  // registered state of the reference, as a gray word; x after a word the vote cannot correct
  logic [BITS-1:0] reference_gray;

  // the register loads from the second RCLK edge after rst_n rises
  bit reference_loads;

  always @(posedge rclk or negedge rst_n)
    if (!rst_n)
      reference_loads <= 1'b0;
    else
      reference_loads <= 1'b1;

  always @(posedge rclk or negedge rst_n)
    if (!rst_n)
      reference_gray <= '0;
    else if (!reference_loads)
      reference_gray <= '0;
    else if (corrected_code(t) < 0)
      reference_gray <= 'x;
    else
      reference_gray <= to_gray(corrected_code(t));

  // scoreboard

  int checks = 0;
  int failures = 0;
  int double_bubbles = 0;
  int errors [-(LEVELS-1):LEVELS-1];
  int group = 0;
  string group_names [6] = '{"start", "codes", "single bubbles", "bubbles at the ends", "double bubbles",
                             "power-down clear"};
  int group_checks [6];
  int group_failures [6];

  task automatic check(input string when);
    int expected = from_gray(reference_gray);
    if (expected < 0)
      return;
    checks++;
    group_checks[group]++;
    if (d !== BITS'(expected)) begin
      failures++;
      group_failures[group]++;
      if (failures <= SHOWN)
        $display("FAIL %s %s at %0t ps: t=%b rst_n=%b d=%b, expected %0d",
                 group_names[group], when, $time, t, rst_n, d, expected);
    end
  endtask

  // d is read just before the edge that takes the word and just after it
  task automatic apply(input logic [LEVELS-1:1] word);
    @(negedge clock);
    t = word;
    #(PERIOD / 2 - 0.5);
    check("before the edge");
    @(posedge clock);
    #0.5;
    check("after the edge");
  endtask

  task automatic apply_single(input int code, input int level, input int next);
    logic [LEVELS-1:1] word;
    word = thermometer(code);
    word[level] = ~word[level];
    apply(word);
    apply(thermometer(next));
  endtask

  // the vote at levels 1 and 15 has a fixed neighbour, at 2 and 14 one that can be a bubble
  int end_levels [4] = '{1, 2, LEVELS - 2, LEVELS - 1};

  // two neighbouring levels flipped inside the ones or inside the zeros, which a three-input
  // vote cannot correct; the code error is tallied against the code the word was made from,
  // and d is still checked wherever the reference's vote gives a thermometer code
  task automatic apply_double(input int code, input int level);
    logic [LEVELS-1:1] word;
    word = thermometer(code);
    word[level] = ~word[level];
    word[level+1] = ~word[level+1];
    apply(word);
    double_bubbles++;
    if ($isunknown(d)) begin
      failures++;
      group_failures[group]++;
      $display("FAIL %s at %0t ps: t=%b d=%b", group_names[group], $time, t, d);
    end else begin
      errors[int'(d) - code]++;
      $display("double code=%0d levels=%0d,%0d d=%0d error=%0d", code, level, level + 1, d,
               int'(d) - code);
    end
    apply(thermometer(code));
  endtask

  // rst_n falls and rises away from the clock edges, while the codes keep changing
  task automatic clear(input int code, input bit stop_clock);
    apply(thermometer(code));
    #1.3 rst_n = 1'b0;
    #0.2 check("as the clear falls");
    if (stop_clock) begin
      @(negedge clock);
      clock_enable = 1'b0;
    end
    for (int cycle = 0; cycle < 3; cycle++)
      apply(thermometer(LEVELS - 1 - (code + cycle) % LEVELS));
    @(negedge clock);
    clock_enable = 1'b1;
    #0.7 rst_n = 1'b1;
    #0.2 check("as the clear rises");
    apply(thermometer((code + 5) % LEVELS));
    apply(thermometer(code));
  endtask

  initial begin
    // rst_n is driven from x so that the falling edge reaches the register at time zero
    #0 rst_n = 1'b0;
    #(2 * PERIOD) rst_n = 1'b1;

    group = 1;
    for (int from = 0; from < LEVELS; from++)
      for (int to = 0; to < LEVELS; to++) begin
        apply(thermometer(from));
        apply(thermometer(to));
      end

    group = 2;
    for (int code = 0; code < LEVELS; code++)
      for (int level = 1; level < LEVELS; level++)
        apply_single(code, level, code);

    group = 3;
    for (int code = 0; code < LEVELS; code++)
      foreach (end_levels[index])
        apply_single(code, end_levels[index], LEVELS - 1 - code);

    group = 4;
    for (int code = 0; code < LEVELS; code++)
      for (int level = 1; level < LEVELS - 1; level++)
        if (level + 1 < code || level > code + 1)
          apply_double(code, level);

    group = 5;
    for (int code = 0; code < LEVELS; code++)
      clear(code, code % 2);

    for (int index = 1; index < 6; index++)
      $display("group %s: %0d checks, %0d failures", group_names[index], group_checks[index],
               group_failures[index]);
    for (int error = -(LEVELS - 1); error < LEVELS; error++)
      if (errors[error] > 0)
        $display("double_bubble_error %0d cases %0d", error, errors[error]);
    $display("summary checks=%0d failures=%0d double_bubbles=%0d", checks, failures, double_bubbles);
    $finish;
  end
endmodule
