module demonstrator (
  input clk,
  input rst_n,
  input [7:0] data,
  output [7:0] sum
);

  wire clk_buffered;
  wire clk_inverted;
  wire clk_restored;
  wire clk_register;

  CKBUF_X8 clock_buffer (.A(clk), .X(clk_buffered));
  CKINV_X6 clock_inverter_1 (.A(clk_buffered), .Y(clk_inverted));
  CKINV_X6 clock_inverter_2 (.A(clk_inverted), .Y(clk_restored));
  SCEBUF_X16 clock_driver (.A(clk_restored), .X(clk_register));

  reg [7:0] stage [0:7];
  integer i;

  // eight bytes in a ring, each mixed with a rotation of its neighbour
  always @(posedge clk_register or negedge rst_n) begin
    if (!rst_n) begin
      for (i = 0; i < 8; i = i + 1)
        stage[i] <= 8'd0;
    end else begin
      stage[0] <= data ^ {stage[7][6:0], stage[7][7]};
      for (i = 1; i < 8; i = i + 1)
        stage[i] <= stage[i - 1] ^ {stage[i][0], stage[i][7:1]};
    end
  end

  assign sum = stage[7];

endmodule
