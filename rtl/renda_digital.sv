// RENDA logic: DOUT capture, sinc3 decimation and power-on calibration.
module renda_digital (
  input  logic               clk,
  input  logic               rst_n,   // asynchronous, active low
  input  logic               dout,
  output logic               rst,
  output logic               cal,
  output logic signed [15:0] data,    // two's complement, mid-scale is 0
  output logic signed [11:0] data12,
  output logic               valid
);

  logic        reset_meta_n, reset_n;
  logic        dout_captured;
  logic [18:0] word;
  logic        word_valid;

  // RESET SYNCHRONIZER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta_n <= 1'b0;
      reset_n      <= 1'b0;
    end else begin
      reset_meta_n <= 1'b1;
      reset_n      <= reset_meta_n;
    end
  end

  // DOUT CAPTURE
  // DOUT is valid from 12 ns after CLK rises until the next rise, so it is taken on the falling edge.
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n)
      dout_captured <= 1'b0;
    else
      dout_captured <= dout;
  end

  sinc3 decimator (
    .clk     (clk),
    .reset_n (reset_n),
    .bit_in  (dout_captured),
    .word    (word),
    .valid   (word_valid)
  );

  calibration calibrator (
    .clk        (clk),
    .reset_n    (reset_n),
    .word       (word),
    .word_valid (word_valid),
    .rst        (rst),
    .cal        (cal),
    .data       (data),
    .data12     (data12),
    .valid      (valid)
  );

endmodule
