// Power-on offset calibration, rounding and saturation of the sinc3 words.
module calibration (
  input  logic               clk,
  input  logic               reset_n,
  input  logic [18:0]        word,
  input  logic               word_valid,
  output logic               rst,
  output logic               cal,
  output logic signed [15:0] data,
  output logic signed [11:0] data12,
  output logic               valid
);

  // RST is released after the fourth word (256 clocks) while CAL stays asserted, so four more words
  // flush the sinc3 before the first averaged word.
  localparam logic [4:0] HOLD_WORDS    = 5'd4;
  localparam logic [4:0] AVERAGE_FIRST = 5'd8;
  localparam logic [4:0] AVERAGE_LAST  = 5'd23;
  localparam logic [4:0] CAL_WORDS     = 5'd28;

  logic [4:0]         word_count;
  logic               hold_done, cal_done;
  logic [22:0]        offset_sum;     // 16-word sum, read as the mean with 4 fraction bits
  logic signed [23:0] difference;     // 4 fraction bits, mid-scale is 0
  logic signed [23:0] rounded16, rounded12;
  logic signed [15:0] saturated16;
  logic signed [11:0] saturated12;

  // OUTPUTS TO THE MODULATOR
  // Both flags clear to zero and drive RST and CAL through inverters, so the outputs come from
  // flops without a set input.
  assign rst = !hold_done;
  assign cal = !cal_done;

  // OFFSET SUBTRACTION
  assign difference = $signed({1'b0, word, 4'b0000}) - $signed({1'b0, offset_sum});

  // ROUNDING AND SATURATION
  assign rounded16 = (difference + 24'sd32) >>> 6;
  assign rounded12 = (difference + 24'sd512) >>> 10;

  assign saturated16 = (rounded16 > 24'sd32767)  ? 16'sh7fff :
                       (rounded16 < -24'sd32768) ? 16'sh8000 : rounded16[15:0];
  assign saturated12 = (rounded12 > 24'sd2047)   ? 12'sh7ff :
                       (rounded12 < -24'sd2048)  ? 12'sh800 : rounded12[11:0];

  // SEQUENCE
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      word_count <= '0;
      hold_done  <= 1'b0;
      cal_done   <= 1'b0;
      offset_sum <= '0;
      data       <= '0;
      data12     <= '0;
      valid      <= 1'b0;
    end else begin
      valid <= 1'b0;

      if (word_valid) begin
        if (word_count != CAL_WORDS)
          word_count <= word_count + 5'd1;

        if (word_count == HOLD_WORDS - 5'd1)
          hold_done <= 1'b1;

        if (word_count >= AVERAGE_FIRST && word_count <= AVERAGE_LAST)
          offset_sum <= offset_sum + {4'd0, word};

        if (word_count == AVERAGE_LAST)
          cal_done <= 1'b1;

        if (word_count == CAL_WORDS) begin
          data   <= saturated16;
          data12 <= saturated12;
          valid  <= 1'b1;
        end
      end
    end
  end

endmodule
