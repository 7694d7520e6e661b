// Third-order CIC decimator by 64 for the modulator bitstream.
module sinc3 (
  input  logic        clk,
  input  logic        reset_n,
  input  logic        bit_in,
  output logic [18:0] word,
  output logic        valid
);

  // Integrators and combs wrap modulo 2^19, which is exact for an output of at most 2^18.
  logic [18:0] integrator1, integrator2, integrator3;
  logic [18:0] delay1, delay2, delay3;
  logic [18:0] comb1, comb2, comb3;
  logic [5:0]  phase;

  // COMBS
  assign comb1 = integrator3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  // INTEGRATORS AND DECIMATION
  // A word is taken at phase 62, so its strobe is high in the last clock of each 64-clock frame
  // and calibration consumes it exactly on the frame boundary.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
      delay1      <= '0;
      delay2      <= '0;
      delay3      <= '0;
      word        <= '0;
      valid       <= 1'b0;
      phase       <= '0;
    end else begin
      integrator1 <= integrator1 + {18'd0, bit_in};
      integrator2 <= integrator2 + integrator1;
      integrator3 <= integrator3 + integrator2;
      phase       <= phase + 6'd1;
      valid       <= 1'b0;

      if (phase == 6'd62) begin
        delay1 <= integrator3;
        delay2 <= comb1;
        delay3 <= comb2;
        word   <= comb3;
        valid  <= 1'b1;
      end
    end
  end

endmodule
