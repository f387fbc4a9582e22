`timescale 1ns/1ps

module seq_modes;

  localparam int Period   = 500;      // ns, 2 MHz
  localparam int RefLow   = 200000;   // uV at DAC code 0
  localparam int Step     = 1000;     // uV per DAC code
  localparam int QuarterStep = 250;    // uV of threshold drop a dither level, levels 0 to 3

  // DUT PORTS
  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              enable = 1'b0;
  logic              skip_cal = 1'b0;
  logic        [1:0] average = 2'd0;
  logic              read = 1'b0;
  logic        [1:0] site_p = '0, site_q = '0;
  logic        [1:0] offset_sel = '0;
  logic              offset_we = 1'b0;
  logic       [10:0] offset_wdata = '0;
  logic       [10:0] offset_rdata;
  logic signed [12:0] gradient;
  logic signed [11:0] reading;
  logic              busy, cal_done, valid, overrange;
  logic        [3:0] sel;
  logic        [8:0] dac;
  logic              strobe, dither, dither_quarter, en_a;
  logic              decision = 1'b0;

`ifdef GATES
  gyrat_seq_gates dut (.*);
`else
  gyrat_seq dut (.*);
`endif

  always #(Period / 2) clk = ~clk;

  // BOOKKEEPING
  int passed = 0;
  int failed = 0;
  string test_name = "start";

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL [%s] %s at %0t", test_name, what, $realtime);
    end
  endtask

  // COMPARATOR MODEL
  // The dither level in quarter LSB is 2*dither + dither_quarter.
  int site_uv [4];          // VO1 with each site selected, uV
  bit released = 1'b0;      // rst_n high and seen by the testbench
  int model_errors = 0;
  realtime sel_changed = 0;

  function automatic int single_site(input logic [3:0] mask);
    case (mask)
      4'b0001: return 0;
      4'b0010: return 1;
      4'b0100: return 2;
      4'b1000: return 3;
      default: return -1;
    endcase
  endfunction

  // The latch resolves while strobe is high and holds its output until the next strobe.
  always @(posedge strobe) begin
    int index;
    index = single_site(sel);
    if (index < 0) begin
      model_errors++;
      $display("FAIL [%s] strobe with sel=%b at %0t", test_name, sel, $realtime);
    end else if ($realtime - sel_changed < 15 * Period) begin
      model_errors++;
      $display("FAIL [%s] strobe %0t ns after a site change", test_name, $realtime - sel_changed);
    end
    if (!en_a) begin
      model_errors++;
      $display("FAIL [%s] strobe with en_a low at %0t", test_name, $realtime);
    end
    #5 decision = (index >= 0) && (site_uv[index] > RefLow + Step * int'(dac) -
                                   QuarterStep * (2 * int'(dither) + int'(dither_quarter)));
  end

  function automatic int search_result(input int vo_uv, input int shift_uv);
    int result;
    result = 0;
    for (int k = 1; k < 512; k++)
      if (vo_uv > RefLow + Step * k - shift_uv)
        result = k;
    return result;
  endfunction

  // AVERAGING
  // average selects 2, 8 or 32 searches a conversion; the reserved 3 acts as 2.
  int count_now = 2;        // searches a conversion that the sequencer latched for this run

  function automatic int searches_for(input logic [1:0] value);
    case (value)
      2'd1:    return 8;
      2'd2:    return 32;
      default: return 2;
    endcase
  endfunction

  // Dither level of search n of a conversion, in quarter LSB.
  function automatic int level_of(input int n, input int count);
    int four_levels [4] = '{0, 2, 1, 3};
    if (count == 2)
      return (n % 2 == 0) ? 0 : 2;
    return four_levels[n % 4];
  endfunction

  // The code is the mean of the searches in half-LSB units, rounded half up:
  // code = floor(2 * sum / N + 1/2).
  function automatic int expected_code_at(input int site, input int count);
    int sum;
    sum = 0;
    for (int n = 0; n < count; n++)
      sum += search_result(site_uv[site], QuarterStep * level_of(n, count));
    return int'($floor(2.0 * sum / count + 0.5));
  endfunction

  function automatic int expected_code(input int site);
    return expected_code_at(site, count_now);
  endfunction

  // SEARCH MONITOR
  int trials = 0;
  int search_level;
  int searches = 0;
  int search_code [$];
  int search_levels [$];

  logic [8:0] last_trial;

  always @(negedge clk) begin
    #1;
    if (strobe) begin
      last_trial = dac;
      if (dac == 9'h100) begin
        trials = 1;
        search_level = 2 * int'(dither) + int'(dither_quarter);
      end else if (trials > 0) begin
        trials++;
        if (2 * int'(dither) + int'(dither_quarter) !== search_level) begin
          model_errors++;
          $display("FAIL [%s] dither changed inside a search at %0t", test_name, $realtime);
        end
      end
    end else begin
      trials = 0;
    end
  end

  // The ninth decision is taken at the rising edge that ends the search, when a reading may
  // already turn valid, so the search is counted there.
  always @(posedge clk) begin
    #1;
    if (trials == 9) begin
      searches++;
      search_code.push_back(int'({last_trial[8:1], decision}));
      search_levels.push_back(search_level);
      trials = 0;
    end
  end

  // SITE SWITCHING AND OUTPUT MONITORS
  logic [3:0] sel_before = 4'b1111;
  int overlap_errors = 0;
  int unknown_errors = 0;
  int en_a_errors = 0;

  always @(sel) sel_changed = $realtime;

  always @(posedge clk) begin
    #2;
    if (sel == 4'b0000 && rst_n) begin
      overlap_errors++;
      $display("FAIL [%s] no site selected at %0t", test_name, $realtime);
    end
    if (single_site(sel_before) >= 0 && single_site(sel) >= 0 && sel != sel_before) begin
      overlap_errors++;
      $display("FAIL [%s] sel went %b to %b without overlap at %0t", test_name, sel_before,
               sel, $realtime);
    end
    if (single_site(sel_before) < 0 && sel_before != 4'b1111 && sel != 4'b1111 &&
        (single_site(sel) < 0 || (sel & ~sel_before) != 4'b0000)) begin
      overlap_errors++;
      $display("FAIL [%s] overlap %b not followed by one of its sites (%b)", test_name,
               sel_before, sel);
    end
    sel_before = sel;
  end

  // Icarus 13 gives a wrong $isunknown on some wide concatenations, so a reduction XOR is used.
  function automatic bit outputs_unknown();
    return ^{offset_rdata, gradient, reading, busy, cal_done, valid, overrange, sel, dac, strobe,
             dither, dither_quarter, en_a} === 1'bx;
  endfunction

  always @(negedge clk) begin
    #3;
    if (outputs_unknown()) begin
      unknown_errors++;
      $display("FAIL [%s] unknown output at %0t: rdata %b gradient %b reading %b status %b%b%b%b",
               test_name, $realtime, offset_rdata, gradient, reading, busy, cal_done, valid,
               overrange, " sel %b dac %b %b%b%b%b", sel, dac, strobe, dither, dither_quarter, en_a);
    end
    if (en_a !== (enable & released)) begin
      en_a_errors++;
      $display("FAIL [%s] en_a=%b with enable=%b at %0t", test_name, en_a, enable,
               $realtime);
    end
  end

  // STIMULUS TASKS
  int edges = 0;            // rising clock edges since time 0
  int release_edge = 0;     // edges before the last reset release
  int enable_edge = 0;      // edges before the last rise of enable

  always @(posedge clk) edges++;

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic raise_enable();
    @(negedge clk);
    enable = 1'b1;
    enable_edge = edges;
  endtask

  // Returns the rising edges since `since` once sel leaves all four sites, or -1 on timeout.
  task automatic wait_site(input int limit, input int since, output int taken);
    taken = -1;
    for (int n = 1; n <= limit; n++) begin
      @(negedge clk);
      if (sel != 4'b1111) begin
        taken = edges - since;
        return;
      end
    end
  endtask

  task automatic apply_reset(input bit skip, input bit enabled);
    @(negedge clk);
    rst_n = 1'b0;
    released = 1'b0;
    skip_cal = skip;
    enable = enabled;
    #1;
    check(!outputs_unknown(), "outputs known in reset");
    check(sel == 4'b1111 && !en_a && !cal_done && !valid && !overrange, "reset values");
    cycles(3);
    rst_n = 1'b1;
    release_edge = edges;
    @(posedge clk);
    #1 released = 1'b1;
  endtask

  // Returns the number of cycles until busy falls, or -1 on timeout.
  task automatic wait_idle(input int limit, output int taken);
    taken = -1;
    for (int n = 1; n <= limit; n++) begin
      @(negedge clk);
      if (!busy) begin
        taken = n;
        return;
      end
    end
  endtask

  task automatic start_read(input logic [1:0] p, input logic [1:0] q);
    @(negedge clk);
    site_p = p;
    site_q = q;
    read = 1'b1;
    @(negedge clk);
    read = 1'b0;
  endtask

  task automatic write_offset(input logic [1:0] index, input int value);
    @(negedge clk);
    offset_sel = index;
    offset_wdata = value[10:0];
    offset_we = 1'b1;
    @(negedge clk);
    offset_we = 1'b0;
  endtask

  task automatic read_offset(input logic [1:0] index, output int value);
    offset_sel = index;
    #1 value = $signed(offset_rdata);
  endtask

  task automatic check_offsets(input int b, input int c, input int d, input string what);
    int value;
    read_offset(2'd0, value);
    check(value == 0, {what, ": offset A reads 0"});
    read_offset(2'd1, value);
    check(value == b, $sformatf("%s: offset B %0d, expected %0d", what, value, b));
    read_offset(2'd2, value);
    check(value == c, $sformatf("%s: offset C %0d, expected %0d", what, value, c));
    read_offset(2'd3, value);
    check(value == d, $sformatf("%s: offset D %0d, expected %0d", what, value, d));
  endtask

  // Every conversion of the searches from first on runs the levels in order.
  task automatic check_levels(input int first, input int conversions, input string what);
    int n;
    for (int k = 0; k < conversions * count_now; k++) begin
      n = first + k;
      if (n < search_levels.size())
        check(search_levels[n] == level_of(k % count_now, count_now),
              $sformatf("%s: search %0d of %0d at level %0d, expected %0d", what, k % count_now,
                        count_now, search_levels[n], level_of(k % count_now, count_now)));
    end
  endtask

  // Runs one reading to its end and checks the result against the model.
  int read_cycles = 0;      // read pulse to valid, of the last reading

  task automatic checked_read(input logic [1:0] p, input logic [1:0] q, input int off_p,
                              input int off_q, input bit over_expected);
    int taken, first, expect_reading, expect_gradient;
    first = searches;
    start_read(p, q);
    check(busy && !valid, "reading starts, valid cleared");
    wait_idle(800, taken);
    check(taken > 0, "reading finishes");
    read_cycles = taken;
    expect_reading = expected_code(p) - off_p;
    expect_gradient = (p == q) ? 0 : (expected_code(q) - off_q) - expect_reading;
    check(valid, "valid after reading");
    check(reading == expect_reading,
          $sformatf("reading %0d, expected %0d", reading, expect_reading));
    check(gradient == expect_gradient,
          $sformatf("gradient %0d, expected %0d", gradient, expect_gradient));
    check(searches - first == ((p == q) ? 1 : 2) * count_now,
          $sformatf("%0d searches in reading", searches - first));
    check_levels(first, (p == q) ? 1 : 2, "reading");
    check(overrange == over_expected, $sformatf("overrange %b", overrange));
  endtask

  // SEQUENCE
  int taken, count_before, value, first_search;
  int code_a, code_b, code_c, code_d;
  int cycles_at_two;

  initial begin
    $timeformat(-9, 0, " ns", 0);
    site_uv = '{500300, 510800, 495200, 505550};    // x = 300.3, 310.8, 295.2, 305.55 LSB

    // normal calibration and reading
    test_name = "calibration";
    apply_reset(1'b0, 1'b1);
    check(busy && en_a && sel == 4'b1111, "wait with all sites and en_a");
    wait_site(100, release_edge, taken);
    // enable is high, so the first edge sees it rise and restarts the wait: 1 + 48 wait edges,
    // then one to leave the wait and one to start site A's settling
    check(taken == 51, $sformatf("site A selected %0d edges after reset release, expected 51", taken));
    check(busy && searches == 0, "busy and no search through the wait");
    wait_idle(400, taken);
    check(taken > 0 && cal_done, $sformatf("calibration done after %0d cycles", taken));
    code_a = expected_code(0);
    code_b = expected_code(1);
    code_c = expected_code(2);
    code_d = expected_code(3);
    check(code_a == 600 && code_b == 621 && code_c == 590 && code_d == 611, "model codes");
    check(searches == 8, $sformatf("%0d searches in calibration", searches));
    for (int i = 0; i < 8 && i < search_code.size(); i++)
      check(search_levels[i] == 2 * i[0], $sformatf("search %0d level %0d", i, search_levels[i]));
    if (search_code.size() >= 2)
      check(search_code[0] + search_code[1] == 600, "site A code from searches");
    check_offsets(21, -10, 11, "calibration");

    test_name = "gradient";
    site_uv[1] = 500800;                                  // site B warmer, VO1 lower
    checked_read(2'd0, 2'd1, 0, 21, 1'b0);
    check(gradient == -20 && reading == 600, "gradient A to B");
    checked_read(2'd1, 2'd0, 21, 0, 1'b0);
    check(gradient == 20 && reading == 580, "gradient B to A");

    test_name = "equal sites";
    checked_read(2'd2, 2'd2, -10, -10, 1'b0);
    check(gradient == 0 && reading == 600, "equal sites C");

    // read pulses that must be dropped
    test_name = "read while busy";
    start_read(2'd0, 2'd3);
    cycles(20);
    count_before = searches;
    start_read(2'd1, 2'd2);
    wait_idle(200, taken);
    check(taken > 0 && valid, "first reading finishes");
    check(gradient == (code_d - 11) - code_a, "result belongs to the first request");
    cycles(30);
    check(!busy && searches - count_before == 4, "second request ignored");

    test_name = "read while disabled";
    @(negedge clk);
    enable = 1'b0;
    cycles(2);
    check(!valid && !en_a && sel == 4'b1111, "disable clears valid, drops en_a, all sites");
    count_before = searches;
    start_read(2'd0, 2'd1);
    cycles(60);
    check(!busy && !valid && searches == count_before, "read ignored while disabled");

    test_name = "enable toggled";
    raise_enable();
    cycles(1);
    check(busy && en_a && sel == 4'b1111, "wait after enable rises");
    start_read(2'd0, 2'd1);
    wait_idle(100, taken);
    // one edge sees enable rise, then 48 wait edges
    check(edges - enable_edge == 49,
          $sformatf("busy fell %0d edges after enable rose, expected 49", edges - enable_edge));
    check(!valid && searches == count_before, "read during wait ignored, no calibration owed");
    checked_read(2'd0, 2'd1, 0, 21, 1'b0);
    start_read(2'd2, 2'd3);
    cycles(50);
    enable = 1'b0;
    cycles(2);
    check(!busy && !valid && !en_a && sel == 4'b1111 && !dither, "reading aborted by enable");
    cycles(5);
    enable = 1'b1;
    wait_idle(100, taken);
    check(taken > 0 && !valid, "aborted reading leaves valid low");
    checked_read(2'd2, 2'd3, -10, 11, 1'b0);

    test_name = "overrange";
    site_uv[2] = 150000;                                  // below the DAC range
    checked_read(2'd0, 2'd2, 0, -10, 1'b1);
    site_uv[2] = 800000;                                  // above the DAC range
    checked_read(2'd2, 2'd0, -10, 0, 1'b1);
    check(reading == 1022 + 10, "reading at the top rail");
    site_uv[2] = 710700;                                  // only the dithered search at 511
    checked_read(2'd0, 2'd2, 0, -10, 1'b1);
    check(gradient == 1021 + 10 - 600, "reading one half-LSB below the top rail");
    site_uv[2] = 495200;
    checked_read(2'd0, 2'd2, 0, -10, 1'b0);

    // reset in the middle of a conversion, then no calibration
    test_name = "reset mid-conversion";
    start_read(2'd1, 2'd3);
    cycles(25);
    check(busy && trials > 0, "search running before reset");
    apply_reset(1'b1, 1'b1);
    cycles(1);
    check(!cal_done && !valid && !overrange, "reset clears status");
    check_offsets(0, 0, 0, "after reset");

    test_name = "skip_cal";
    count_before = searches;
    cycles(10);
    site_p = 2'd0;
    site_q = 2'd1;
    read = 1'b1;                                          // held across the fall of busy
    wait_idle(100, taken);
    check(edges - release_edge == 49,
          $sformatf("busy fell %0d edges after reset release, expected 49", edges - release_edge));
    check(taken > 0 && !cal_done && searches == count_before, "no calibration with skip_cal");
    cycles(40);
    check(!busy && !valid && searches == count_before, "read raised while busy and held is ignored");
    read = 1'b0;
    write_offset(2'd1, -5);
    write_offset(2'd2, 300);
    write_offset(2'd3, -1024);
    write_offset(2'd0, 37);
    check_offsets(-5, 300, -1024, "written");
    write_offset(2'd3, 11);
    checked_read(2'd3, 2'd1, 11, -5, 1'b0);
    check(reading == 600 && gradient == 606 - 600, "reading with written offsets");

    // offsets at both ends of their 11 bits, codes near both ends of the DAC
    test_name = "offset extremes";
    write_offset(2'd1, 1023);
    write_offset(2'd3, -1024);
    check_offsets(1023, 300, -1024, "extremes written");
    site_uv[1] = 205300;                                  // codes 5 + 5
    site_uv[3] = 705300;                                  // codes 505 + 505
    checked_read(2'd1, 2'd3, 1023, -1024, 1'b0);
    check(gradient == 3047 && reading == -1013, $sformatf("gradient %0d, reading %0d at the extremes",
          gradient, reading));
    checked_read(2'd3, 2'd1, -1024, 1023, 1'b0);
    check(gradient == -3047 && reading == 2034, $sformatf("gradient %0d, reading %0d reversed",
          gradient, reading));
    site_uv[1] = 500800;
    site_uv[3] = 505550;

    // enable dropped in the middle of a calibration
    test_name = "enable drop mid-calibration";
    apply_reset(1'b0, 1'b1);
    count_before = searches;
    cycles(48 + 36 + 30);
    check(busy && !cal_done, "calibration running");
    write_offset(2'd2, 99);
    check_offsets(0, 0, 0, "write ignored during calibration");
    enable = 1'b0;
    cycles(3);
    check(!busy && !cal_done && !en_a, "calibration aborted");
    check_offsets(0, 0, 0, "aborted calibration stores nothing");
    cycles(10);
    enable = 1'b1;
    count_before = searches;
    wait_idle(400, taken);
    check(taken > 150 && cal_done, $sformatf("calibration rerun, %0d cycles", taken));
    check(searches - count_before == 8, "full calibration after enable rises");
    check_offsets(1, -10, 11, "rerun with site B warmer");

    // reset released with enable low: calibration waits for enable
    test_name = "calibration pending";
    site_uv[1] = 510800;
    apply_reset(1'b0, 1'b0);
    count_before = searches;
    wait_idle(100, taken);
    check(taken > 0 && !busy && !cal_done && !en_a, "wait ends with enable low");
    cycles(100);
    check(searches == count_before && !cal_done, "no calibration while disabled");
    raise_enable();
    cycles(1);
    check(busy, "busy after enable rises");
    wait_site(60, enable_edge, taken);
    check(taken == 51, $sformatf("site A selected %0d edges after enable rose, expected 51", taken));
    check(busy, "calibration follows the wait without a gap");
    start_read(2'd0, 2'd1);
    wait_idle(300, taken);
    check(taken > 0 && cal_done && !valid, "pending calibration runs first, read ignored");
    check(searches - count_before == 8, "one calibration only");
    check_offsets(21, -10, 11, "pending calibration");
    checked_read(2'd0, 2'd1, 0, 21, 1'b0);

    // enable dropped while site D converts, with other offsets already stored
    test_name = "abort during site D";
    apply_reset(1'b0, 1'b0);
    wait_idle(100, taken);
    write_offset(2'd1, 100);
    write_offset(2'd2, 200);
    write_offset(2'd3, 300);
    check_offsets(100, 200, 300, "written before calibration");
    raise_enable();
    for (int n = 0; n < 400 && sel != 4'b1000; n++)
      @(negedge clk);
    check(sel == 4'b1000 && busy, "site D converting");
    cycles(20);
    check(busy && trials > 0, "site D search running");
    @(posedge clk);
    #10 enable = 1'b0;
    cycles(3);
    check(!busy && !cal_done && !valid, "calibration aborted during site D");
    check_offsets(100, 200, 300, "abort during site D stores nothing");
    raise_enable();
    count_before = searches;
    wait_idle(400, taken);
    check(taken > 0 && cal_done && searches - count_before == 8, "calibration rerun whole");
    check_offsets(21, -10, 11, "rerun after the abort");

    // AVERAGING
    // Sites A and B sit on exact halves of their means at 8 and 32 searches (x = 300.3 LSB gives
    // 300, 300, 300 and 301 at the four levels, 600.5 half-LSB; x = 310.8 gives 621.5), C and D
    // on whole codes (590 and 611).
    test_name = "average codes";
    check(expected_code_at(0, 8) == 601 && expected_code_at(1, 8) == 622 &&
          expected_code_at(2, 8) == 590 && expected_code_at(3, 8) == 611, "model codes at 8");
    check(expected_code_at(0, 32) == 601 && expected_code_at(1, 32) == 622 &&
          expected_code_at(2, 32) == 590 && expected_code_at(3, 32) == 611, "model codes at 32");

    test_name = "calibration at 8 searches";
    average = 2'd1;
    count_now = 8;
    apply_reset(1'b0, 1'b1);
    count_before = searches;
    wait_idle(1000, taken);
    check(taken > 0 && cal_done, "calibration at 8 searches finishes");
    check(searches - count_before == 32, $sformatf("%0d searches in calibration at 8",
                                                   searches - count_before));
    check_levels(count_before, 4, "calibration at 8");
    if (search_code.size() >= count_before + 8) begin
      value = 0;
      for (int n = 0; n < 8; n++)
        value += search_code[count_before + n];
      check(value == 2402, $sformatf("site A searches at 8 sum to %0d, expected 2402", value));
    end
    check_offsets(21, -11, 10, "calibration at 8, exact halves rounded up");
    checked_read(2'd0, 2'd0, 0, 0, 1'b0);
    check(reading == 601, $sformatf("site A at 8 searches reads %0d, 600.5 rounded up to 601",
                                    reading));

    // A conversion is 16 settle cycles and N searches of 10 cycles.
    test_name = "conversion time";
    average = 2'd0;
    count_now = 2;
    checked_read(2'd0, 2'd1, 0, 21, 1'b0);
    check(gradient == 0 && reading == 600, "A and B at 2 searches");
    cycles_at_two = read_cycles;
    average = 2'd1;
    count_now = 8;
    checked_read(2'd0, 2'd1, 0, 21, 1'b0);
    check(gradient == 0 && reading == 601, "A and B at 8 searches");
    check(read_cycles - cycles_at_two == 2 * 10 * 6,
          $sformatf("reading at 8 takes %0d cycles against %0d at 2", read_cycles, cycles_at_two));
    average = 2'd2;
    count_now = 32;
    checked_read(2'd1, 2'd0, 21, 0, 1'b0);
    check(gradient == 0 && reading == 601, "B and A at 32 searches");
    check(read_cycles - cycles_at_two == 2 * 10 * 30,
          $sformatf("reading at 32 takes %0d cycles against %0d at 2", read_cycles, cycles_at_two));

    test_name = "reserved average";
    average = 2'd3;
    count_now = 2;
    checked_read(2'd1, 2'd3, 21, 10, 1'b0);
    check(reading == 600 && gradient == 601 - 600, "reserved value reads at 2 searches");
    check(read_cycles == cycles_at_two, "reserved value takes the time of 2 searches");

    test_name = "average changed in a reading";
    average = 2'd2;
    count_now = 32;
    first_search = searches;
    start_read(2'd2, 2'd0);
    cycles(100);
    check(busy && trials > 0, "reading at 32 running");
    average = 2'd0;
    wait_idle(800, taken);
    check(taken > 0 && valid, "reading finishes");
    check(searches - first_search == 64, $sformatf("%0d searches, expected 64 as latched",
                                                   searches - first_search));
    check_levels(first_search, 2, "reading at 32");
    check(reading == 590 + 11 && gradient == 601 - 601, "results at the latched 32 searches");
    count_now = 2;
    checked_read(2'd2, 2'd0, -11, 0, 1'b0);
    check(reading == 601 && gradient == 600 - 601, "next reading at 2 searches");

    test_name = "average changed in a calibration";
    average = 2'd2;
    count_now = 32;
    apply_reset(1'b0, 1'b1);
    count_before = searches;
    cycles(48 + 100);
    check(busy && !cal_done && trials > 0, "calibration at 32 running");
    average = 2'd1;
    wait_idle(3000, taken);
    check(taken > 0 && cal_done, "calibration finishes");
    check(searches - count_before == 128, $sformatf("%0d searches, expected 128 as latched",
                                                    searches - count_before));
    check_levels(count_before, 4, "calibration at 32");
    check_offsets(21, -11, 10, "calibration at 32");
    count_now = 8;
    checked_read(2'd3, 2'd1, 10, 21, 1'b0);
    check(reading == 601 && gradient == 0, "next reading at 8 searches");

    // closing
    test_name = "monitors";
    check(model_errors == 0, $sformatf("%0d comparator model errors", model_errors));
    check(overlap_errors == 0, $sformatf("%0d site switching errors", overlap_errors));
    check(unknown_errors == 0, $sformatf("%0d unknown outputs", unknown_errors));
    check(en_a_errors == 0, $sformatf("%0d en_a errors", en_a_errors));

    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    if (failed != 0)
      $fatal(1, "sequencer mode test failed");
    $finish;
  end

  initial begin
    #50ms;
    $display("FAIL timeout");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $display("failures = %0d", failed + 1);
    $fatal(1, "timeout");
  end

endmodule
