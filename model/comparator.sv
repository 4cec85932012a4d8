`timescale 1ps / 1fs

// comparator k: transition at OFFSET + GAIN * (reference), plus its own mismatch draw and noise
module comparator #(
  parameter real OFFSET = 0.0,
  parameter real GAIN = 1.0,
  parameter real SIGMA_OFFSET = 0.0,
  parameter real NOISE = 0.0,
  parameter int  SEED = 1
) (
  input  real  held,
  input  real  refp,
  input  real  refn,
  input  logic strobe,
  output logic decision
);
  integer seed = SEED;
  real    mismatch;
  real    threshold;

  initial begin
    mismatch = SIGMA_OFFSET * $dist_normal(seed, 0, 1_000_000) / 1.0e6;
    decision = 1'b0;
  end

  always @(posedge strobe) begin
    threshold = OFFSET + mismatch + GAIN * (refp - refn);
    if (NOISE > 0.0)
      threshold += NOISE * $dist_normal(seed, 0, 1_000_000) / 1.0e6;
    decision = held > threshold;
  end
endmodule
