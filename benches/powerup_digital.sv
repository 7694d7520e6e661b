// Logic for the power-up bench, with only the ports that reach the modulator.
`timescale 1ns / 1ps

module powerup_digital (
  input  logic clk,
  input  logic rst_n,
  input  logic dout,
  output logic rst,
  output logic cal,
  output logic valid
);

  logic signed [15:0] data;
  logic signed [11:0] data12;

  renda_digital digital (
    .clk    (clk),
    .rst_n  (rst_n),
    .dout   (dout),
    .rst    (rst),
    .cal    (cal),
    .data   (data),
    .data12 (data12),
    .valid  (valid)
  );

endmodule
