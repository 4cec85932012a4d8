`timescale 1ps / 1fs

// flash converter of BITS bits: a sampler and a comparator for each ladder tap pair, then the encoder RTL
module flash #(
  parameter int    BITS = 4,
  parameter TAPS = "0",
  parameter real   TAU = 150e-12,
  parameter real   CIN = 75e-15,
  parameter real   TEMPERATURE = 27.0,
  parameter real   OFFSET = 0.0,
  parameter real   GAIN = 1.0,
  parameter real   SIGMA_OFFSET = 0.0,
  parameter real   NOISE = 0.0,
  parameter bit    KTC_NOISE = 1'b1,
  parameter int    SEED = 1,
  parameter int    STROBE_DELAY = 1000
) (
  input  real              vin,
  input  logic             clk,
  input  logic             rst_n,
  output logic [BITS-1:0]  d
);
  localparam int LEVELS = 2**BITS;

  logic              phi1;
  logic              strobe;
  real               tap [1:LEVELS-1];
  real               held [1:LEVELS-1];
  logic [LEVELS-1:1] t;

  // track while the clock is low, sample on its rising edge, decide one strobe delay later
  assign phi1 = ~clk;
  always @(clk)
    strobe <= #(STROBE_DELAY) clk;

  ladder #(.TAP_COUNT(LEVELS - 1), .TAPS(TAPS)) string_of_taps (.tap(tap));

  // comparator k takes tap k against tap LEVELS - k
  for (genvar k = 1; k < LEVELS; k++) begin : slice
    sampler #(
      .TAU(TAU), .CIN(CIN), .TEMPERATURE(TEMPERATURE), .NOISE(KTC_NOISE), .SEED(SEED + 2 * k)
    ) sample (.vin(vin), .phi1(phi1), .held(held[k]));

    comparator #(
      .OFFSET(OFFSET), .GAIN(GAIN), .SIGMA_OFFSET(SIGMA_OFFSET), .NOISE(NOISE), .SEED(SEED + 2 * k + 1)
    ) compare (.held(held[k]), .refp(tap[k]), .refn(tap[LEVELS - k]), .strobe(strobe), .decision(t[k]));
  end

  encoder #(.BITS(BITS)) encode (.t(t), .rclk(clk), .rst_n(rst_n), .d(d));
endmodule
