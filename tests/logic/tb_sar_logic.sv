`timescale 1ns/1ps
module tb_sar_logic;

  localparam realtime HALF_PERIOD = 31.25ns;
  localparam int      ERROR_PRINTS = 20;
  localparam int      FILL_EDGES = 215;       // from the edge that begins a fill to the one that writes its last entry
  localparam int      WAKE_CYCLES = 48;       // the default of sar_logic, which the routed netlist keeps

  // PINS
  logic         clk = 1'b0, rst_n = 1'b1, comp = 1'b0, trim_load = 1'b0, test_mode = 1'b0, sleep = 1'b0;
  logic [129:0] trim = '0;
  logic [17:0]  test_a = '0, test_b = '0, test_search = '0;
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

  // WEIGHTS
  function automatic int ideal_value(input logic [17:0] plates);
    int weight [18] = '{0, 1, 2, 4, 8, 8, 8, 16, 16, 32, 32, 64, 64, 128, 128, 256, 256, 0};
    ideal_value = 0;
    for (int i = 0; i < 18; i++)
      if (plates[i]) ideal_value += weight[i];
  endfunction

  // T and U get a weight here so that searches over them move the test comparator
  function automatic int test_value(input logic [17:0] plates);
    test_value = ideal_value(plates) + (plates[0] ? 1 : 0) + (plates[17] ? 8 : 0);
  endfunction

  function automatic logic [9:0] highest_set(input logic [9:0] bits);
    highest_set = '0;
    for (int i = 9; i >= 0; i--)
      if (bits[i]) begin
        highest_set[i] = 1'b1;
        return highest_set;
      end
  endfunction

  // REFERENCE SEQUENCE
  // Cycle numbering follows the documented edges: the third rising edge after
  // rst_n rises begins cycle 0, and the second rising edge that samples a new
  // test_mode value begins t0 or cycle 0 of the new mode. sample_top stays high
  // into a mode change that falls on the edge after the sampling instant.
  int          release_edges = -1;
  bit          started = 0, ref_test = 0;
  int          ref_cycle = 0, mode_edges = 0;
  bit          whole_conversion = 0, ref_valid = 0, test_mode_seen = 0;
  logic [9:0]  ref_code;
  bit          ref_code_known = 0;
  int          comp_clk_rises = 0;
  event        cycle_start;

  // Sleep and table fill, as sampled at each edge
  bit [1:0]    sleep_seen = '0;           // sleep at the last two edges
  bit [2:0]    load_seen = '0;            // trim_load at the last three edges
  bit          asleep = 0, resting = 0, fill_wanted = 0, table_busy = 0;
  int          wake_left = 0, fill_left = 0;

  // Normal conversion under way
  bit          conversion_checked = 0;
  int          conversion_input = 0;
  logic [17:0] conversion_plates [11];       // trials for bits 9 to 0, then the final plates
  logic [9:0]  conversion_code;
  bit          finding_set = 0;
  int          finding_words [13];
  int          finding_worst = 0;

  // Test conversion under way
  logic [17:0] ref_a, ref_b;
  logic [9:0]  ref_remaining, ref_kept, ref_trial;
  int          ref_target = 0, test_target = 0;

  int          mismatches = 0, checks = 0;
  int          sleeps = 0, wake_codes = 0;
  bit          wake_pending = 0;

  function automatic bit test_keep(input logic [17:0] plates);
    test_keep = test_value(plates) - test_value(ref_a) <= ref_target;
  endfunction

  function automatic logic [17:0] ref_test_plates();
    if (ref_cycle <= 2)      ref_test_plates = ref_a;
    else                     ref_test_plates = ref_b | {8'd0, ref_kept | ref_trial};
  endfunction

  always @(posedge clk) begin
    bit fill_request, fill_begin, mode_before;

    #1;
    // The logic sees sleep and trim_load through their synchronisers, so
    // these are the values its flops held just before this edge.
    asleep       = sleep_seen[1];
    fill_request = load_seen[1] && !load_seen[2];
    table_busy   = fill_request || fill_wanted;
    mode_before  = test_mode_seen;
    sleep_seen   = {sleep_seen[0], sleep};
    load_seen    = {load_seen[1:0], trim_load};
    test_mode_seen = test_mode;

    // Table fill, begun again from its first entry after a sleep
    fill_begin  = !asleep && (fill_request || (fill_wanted && fill_left == 0));
    fill_wanted = fill_request || (fill_wanted && fill_left != 1);
    if (fill_begin)                 fill_left = FILL_EDGES;
    else if (asleep)                fill_left = 0;
    else if (fill_left > 0)         fill_left--;

    if (release_edges >= 0 && release_edges < 3) begin
      release_edges++;
      if (release_edges == 3) begin
        started = 1;
        ref_test = 0;
        ref_cycle = 0;
        ref_valid = 0;
        whole_conversion = !table_busy;
        ref_code = '0;
        ref_code_known = 1;
      end
    end else if (started) begin
      // Decision on the trial of the cycle that just ended
      if (!resting && ref_test && ref_cycle >= 3 && ref_cycle <= 8 && ref_trial != 0) begin
        if (test_keep(ref_b | {8'd0, ref_kept | ref_trial})) ref_kept |= ref_trial;
        ref_remaining &= ~ref_trial;
      end

      // Next cycle number and mode
      mode_edges = (test_mode != ref_test) ? mode_edges + 1 : 0;
      ref_valid = 0;
      if (asleep || fill_request) begin
        // A sleep or a trim load parks the sequencer; a load leaves the wake count running
        resting = 1;
        if (asleep) wake_left = WAKE_CYCLES;
        else if (wake_left > 0) wake_left--;
        whole_conversion = 0;
        ref_cycle = 15;
      end else if (resting) begin
        if (wake_left == 0 && !table_busy) begin
          resting = 0;
          ref_test = mode_before;
          ref_cycle = 0;
          mode_edges = (test_mode != ref_test) ? 1 : 0;
          whole_conversion = !ref_test && !table_busy;
        end else if (wake_left > 0) begin
          wake_left--;
        end
      end else if (mode_edges == 2) begin
        ref_test = test_mode;
        ref_cycle = 0;
        mode_edges = 0;
        whole_conversion = !ref_test && !table_busy;
      end else if (ref_test) begin
        ref_cycle = (ref_cycle + 1) % 10;
      end else begin
        if (ref_cycle == 15) begin
          ref_valid = whole_conversion;
          ref_code_known = conversion_checked;
          ref_code = conversion_code;
          whole_conversion = !table_busy;
        end else begin
          whole_conversion &= !table_busy;
        end
        ref_cycle = (ref_cycle + 1) % 16;
      end

      // Test conversion state
      if (ref_test && !resting) begin
        if (ref_cycle == 0) begin
          ref_a = test_a;
          ref_b = test_b;
          ref_remaining = test_search[9:0];
          ref_kept = '0;
          ref_target = test_target;
        end
        ref_trial = (ref_cycle >= 3 && ref_cycle <= 8) ? highest_set(ref_remaining) : '0;
        if (ref_cycle == 9) begin
          ref_code = ref_kept;
          ref_code_known = 1;
        end
      end
    end
    comp_clk_rises = 0;
    -> cycle_start;
  end

  // BEHAVIOURAL COMPARATOR
  always @(posedge comp_clk) begin
    comp_clk_rises++;
    if (ref_test) comp <= test_value(dp) - test_value(ref_a) <= ref_target;
    else          comp <= ideal_value(dp) <= conversion_input;
  end

  // CHECKS
  task automatic report(input string what, input logic [17:0] got, input logic [17:0] want);
    if (mismatches < ERROR_PRINTS)
      $display("mismatch at %0t: %s cycle %0d, %s got %h want %h",
               $time, ref_test ? "test" : "normal", ref_cycle, what, got, want);
  endtask

  task automatic check_outputs(input bit second_half);
    bit          bad = 0;
    bit          want_track, want_sample, want_comp_clk, want_valid;
    logic [17:0] want_dp;
    bit          dp_known;

    if (!started) return;
    checks++;

    if (resting) begin
      want_track    = 1;
      want_sample   = 1;
      want_comp_clk = 0;
      want_valid    = 0;
      dp_known      = 1;
      want_dp       = '0;
    end else if (!ref_test) begin
      want_track    = ref_cycle <= 4;
      want_sample   = second_half ? ref_cycle <= 3 || (ref_cycle == 4 && mode_edges == 1) : ref_cycle <= 4;
      want_comp_clk = second_half && ref_cycle >= 5 && ref_cycle <= 14;
      want_valid    = ref_cycle == 0 && ref_valid;
      dp_known      = conversion_checked && ref_cycle >= 5;
      if (ref_cycle >= 5) want_dp = conversion_plates[ref_cycle - 5];
      if (ref_cycle <= 4 && (dp[3:0] !== 4'b0000 || dp[17] !== 1'b0)) begin
        report("track plates", dp, 18'd0);
        bad = 1;
      end
    end else begin
      want_track    = 0;
      want_sample   = second_half ? ref_cycle <= 1 || (ref_cycle == 2 && mode_edges == 1) : ref_cycle <= 2;
      want_comp_clk = second_half && ref_trial != 0;
      want_valid    = 0;
      dp_known      = 1;
      want_dp       = ref_test_plates();
    end

    if (dp_known && dp !== want_dp) begin
      report("dp", dp, want_dp);
      bad = 1;
    end
    if (dn !== {~dp[17:1], 1'b0}) begin
      report("dn", dn, {~dp[17:1], 1'b0});
      bad = 1;
    end
    if ({track, drive, sample_top, comp_clk, valid, power_down} !==
        {want_track, !want_track, want_sample, want_comp_clk, want_valid, asleep}) begin
      report("track drive sample_top comp_clk valid power_down", {track, drive, sample_top, comp_clk, valid, power_down},
             {want_track, !want_track, want_sample, want_comp_clk, want_valid, asleep});
      bad = 1;
    end
    if (wake_pending && !ref_test && want_valid && !second_half) begin
      wake_pending = 0;
      if (ref_code_known) wake_codes++;
    end
    if (ref_code_known && code !== ref_code) begin
      report("code", code, ref_code);
      bad = 1;
    end
    if (second_half && comp_clk_rises != (want_comp_clk ? 1 : 0)) begin
      report("comp_clk rises", comp_clk_rises, want_comp_clk);
      bad = 1;
    end

    // Finding 9: code 520 to 527 must get an assembly whose words add up to 0
    if (!resting && !ref_test && finding_set && conversion_checked && second_half && ref_cycle >= 5 && (code_of_trial() >> 3) == 65) begin
      int error = 0;
      for (int c = 4; c <= 16; c++)
        if (dp[c]) error += finding_words[c - 4];
      if (error < 0) error = -error;
      if (error > finding_worst) finding_worst = error;
      if (error != 0) begin
        report("finding 9 error", error, 0);
        bad = 1;
      end
    end

    if (bad) mismatches++;
  endtask

  function automatic int code_of_trial();
    int k = 14 - ref_cycle;
    if (ref_cycle == 15) return conversion_input;
    return (conversion_input & ~((2 << k) - 1) & 10'h3ff) | (1 << k);
  endfunction

  always @(posedge clk) begin
    #10;
    check_outputs(0);
  end

  always @(negedge clk) begin
    #10;
    check_outputs(1);
  end

  // STIMULUS
  string       vector_path;
  int          vectors, items;
  string       tag;
  int          words [13];
  bit          trim_pending = 0;
  int          conversions = 0, test_conversions = 0;

  // A sequencer that never reaches the cycle stops the run, after a table
  // fill and 64 cycles
  task automatic wait_cycle(input bit test, input int number);
    int waited = 0;
    do begin
      @(cycle_start);
      waited++;
      if (waited > FILL_EDGES + 64) $fatal(1, "%s cycle %0d never came", test ? "test" : "normal", number);
    end while (!(started && !resting && ref_test == test && ref_cycle == number));
  endtask

  task automatic apply_trim();
    for (int i = 0; i < 13; i++)
      trim[10*i +: 10] = words[i][9:0];
    trim_load = 1'b1;
    repeat (2) @(cycle_start);
    trim_load = 1'b0;
  endtask

  // Masks change at t5 and take effect at the next t0
  task automatic run_test_conversions(input logic [17:0] a, input logic [17:0] b,
                                      input logic [17:0] search, input int target, input int count);
    wait_cycle(1, 5);
    test_a = a;
    test_b = b;
    test_search = search;
    test_target = target;
    repeat (count) begin
      wait_cycle(1, 0);
      test_conversions++;
    end
  endtask

  // sleep rises just after the given cycle begins and falls hold_cycles
  // later. A second sleep may follow during the wake count.
  task automatic sleep_phase(input bit test, input int at_cycle, input int hold_cycles, input int again_after = 0);
    wait_cycle(test, at_cycle);
    sleep = 1'b1;
    repeat (hold_cycles) @(cycle_start);
    sleep = 1'b0;
    if (again_after > 0) begin
      repeat (again_after) @(cycle_start);
      sleep = 1'b1;
      repeat (2) @(cycle_start);
      sleep = 1'b0;
    end
    sleeps++;
    wake_pending = 1;
  endtask

  // Mode changes land on the edges around the sampling instant or in mid-trial
  task automatic test_phase(input int enter_cycle, input int leave_cycle, input bit with_sleep = 0);
    wait_cycle(0, enter_cycle);
    test_mode = 1'b1;
    test_a = 18'h00010;
    test_b = 18'h00020;
    test_search = 18'h003f0;
    test_target = 40;
    wait_cycle(1, 0);
    test_conversions++;

    run_test_conversions(18'h00010, 18'h00020, 18'h003f0, 40, 2);
    if (with_sleep) begin
      sleep_phase(1, 5, 30);
      wait_cycle(1, 0);
      sleep_phase(1, 8, 1);
      wait_cycle(1, 0);
      test_conversions += 2;
    end
    run_test_conversions(18'h20000, 18'h00000, 18'h003ff, 300, 2);
    run_test_conversions(18'h00000, 18'h20001, 18'h00021, 5, 2);
    run_test_conversions(18'h1ffff, 18'h0000f, 18'h3fc00, 0, 2);
    run_test_conversions(18'h00001, 18'h00100, 18'h0000b, 3, 2);
    run_test_conversions(18'h2aaaa, 18'h15555, 18'h00281, -200, 2);

    wait_cycle(1, leave_cycle);
    test_mode = 1'b0;
  endtask

  initial begin
    if (!$value$plusargs("vectors=%s", vector_path)) vector_path = "vectors.txt";
    vectors = $fopen(vector_path, "r");
    if (vectors == 0) $fatal(1, "cannot open %s", vector_path);

    #3ns rst_n = 1'b0;
    #100ns rst_n = 1'b1;
    release_edges = 0;

    while ($fscanf(vectors, "%s", tag) == 1) begin
      if (tag == "trim") begin
        for (int i = 0; i < 13; i++)
          items = $fscanf(vectors, "%d", words[i]);
        trim_pending = 1;
        finding_set = 0;
        continue;
      end

      wait_cycle(0, 0);

      // The sequencer rests while the logic rebuilds its assembly table, in
      // the 217 cycles after the first edge that samples trim_load, and the
      // conversion that the load cut short is not checked.
      if (trim_pending) begin
        trim_pending = 0;
        conversion_checked = 0;
        apply_trim();
        if (conversions >= 3000 && conversions < 4096) begin
          // Sleep during the fill: the fill begins again after the wake
          repeat (40) @(cycle_start);
          sleep = 1'b1;
          repeat (20) @(cycle_start);
          sleep = 1'b0;
          sleeps++;
          wake_pending = 1;
        end
        wait_cycle(0, 0);
        finding_set = words[0] == 1 && words[7] == -2 && words[11] == 1 && words[12] == -2;
        for (int i = 0; i < 13; i++) finding_words[i] = words[i];
      end

      items = $fscanf(vectors, "%h", conversion_input);
      for (int i = 0; i < 11; i++)
        items = $fscanf(vectors, "%h", conversion_plates[i]);
      items = $fscanf(vectors, "%h", conversion_code);
      conversion_checked = 1;
      conversions++;

      // Sleep at several points of a checked conversion, which is then run
      // again after the wake
      if (conversions > 64 && conversions % 256 == 100 && sleeps < 12) begin
        case (sleeps % 6)
          0: sleep_phase(0, 7, 40);
          1: sleep_phase(0, 2, 5);
          2: sleep_phase(0, 13, 1);
          3: sleep_phase(0, 14, 24);
          4: sleep_phase(0, 0, 8, 6);
          5: sleep_phase(0, 11, 3, 17);
        endcase
        wait_cycle(0, 0);
      end

      // Test phases after the first two sets, on conversions that are not checked
      if (conversions == 1024 || conversions == 2048) begin
        wait_cycle(0, 0);
        conversion_checked = 0;
        conversion_input = 10'h155;
        if (conversions == 1024) test_phase(3, 1);
        else                     test_phase(9, 6, 1);
      end
    end

    // Last code
    wait_cycle(0, 1);
    $fclose(vectors);

    $display("conversions = %0d", conversions);
    $display("test_conversions = %0d", test_conversions);
    $display("checks = %0d", checks);
    $display("sleeps = %0d", sleeps);
    $display("first_valid_codes_after_wake = %0d", wake_codes);
    $display("finding9_worst_error_sixteenths = %0d", finding_worst);
    $display("mismatches = %0d", mismatches);
    $finish;
  end

endmodule
