// lulsar SAR logic testbench

`timescale 1ns / 1ps

module tb_lulsar_sar;

  localparam realtime PERIOD  = 1.0e3 / 1.2;
  localparam realtime QUARTER = PERIOD / 4.0;
  localparam real     VREF    = 1.0;
  localparam real     LSB     = VREF / 512.0;
  localparam realtime RESOLVE = 50.0;
  localparam int      MAX_REPORTS = 20;

  localparam int NORMAL    = 0;
  localparam int TIED_LOW  = 1;
  localparam int TIED_HIGH = 2;

  logic       CLK = 1'b0;
  logic       RST_N;
  logic       OUTP = 1'b0;
  logic       OUTN = 1'b0;
  logic       SAMPLE;
  logic       COMPCLK;
  logic [8:0] DACP;
  logic [8:0] DACN;
  logic [9:0] DOUT;
  logic       DRDY;

  lulsar_sar dut (.*);

  always #(PERIOD / 2.0) CLK = ~CLK;

  // Error reporting
  int  errors = 0;
  int  checks = 0;
  bit  armed  = 1'b0;

  task automatic fail(input string message);
    errors++;
    if (errors <= MAX_REPORTS)
      $display("%t  FAIL: %s", $realtime, message);
  endtask

  // Ideal comparator
  // The top-plate difference is sampled when SAMPLE falls and each decided
  // capacitor moves it by its weight. The decision appears RESOLVE after
  // COMPCLK falls and is held through comparator reset, as the SR latch does.
  real vin  = 0.0;
  real held = 0.0;
  int  comparator_mode = NORMAL;

  always @(negedge SAMPLE) held = vin;

  function automatic real residue();
    real r;
    r = held;
    for (int i = 0; i < 9; i++)
      r -= LSB * (1 << i) * ((DACP[i] ? 1.0 : 0.0) - (DACN[i] ? 1.0 : 0.0));
    return r;
  endfunction

  always @(negedge COMPCLK) begin : comparator
    real r;
    r = residue();
    #(RESOLVE);
    if (COMPCLK === 1'b0) begin
      case (comparator_mode)
        TIED_LOW:  {OUTP, OUTN} = 2'b00;
        TIED_HIGH: {OUTP, OUTN} = 2'b11;
        default:   {OUTP, OUTN} = (r > 0.0) ? 2'b10 : 2'b01;
      endcase
    end
  end

  function automatic int ideal_code(input real v);
    real x;
    x = (v / VREF + 1.0) * 512.0;
    if (x < 0.0)
      return 0;
    if (x >= 1023.0)
      return 1023;
    return $rtoi(x);
  endfunction

  // Conversion inputs
  real inputs[$];
  int  modes[$];
  int  next_input = 0;

  task automatic add_input(input real v, input int mode = NORMAL);
    inputs.push_back(v);
    modes.push_back(mode);
  endtask

  // Reference sequence
  // ref_phase is -1 in reset and until the first P0, which is the third
  // rising edge after release. run_input is -1 once the list is used up.
  int  ref_phase   = -1;
  int  edges       = 0;
  bit  expect_drdy = 1'b0;
  int  run_input   = -1;
  int  last_done   = -1;
  int  conv_code   = 0;
  real conv_vin    = 0.0;
  int  published   = 0;
  real published_vin = 0.0;
  int  completed   = 0;
  int  abandoned   = 0;

  always @(negedge RST_N) begin
    if (ref_phase >= 0 && run_input >= 0)
      abandoned++;
    ref_phase   = -1;
    edges       = 0;
    expect_drdy = 1'b0;
    published   = 0;
  end

  always @(posedge CLK) begin
    if (RST_N !== 1'b1) begin
      ref_phase   = -1;
      edges       = 0;
      expect_drdy = 1'b0;
    end else begin
      edges++;
      expect_drdy = (ref_phase == 11);
      if (ref_phase >= 0)
        ref_phase = (ref_phase + 1) % 12;
      else if (edges == 3)
        ref_phase = 0;

      if (expect_drdy) begin
        published     = conv_code;
        published_vin = conv_vin;
        last_done     = run_input;
        if (run_input >= 0)
          completed++;
      end

      if (ref_phase == 0) begin
        run_input = -1;
        if (next_input < inputs.size()) begin
          run_input       = next_input;
          vin             = inputs[next_input];
          comparator_mode = modes[next_input];
          next_input++;
        end
      end

      if (ref_phase == 2) begin
        conv_vin  = vin;
        conv_code = (comparator_mode == NORMAL) ? ideal_code(vin) : 0;
      end
    end
  end

  // Output checks at each quarter period
  logic [17:0] previous_dac = '0;

  task automatic check_outputs(input bit high_half);
    bit          evaluating;
    logic [8:0]  want_p;
    logic [8:0]  want_n;
    int          decided;

    checks++;
    if ($isunknown({SAMPLE, COMPCLK, DACP, DACN, DOUT, DRDY})) begin
      fail($sformatf("unknown output: SAMPLE %b COMPCLK %b DACP %b DACN %b DOUT %b DRDY %b",
                     SAMPLE, COMPCLK, DACP, DACN, DOUT, DRDY));
      return;
    end

    evaluating = !high_half && (ref_phase >= 2);
    if (SAMPLE !== (ref_phase == 0 || ref_phase == 1))
      fail($sformatf("SAMPLE %b in phase %0d", SAMPLE, ref_phase));
    if (COMPCLK !== !evaluating)
      fail($sformatf("COMPCLK %b in phase %0d, %s half", COMPCLK, ref_phase,
                     high_half ? "high" : "low"));
    if (DRDY !== expect_drdy)
      fail($sformatf("DRDY %b in phase %0d, expected %b", DRDY, ref_phase, expect_drdy));
    if (DOUT !== 10'(published))
      fail($sformatf("DOUT %0d, expected %0d", DOUT, published));
    if (DRDY === 1'b1 && high_half)
      $display("%t  conversion %0d: vin %9.6f V, DOUT %4d, expected %4d",
               $realtime, completed, published_vin, DOUT, published);

    // Expect one more decided capacitor each phase from P3
    want_p  = '0;
    want_n  = '0;
    decided = (ref_phase >= 3) ? ref_phase - 2 : 0;
    for (int j = 0; j < decided; j++) begin
      want_p[8 - j] = conv_code[9 - j];
      want_n[8 - j] = !conv_code[9 - j];
    end
    if (DACP !== want_p || DACN !== want_n)
      fail($sformatf("DACP %b DACN %b in phase %0d, expected %b %b",
                     DACP, DACN, ref_phase, want_p, want_n));
    if ((DACP & DACN) != 0)
      fail($sformatf("both sides switched: DACP %b DACN %b", DACP, DACN));
    if (ref_phase > 0 && (previous_dac & ~{DACP, DACN}) != 0)
      fail($sformatf("DAC control fell within a conversion: %b to %b",
                     previous_dac, {DACP, DACN}));
    previous_dac = {DACP, DACN};
  endtask

  always @(posedge CLK) if (armed) #(QUARTER) check_outputs(1'b1);
  always @(negedge CLK) if (armed) #(QUARTER) check_outputs(1'b0);

  // Output edge timing
  // Registered outputs may only move at a rising CLK edge and COMPCLK at
  // either edge, except when RST_N clears them.
  realtime last_rise = -1.0;
  realtime last_fall = -1.0;

  always @(posedge CLK) last_rise = $realtime;
  always @(negedge CLK) last_fall = $realtime;

  always @(SAMPLE, DACP, DACN, DOUT, DRDY)
    if (armed && RST_N === 1'b1 && $realtime != last_rise)
      fail("registered output moved away from a rising CLK edge");

  always @(COMPCLK)
    if (armed && RST_N === 1'b1 && $realtime != last_rise && $realtime != last_fall)
      fail("COMPCLK moved away from a CLK edge");

  always @(SAMPLE, COMPCLK, DACP, DACN, DOUT, DRDY)
    if (armed && $isunknown({SAMPLE, COMPCLK, DACP, DACN, DOUT, DRDY}))
      fail("output went unknown");

  // Sequence helpers
  task automatic wait_for(input int index, input int phase, input bit high_half,
                          input realtime offset);
    do begin
      @(posedge CLK);
      #(0.001);
    end while (run_input != index || ref_phase != phase);
    if (!high_half)
      @(negedge CLK);
    #(offset);
  endtask

  task automatic wait_done(input int index);
    while (last_done != index)
      @(posedge CLK);
  endtask

  task automatic expect_reset_values(input string where);
    if (SAMPLE !== 1'b0 || COMPCLK !== 1'b1 || DACP !== '0 || DACN !== '0 ||
        DOUT !== '0 || DRDY !== 1'b0)
      fail($sformatf("%s: not at reset values (SAMPLE %b COMPCLK %b DACP %b DACN %b DOUT %0d DRDY %b)",
                     where, SAMPLE, COMPCLK, DACP, DACN, DOUT, DRDY));
    else
      $display("%t  %s: outputs at reset values 1 ns after RST_N fell", $realtime, where);
  endtask

  task automatic assert_reset(input string where);
    RST_N = 1'b0;
    #(1.0);
    expect_reset_values(where);
  endtask

  task automatic release_reset(input string where);
    RST_N = 1'b1;
    $display("%t  reset released %s", $realtime, where);
  endtask

  // Test sequence
  int seed = 20240611;
  int mid_codes[] = '{0, 1, 2, 255, 256, 341, 511, 512, 682, 767, 768, 1021, 1022, 1023};
  int tied_first;
  int cut_p6;
  int cut_p0;
  int cut_p1;

  initial begin
    $timeformat(-9, 1, " ns", 13);
    $display("lulsar_sar testbench: CLK period %.3f ns, VREF %.1f V", PERIOD, VREF);

    // Build the input list
    add_input(-1.5);
    add_input(-1.0 + 0.25 * LSB);
    add_input(1.5);
    add_input(1.0 - 0.05 * LSB);
    add_input(-0.25 * LSB);
    add_input(0.25 * LSB);
    foreach (mid_codes[k])
      add_input((mid_codes[k] + 0.5) * LSB - VREF);
    for (int k = 0; k < 24; k++)
      add_input(1.05 * $itor($random(seed)) / 2147483648.0);

    tied_first = inputs.size();
    add_input(0.6, TIED_LOW);
    add_input(0.6, TIED_HIGH);

    cut_p6 = inputs.size();
    add_input(0.3);
    add_input(-0.4);
    add_input(0.7);
    cut_p0 = inputs.size();
    add_input(-0.8);
    add_input(0.45);
    cut_p1 = inputs.size();
    add_input(0.123);
    add_input(-0.321);
    add_input(0.05);
    $display("%0d inputs, conversions %0d, %0d and %0d are cut by a reset",
             inputs.size(), cut_p6, cut_p0, cut_p1);

    // Hold reset from power-up
    // Checking is armed only once the reset has settled, because every output
    // is unknown until RST_N first falls.
    #(0.1);
    RST_N = 1'b0;
    #(1.0);
    armed = 1'b1;
    expect_reset_values("power-up reset");
    #(4.3 * PERIOD);

    // Convert the list, unresolved comparator included
    release_reset("in a low half");
    wait_done(tied_first + 1);

    // Reset while the comparator evaluates in P6
    wait_for(cut_p6, 6, 1'b0, 100.0);
    assert_reset("reset in P6");
    #(2.4 * PERIOD);
    release_reset("in a high half");

    // Reset while DRDY is high, released before the next edge
    wait_for(cut_p0, 0, 1'b1, 100.0);
    if (DRDY !== 1'b1)
      fail("DRDY low in P0 before the reset");
    assert_reset("reset in P0");
    #(200.0);
    release_reset("with no clock edge in reset");

    // Reset while sampling, released just before a rising edge
    wait_for(cut_p1, 1, 1'b0, QUARTER);
    if (SAMPLE !== 1'b1)
      fail("SAMPLE low in P1 before the reset");
    assert_reset("reset in P1");
    @(negedge CLK);
    #(PERIOD / 2.0 - 1.0);
    release_reset("1 ns before a rising edge");
    wait_done(inputs.size() - 1);

    // Let the last checks run
    repeat (2) @(posedge CLK);

    $display("%0d conversions completed, %0d abandoned, %0d checks, %0d errors",
             completed, abandoned, checks, errors);
    if (completed != inputs.size() - 3 || abandoned != 3)
      fail($sformatf("%0d completed and %0d abandoned, expected %0d and 3",
                     completed, abandoned, inputs.size() - 3));
    if (errors == 0)
      $display("PASS: lulsar_sar");
    else
      $display("FAIL: lulsar_sar, %0d errors", errors);
    $finish;
  end

  // Stop a hung sequence
  initial begin
    #(200 * 12 * PERIOD);
    fail("sequence did not finish");
    $display("FAIL: lulsar_sar, %0d errors", errors);
    $finish;
  end

endmodule
