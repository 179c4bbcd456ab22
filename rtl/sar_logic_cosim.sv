// Wrapper of sar_logic for ngspice d_cosim with Icarus, one input and one output vector.
`timescale 1ns/1ps
module sar_logic_cosim (
  input  logic [29:0] inputs5,    // input vector bits 189 to 160
  input  logic [31:0] inputs4,
  input  logic [31:0] inputs3,
  input  logic [31:0] inputs2,
  input  logic [31:0] inputs1,
  input  logic [31:0] inputs0,    // input vector bits 31 to 0
  output logic [19:0] outputs1,   // output vector bits 51 to 32
  output logic [31:0] outputs0
);

  logic [189:0] inputs;
  logic [51:0]  outputs;
  logic         clk, rst_n, comp, trim_load, test_mode, sleep;
  logic [129:0] trim;
  logic [17:0]  test_a, test_b, test_search, dp, dn;
  logic [9:0]   code;
  logic         valid, track, drive, sample_top, comp_clk, power_down;

  initial $display("sar_logic_cosim: sar_logic loaded");

  // The ivlng shim keeps each port in one 32-bit word and hangs on a wider
  // one, so the two vectors travel in 32-bit slices. d_cosim takes the ports
  // in this order and gives the first node of a [ ] list the top bit, so a
  // node list reads in the same order as these concatenations.
  assign inputs = {inputs5, inputs4, inputs3, inputs2, inputs1, inputs0};
  assign {outputs1, outputs0} = outputs;

  assign {clk, rst_n, comp, trim, trim_load, test_mode, test_a, test_b, test_search, sleep} = inputs;
  assign outputs = {code, valid, dp, dn, track, drive, sample_top, comp_clk, power_down};

  sar_logic logic_core (
    .clk(clk), .rst_n(rst_n), .comp(comp), .trim(trim), .trim_load(trim_load),
    .test_mode(test_mode), .test_a(test_a), .test_b(test_b), .test_search(test_search), .sleep(sleep),
    .code(code), .valid(valid), .dp(dp), .dn(dn), .track(track), .drive(drive),
    .sample_top(sample_top), .comp_clk(comp_clk), .power_down(power_down)
  );

endmodule
