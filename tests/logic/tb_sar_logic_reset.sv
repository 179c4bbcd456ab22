`timescale 1ns/1ps
module tb_sar_logic_reset;

  localparam realtime HALF_PERIOD = 31.25ns;
  localparam int      WATCHED_CYCLES = 48;

  // PINS
  logic         clk = 1'b0, rst_n = 1'b1, comp = 1'b0, trim_load = 1'b0, test_mode = 1'b0, sleep = 1'b0;
  logic [129:0] trim = {13{10'h3f5}};
  logic [17:0]  test_a = 18'h0f0f0, test_b = 18'h00303, test_search = 18'h00155;
  logic [9:0]   code;
  logic         valid, track, drive, sample_top, comp_clk, power_down;
  logic [17:0]  dp, dn;

  sar_logic dut (
    .clk(clk), .rst_n(rst_n), .comp(comp), .trim(trim), .trim_load(trim_load),
    .test_mode(test_mode), .test_a(test_a), .test_b(test_b), .test_search(test_search), .sleep(sleep),
    .code(code), .valid(valid), .dp(dp), .dn(dn), .track(track), .drive(drive),
    .sample_top(sample_top), .comp_clk(comp_clk), .power_down(power_down)
  );

  always #(HALF_PERIOD) clk = ~clk;

  // Comparator that alternates its decisions
  always @(posedge comp_clk) comp <= ~comp;

  // WATCH
  logic [51:0] outputs, unknown;
  bit          watching = 0;

  assign outputs = {code, valid, dp, dn, track, drive, sample_top, comp_clk, power_down};

  initial unknown = '0;

  always #0.5ns
    if (watching)
      for (int i = 0; i < 52; i++)
        if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;

  task automatic watch_after_release();
    watching = 1;
    repeat (WATCHED_CYCLES) @(posedge clk);
    watching = 0;
  endtask

  // STIMULUS
  // rst_n starts high, as in ngspice, so that its fall is an event
  initial begin
    #3.3ns rst_n = 1'b0;
    #160ns rst_n = 1'b1;
    watch_after_release();

    // Second reset in the middle of a test conversion
    test_mode = 1'b1;
    repeat (20) @(posedge clk);
    #7.1ns rst_n = 1'b0;
    #90ns rst_n = 1'b1;
    watch_after_release();

    // Third reset with sleep held high through it, then the wake
    sleep = 1'b1;
    #13.9ns rst_n = 1'b0;
    #120ns rst_n = 1'b1;
    watch_after_release();
    sleep = 1'b0;
    watch_after_release();

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
