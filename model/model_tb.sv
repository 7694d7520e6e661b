// Testbench that runs the RENDA model through the logic and writes its bits and words.
`timescale 1ns / 1ps

module model_tb #(
  parameter real    VREF                = 1.0,
  parameter real    GAIN_INT1_DB        = 200.0,
  parameter real    GAIN_INT2_DB        = 200.0,
  parameter real    SWING_V             = 10.0,
  parameter real    SETTLE_NS           = 22.0,
  parameter real    TAU_NS              = 0.0,
  parameter real    SLEW_V_PER_NS       = 1.0e3,
  parameter real    NOISE_UV            = 0.0,
  parameter real    OFFSET_V            = 0.0,
  parameter real    COMPARATOR_OFFSET_V = 0.0,
  parameter integer SEED                = 1,
  parameter real    DC_V                = 0.0,    // differential input, plus the tone
  parameter real    AMPLITUDE_V         = 0.0,
  parameter real    TONE_HZ             = 0.0,
  parameter integer CLOCKS              = 4096,
  parameter integer RESET_CLOCKS        = 0       // above 0, the transistor bench's reset, no calibration
);

  localparam real PERIOD_NS = 50.0;
  localparam real PI = 3.14159265358979323846;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               dout, rst, cal, valid;
  logic               model_rst, model_cal;
  logic signed [15:0] data;
  logic signed [11:0] data12;
  real                vin = DC_V;
  integer             clock = 0;
  integer             bits_file, sinc3_file, data_file, dout_file;

  renda_model #(
    .VREF               (VREF),
    .GAIN_INT1_DB       (GAIN_INT1_DB),
    .GAIN_INT2_DB       (GAIN_INT2_DB),
    .SWING_V            (SWING_V),
    .SETTLE_NS          (SETTLE_NS),
    .TAU_NS             (TAU_NS),
    .SLEW_V_PER_NS      (SLEW_V_PER_NS),
    .NOISE_UV           (NOISE_UV),
    .OFFSET_V           (OFFSET_V),
    .COMPARATOR_OFFSET_V(COMPARATOR_OFFSET_V),
    .SEED               (SEED)
  ) modulator (
    .clk  (clk),
    .rst  (model_rst),
    .cal  (model_cal),
    .vin  (vin),
    .dout (dout)
  );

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

  always #(PERIOD_NS / 2.0) clk = !clk;

  // RESET
  // The transistor bench holds RST for its first RESET_CLOCKS rising edges and never asserts CAL.
  assign model_rst = (RESET_CLOCKS > 0) ? (clock < RESET_CLOCKS) : rst;
  assign model_cal = (RESET_CLOCKS > 0) ? 1'b0 : cal;

  // STIMULUS
  // The input moves at the rising edge, so it is steady through P1, where Cs samples it.
  always @(posedge clk) begin
    clock <= clock + 1;
    vin <= DC_V + AMPLITUDE_V * $sin(2.0 * PI * TONE_HZ * PERIOD_NS * 1.0e-9 * clock);
  end

  // RECORDS
  // The sinc3 takes its bit at the rising edge, so the bit is written there. The words and the
  // model's own bit of each rising edge are written at the falling edge, where they are steady.
  always @(posedge clk)
    if (digital.reset_n)
      $fdisplay(bits_file, "%0d", digital.decimator.bit_in);

  always @(negedge clk) begin
    $fdisplay(dout_file, "%0d %0d", clock - 1, dout);
    if (digital.decimator.valid)
      $fdisplay(sinc3_file, "%0d", digital.decimator.word);
    if (valid)
      $fdisplay(data_file, "%0d %0d", data, data12);
  end

  initial begin
    bits_file = $fopen("bits.txt", "w");
    sinc3_file = $fopen("sinc3.txt", "w");
    data_file = $fopen("data.txt", "w");
    dout_file = $fopen("dout.txt", "w");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    wait (clock == CLOCKS);

    // The records of the last falling edge are written in the same time step, so the files are
    // closed a quarter period later.
    @(negedge clk);
    #(PERIOD_NS / 4.0);
    $fclose(bits_file);
    $fclose(sinc3_file);
    $fclose(data_file);
    $fclose(dout_file);
    $finish;
  end

endmodule
