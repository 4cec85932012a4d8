`timescale 1ps / 1fs

// one comparator's input capacitors: track through the switch and source resistance while phi1 is high,
// hold when it falls, with the kT/C noise of both capacitors added to the held difference
module sampler #(
  parameter real TAU = 150e-12,
  parameter real CIN = 75e-15,
  parameter real TEMPERATURE = 27.0,
  parameter bit  NOISE = 1'b1,
  parameter int  SEED = 1
) (
  input  real  vin,
  input  logic phi1,
  output real  held
);
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real SIGMA_KTC = $sqrt(2.0 * BOLTZMANN * (TEMPERATURE + 273.15) / CIN);

  real    plate = 0.0;
  real    last_time = 0.0;
  real    last_input = 0.0;
  integer seed = SEED;

  // exact response of dv/dt = (u - v) / TAU to an input ramping from last_input to vin
  task automatic advance;
    real span, slope, decay;
    span = $realtime * 1e-12 - last_time;
    if (span > 0.0) begin
      slope = (vin - last_input) / span;
      decay = $exp(-span / TAU);
      plate = vin - TAU * slope + (plate - last_input + TAU * slope) * decay;
    end
    last_time = $realtime * 1e-12;
    last_input = vin;
  endtask

  always @(posedge phi1) begin
    last_time = $realtime * 1e-12;
    last_input = vin;
  end

  always @(vin)
    if (phi1)
      advance();

  always @(negedge phi1) begin
    advance();
    held = plate;
    if (NOISE)
      held += SIGMA_KTC * $dist_normal(seed, 0, 1_000_000) / 1.0e6;
  end
endmodule
