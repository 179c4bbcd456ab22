// SAR sequencer and trim-aware assembly selection of the skybisar ADC.
module sar_logic #(
  parameter int WAKE_CYCLES = 16  // cycles of tracking after power_down falls
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         comp,
  input  logic [129:0] trim,
  input  logic         trim_load,
  input  logic         test_mode,
  input  logic [17:0]  test_a,
  input  logic [17:0]  test_b,
  input  logic [17:0]  test_search,
  input  logic         sleep,
  output logic [9:0]   code,
  output logic         valid,
  output logic [17:0]  dp,
  output logic [17:0]  dn,
  output logic         track,
  output logic         drive,
  output logic         sample_top,
  output logic         comp_clk,
  output logic         power_down
);

  localparam int LEVEL_WIDTH = 11;   // sum of two words
  localparam int OPTION_WIDTH = 12;  // sum of three words
  localparam int PAIR_WIDTH = 13;    // sum of two options
  localparam int RUNNING_WIDTH = 14; // sum of all 13 words

  function automatic logic [LEVEL_WIDTH-1:0] widen_word(input logic [9:0] value);
    return {{(LEVEL_WIDTH - 10){value[9]}}, value};
  endfunction

  function automatic logic [OPTION_WIDTH-1:0] widen_level(input logic [LEVEL_WIDTH-1:0] value);
    return {{(OPTION_WIDTH - LEVEL_WIDTH){value[LEVEL_WIDTH-1]}}, value};
  endfunction

  function automatic logic [9:0] highest_set(input logic [9:0] bits);
    logic found;
    found = 1'b0;
    for (int i = 9; i >= 0; i--) begin
      highest_set[i] = bits[i] & ~found;
      found = found | bits[i];
    end
  endfunction

  // RESET SYNCHRONISER
  // rst_n clears every flop at once, but its release passes two flops, so the
  // third rising edge after rst_n rises is the first to move the sequencer.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // SLEEP
  // sleep is asynchronous to clk and passes two flops. These run on rst_n, so
  // that a sleep held through reset is seen at the first edge that moves the
  // sequencer.
  localparam int WAKE_WIDTH = $clog2(WAKE_CYCLES + 1);

  logic [1:0]            sleep_sync;
  logic                  asleep;
  logic                  resting;        // sequencer held in track, asleep or waking
  logic [WAKE_WIDTH-1:0] wake_count;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sleep_sync <= '0;
    else        sleep_sync <= {sleep_sync[0], sleep};

  assign asleep = sleep_sync[1];

  // TRIM WORDS
  // The words are read straight from the trim pins, and only while the
  // assembly table is filled after a trim_load pulse. trim must therefore hold
  // still from trim_load until the fill ends. The SDC takes the pins out of
  // timing for the same reason.
  logic [2:0]                  load_sync;
  logic                        fill_request;
  logic [12:0][9:0]            word;              // P3, P4, S0, P5, S1, ..., P9, S5
  logic [6:1][9:0]             primary_word, secondary_word;
  logic [6:0][LEVEL_WIDTH-1:0] level_value;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) load_sync <= '0;
    else          load_sync <= {load_sync[1:0], trim_load};

  assign fill_request = load_sync[1] & ~load_sync[2];
  assign word = trim;

  // Combinational blocks use always @* because Icarus 13 prints a warning for
  // every constant select inside always_comb.
  always @* begin
    level_value[0] = widen_word(word[0]);
    for (int j = 1; j <= 6; j++) begin
      primary_word[j]   = word[2*j-1];
      secondary_word[j] = word[2*j];
      level_value[j]    = widen_word(word[2*j-1]) + widen_word(word[2*j]);
    end
  end

  // PAIR ORDER
  // |r + a| <= |r + b| exactly when (a - b) * (2r + a + b) <= 0. The sign and
  // zero of a - b are fixed by the words. Every stage rebuilds the option
  // values and pair sums after its own mux, so the words are carried to the
  // stages instead of three options and three pair sums for every level.
  logic [6:1][2:0] pair_below, pair_equal;

  always @* begin
    for (int j = 1; j <= 6; j++) begin
      logic [OPTION_WIDTH-1:0] primary, secondary, below;
      logic [OPTION_WIDTH-1:0] both_minus_primary, both_minus_secondary, primary_minus_secondary;

      primary   = widen_level(widen_word(primary_word[j]));
      secondary = widen_level(widen_word(secondary_word[j]));
      below     = widen_level(level_value[j-1]);

      both_minus_primary      = secondary - below;
      both_minus_secondary    = primary - below;
      primary_minus_secondary = primary - secondary;

      pair_below[j] = {primary_minus_secondary[OPTION_WIDTH-1], both_minus_secondary[OPTION_WIDTH-1],
                       both_minus_primary[OPTION_WIDTH-1]};
      pair_equal[j] = {primary_minus_secondary == '0, both_minus_secondary == '0, both_minus_primary == '0};
    end
  end

  // SEQUENCER
  // Normal conversions count cycles 0 to 15 and test conversions t0 to t9.
  // Reset leaves the sequencer at the end of a normal cycle 15, so the third
  // rising edge after rst_n rises begins the first cycle 0. The first rising
  // edge that samples test_mode high sets test_request and the next one begins
  // the first t0; leaving test mode works the same way into cycle 0.
  // The edge that sees asleep drops any conversion and parks the count at 15
  // with resting set. WAKE_CYCLES edges after the one that sees asleep low,
  // the sequencer begins cycle 0, or t0 in test mode.
  logic       test_request, test_active;
  logic [3:0] cycle, next_cycle;
  logic       restart;

  assign restart = !asleep && (resting ? wake_count == '0
                                       : (test_request != test_active) | (test_active ? cycle == 4'd9 : cycle == 4'd15));
  assign next_cycle = restart ? 4'd0 : (asleep || resting) ? 4'd15 : cycle + 4'd1;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      test_request <= 1'b0;
      test_active  <= 1'b0;
      cycle        <= 4'd15;
      resting      <= 1'b0;
      wake_count   <= '0;
      power_down   <= 1'b0;
    end else begin
      test_request <= test_mode;
      test_active  <= test_request;
      cycle        <= next_cycle;
      resting      <= asleep || (resting && !restart);
      wake_count   <= asleep ? WAKE_WIDTH'(WAKE_CYCLES) : wake_count == '0 ? '0 : wake_count - 1'b1;
      power_down   <= asleep;
    end

  // CLOCK GATES
  // Registers that hold through most of a normal conversion take a gated
  // clock. Each enable covers every cycle in which the register could change,
  // so the gating leaves every output as it was.
  logic assembly_clk, test_clk, code_clk, fill_clk;

  sar_clock_gate assembly_gate (
    .clk(clk), .enable(test_request || test_active || restart || (cycle >= 4'd4 && !resting)), .gated_clk(assembly_clk)
  );

  sar_clock_gate test_gate (
    .clk(clk), .enable(test_request || test_active), .gated_clk(test_clk)
  );

  sar_clock_gate code_gate (
    .clk(clk), .enable(test_request || test_active || (cycle == 4'd15 && !resting)), .gated_clk(code_clk)
  );

  // TRIAL BITS
  // test_active only changes with a restart, so the normal trial order is a
  // decode of the cycle count, and the test trial is the highest bit still
  // to search.
  logic [9:0]  trial_bit;      // bit under trial in this cycle
  logic [9:0]  decided_bit;    // bit whose decision sits in the decision flop
  logic [9:0]  result;         // decided bits other than decided_bit
  logic [9:0]  remaining;      // searched bits not yet decided, trial_bit included
  logic [11:0] lead;           // one-hot at bit 14 - cycle in normal cycles 3 to 14
  logic [9:0]  known, next_trial;
  logic [17:0] test_b_held;
  logic        decision;

  assign lead = (!test_active && cycle >= 4'd3 && cycle <= 4'd14) ? 12'h800 >> (cycle - 4'd3) : 12'd0;

  always @*
    if (test_active)
      trial_bit = (cycle >= 4'd3 && cycle <= 4'd8) ? highest_set(remaining) : '0;
    else
      trial_bit = lead[9:0];

  // In normal cycles the decided bit is the trial bit of the cycle before,
  // a decode like the trial bit. Test conversions keep theirs in a register.
  logic [9:0] test_decided;

  assign decided_bit = test_active ? test_decided : cycle >= 4'd6 ? 10'h200 >> (cycle - 4'd6) : 10'd0;
  assign known       = result | (decision ? decided_bit : 10'd0);

  always @*
    if (restart)
      next_trial = '0;
    else if (test_active)
      next_trial = (cycle >= 4'd2 && cycle <= 4'd7) ? highest_set(remaining & ~trial_bit) : '0;
    else
      next_trial = lead[10:1];

  // comp is sampled by this flop alone. The code bits and the plate mux both
  // read it, so a late decision cannot leave them disagreeing.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)        decision <= 1'b0;
    else if (|trial_bit) decision <= comp;

  always_ff @(posedge assembly_clk or negedge reset_n)
    if (!reset_n)     result <= '0;
    else if (restart) result <= '0;
    else              result <= known;

  always_ff @(posedge test_clk or negedge reset_n)
    if (!reset_n) begin
      remaining    <= '0;
      test_decided <= '0;
      test_b_held  <= '0;
    end else if (restart) begin
      remaining    <= test_request ? test_search[9:0] : 10'd0;
      test_decided <= '0;
      if (test_request) test_b_held <= test_b;
    end else begin
      remaining    <= remaining & ~trial_bit;
      test_decided <= trial_bit;
    end

  // ASSEMBLY TABLE
  // The assembly of a trial code depends on code[9:3] and the words alone, so
  // the site decisions of all 128 values are worked out once after each load
  // and read twice a cycle. During conversions the compare-select stages hold
  // still and only the read ports switch. An entry holds a primary and a
  // secondary flag for each of the three stages, and both flags low take both
  // components, which is every decision of zero words and the reset value.
  localparam int ENTRIES = 128;

  logic [6*ENTRIES-1:0] decisions;          // entry k in bits 6k to 6k+5
  logic [1:0][9:0]      candidate_code;     // 1: current trial bit kept, 0: cleared
  logic [1:0][17:0]     candidate_plates;

  assign candidate_code[1] = known | trial_bit | lead[10:1];
  assign candidate_code[0] = known | lead[10:1];

  for (genvar x = 0; x < 2; x++) begin : candidate
    logic [5:0]  picked;
    logic [12:0] plates;

    assign picked = decisions[6*candidate_code[x][9:3] +: 6];

    sar_plates build (
      .msb(candidate_code[x][9:3]), .primary(picked[2:0]), .secondary(picked[5:3]), .plates(plates)
    );

    assign candidate_plates[x] = {1'b0, plates, candidate_code[x][2:0], 1'b0};
  end

  // TABLE FILL
  // Two stages, one entry a cycle: the first decides the site of the highest
  // level, the second the sites below it and writes the entry. A new load
  // restarts the fill from entry 0.
  // Sleep stops a fill, and the fill begins again from entry 0 at the edge
  // that sees asleep low. fill_wanted stays high from trim_load until the
  // last entry is written.
  logic                     fill_wanted, fill_begin, filling, writing;
  logic [6:0]               fill_msb, write_msb;
  logic [RUNNING_WIDTH-1:0] fill_running, write_running;
  logic                     fill_primary, fill_secondary, write_primary, write_secondary;
  logic [5:0]               write_decisions;

  assign fill_begin = !asleep && (fill_request || (fill_wanted && !filling && !writing));

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      fill_wanted <= 1'b0;
      filling     <= 1'b0;
      writing     <= 1'b0;
    end else begin
      fill_wanted <= fill_request || (fill_wanted && !(writing && write_msb == 7'd127));
      filling     <= !asleep && (fill_begin || (filling && fill_msb != 7'd127));
      writing     <= !asleep && filling && !fill_begin;
    end

  sar_clock_gate fill_gate (
    .clk(clk), .enable(fill_begin || filling || writing), .gated_clk(fill_clk)
  );

  always_ff @(posedge fill_clk or negedge reset_n)
    if (!reset_n) begin
      fill_msb        <= '0;
      write_msb       <= '0;
      write_running   <= '0;
      write_primary   <= 1'b0;
      write_secondary <= 1'b0;
    end else begin
      fill_msb        <= fill_begin ? 7'd0 : fill_msb + 7'd1;
      write_msb       <= fill_msb;
      write_running   <= fill_running;
      write_primary   <= fill_primary;
      write_secondary <= fill_secondary;
    end

  // First stage
  if (1) begin : first_stage
    logic [2:0][6:0]              stage_level;
    logic [RUNNING_WIDTH-1:0]     fixed_sum;
    logic [2:0][OPTION_WIDTH-1:0] option;
    logic [2:0][PAIR_WIDTH-1:0]   pair;
    logic [2:0]                   below, equal;

    sar_site_decode decode (
      .msb(fill_msb), .level_value(level_value),
      .site(), .fixed(), .stage_level(stage_level), .fixed_sum(fixed_sum)
    );

    sar_site_words words (
      .level(stage_level[0]), .primary_word(primary_word), .secondary_word(secondary_word),
      .level_value(level_value), .pair_below(pair_below), .pair_equal(pair_equal),
      .option(option), .pair(pair), .below(below), .equal(equal)
    );

    sar_compare_select select (
      .running(fixed_sum), .option(option), .pair(pair), .below(below), .equal(equal),
      .option_running(), .next_running(fill_running),
      .primary_win(fill_primary), .secondary_win(fill_secondary)
    );
  end

  // Second stage
  if (1) begin : second_stage
    logic [2:0][6:0]                   stage_level;
    logic [2:0][RUNNING_WIDTH-1:0]     second_running;     // after both, primary, secondary
    logic [2:0][OPTION_WIDTH-1:0]      second_option, third_option;
    logic [2:0][PAIR_WIDTH-1:0]        second_pair, third_pair;
    logic [2:0]                        second_below, second_equal, third_below, third_equal;
    logic                              second_primary, second_secondary;
    logic [2:0]                        third_primaries, third_secondaries;
    logic                              third_primary, third_secondary;

    sar_site_decode decode (
      .msb(write_msb), .level_value(level_value),
      .site(), .fixed(), .stage_level(stage_level), .fixed_sum()
    );

    sar_site_words second_words (
      .level(stage_level[1]), .primary_word(primary_word), .secondary_word(secondary_word),
      .level_value(level_value), .pair_below(pair_below), .pair_equal(pair_equal),
      .option(second_option), .pair(second_pair), .below(second_below), .equal(second_equal)
    );

    sar_compare_select second_site (
      .running(write_running), .option(second_option), .pair(second_pair),
      .below(second_below), .equal(second_equal),
      .option_running(second_running), .next_running(),
      .primary_win(second_primary), .secondary_win(second_secondary)
    );

    // The third site is decided for all three outcomes of the second and the
    // outcome then picks one, which keeps the stage to two compares deep.
    sar_site_words third_words (
      .level(stage_level[2]), .primary_word(primary_word), .secondary_word(secondary_word),
      .level_value(level_value), .pair_below(pair_below), .pair_equal(pair_equal),
      .option(third_option), .pair(third_pair), .below(third_below), .equal(third_equal)
    );

    for (genvar option = 0; option < 3; option++) begin : third_site
      sar_compare_select select (
        .running(second_running[option]), .option(third_option), .pair(third_pair),
        .below(third_below), .equal(third_equal),
        .option_running(), .next_running(),
        .primary_win(third_primaries[option]), .secondary_win(third_secondaries[option])
      );
    end

    assign third_primary   = second_primary   ? third_primaries[1]
                           : second_secondary ? third_primaries[2] : third_primaries[0];
    assign third_secondary = second_primary   ? third_secondaries[1]
                           : second_secondary ? third_secondaries[2] : third_secondaries[0];

    assign write_decisions = {third_secondary, second_secondary, write_secondary,
                              third_primary, second_primary, write_primary};
  end

  // Entries
  // Each entry has its own clock gate under the fill clock, so an entry's
  // flops see one edge per fill and none while conversions run.
  for (genvar k = 0; k < ENTRIES; k++) begin : table_entry
    localparam logic [6:0] MSB = k;

    logic       entry_clk;
    logic [5:0] picked;

    sar_clock_gate gate (
      .clk(fill_clk), .enable(writing && write_msb == MSB), .gated_clk(entry_clk)
    );

    always_ff @(posedge entry_clk or negedge reset_n)
      if (!reset_n) picked <= '0;
      else          picked <= write_decisions;

    assign decisions[6*k +: 6] = picked;
  end

  // PLATES
  // Normal cycles 0 to 4 show the plates of code 0, all at vss on P.
  logic [17:0] plates_keep, plates_clear;
  logic        assembling;

  assign assembling = !restart && !asleep && !resting && cycle >= 4'd4;

  always_ff @(posedge assembly_clk or negedge reset_n)
    if (!reset_n) begin
      plates_keep  <= '0;
      plates_clear <= '0;
    end else if (asleep || (resting && !restart)) begin
      plates_keep  <= '0;
      plates_clear <= '0;
    end else if (!test_request) begin
      plates_keep  <= assembling ? candidate_plates[1] : 18'd0;
      plates_clear <= assembling ? candidate_plates[0] : 18'd0;
    end else if (restart) begin
      plates_keep  <= test_a;
      plates_clear <= test_a;
    end else if (cycle >= 4'd2) begin
      plates_keep  <= test_b_held | {8'd0, known | trial_bit | next_trial};
      plates_clear <= test_b_held | {8'd0, known | next_trial};
    end

  assign dp = decision ? plates_keep : plates_clear;
  assign dn = {~dp[17:1], 1'b0};

  // TRACK AND SAMPLING
  // sample_top is the AND of a rising-edge window and a falling-edge flag, and
  // only one of them moves at each of its edges, so it cannot glitch. The flag
  // stays low before a mode change so that the new t0 or cycle 0 samples from
  // its rising edge. While parked (asleep or counting the wake) the sequencer
  // tracks.
  logic sample_window, sample_end, parked;

  assign parked = asleep || (resting && !restart);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      track         <= 1'b1;
      sample_window <= 1'b1;
    end else begin
      track         <= parked || (!test_request && (next_cycle <= 4'd4));
      sample_window <= parked || (test_request ? (next_cycle <= 4'd2) : (next_cycle <= 4'd4));
    end

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) sample_end <= 1'b0;
    else          sample_end <= !restart && !resting && (test_active ? cycle == 4'd2 : cycle == 4'd4);

  assign drive      = ~track;
  // power_down masks a sample_end left high by a sleep that begins at the
  // end of cycle 4, so that sample_top rises with power_down.
  assign sample_top = sample_window & ~(sample_end & ~power_down);

  // LATCH CLOCK
  // comp_clk is the XOR of two toggles that change on opposite clock edges, so
  // each of its edges comes from one flop and it cannot glitch.
  logic compare_fall, compare_rise;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n)        compare_fall <= 1'b0;
    else if (|trial_bit) compare_fall <= ~compare_fall;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) compare_rise <= 1'b0;
    else          compare_rise <= compare_fall;

  assign comp_clk = compare_fall ^ compare_rise;

  // CODE AND VALID
  // The last search decision of a test conversion reaches code straight from
  // the decision flop during t9 and is folded into code_held at the next edge,
  // so comp never has a second flop.
  // whole is set when a normal conversion begins with the table complete and
  // cleared by test mode, sleep or a fill, so no code from a mixed table, a
  // test or an abandoned conversion is flagged. code holds through sleep.
  logic [9:0] code_held, code_pending;
  logic       whole;

  always_ff @(posedge code_clk or negedge reset_n)
    if (!reset_n) begin
      code_held    <= '0;
      code_pending <= '0;
    end else if (asleep) begin
      code_held    <= code;
      code_pending <= '0;
    end else if (!test_active && cycle == 4'd15) begin
      code_held    <= known;
      code_pending <= '0;
    end else if (test_active && test_request && cycle == 4'd8) begin
      code_held    <= known;
      code_pending <= trial_bit;
    end else begin
      code_held    <= code;
      code_pending <= '0;
    end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      whole <= 1'b0;
      valid <= 1'b0;
    end else begin
      if (restart)                                                 whole <= !test_request && !fill_request && !fill_wanted;
      else if (asleep || test_request || fill_request || fill_wanted) whole <= 1'b0;

      valid <= !asleep && !resting && !test_request && !test_active && cycle == 4'd15 && whole;
    end

  assign code = code_held | (decision ? code_pending : 10'd0);

endmodule

// Sites, fixed levels and fixed-level sum of one trial code
module sar_site_decode #(
  parameter int LEVEL_WIDTH = 11,
  parameter int RUNNING_WIDTH = 14
) (
  input  logic [6:0]                  msb,
  input  logic [6:0][LEVEL_WIDTH-1:0] level_value,
  output logic [6:0]                  site,
  output logic [6:0]                  fixed,
  output logic [2:0][6:0]             stage_level,
  output logic [RUNNING_WIDTH-1:0]    fixed_sum
);

  logic [6:0][RUNNING_WIDTH-1:0] fixed_term;

  function automatic logic [RUNNING_WIDTH-1:0] widen(input logic [LEVEL_WIDTH-1:0] value);
    return {{(RUNNING_WIDTH - LEVEL_WIDTH){value[LEVEL_WIDTH-1]}}, value};
  endfunction

  function automatic logic [6:0] highest_level(input logic [6:0] levels);
    logic found;
    found = 1'b0;
    for (int j = 6; j >= 0; j--) begin
      highest_level[j] = levels[j] & ~found;
      found = found | levels[j];
    end
  endfunction

  // Sites are never adjacent, so the second lies at level 4 or below and the
  // third at level 2 or below. The masks let synthesis drop mux inputs.
  always @* begin
    site[0] = 1'b0;
    for (int j = 1; j <= 6; j++)
      site[j] = msb[j] & ~msb[j-1];
    fixed = msb & ~site;

    stage_level[0] = highest_level(site);
    stage_level[1] = highest_level(site & ~stage_level[0]) & 7'b0011110;
    stage_level[2] = highest_level(site & ~stage_level[0] & ~stage_level[1]) & 7'b0000110;

    for (int j = 0; j <= 6; j++)
      fixed_term[j] = {RUNNING_WIDTH{fixed[j]}} & widen(level_value[j]);
  end

  assign fixed_sum = fixed_term[0] + fixed_term[1] + fixed_term[2] + fixed_term[3]
                   + fixed_term[4] + fixed_term[5] + fixed_term[6];

endmodule

// Option values and pair sums of the site at one level, built from its words
module sar_site_words #(
  parameter int LEVEL_WIDTH = 11,
  parameter int OPTION_WIDTH = 12,
  parameter int PAIR_WIDTH = 13
) (
  input  logic [6:0]                     level,       // one-hot, zero when there is no site
  input  logic [6:1][9:0]                primary_word, secondary_word,
  input  logic [6:0][LEVEL_WIDTH-1:0]    level_value,
  input  logic [6:1][2:0]                pair_below, pair_equal,
  output logic [2:0][OPTION_WIDTH-1:0]   option,      // both, primary, secondary
  output logic [2:0][PAIR_WIDTH-1:0]     pair,        // both-primary, both-secondary, primary-secondary
  output logic [2:0]                     below,
  output logic [2:0]                     equal
);

  logic [9:0]              primary, secondary;
  logic [LEVEL_WIDTH-1:0]  lower;
  logic [OPTION_WIDTH-1:0] primary_wide, secondary_wide, lower_wide;

  // Words of the site
  always @* begin
    primary   = '0;
    secondary = '0;
    lower     = '0;
    below     = '0;
    equal     = '0;
    for (int j = 1; j <= 6; j++) begin
      primary   |= {10{level[j]}} & primary_word[j];
      secondary |= {10{level[j]}} & secondary_word[j];
      lower     |= {LEVEL_WIDTH{level[j]}} & level_value[j-1];
      below     |= {3{level[j]}} & pair_below[j];
      equal     |= {3{level[j]}} & pair_equal[j];
    end
  end

  assign primary_wide   = {{(OPTION_WIDTH - 10){primary[9]}}, primary};
  assign secondary_wide = {{(OPTION_WIDTH - 10){secondary[9]}}, secondary};
  assign lower_wide     = {{(OPTION_WIDTH - LEVEL_WIDTH){lower[LEVEL_WIDTH-1]}}, lower};

  assign option[0] = primary_wide + secondary_wide;
  assign option[1] = primary_wide + lower_wide;
  assign option[2] = secondary_wide + lower_wide;

  for (genvar k = 0; k < 3; k++) begin : pair_sum
    localparam int A = k == 2 ? 1 : 0;
    localparam int B = k == 0 ? 1 : 2;
    assign pair[k] = {option[A][OPTION_WIDTH-1], option[A]} + {option[B][OPTION_WIDTH-1], option[B]};
  end

endmodule

// Plates 4 to 16 of a trial code from its site decisions
module sar_plates (
  input  logic [6:0]  msb,
  input  logic [2:0]  primary,     // one flag for each stage, highest site first
  input  logic [2:0]  secondary,
  output logic [12:0] plates       // P3, P4, S0, P5, S1, ..., P9, S5
);

  logic [6:0]      site, fixed, borrowed, primary_pick, secondary_pick;
  logic [2:0][6:0] stage_level;

  sar_site_decode decode (
    .msb(msb), .level_value('0),
    .site(site), .fixed(fixed), .stage_level(stage_level), .fixed_sum()
  );

  always @* begin
    primary_pick   = '0;
    secondary_pick = '0;
    for (int stage = 0; stage < 3; stage++) begin
      primary_pick   |= stage_level[stage] & {7{primary[stage]}};
      secondary_pick |= stage_level[stage] & {7{secondary[stage]}};
    end
    for (int j = 0; j <= 5; j++)
      borrowed[j] = primary_pick[j+1] | secondary_pick[j+1];
    borrowed[6] = 1'b0;

    plates[0] = fixed[0] | borrowed[0];
    for (int j = 1; j <= 6; j++) begin
      plates[2*j-1] = fixed[j] | borrowed[j] | (site[j] & ~secondary_pick[j]);
      plates[2*j]   = fixed[j] | borrowed[j] | (site[j] & ~primary_pick[j]);
    end
  end

endmodule

// One compare-select stage: the option with the smallest |r + option| at one site
module sar_compare_select #(
  parameter int OPTION_WIDTH = 12,
  parameter int PAIR_WIDTH = 13,
  parameter int RUNNING_WIDTH = 14,
  parameter int SUM_WIDTH = 15
) (
  input  logic [RUNNING_WIDTH-1:0]      running,
  input  logic [2:0][OPTION_WIDTH-1:0]  option,          // both, primary, secondary
  input  logic [2:0][PAIR_WIDTH-1:0]    pair,            // both-primary, both-secondary, primary-secondary
  input  logic [2:0]                    below,
  input  logic [2:0]                    equal,
  output logic [2:0][RUNNING_WIDTH-1:0] option_running,  // after both, primary, secondary
  output logic [RUNNING_WIDTH-1:0]      next_running,
  output logic                          primary_win,
  output logic                          secondary_win
);

  logic [SUM_WIDTH-1:0]      twice;
  logic [2:0][SUM_WIDTH-1:0] test;
  logic [2:0]                first_closer;
  logic                      both_win;

  // Comparisons, ties to both then primary
  assign twice = {running, 1'b0};

  for (genvar k = 0; k < 3; k++) begin : pair_test
    assign test[k]           = twice + {{(SUM_WIDTH - PAIR_WIDTH){pair[k][PAIR_WIDTH-1]}}, pair[k]};
    assign first_closer[k]   = equal[k] | (test[k] == '0) | (below[k] ^ test[k][SUM_WIDTH-1]);
    assign option_running[k] = running + {{(RUNNING_WIDTH - OPTION_WIDTH){option[k][OPTION_WIDTH-1]}}, option[k]};
  end

  assign both_win      = first_closer[0] & first_closer[1];
  assign primary_win   = ~both_win & first_closer[2];
  assign secondary_win = ~both_win & ~primary_win;

  assign next_running = ({RUNNING_WIDTH{both_win}} & option_running[0])
                      | ({RUNNING_WIDTH{primary_win}} & option_running[1])
                      | ({RUNNING_WIDTH{secondary_win}} & option_running[2]);

endmodule

// Clock gate that passes a rising edge when enable is high in the cycle before it
module sar_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
`else
  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gated_clk = clk & enable_latched;
`endif

endmodule
