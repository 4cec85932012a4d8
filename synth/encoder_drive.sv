module encoder_drive #(
  parameter int BITS = 4
) (
  input  logic [2**BITS-1:1] t,
  input  logic               rclk,
  input  logic               rst_n,
  output logic [BITS-1:0]    d
);
  logic [BITS-1:0] binary;

  encoder #(.BITS(BITS)) core (.t(t), .rclk(rclk), .rst_n(rst_n), .d(binary));

  // each output carries a flip-flop input and 20 fF, so a buffer drives it and
  // the gray to binary chain stays on lightly loaded nets
  for (genvar i = 0; i < BITS; i++) begin : drive
    sg13g2_buf_2 buffer (.A(binary[i]), .X(d[i]));
  end
endmodule
