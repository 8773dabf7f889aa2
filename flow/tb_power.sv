// Switching activity of the routed logic

`timescale 1ns / 1ps

module tb_power;

  localparam realtime PERIOD      = 1.0e3 / 1.2;
  localparam realtime RESOLVE     = 60.0;
  localparam int      CONVERSIONS = 20;
  localparam int      RESET_CYCLES = 4;

  logic       CLK  = 1'b0;
  logic       RST_N = 1'b0;
  logic       OUTP = 1'b0;
  logic       OUTN = 1'b1;
  wire        SAMPLE;
  wire        COMPCLK;
  wire  [8:0] DACP;
  wire  [8:0] DACN;
  wire  [9:0] DOUT;
  wire        DRDY;

  lulsar_sar dut (
    .CLK (CLK), .RST_N (RST_N), .OUTP (OUTP), .OUTN (OUTN),
    .SAMPLE (SAMPLE), .COMPCLK (COMPCLK), .DACP (DACP), .DACN (DACN),
    .DOUT (DOUT), .DRDY (DRDY)
  );

  always #(PERIOD / 2.0) CLK = ~CLK;

  int          seed = 20250611;
  int          decisions = 0;
  logic [9:0]  answers = '0;

  always @(negedge COMPCLK) begin
    #(RESOLVE);
    if (COMPCLK === 1'b0) begin
      OUTP = $random(seed) & 1;
      OUTN = ~OUTP;
      answers = {answers[8:0], OUTP};
      decisions++;
    end
  end

  // Each result is the conversion's ten answers, MSB first
  int results = 0;
  int errors = 0;

  always @(negedge CLK)
    if (DRDY === 1'b1) begin
      results++;
      if (DOUT !== answers) begin
        errors++;
        $display("%t  DOUT %b, answers %b", $realtime, DOUT, answers);
      end
    end

  initial begin
    $dumpfile("power.vcd");
    // The cells' ports, one level down, name the pins that OpenSTA annotates
    $dumpvars(2, dut);
    repeat (RESET_CYCLES) @(posedge CLK);
    #(PERIOD / 4.0);
    RST_N = 1'b1;
    // Two edges release the reset, the third starts the first conversion and
    // each result is published on the edge after its P11
    repeat (3 + 12 * CONVERSIONS + 1) @(posedge CLK);
    #(PERIOD / 4.0);
    $display("tb_power: %0d conversions, %0d decisions, %0d wrong results, %0d ns",
             results, decisions, errors, $rtoi($realtime));
    if (results != CONVERSIONS || decisions != 10 * CONVERSIONS || errors != 0)
      $display("tb_power FAIL");
    else
      $display("tb_power PASS");
    $finish;
  end

endmodule
