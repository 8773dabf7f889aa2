// lulsar integrated clock gate

// GCLK follows CLK in the cycles whose enable was high before the rising edge.
// The enable is latched while CLK is low and ANDed with CLK, so it may change
// at any time in the high half without cutting a pulse short or adding one.
//
// The flow defines LULSAR_STDCELL_GATE and gets the kit's sg13g2_lgcp_1, which
// is the same latch and AND; simulation (Verilator, Icarus) takes the model.
module lulsar_clock_gate (
  input  logic CLK,
  input  logic EN,
  output logic GCLK
);

`ifdef LULSAR_STDCELL_GATE

  sg13g2_lgcp_1 gate (
    .CLK  (CLK),
    .GATE (EN),
    .GCLK (GCLK)
  );

`else

  logic enable;

  always_latch
    if (!CLK)
      enable = EN;

  assign GCLK = CLK & enable;

`endif

endmodule
