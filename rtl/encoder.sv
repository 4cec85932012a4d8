module encoder #(
  parameter int BITS = 4
) (
  input  logic [2**BITS-1:1] t,
  input  logic               rclk,
  input  logic               rst_n,
  output logic [BITS-1:0]    d
);
  localparam int LEVELS = 2**BITS;

  logic [LEVELS:0]     padded;
  logic [2*LEVELS-1:1] level;
  logic [BITS-1:0]     gray;
  logic [BITS-1:0]     gray_q;

  // bubble correction
  // t[0] reads as 1 and t[LEVELS] as 0, so the end bits vote with a fixed neighbour.
  assign padded = {1'b0, t, 1'b1};
  assign level[2*LEVELS-1:LEVELS] = '0;

  for (genvar k = 1; k < LEVELS; k++) begin : vote
    assign level[k] = (padded[k-1] & padded[k]) | (padded[k] & padded[k+1])
                    | (padded[k-1] & padded[k+1]);
  end

  // thermometer to gray
  // bit i is set on the runs from (4m+1)*2^i up to (4m+3)*2^i; levels above the top read 0.
  for (genvar i = 0; i < BITS; i++) begin : encode
    localparam int RUNS = (2**(BITS - i) - 2) / 4 + 1;
    logic [RUNS-1:0] run;

    for (genvar m = 0; m < RUNS; m++) begin : span
      assign run[m] = level[(4*m + 1) << i] & ~level[(4*m + 3) << i];
    end

    assign gray[i] = |run;
  end

  // clear release
  // rst_n rises with power-down, as little as 0.3 ns before an RCLK edge, so the
  // register's clear is released on RCLK and is timed like any other path.
  logic clear_n;

  always_ff @(posedge rclk or negedge rst_n)
    if (!rst_n)
      clear_n <= 1'b0;
    else
      clear_n <= 1'b1;

  // gray register
  always_ff @(posedge rclk or negedge clear_n)
    if (!clear_n)
      gray_q <= '0;
    else
      gray_q <= gray;

  // gray to binary
  assign d[BITS-1] = gray_q[BITS-1];

  for (genvar i = BITS - 2; i >= 0; i--) begin : unfold
    assign d[i] = d[i+1] ^ gray_q[i];
  end
endmodule
