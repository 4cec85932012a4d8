`timescale 1ps / 1fs

// one line per sample in OUT: sample number, code, input at the sampling edge
module bench #(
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
  parameter int    PERIOD = 5000,
  parameter int    STEP = 10,
  parameter bit    STAIRCASE = 1'b0,
  parameter real   AMPLITUDE = 0.0,
  parameter real   FREQUENCY = 0.0,
  parameter real   PHASE = 0.0,
  parameter real   START = 0.0,
  parameter real   INCREMENT = 0.0,
  parameter int    FIRST = 4,
  parameter int    SAMPLES = 1024,
  parameter string OUT = "codes.txt"
);
  localparam real PI = 3.141592653589793;

  real             vin = 0.0;
  real             sampled [0:FIRST+SAMPLES+2];
  logic            clk = 1'b1;
  logic            rst_n = 1'b0;
  logic [BITS-1:0] d;
  integer          sample = 0;
  integer          file;

  flash #(
    .BITS(BITS), .TAPS(TAPS), .TAU(TAU), .CIN(CIN), .TEMPERATURE(TEMPERATURE),
    .OFFSET(OFFSET), .GAIN(GAIN), .SIGMA_OFFSET(SIGMA_OFFSET), .NOISE(NOISE),
    .KTC_NOISE(KTC_NOISE), .SEED(SEED)
  ) dut (.vin(vin), .clk(clk), .rst_n(rst_n), .d(d));

  function automatic real sine_at(input real seconds);
    return AMPLITUDE * $sin(2.0 * PI * FREQUENCY * seconds + PHASE);
  endfunction

  function automatic real level(input integer n);
    return START + (n < FIRST ? 0 : n - FIRST) * INCREMENT;
  endfunction

  // clock: sample n is taken on the rising edge at n periods
  initial begin
    file = $fopen(OUT, "w");
    if (file == 0)
      $fatal(1, "bench: cannot write %s", OUT);
    #100 rst_n = 1'b1;
  end

  always begin
    #(PERIOD / 2) clk = 1'b0;
    #(PERIOD - PERIOD / 2) clk = 1'b1;
  end

  // input
  if (!STAIRCASE) begin : sine
    always #(STEP) vin = sine_at($realtime * 1e-12);
  end else begin : staircase
    initial vin = level(1);
    always @(posedge clk) begin
      #500 vin = level(sample + 1);
    end
  end

  // the code of sample n leaves the register on the edge after it and is read at the falling edge that follows
  always @(posedge clk) begin
    sample = sample + 1;
    sampled[sample] = STAIRCASE ? vin : sine_at($realtime * 1e-12);
  end

  always @(negedge clk)
    if (sample > FIRST && sample <= FIRST + SAMPLES) begin
      $fdisplay(file, "%0d %0d %.9e", sample - 1, d, sampled[sample - 1]);
    end else if (sample > FIRST + SAMPLES) begin
      $fclose(file);
      $finish;
    end
endmodule
