// SAR sequencer and trim-aware assembly selection of the skybisar ADC.
module sar_logic #(
  parameter int WAKE_CYCLES = 48  // cycles of tracking after power_down falls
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

  localparam int RUNNING_WIDTH = 14; // sum of all 13 words
  localparam int ENTRY_WIDTH = 5;    // three site choices, base 3

  // An entry holds the choice at each stage (0 both, 1 primary, 2 secondary)
  // as digits of a base-3 number, stage 0 lowest. This returns the primary
  // flags in bits 2:0 and the secondary flags in bits 5:3.
  function automatic logic [5:0] entry_flags(input int value);
    for (int stage = 0; stage < 3; stage++) begin
      entry_flags[stage]     = value % 3 == 1;
      entry_flags[stage + 3] = value % 3 == 2;
      value = value / 3;
    end
  endfunction

  function automatic logic [5:0] decode_entry(input logic [ENTRY_WIDTH-1:0] value);
    decode_entry = '0;
    for (int code = 0; code < 27; code++)
      if (value == ENTRY_WIDTH'(code)) decode_entry = entry_flags(code);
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

  // RUNNING CLOCK
  // The registers that run every cycle take their clock through a gate that
  // is always on, so their clock sees the same cell delay as the gated ones.
  // Without it the skew between the two needed about 200 hold buffers.
  logic run_clk;

  sar_clock_gate run_gate (
    .clk(clk), .enable(1'b1), .gated_clk(run_clk)
  );

  // SLEEP
  // sleep is asynchronous to clk and passes two flops. These run on rst_n, so
  // that a sleep held through reset is seen at the first edge that moves the
  // sequencer.
  localparam int WAKE_WIDTH = $clog2(WAKE_CYCLES + 1);

  logic [1:0]            sleep_sync;
  logic                  asleep;
  logic                  resting;        // sequencer held in track, asleep or waking
  logic [WAKE_WIDTH-1:0] wake_count;

  always_ff @(posedge run_clk or negedge rst_n)
    if (!rst_n) sleep_sync <= '0;
    else        sleep_sync <= {sleep_sync[0], sleep};

  assign asleep = sleep_sync[1];

  // TRIM WORDS
  // The words are read straight from the trim pins, and only while the
  // assembly table is filled after a trim_load pulse. trim must therefore hold
  // still from trim_load until the fill ends. The SDC takes the pins out of
  // timing for the same reason, and nothing that reads them switches while
  // conversions run.
  logic [2:0]                  load_sync;
  logic                        fill_request, fill_wanted;
  logic [12:0][9:0]            word;              // P3, P4, S0, P5, S1, ..., P9, S5
  logic [6:0][9:0]             primary_word;      // P3 at level 0
  logic [6:1][9:0]             secondary_word;
  logic [6:0][10:0]            level_value;       // both members of a level, P3 alone at level 0

  always_ff @(posedge run_clk or negedge reset_n)
    if (!reset_n) load_sync <= '0;
    else          load_sync <= {load_sync[1:0], trim_load};

  assign fill_request = load_sync[1] & ~load_sync[2];
  assign word = trim;

  // Combinational blocks use always @* because Icarus 13 prints a warning for
  // every constant select inside always_comb.
  always @* begin
    primary_word[0] = word[0];
    level_value[0]  = 11'($signed(word[0]));
    for (int j = 1; j <= 6; j++) begin
      primary_word[j]   = word[2*j-1];
      secondary_word[j] = word[2*j];
      level_value[j]    = 11'($signed(word[2*j-1])) + 11'($signed(word[2*j]));
    end
  end

  // SEQUENCER
  // Normal conversions count cycles 0 to 15 and test conversions t0 to t9.
  // Reset leaves the sequencer at the end of a normal cycle 15, so the third
  // rising edge after rst_n rises begins the first cycle 0. The first rising
  // edge that samples test_mode high sets test_request and the next one begins
  // the first t0; leaving test mode works the same way into cycle 0.
  // The edge that sees asleep, or a trim_load, drops any conversion and
  // parks the count at 15 with resting set. The sequencer begins cycle 0, or
  // t0 in test mode, WAKE_CYCLES edges after the one that sees asleep low and
  // once the table fill has ended. Conversions during a fill could never be
  // flagged valid, so none are made.
  logic       test_request, test_active;
  logic [3:0] cycle, next_cycle;
  logic       restart, stopping;

  assign stopping   = asleep || fill_request;
  assign restart    = !stopping && (resting ? wake_count == '0 && !fill_wanted
                                            : (test_request != test_active) | (test_active ? cycle == 4'd9 : cycle == 4'd15));
  assign next_cycle = restart ? 4'd0 : (stopping || resting) ? 4'd15 : cycle + 4'd1;

  always_ff @(posedge run_clk or negedge reset_n)
    if (!reset_n) begin
      test_request <= 1'b0;
      test_active  <= 1'b0;
      cycle        <= 4'd15;
    end else begin
      test_request <= test_mode;
      test_active  <= test_request;
      cycle        <= next_cycle;
    end

  // CLOCK GATES
  // Registers that hold through most of a normal conversion take a gated
  // clock. Each enable covers every cycle in which the register could change,
  // so the gating leaves every output as it was.
  logic assembly_clk, test_clk, code_clk, fill_clk, control_clk;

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
  always_ff @(posedge run_clk or negedge reset_n)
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
  // the entries of all 128 values are worked out once after each load and
  // held in latches. The two candidates of the trials of bits 9 to 5 have
  // code[4:3] = 00 and are read from those 32 entries. From the trial of bit 4
  // on, code[9:6] is decided and both candidates lie in the row of 8 entries
  // that it selects, so the row read only moves when a decision lands.
  logic [1:0][9:0]             candidate_code;    // 1: current trial bit kept, 0: cleared
  logic [1:0][ENTRY_WIDTH-1:0] picked;
  logic [1:0][17:0]            candidate_plates;
  logic                        table_filled, entry_done, row_write;
  logic [3:0]                  written_row;
  logic [6:0]                  fill_msb;
  logic [ENTRY_WIDTH-1:0]      finished_entry;

  assign candidate_code[1] = known | trial_bit | lead[10:1];
  assign candidate_code[0] = known | lead[10:1];

  logic [4:0] early_code, in_flight;
  logic [3:0] early_index;

  assign early_code = known[9:5] | lead[10:6];
  assign in_flight  = trial_bit[9:5];

  always @* begin
    logic passed;
    passed = 1'b0;
    for (int i = 0; i < 4; i++) begin
      passed         = passed | in_flight[i];
      early_index[i] = passed ? early_code[i+1] : early_code[i];
    end
  end

  sar_assembly_table #(.WIDTH(ENTRY_WIDTH)) assembly (
    .write_clk(fill_clk), .shift(entry_done), .write_data(finished_entry),
    .row_write(row_write), .written_row(written_row),
    .filled(table_filled), .row(known[9:6]), .late(cycle >= 4'd9),
    .early_index(early_index),
    .column({candidate_code[1][5:3], candidate_code[0][5:3]}),
    .entry(picked)
  );

  for (genvar x = 0; x < 2; x++) begin : candidate
    logic [12:0] plates;
    logic [5:0]  flags;

    assign flags = decode_entry(picked[x]);

    sar_plates build (
      .msb(candidate_code[x][9:3]), .primary(flags[2:0]), .secondary(flags[5:3]), .plates(plates)
    );

    assign candidate_plates[x] = {1'b0, plates, candidate_code[x][2:0], 1'b0};
  end

  // TABLE FILL
  // One site a cycle through one site datapath. The first cycle of an entry
  // starts from the sum of its fixed levels, and an entry with no site takes
  // one cycle too. The entry shifts into the staging row at the edge that
  // ends its last site, and the fill stalls for one cycle after every eighth
  // entry while that row is written, so a fill takes 215 edges. Sleep stops a
  // fill, and the fill begins again from entry 0 at the edge that sees asleep
  // low. fill_wanted stays high from trim_load until the last entry is
  // written.
  logic                     fill_begin, filling, fill_last, last_site;
  logic [1:0]               fill_stage;
  logic [6:0]               fixed_levels, select_level;
  logic [2:0][6:0]          stage_level;
  logic [RUNNING_WIDTH-1:0] fixed_sum, fill_running, select_running, next_running;
  logic [ENTRY_WIDTH-1:0]   fill_entry, stage_digit;
  logic                     primary_win, secondary_win;

  assign fill_begin = !asleep && (fill_request || (fill_wanted && !filling));
  assign last_site  = fill_stage == 2'd0 ? stage_level[1] == '0 : fill_stage == 2'd1 ? stage_level[2] == '0 : 1'b1;
  assign entry_done = filling && !row_write && last_site;
  assign fill_last  = entry_done && fill_msb == 7'd127;

  // The sleep and fill controls change only around a sleep or a fill, so
  // they share a clock gate.
  sar_clock_gate control_gate (
    .clk(clk), .enable(asleep || resting || power_down || fill_request || fill_wanted || filling),
    .gated_clk(control_clk)
  );

  always_ff @(posedge control_clk or negedge reset_n)
    if (!reset_n) begin
      resting      <= 1'b0;
      wake_count   <= '0;
      power_down   <= 1'b0;
      fill_wanted  <= 1'b0;
      filling      <= 1'b0;
      table_filled <= 1'b0;
    end else begin
      resting      <= stopping || (resting && !restart);
      wake_count   <= asleep ? WAKE_WIDTH'(WAKE_CYCLES) : wake_count == '0 ? '0 : wake_count - 1'b1;
      power_down   <= asleep;
      fill_wanted  <= fill_request || (fill_wanted && !fill_last);
      filling      <= !asleep && (fill_begin || (filling && !fill_last));
      table_filled <= table_filled || fill_last;
    end

  sar_clock_gate fill_gate (
    .clk(clk), .enable(fill_begin || filling || row_write), .gated_clk(fill_clk)
  );

  // A row is written in the cycle after its eighth entry shifts in, so the
  // staging row holds still while the row's latches are open.
  always_ff @(posedge fill_clk or negedge reset_n)
    if (!reset_n) row_write <= 1'b0;
    else          row_write <= entry_done && fill_msb[2:0] == 3'd7;

  assign written_row = fill_msb[6:3] - 4'd1;

  always_ff @(posedge fill_clk or negedge reset_n)
    if (!reset_n) begin
      fill_msb   <= '0;
      fill_stage <= '0;
    end else if (fill_begin) begin
      fill_msb   <= '0;
      fill_stage <= '0;
    end else if (entry_done) begin
      fill_msb   <= fill_msb + 7'd1;
      fill_stage <= '0;
    end else if (filling && !row_write) begin
      fill_stage <= fill_stage + 2'd1;
    end

  always_ff @(posedge fill_clk) begin
    fill_running <= next_running;
    fill_entry   <= fill_stage == 2'd0 ? stage_digit : fill_entry + stage_digit;
  end

  sar_site_decode decode (
    .msb(fill_msb), .site(), .fixed(fixed_levels), .stage_level(stage_level)
  );

  // Fixed levels
  // A tree whose sums are only as wide as they need to be
  logic [6:0][10:0] fixed_value;
  logic [11:0]      fixed_low, fixed_middle, fixed_high;
  logic [12:0]      fixed_lower;

  always @* begin
    for (int j = 0; j <= 6; j++)
      fixed_value[j] = {11{fixed_levels[j]}} & level_value[j];
    fixed_low    = 12'($signed(fixed_value[0])) + 12'($signed(fixed_value[1]));
    fixed_middle = 12'($signed(fixed_value[2])) + 12'($signed(fixed_value[3]));
    fixed_high   = 12'($signed(fixed_value[4])) + 12'($signed(fixed_value[5]));
    fixed_lower  = 13'($signed(fixed_low)) + 13'($signed(fixed_middle));
    fixed_sum    = RUNNING_WIDTH'($signed(fixed_lower)) + RUNNING_WIDTH'($signed(fixed_high))
                 + RUNNING_WIDTH'($signed(fixed_value[6]));
  end

  assign select_running = fill_stage == 2'd0 ? fixed_sum : fill_running;
  assign select_level   = stage_level[fill_stage];

  sar_site_select select (
    .running(select_running), .level(select_level),
    .primary_word(primary_word), .secondary_word(secondary_word), .level_value(level_value),
    .next_running(next_running), .primary_win(primary_win), .secondary_win(secondary_win)
  );

  // Each stage is one base-3 digit of the entry, stage 0 lowest
  always @*
    case (fill_stage)
      2'd0:    stage_digit = ENTRY_WIDTH'({secondary_win, primary_win});
      2'd1:    stage_digit = ENTRY_WIDTH'(3 * {secondary_win, primary_win});
      default: stage_digit = ENTRY_WIDTH'(9 * {secondary_win, primary_win});
    endcase

  assign finished_entry = fill_stage == 2'd0 ? stage_digit : fill_entry + stage_digit;

  // PLATES
  // Normal cycles 0 to 4 show the plates of code 0, all at vss on P.
  logic [17:0] plates_keep, plates_clear;
  logic        assembling;

  assign assembling = !restart && !stopping && !resting && cycle >= 4'd4;

  always_ff @(posedge assembly_clk or negedge reset_n)
    if (!reset_n) begin
      plates_keep  <= '0;
      plates_clear <= '0;
    end else if (stopping || (resting && !restart)) begin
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
  // its rising edge. While parked (asleep, waking or filling) the sequencer
  // tracks.
  logic sample_window, sample_end, parked;

  assign parked = stopping || (resting && !restart);

  always_ff @(posedge run_clk or negedge reset_n)
    if (!reset_n) begin
      track         <= 1'b1;
      sample_window <= 1'b1;
    end else begin
      track         <= parked || (!test_request && (next_cycle <= 4'd4));
      sample_window <= parked || (test_request ? (next_cycle <= 4'd2) : (next_cycle <= 4'd4));
    end

  always_ff @(negedge run_clk or negedge reset_n)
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

  always_ff @(negedge run_clk or negedge reset_n)
    if (!reset_n)        compare_fall <= 1'b0;
    else if (|trial_bit) compare_fall <= ~compare_fall;

  always_ff @(posedge run_clk or negedge reset_n)
    if (!reset_n) compare_rise <= 1'b0;
    else          compare_rise <= compare_fall;

  assign comp_clk = compare_fall ^ compare_rise;

  // CODE AND VALID
  // The last search decision of a test conversion reaches code straight from
  // the decision flop during t9, where test_decided holds the bit it decides,
  // and is folded into code_held at the next edge, so comp never has a
  // second flop.
  // whole is set when a normal conversion begins with the table complete and
  // cleared by test mode, sleep or a fill, so no code from a mixed table, a
  // test or an abandoned conversion is flagged. code holds through sleep.
  logic [9:0] code_held;
  logic       whole, search_ended;

  always_ff @(posedge code_clk or negedge reset_n)
    if (!reset_n)                                           code_held <= '0;
    else if (stopping)                                      code_held <= code;
    else if (!test_active && cycle == 4'd15)                code_held <= known;
    else if (test_active && test_request && cycle == 4'd8)  code_held <= known;
    else                                                    code_held <= code;

  always_ff @(posedge run_clk or negedge reset_n)
    if (!reset_n) begin
      whole <= 1'b0;
      valid <= 1'b0;
    end else begin
      if (restart)                                                 whole <= !test_request && !fill_request && !fill_wanted;
      else if (asleep || test_request || fill_request || fill_wanted) whole <= 1'b0;

      valid <= !asleep && !resting && !test_request && !test_active && cycle == 4'd15 && whole;
    end

  assign search_ended = test_active && cycle == 4'd9 && decision;
  assign code         = code_held | (search_ended ? test_decided : 10'd0);

endmodule

// Latched assembly entries, written a row at a time and read through two ports
module sar_assembly_table #(
  parameter int WIDTH = 6
) (
  input  logic                  write_clk,
  input  logic                  shift,         // write_data holds a finished entry
  input  logic [WIDTH-1:0]      write_data,
  input  logic                  row_write,     // the staging row goes to written_row
  input  logic [3:0]            written_row,
  input  logic                  filled,        // entries read as zero until the first fill ends
  input  logic [3:0]            row,           // decided code[9:6]
  input  logic                  late,          // read from the row
  input  logic [3:0]            early_index,   // code[9:5] of the candidates without the bit in flight
  input  logic [1:0][2:0]       column,        // code[5:3] of each candidate
  output logic [1:0][WIDTH-1:0] entry
);

  localparam int ROWS = 16;
  localparam int ROW_WIDTH = 8 * WIDTH;

  logic                       staging_clk;
  logic [ROW_WIDTH-1:0]       staging;          // last eight finished entries, the newest on top
  logic [ROWS*ROW_WIDTH-1:0]  stored;           // entry k in bits WIDTH*k and up
  logic [ROW_WIDTH-1:0]       row_entries;

  // Rows
  // Finished entries shift into a staging row, and a row's latches take the
  // staging row in the first half of the cycle after row_write. A row sees
  // one pulse per fill and none while conversions run. The latches have no
  // reset. Reset clears filled instead, which reads every entry as zero, the
  // assembly of zero words.
  sar_clock_gate staging_gate (
    .clk(write_clk), .enable(shift), .gated_clk(staging_clk)
  );

  always_ff @(posedge staging_clk)
    staging <= {write_data, staging[ROW_WIDTH-1:WIDTH]};

  for (genvar r = 0; r < ROWS; r++) begin : slot
    localparam logic [3:0] INDEX = r;

    logic                 row_clk;
    logic [ROW_WIDTH-1:0] value;

    sar_clock_gate gate (
      .clk(write_clk), .enable(row_write && written_row == INDEX), .gated_clk(row_clk)
    );

    always_latch
      if (row_clk) value = staging;

    assign stored[ROW_WIDTH*r +: ROW_WIDTH] = value;
  end

  // Early reads
  // The candidates of the trials of bits 9 to 5 differ only in the bit in
  // flight, and without it they are the trial code, which is 0000 for the
  // first trial and otherwise a prefix, a one and zeros. Each port therefore
  // needs 16 of the entries with code[4:3] = 00, placed by that index.
  logic [1:0][16*WIDTH-1:0] early_entries;

  for (genvar x = 0; x < 2; x++) begin : early_port
    for (genvar index = 0; index < 16; index++) begin : early_slot
      localparam int LOWEST = index == 0 ? 0 : $clog2(index & -index);
      localparam logic [4:0] MSB_HIGH = index == 0 ? 5'b10000
                                      : 5'(((index >> (LOWEST + 1)) << (LOWEST + 2)) | (x << (LOWEST + 1)) | (1 << LOWEST));
      assign early_entries[x][WIDTH*index +: WIDTH] = stored[WIDTH*4*MSB_HIGH +: WIDTH];
    end
  end

  // Read ports
  // The row and early reads are AND-OR trees on decoded selects, which take
  // less area than mux trees here.
  logic [ROWS-1:0] row_select;
  logic [15:0]     early_select;

  assign row_select   = ROWS'(1) << row;
  assign early_select = 16'(1) << early_index;

  always @* begin
    row_entries = '0;
    for (int r = 0; r < ROWS; r++)
      row_entries |= {ROW_WIDTH{row_select[r]}} & stored[ROW_WIDTH*r +: ROW_WIDTH];
  end

  for (genvar x = 0; x < 2; x++) begin : port
    logic [WIDTH-1:0] early, late_entry;

    always @* begin
      early = '0;
      for (int index = 0; index < 16; index++)
        early |= {WIDTH{early_select[index]}} & early_entries[x][WIDTH*index +: WIDTH];
    end

    assign late_entry = row_entries[WIDTH*column[x] +: WIDTH];
    assign entry[x]   = filled ? (late ? late_entry : early) : '0;
  end

endmodule

// Sites and fixed levels of one trial code, and the site of each stage
module sar_site_decode (
  input  logic [6:0]      msb,
  output logic [6:0]      site,
  output logic [6:0]      fixed,
  output logic [2:0][6:0] stage_level     // one-hot, highest site first, zero when there is none
);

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
  end

endmodule

// One site: the option with the least |running + option|, ties to both then
// primary
module sar_site_select #(
  parameter int LEVEL_WIDTH = 11,
  parameter int RUNNING_WIDTH = 14
) (
  input  logic [RUNNING_WIDTH-1:0] running,
  input  logic [6:0]               level,          // one-hot, zero when there is none
  input  logic [6:0][9:0]          primary_word,   // P3 at level 0
  input  logic [6:1][9:0]          secondary_word,
  input  logic [6:0][10:0]         level_value,    // both members, P3 alone at level 0
  output logic [RUNNING_WIDTH-1:0] next_running,
  output logic                     primary_win,
  output logic                     secondary_win
);

  logic [9:0]                      primary, secondary;
  logic signed [LEVEL_WIDTH-1:0]   pair, lower;
  logic signed [RUNNING_WIDTH-1:0] both_error, shared, primary_error, secondary_error;
  logic [RUNNING_WIDTH-1:0]        both_size, primary_size, secondary_size;
  logic                            both_win;

  // Words of the site and of the level below
  always @* begin
    primary   = '0;
    secondary = '0;
    pair      = '0;
    lower     = '0;
    for (int j = 1; j <= 6; j++) begin
      primary   |= {10{level[j]}} & primary_word[j];
      secondary |= {10{level[j]}} & secondary_word[j];
      pair      |= {LEVEL_WIDTH{level[j]}} & level_value[j];
      lower     |= {LEVEL_WIDTH{level[j]}} & level_value[j-1];
    end
  end

  // Errors of the three options and their sizes
  assign both_error      = $signed(running) + pair;
  assign shared          = $signed(running) + lower;
  assign primary_error   = shared + $signed(primary);
  assign secondary_error = shared + $signed(secondary);

  assign both_size      = both_error[RUNNING_WIDTH-1] ? -both_error : both_error;
  assign primary_size   = primary_error[RUNNING_WIDTH-1] ? -primary_error : primary_error;
  assign secondary_size = secondary_error[RUNNING_WIDTH-1] ? -secondary_error : secondary_error;

  assign both_win      = both_size <= primary_size && both_size <= secondary_size;
  assign primary_win   = !both_win && primary_size <= secondary_size;
  assign secondary_win = !both_win && !primary_win;

  assign next_running = both_win ? both_error : primary_win ? primary_error : secondary_error;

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
    .msb(msb), .site(site), .fixed(fixed), .stage_level(stage_level)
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
