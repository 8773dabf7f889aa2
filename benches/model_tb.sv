// lulsar model testbench

`timescale 1ns / 1ps

module model_tb;

  localparam realtime PERIOD = 1.0e3 / 1.2;
  localparam real     CM     = 0.5;

  logic              CLK = 1'b0;
  logic              RST_N = 1'b0;
  logic              OUTP;
  logic              OUTN;
  logic              SAMPLE;
  logic              COMPCLK;
  logic [8:0]        DACP;
  logic [8:0]        DACN;
  logic [9:0]        DOUT;
  logic              DRDY;
  logic signed [5:0] TRIM = '0;
  real               VINP = CM;
  real               VINN = CM;

  lulsar_sar   sar   (.*);
  lulsar_model model (.*);

  always #(PERIOD / 2.0) CLK = ~CLK;

  // Run settings
  localparam int VOTES = 0;
  localparam int SINE  = 1;
  localparam int RAMP  = 2;
  localparam int CODES = 3;

  string mode;
  int    kind;
  string out_path;
  string inputs_path;
  int    conversions;
  int    word;
  int    signal_bin;
  int    record;
  real   amplitude;
  real   ramp_from;
  real   ramp_step;
  real   inputs [$];
  int    out_file;

  initial begin
    if (!$value$plusargs("mode=%s", mode))
      $fatal(1, "model_tb: no +mode");
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "model_tb: no +out");
    if ($value$plusargs("word=%d", word))
      TRIM = word[5:0];
    if (mode == "votes") kind = VOTES;
    else if (mode == "sine") kind = SINE;
    else if (mode == "ramp") kind = RAMP;
    else if (mode == "codes") kind = CODES;
    else $fatal(1, "model_tb: unknown mode %s", mode);
    case (kind)
      VOTES: begin
        if (!$value$plusargs("conversions=%d", conversions))
          $fatal(1, "model_tb: votes needs +conversions");
      end
      SINE: begin
        if (!$value$plusargs("record=%d", record) ||
            !$value$plusargs("bin=%d", signal_bin) ||
            !$value$plusargs("amplitude=%f", amplitude))
          $fatal(1, "model_tb: sine needs +record, +bin and +amplitude");
        conversions = record;
      end
      RAMP: begin
        if (!$value$plusargs("conversions=%d", conversions) ||
            !$value$plusargs("from=%f", ramp_from) ||
            !$value$plusargs("step=%f", ramp_step))
          $fatal(1, "model_tb: ramp needs +conversions, +from and +step");
      end
      CODES: begin
        real value;
        int  handle;
        if (!$value$plusargs("inputs=%s", inputs_path))
          $fatal(1, "model_tb: codes needs +inputs");
        handle = $fopen(inputs_path, "r");
        if (handle == 0)
          $fatal(1, "model_tb: cannot open %s", inputs_path);
        while ($fscanf(handle, "%f\n", value) == 1)
          inputs.push_back(value);
        if (!$feof(handle) || inputs.size() == 0)
          $fatal(1, "model_tb: unreadable inputs in %s", inputs_path);
        $fclose(handle);
        conversions = inputs.size();
      end
    endcase
    out_file = $fopen(out_path, "w");
    if (out_file == 0)
      $fatal(1, "model_tb: cannot write %s", out_path);

    // Release reset away from a clock edge
    #(3.3 * PERIOD) RST_N = 1'b1;
  end

  // Input of one conversion, differential volts
  function automatic real differential(input int index);
    case (kind)
      SINE:  return amplitude * $sin(2.0 * 3.14159265358979 * signal_bin * index / record);
      RAMP:  return ramp_from + ramp_step * index;
      CODES: return inputs[index];
      default: return 0.0;
    endcase
  endfunction

  // Apply each input as its track starts
  int tracked = 0;

  always @(posedge SAMPLE) begin
    VINP = CM + 0.5 * differential(tracked);
    VINN = CM - 0.5 * differential(tracked);
    tracked++;
  end

  // Write each result
  int converted = 0;

  always @(negedge CLK)
    if (DRDY) begin
      $fdisplay(out_file, "%0d", DOUT);
      converted++;
      if (converted == conversions) begin
        $fclose(out_file);
        $display("model_tb: %0d conversions in mode %s", converted, mode);
        $finish;
      end
    end

endmodule
