// lulsar SAR logic, d_cosim wrapper

// vlnggen reorders the ports of a module, so the logic is reached through one
// input and one output vector. d_cosim maps the first node of each list in
// the netlist to the most significant bit:
//
//   din  = {RST_N, OUTN, OUTP, CLK}
//   dout = {DRDY, DOUT[9:0], DACN[8:0], DACP[8:0], COMPCLK, SAMPLE}
module lulsar_sar_cosim (
  input  logic [3:0]  din,
  output logic [30:0] dout
);

  logic       sample;
  logic       compclk;
  logic [8:0] dacp;
  logic [8:0] dacn;
  logic [9:0] result;
  logic       ready;

  lulsar_sar sar (
    .CLK     (din[0]),
    .RST_N   (din[3]),
    .OUTP    (din[1]),
    .OUTN    (din[2]),
    .SAMPLE  (sample),
    .COMPCLK (compclk),
    .DACP    (dacp),
    .DACN    (dacn),
    .DOUT    (result),
    .DRDY    (ready)
  );

  assign dout = {ready, result, dacn, dacp, compclk, sample};

endmodule
