// lulsar SAR logic reset test

`timescale 1ns / 1ps

module reset_case #(
  parameter string   NAME        = "",
  parameter realtime CLOCK_START = 0.0,
  parameter realtime RESET_START = 0.0
) (
  output int unknown_bits,
  output int checkpoints,
  output bit done
);

  localparam realtime PERIOD       = 1.0e3 / 1.2;
  localparam realtime QUARTER      = PERIOD / 4.0;
  localparam int      RESET_CYCLES = 10;
  localparam int      RUN_CYCLES   = 40;
  localparam int      MAX_REPORTS  = 10;

  logic              CLK = 1'b0;
  logic              RST_N;
  logic              OUTP;
  logic              OUTN;
  logic              SAMPLE;
  logic              COMPCLK;
  logic [8:0]        DACP;
  logic [8:0]        DACN;
  logic [9:0]        DOUT;
  logic              DRDY;
  logic signed [5:0] TRIM = '0;
  real               VINP = 0.7;
  real               VINN = 0.3;

  lulsar_sar   sar   (.*);
  lulsar_model model (.*);

  initial begin
    #(CLOCK_START);
    forever #(PERIOD / 2.0) CLK = ~CLK;
  end

  // Count unknown output bits
  int reports = 0;

  task automatic count(input string where);
    logic [30:0] outputs;
    int          found;
    outputs = {SAMPLE, COMPCLK, DACP, DACN, DOUT, DRDY};
    found = 0;
    foreach (outputs[k])
      if (outputs[k] === 1'bx || outputs[k] === 1'bz)
        found++;
    checkpoints++;
    unknown_bits += found;
    if (found > 0 && ++reports <= MAX_REPORTS)
      $display("%t  %s: %0d unknown output bits %s (SAMPLE %b COMPCLK %b DACP %b DACN %b DOUT %b DRDY %b)",
               $realtime, NAME, found, where, SAMPLE, COMPCLK, DACP, DACN, DOUT, DRDY);
  endtask

  // Count every quarter period from 1 ns after RST_N first falls
  initial begin
    wait (RST_N === 1'b0);
    #(1.0);
    while (!done) begin
      count(RST_N === 1'b1 ? "after release" : "in reset");
      #(QUARTER);
    end
  end

  int drdy_count = 0;

  always @(posedge DRDY) drdy_count++;

  // Drive RST_N from a process at time 0
  // A declaration's initial value raises no event, so the asynchronous clear
  // would not see a reset asserted that way.
  initial begin
    unknown_bits = 0;
    checkpoints  = 0;
    done         = 1'b0;
    if (RESET_START > 0.0)
      #(RESET_START);
    RST_N = 1'b0;
    wait (CLK === 1'b1);
    repeat (RESET_CYCLES) @(posedge CLK);
    #(0.3 * PERIOD);
    RST_N = 1'b1;
    repeat (RUN_CYCLES) @(posedge CLK);
    $display("%t  %s: %0d unknown output bits at %0d checkpoints, %0d DRDY pulses after release",
             $realtime, NAME, unknown_bits, checkpoints, drdy_count);
    done = 1'b1;
  end

endmodule

module tb_reset;

  localparam realtime PERIOD = 1.0e3 / 1.2;

  int unknown_from_zero;
  int unknown_reset_first;
  int unknown_clock_first;
  int checkpoints_from_zero;
  int checkpoints_reset_first;
  int checkpoints_clock_first;
  bit done_from_zero;
  bit done_reset_first;
  bit done_clock_first;

  reset_case #(.NAME("reset and clock from time 0")) from_zero (
    .unknown_bits (unknown_from_zero),
    .checkpoints  (checkpoints_from_zero),
    .done         (done_from_zero)
  );

  reset_case #(.NAME("reset before the clock starts"), .CLOCK_START(3.3 * PERIOD)) reset_first (
    .unknown_bits (unknown_reset_first),
    .checkpoints  (checkpoints_reset_first),
    .done         (done_reset_first)
  );

  reset_case #(.NAME("clock running before reset"), .RESET_START(5.3 * PERIOD)) clock_first (
    .unknown_bits (unknown_clock_first),
    .checkpoints  (checkpoints_clock_first),
    .done         (done_clock_first)
  );

  initial begin
    $timeformat(-9, 1, " ns", 13);
    wait (done_from_zero && done_reset_first && done_clock_first);
    $display("result unknown_outputs %0d",
             unknown_from_zero + unknown_reset_first + unknown_clock_first);
    $finish;
  end

endmodule
