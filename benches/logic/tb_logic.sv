// lulsar SAR logic bench around the model

`timescale 1ns / 1ps

module tb_logic;

  localparam realtime PERIOD      = 1.0e3 / 1.2;
  localparam realtime QUARTER     = PERIOD / 4.0;
  localparam realtime TOLERANCE   = 1.0;
  localparam real     CM          = 0.5;
  localparam real     LSB         = 2.0 / 1024.0;
  localparam int      START_EDGES = 3;
  localparam int      RESET_EDGES = 10;
  localparam int      MAX_REPORTS = 30;

  // Reset cut points
  localparam int NO_CUT  = 0;
  localparam int CUT_P6  = 1;
  localparam int CUT_P11 = 2;
  localparam int CUT_P1  = 3;
  localparam int CUT_P2  = 4;
  localparam int CUT_P0  = 5;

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
  real               VINP = CM;
  real               VINN = CM;

  lulsar_sar   sar   (.*);
  lulsar_model model (.*);

  always #(PERIOD / 2.0) CLK = ~CLK;

  // Failure count
  int failures = 0;
  int checkpoints = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= MAX_REPORTS)
      $display("%t  FAIL: %s", $realtime, message);
  endtask

  function automatic int ideal_code(input real differential);
    real position;
    position = (differential + 1.0) / LSB;
    if (position < 0.0)
      return 0;
    if (position >= 1023.0)
      return 1023;
    return $rtoi(position);
  endfunction

  // Conversion plan
  real plan_input [$];
  int  plan_cut   [$];
  int  plan_code  [$];

  task automatic plan(input real differential, input int cut = NO_CUT);
    plan_input.push_back(differential);
    plan_cut.push_back(cut);
    plan_code.push_back(ideal_code(differential));
  endtask

  function automatic real centre(input int code);
    return (code + 0.5) * LSB - 1.0;
  endfunction

  // Note the clock edges
  realtime last_rise = -1.0;
  realtime last_fall = -1.0;

  always @(posedge CLK) last_rise = $realtime;
  always @(negedge CLK) last_fall = $realtime;

  // Apply each planned input as its track starts
  int      next_input = 0;
  int      started    = -1;
  realtime sample_rose_at = -1.0;

  always @(posedge SAMPLE)
    if (RST_N === 1'b1) begin
      sample_rose_at = $realtime;
      started = -1;
      if (next_input < plan_input.size()) begin
        VINP = CM + 0.5 * plan_input[next_input];
        VINN = CM - 0.5 * plan_input[next_input];
        started = next_input;
        next_input++;
      end
    end

  // Reference sequence
  // phase is -1 in reset and until the first SAMPLE rise after release,
  // which must come within START_EDGES rising edges.
  bit          armed         = 1'b0;
  int          phase         = -1;
  int          waited        = 0;
  int          converting    = -1;
  int          completed     = 0;
  int          abandoned     = 0;
  int          compclk_falls = 0;
  logic        decision      = 1'b0;
  logic [9:0]  decided       = '0;
  logic [17:0] previous_dac  = '0;
  logic [9:0]  published     = '0;
  logic        expect_drdy   = 1'b0;

  always @(negedge RST_N) begin
    if (converting >= 0) begin
      abandoned++;
      $display("%t  conversion %0d abandoned in P%0d by a reset", $realtime,
               converting, phase);
    end
    phase         = -1;
    waited        = 0;
    expect_drdy   = 1'b0;
    converting    = -1;
    compclk_falls = 0;
    previous_dac  = '0;
    published     = '0;
  end

  always @(negedge COMPCLK)
    if (RST_N === 1'b1)
      compclk_falls++;

  task automatic expect_idle(input string where);
    if (SAMPLE !== 1'b0 || COMPCLK !== 1'b1 || DACP !== '0 || DACN !== '0 ||
        DRDY !== 1'b0 || DOUT !== published)
      fail($sformatf("%s: SAMPLE %b COMPCLK %b DACP %b DACN %b DOUT %0d DRDY %b, expected 0 1 0 0 %0d 0",
                     where, SAMPLE, COMPCLK, DACP, DACN, DOUT, DRDY, published));
  endtask

  task automatic finish_conversion(input int index);
    completed++;
    if (DRDY !== 1'b1)
      fail($sformatf("no DRDY at the end of conversion %0d", index));
    if (DOUT !== decided)
      fail($sformatf("conversion %0d: DOUT %0d, comparator decided %0d",
                     index, DOUT, decided));
    if (DOUT !== 10'(plan_code[index]))
      fail($sformatf("conversion %0d: input %.6f V gave DOUT %0d, ideal %0d",
                     index, plan_input[index], DOUT, plan_code[index]));
    published = DOUT;
    if (completed % 128 == 0)
      $display("%t  %0d conversions done, %0d failures", $realtime, completed, failures);
  endtask

  task automatic check_high_half();
    int          previous;
    int          expected_falls;
    logic [17:0] dac;
    logic [17:0] wanted;

    if (RST_N !== 1'b1) begin
      published = '0;
      expect_idle("in reset");
      return;
    end

    // Advance the reference phase
    previous = phase;
    if (phase >= 0)
      phase = (phase + 1) % 12;
    else begin
      waited++;
      if (SAMPLE === 1'b1)
        phase = 0;
      else if (waited == START_EDGES)
        fail($sformatf("no conversion started %0d edges after release", waited));
    end

    expected_falls = (previous >= 2) ? 1 : 0;
    if (compclk_falls != expected_falls)
      fail($sformatf("%0d COMPCLK falls in P%0d, expected %0d", compclk_falls,
                     previous, expected_falls));
    compclk_falls = 0;

    if (phase < 0) begin
      expect_idle("waiting for the first conversion");
      return;
    end

    // Close the finished conversion and open the new one
    expect_drdy = 1'b0;
    if (phase == 0) begin
      if (previous == 11 && converting >= 0) begin
        expect_drdy = 1'b1;
        finish_conversion(converting);
      end else if (DRDY !== 1'b0)
        fail($sformatf("DRDY in P0 after P%0d with no conversion to publish", previous));
      converting = -1;
      if (sample_rose_at == last_rise)
        converting = started;
      decided = '0;
    end else if (DRDY !== 1'b0)
      fail($sformatf("DRDY high in P%0d", phase));
    if (DOUT !== published)
      fail($sformatf("DOUT %0d in P%0d, expected %0d held", DOUT, phase, published));

    if (SAMPLE !== (phase <= 1))
      fail($sformatf("SAMPLE %b in P%0d", SAMPLE, phase));
    if (COMPCLK !== 1'b1)
      fail($sformatf("COMPCLK %b in the high half of P%0d", COMPCLK, phase));

    // Expect one more capacitor of the higher side from P3, none before
    dac = {DACP, DACN};
    wanted = '0;
    if (phase >= 3) begin
      wanted = previous_dac;
      wanted[(decision ? 9 : 0) + 11 - phase] = 1'b1;
    end
    if (dac !== wanted)
      fail($sformatf("DACP %b DACN %b in P%0d, expected %b %b", DACP, DACN,
                     phase, wanted[17:9], wanted[8:0]));
    previous_dac = dac;
  endtask

  task automatic check_low_half();
    if (RST_N !== 1'b1) begin
      expect_idle("in reset");
      return;
    end
    if (phase < 0) begin
      expect_idle("waiting for the first conversion");
      return;
    end

    if (SAMPLE !== (phase <= 1))
      fail($sformatf("SAMPLE %b in P%0d", SAMPLE, phase));
    if (COMPCLK !== (phase < 2))
      fail($sformatf("COMPCLK %b in the low half of P%0d", COMPCLK, phase));
    if (DRDY !== expect_drdy)
      fail($sformatf("DRDY %b in the low half of P%0d", DRDY, phase));
    if (DOUT !== published)
      fail($sformatf("DOUT %0d in P%0d, expected %0d held", DOUT, phase, published));
    if ({DACP, DACN} !== previous_dac)
      fail($sformatf("DAC controls moved in the low half of P%0d", phase));

    // Note the decision for the next edge
    if (phase >= 2) begin
      decision = OUTP;
      decided[11 - phase] = OUTP;
    end
  endtask

  task automatic checkpoint(input bit high_half);
    checkpoints++;
    if ($isunknown({SAMPLE, COMPCLK, DACP, DACN, DOUT, DRDY})) begin
      fail($sformatf("unknown output: SAMPLE %b COMPCLK %b DACP %b DACN %b DOUT %b DRDY %b",
                     SAMPLE, COMPCLK, DACP, DACN, DOUT, DRDY));
      return;
    end
    if (high_half)
      check_high_half();
    else
      check_low_half();
  endtask

  always @(posedge CLK) if (armed) #(QUARTER) checkpoint(1'b1);
  always @(negedge CLK) if (armed) #(QUARTER) checkpoint(1'b0);

  // Output edge timing
  // Registered outputs may move only at a rising CLK edge and COMPCLK at
  // either edge, except when RST_N clears them.
  realtime drdy_rose_at  = -1.0;
  realtime previous_drdy = -1.0;

  always @(SAMPLE, DACP, DACN, DOUT, DRDY)
    if (armed && RST_N === 1'b1 && $realtime != last_rise)
      fail("registered output moved away from a rising CLK edge");

  always @(COMPCLK)
    if (armed && RST_N === 1'b1 && $realtime != last_rise && $realtime != last_fall)
      fail("COMPCLK moved away from a CLK edge");

  // Check DRDY's width and spacing
  always @(negedge RST_N) previous_drdy = -1.0;

  always @(posedge DRDY)
    if (RST_N === 1'b1) begin
      drdy_rose_at = $realtime;
      if (previous_drdy >= 0.0 &&
          (drdy_rose_at - previous_drdy > 12.0 * PERIOD + TOLERANCE ||
           drdy_rose_at - previous_drdy < 12.0 * PERIOD - TOLERANCE))
        fail($sformatf("DRDY rose %.3f ns after the previous one",
                       drdy_rose_at - previous_drdy));
      previous_drdy = drdy_rose_at;
    end

  always @(negedge DRDY)
    if (RST_N === 1'b1 && ($realtime - drdy_rose_at > PERIOD + TOLERANCE ||
                           $realtime - drdy_rose_at < PERIOD - TOLERANCE))
      fail($sformatf("DRDY high for %.3f ns", $realtime - drdy_rose_at));

  // Let DOUT move only as DRDY rises
  // The check waits 1 ns because DOUT and DRDY move in the same time step in
  // either order.
  always @(DOUT)
    if (armed && RST_N === 1'b1) begin : dout_moved
      realtime moved_at;
      moved_at = $realtime;
      #(1.0);
      if (drdy_rose_at != moved_at)
        fail($sformatf("DOUT moved to %0d without a DRDY rise", DOUT));
    end

  // Sequence helpers
  task automatic wait_checkpoint(input int index, input int at_phase, input bit high_half);
    do begin
      if (high_half)
        @(posedge CLK);
      else
        @(negedge CLK);
      #(QUARTER + 0.001);
    end while (converting != index || phase != at_phase);
  endtask

  task automatic assert_reset(input string where);
    RST_N = 1'b0;
    $display("%t  reset asserted %s", $realtime, where);
  endtask

  task automatic release_reset(input string where);
    RST_N = 1'b1;
    $display("%t  reset released %s", $realtime, where);
  endtask

  int expected_completed = 0;
  int expected_abandoned = 0;

  task automatic finish_bench();
    $display("%0d conversions completed of %0d planned, %0d abandoned of %0d planned, %0d checkpoints",
             completed, expected_completed, abandoned, expected_abandoned, checkpoints);
    if (completed < expected_completed) begin
      $display("FAIL: %0d planned conversions did not happen", expected_completed - completed);
      failures += expected_completed - completed;
    end
    if (abandoned != expected_abandoned)
      fail($sformatf("%0d conversions abandoned, expected %0d", abandoned, expected_abandoned));
    $display("result failures %0d", failures);
    $finish;
  endtask

  // Test sequence
  int edge_codes[] = '{0, 1, 2, 1021, 1022, 1023, 510, 511, 512, 513};
  real over_range[] = '{1.0 + 0.5 * LSB, -1.0 - 0.5 * LSB, 1.25, -1.25, 2.0, -2.0};
  int cut_codes[] = '{700, 300, 900, 100, 600};
  int cut_kinds[] = '{CUT_P6, CUT_P11, CUT_P1, CUT_P2, CUT_P0};
  int sweep_first;
  int cut_index[$];

  initial begin
    $timeformat(-9, 1, " ns", 13);

    // Build the plan
    foreach (edge_codes[k])
      plan(centre(edge_codes[k]));
    foreach (over_range[k])
      plan(over_range[k]);
    foreach (cut_codes[k]) begin
      cut_index.push_back(plan_input.size());
      plan(centre(cut_codes[k]), cut_kinds[k]);
      plan(centre(1023 - cut_codes[k]));
    end
    sweep_first = plan_input.size();
    for (int k = 0; k < 1024; k++)
      plan(centre((k * 397 + 5) % 1024));
    expected_abandoned = cut_index.size();
    expected_completed = plan_input.size() - expected_abandoned;
    $display("tb_logic: %0d conversions planned, %0d of them cut by a reset, every code from conversion %0d",
             plan_input.size(), expected_abandoned, sweep_first);

    // Hold reset from power-up
    RST_N = 1'b0;
    armed = 1'b1;
    $display("%t  reset asserted from power-up", $realtime);
    repeat (RESET_EDGES) @(posedge CLK);
    #(0.3 * PERIOD);
    release_reset("in a high half");

    // Cut the planned conversions
    foreach (cut_index[k])
      case (plan_cut[cut_index[k]])
        CUT_P6: begin
          wait_checkpoint(cut_index[k], 6, 1'b1);
          #(QUARTER + 30.0);
          assert_reset("in P6 while the comparator evaluates");
          #(2.4 * PERIOD);
          release_reset("after 2.4 cycles");
        end
        CUT_P11: begin
          wait_checkpoint(cut_index[k], 11, 1'b0);
          #(50.0);
          assert_reset("in the low half of P11");
          #(100.0);
          release_reset("before the next rising edge");
        end
        CUT_P1: begin
          wait_checkpoint(cut_index[k], 1, 1'b1);
          assert_reset("in P1 while tracking");
          @(negedge CLK);
          #(PERIOD / 2.0 - 1.0);
          release_reset("1 ns before a rising edge");
        end
        CUT_P2: begin
          wait_checkpoint(cut_index[k], 2, 1'b1);
          #(50.0);
          assert_reset("after the sampling instant");
          #(5.0 * PERIOD);
          release_reset("after 5 cycles");
        end
        CUT_P0: begin
          wait_checkpoint(cut_index[k], 0, 1'b1);
          if (DRDY !== 1'b1)
            fail("DRDY low in P0 before the reset");
          assert_reset("in P0 while DRDY is high");
          #(100.0);
          release_reset("before the next CLK edge");
        end
      endcase

    // Run out the plan
    while (completed < expected_completed)
      @(posedge CLK);
    repeat (2) @(posedge CLK);
    finish_bench();
  end

  // End a hung sequence
  initial begin
    #(1.0);
    repeat (RESET_EDGES + 12 * (plan_input.size() + 8) + 100) @(posedge CLK);
    fail("bench stopped by its cycle limit");
    finish_bench();
  end

endmodule
