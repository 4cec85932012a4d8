`timescale 1ns/1ps

module encoder_reset;
  localparam int BITS = 4;
  localparam int LEVELS = 2**BITS;
  localparam realtime PERIOD = 5.0;
  localparam realtime STEP = 0.5;
  localparam int SHOWN = 20;

  logic [LEVELS-1:1] t;
  logic              clock = 1'b0;
  logic              clock_enable = 1'b0;
  logic              rclk;
  logic              rst_n;
  logic [BITS-1:0]   d;

  encoder dut (.t(t), .rclk(rclk), .rst_n(rst_n), .d(d));

  always #(PERIOD / 2) clock = ~clock;
  assign rclk = clock & clock_enable;

  // stimulus
  // rst_n is low from time zero with RCLK stopped low, as in power-down; RCLK starts at the
  // fourth falling clock edge and rst_n rises 1.2 ns after the twelfth
  logic [15:0] lfsr = 16'hace1;

  initial begin
    rst_n = 1'b0;
    t = '0;
    repeat (4) @(negedge clock);
    clock_enable = 1'b1;
    repeat (8) @(negedge clock);
    #1.2 rst_n = 1'b1;
  end

  // t changes every 1.7 ns, so its words fall at every phase of the clock and include bubbles
  always #1.7 begin
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    t = lfsr[4] ? (LEVELS - 1)'((1 << lfsr[3:0]) - 1) : (LEVELS - 1)'(lfsr ^ (lfsr >> 5));
  end

  // every output at every sample from time zero
  int samples = 0;
  int unknown = 0;

  initial begin
    #0.1;
    repeat (int'(24 * PERIOD / STEP)) begin
      samples++;
      for (int bit_index = 0; bit_index < BITS; bit_index++)
        if ($isunknown(d[bit_index])) begin
          unknown++;
          if (unknown <= SHOWN)
            $display("UNKNOWN d[%0d] at %0t ps: rst_n=%b rclk=%b t=%b d=%b", bit_index, $time, rst_n, rclk, t, d);
        end
      #STEP;
    end
    $display("summary samples=%0d unknown=%0d", samples, unknown);
    $finish;
  end
endmodule
