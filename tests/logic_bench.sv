`timescale 1ns/1ps

module logic_bench;

  localparam int  Period     = 500;   // ns, 2 MHz
  localparam real Tolerance  = 1e-9;  // LSB, a threshold this close to a tap could round either way
  localparam real DitherSpan = 2.6;   // half-LSB, four dithered codes with a step of 0.35 to 0.65 LSB

  // DUT PORTS
  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               enable = 1'b0;
  logic               skip_cal = 1'b0;
  logic        [1:0]  average = 2'd0;
  logic               read = 1'b0;
  logic        [1:0]  site_p = '0, site_q = '0;
  logic        [1:0]  offset_sel = '0;
  logic               offset_we = 1'b0;
  logic        [10:0] offset_wdata = '0;
  logic        [10:0] offset_rdata;
  logic signed [12:0] gradient;
  logic signed [11:0] reading;
  logic               busy, cal_done, valid, overrange;
  logic        [3:0]  sel;
  logic        [8:0]  dac;
  logic               strobe, dither, dither_quarter, en_a;
  logic               decision;

`ifdef GATES
  gyrat_seq_gates dut (.*);
`else
  gyrat_seq dut (.*);
`endif

  gyrat_analog analog (.sel, .dac, .strobe, .dither, .dither_quarter, .en_a, .decision);

  // A second copy of the model, strobed on one site at a time, gives each site's VO1 to the
  // expectations.
  logic [3:0] probe_sel = 4'b0001;
  logic       probe_strobe = 1'b0;
  logic       probe_decision;
  gyrat_analog probe (.sel(probe_sel), .dac(9'd0), .strobe(probe_strobe), .dither(1'b0),
                      .dither_quarter(1'b0), .en_a(1'b1), .decision(probe_decision));

  always #(Period / 2) clk = ~clk;

  // BOOKKEEPING
  int    passed = 0;
  int    failed = 0;
  string test_name = "start";

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL [%s] %s at %0t", test_name, what, $realtime);
    end
  endtask

  function automatic logic [3:0] onehot(input int site);
    return 4'b0001 << site;
  endfunction

  function automatic int single_site(input logic [3:0] mask);
    case (mask)
      4'b0001: return 0;
      4'b0010: return 1;
      4'b0100: return 2;
      4'b1000: return 3;
      default: return -1;
    endcase
  endfunction

  function automatic string site_name(input int site);
    case (site)
      0:       return "A";
      1:       return "B";
      2:       return "C";
      3:       return "D";
      default: return "none";
    endcase
  endfunction

  // DIE CONDITIONS
  real die_temperature = 27.0;
  real rise [4] = '{0.0, 0.0, 0.0, 0.0};
  real mismatch [4] = '{0.0, 0.0, 0.0, 0.0};
  real site_vo1 [4];

  // Both copies of the model get the same die, then the probe reads VO1 of each site.
  task automatic apply_die();
    analog.tdie = die_temperature;
    probe.tdie = die_temperature;
    for (int site = 0; site < 4; site++) begin
      analog.trise[site] = rise[site];
      analog.offset_v[site] = mismatch[site];
      probe.trise[site] = rise[site];
      probe.offset_v[site] = mismatch[site];
    end
    for (int site = 0; site < 4; site++) begin
      probe_sel = onehot(site);
      #0.001 probe_strobe = 1'b1;
      #0.001 probe_strobe = 1'b0;
      site_vo1[site] = probe.vo1;
    end
  endtask

  task automatic set_die(input real temperature, input real rise_a, input real rise_b,
                         input real rise_c, input real rise_d);
    die_temperature = temperature;
    rise = '{rise_a, rise_b, rise_c, rise_d};
    apply_die();
  endtask

  // DAC ARITHMETIC
  // Tap k of the string is VREFL + k LSB. A search keeps a bit while VO1 is above the tap by
  // more than the comparator's threshold, so it ends at the highest such tap, clipped to 0 and
  // 511. Level 0 puts the threshold half a step above the offset and level 2 half a step below;
  // levels 1 and 3 are their own drops below level 0.
  function automatic real lsb();
    return (analog.Vrefh - analog.Vrefl) / 512.0;
  endfunction

  function automatic real threshold(input int level);
    real top;
    top = analog.ComparatorOffset + 0.5 * analog.DitherStep;
    case (level)
      1:       return top - analog.DitherQuarterStep;
      2:       return top - analog.DitherStep;
      3:       return top - analog.DitherThreeQuarterStep;
      default: return top;
    endcase
  endfunction

  function automatic real position(input int site, input int level);
    return (site_vo1[site] - threshold(level) - analog.Vrefl) / lsb();
  endfunction

  function automatic int search_result(input real x);
    if (x <= 0.0) return 0;
    if (x >= 511.0) return 511;
    return int'($floor(x));
  endfunction

  function automatic bit near_tap(input real x);
    return $abs(x - $floor(x + 0.5)) < Tolerance;
  endfunction

  function automatic int expected_search(input int site, input int level);
    return search_result(position(site, level));
  endfunction

  // AVERAGING
  // average selects 2, 8 or 32 searches a conversion; the reserved 3 acts as 2. count_now is
  // the count the sequencer latched for the calibration or reading in progress.
  int count_now = 2;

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

  function automatic int search_sum(input int site, input int count);
    int sum;
    sum = 0;
    for (int n = 0; n < count; n++)
      sum += expected_search(site, level_of(n, count));
    return sum;
  endfunction

  // The code is the mean of the N searches in half-LSB units, rounded half up:
  // code = floor(2 * sum / N + 1/2).
  function automatic int expected_code_at(input int site, input int count);
    return int'($floor(2.0 * search_sum(site, count) / count + 0.5));
  endfunction

  function automatic int expected_code(input int site);
    return expected_code_at(site, count_now);
  endfunction

  // Overrange: any search of the conversion at a rail.
  function automatic bit expected_rail(input int site);
    int result;
    for (int n = 0; n < count_now; n++) begin
      result = expected_search(site, level_of(n, count_now));
      if (result == 0 || result == 511)
        return 1'b1;
    end
    return 1'b0;
  endfunction

  // VO1 in half-LSB above the comparator's level 0 threshold, before any rounding.
  function automatic real ideal_code(input int site);
    return 2.0 * position(site, 0);
  endfunction

  // With exact steps, floor(x) + floor(x + 1/2) = floor(2x) at two searches, and the four levels
  // sum to floor(4x), which rounds to the nearest of 2x. The model's steps are not exact, so its
  // code may differ from those by one half-LSB.
  task automatic check_identity(input int site);
    real x;
    int  code, exact;
    x = position(site, 0);
    code = expected_code(site);
    exact = int'($floor(2.0 * x + (count_now == 2 ? 0.0 : 0.5)));
    if (x > 1.0 && x < 510.0 && !near_tap(x) && !near_tap(2.0 * x))
      check(code - exact >= -1 && code - exact <= 1,
            $sformatf("site %s code %0d against %0d from 2x", site_name(site), code, exact));
  endtask

  // Expectations must not sit on a tap, where the model may round either way.
  function automatic bit near_tap_in_range(input real x);
    return x > -0.5 && x < 511.5 && near_tap(x);
  endfunction

  task automatic check_clear_of_taps(input int site);
    bit clear;
    clear = 1'b1;
    for (int level = 0; level < 4; level++)
      clear &= !near_tap_in_range(position(site, level));
    check(clear, $sformatf("site %s VO1 clear of a tap", site_name(site)));
  endtask

  // SEARCH MONITOR
  // The latch fires at the falling edge and the sequencer samples its decision at the next
  // rising edge, so 1 ns after a falling edge the decision of the previous trial is valid.
  // Searches of one conversion follow each other without a gap; a conversion's first search
  // comes at least 16 settle cycles after the last search of the one before.
  int         trials = 0;
  logic [8:0] trial_dac;
  logic [3:0] search_sel;
  int         search_level;
  int         searches = 0;
  int         search_site [$];
  int         search_levels [$];
  int         monitor_errors = 0;
  int         in_conversion = 0;     // searches of the conversion already ended
  realtime    search_ended = 0.0;

  task automatic monitor_error(input string what);
    monitor_errors++;
    $display("FAIL [%s] %s at %0t", test_name, what, $realtime);
  endtask

  always @(negedge clk) begin
    logic [8:0] bit_above, expected_dac;
    #1;
    if (strobe && dac == 9'h100) begin
      if (trials > 0)
        monitor_error($sformatf("search restarted after %0d trials", trials));
      trials = 1;
      trial_dac = dac;
      search_sel = sel;
      search_level = 2 * int'(dither) + int'(dither_quarter);
      if ($realtime - search_ended > 3 * Period)
        in_conversion = 0;
      if (search_level != level_of(in_conversion, count_now))
        monitor_error($sformatf("search %0d of %0d at level %0d, expected %0d", in_conversion,
                                count_now, search_level, level_of(in_conversion, count_now)));
      if (single_site(sel) < 0)
        monitor_error($sformatf("search with sel = %b", sel));
      if (!en_a)
        monitor_error("search with en_a low");
    end else if (strobe && trials > 0) begin
      bit_above = 9'h100 >> (trials - 1);
      expected_dac = (trial_dac & ~bit_above) | (decision ? bit_above : 9'd0) | (bit_above >> 1);
      if (trials >= 9)
        monitor_error("more than 9 trials in a search");
      else if (dac !== expected_dac)
        monitor_error($sformatf("trial %0d dac %h, expected %h after decision %b", trials + 1,
                                dac, expected_dac, decision));
      if (sel !== search_sel || 2 * int'(dither) + int'(dither_quarter) !== search_level)
        monitor_error($sformatf("sel or dither changed inside a search (%b %b%b)", sel, dither,
                                dither_quarter));
      trials++;
      trial_dac = dac;
    end else if (strobe) begin
      monitor_error($sformatf("strobe outside a search with dac %h", dac));
    end else begin
      trials = 0;
    end
  end

  // The ninth decision is taken at the rising edge that ends the search, when a reading may
  // already turn valid, so the search is checked there.
  always @(posedge clk) begin
    logic [8:0] expected_dac;
    #1;
    if (trials == 9) begin
      // The ninth decision completes the result. Before the conversion's last search the DAC
      // already presets the next search's MSB trial; after the last it shows the result.
      expected_dac = (trial_dac & ~9'h001) | (decision ? 9'h001 : 9'd0);
      in_conversion++;
      if (in_conversion < count_now && dac !== 9'h100)
        monitor_error($sformatf("dac %h after search %0d of %0d, expected the MSB preset", dac,
                                in_conversion, count_now));
      if (in_conversion >= count_now && dac !== expected_dac)
        monitor_error($sformatf("search result %h, expected %h", dac, expected_dac));
      if (in_conversion >= count_now)
        in_conversion = 0;
      search_ended = $realtime;
      searches++;
      search_site.push_back(single_site(search_sel));
      search_levels.push_back(search_level);
      if (single_site(search_sel) >= 0 && int'(expected_dac) != expected_search(single_site(search_sel),
                                                                                search_level))
        monitor_error($sformatf("site %s search %0d at level %0d, expected %0d from VO1",
                                site_name(single_site(search_sel)), expected_dac, search_level,
                                expected_search(single_site(search_sel), search_level)));
      trials = 0;
    end
  end

  // Every site switched in must settle 16 cycles before its first trial.
  realtime selected_at [4] = '{0.0, 0.0, 0.0, 0.0};
  logic [3:0] sel_last = 4'b1111;

  always @(sel) begin
    for (int site = 0; site < 4; site++)
      if (sel[site] === 1'b1 && sel_last[site] !== 1'b1)
        selected_at[site] = $realtime;
    sel_last = sel;
  end

  // The model's VO1 at each strobe must be the probe's value for that site.
  always @(posedge strobe) begin
    int site;
    #1 site = single_site(sel);
    if (site >= 0 && $realtime - selected_at[site] < 16 * Period)
      monitor_error($sformatf("trial %0t after site %s was switched in", $realtime -
                              selected_at[site], site_name(site)));
    if (site >= 0 && $abs(analog.vo1 - site_vo1[site]) > 1e-9)
      monitor_error($sformatf("model VO1 %.6f V at site %s, probe gave %.6f V", analog.vo1,
                              site_name(site), site_vo1[site]));
  end

  // OUTPUT MONITORS
  bit         started = 1'b0;        // first rising edge after reset release seen
  bit         disabled = 1'b0;       // enable low at the last rising edge
  logic [3:0] sel_before = 4'b1111;
  int         unknown_errors = 0;

  always @(posedge clk or negedge rst_n)
    started <= rst_n;

  always @(posedge clk)
    disabled <= !enable;

  // Icarus 13 gives a wrong $isunknown on some wide concatenations, so a reduction XOR is used.
  function automatic bit outputs_unknown();
    return ^{offset_rdata, gradient, reading, busy, cal_done, valid, overrange, sel, dac, strobe,
             dither, dither_quarter, en_a} === 1'bx;
  endfunction

  always @(negedge clk) begin
    #3;
    if (outputs_unknown()) begin
      unknown_errors++;
      $display("FAIL [%s] unknown output at %0t", test_name, $realtime);
    end
    if (en_a !== (enable & started))
      monitor_error($sformatf("en_a = %b with enable = %b", en_a, enable));
    if (!enable && strobe !== 1'b0)
      monitor_error("strobe while disabled");
    if (!enable && disabled && started && sel !== 4'b1111)
      monitor_error($sformatf("sel = %b while disabled", sel));
    if (rst_n && sel == 4'b0000)
      monitor_error("no site selected");
    if (strobe && !busy)
      monitor_error("strobe while not busy");
  end

  // A site change must overlap the old site for one cycle, never break before make.
  always @(posedge clk) begin
    #2;
    if (single_site(sel_before) >= 0 && single_site(sel) >= 0 && sel != sel_before)
      monitor_error($sformatf("sel went %b to %b without overlap", sel_before, sel));
    sel_before = sel;
  end

  // STIMULUS TASKS
  int edges = 0;
  int release_edge = 0;

  always @(posedge clk) edges++;

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic apply_reset(input bit skip, input bit enabled);
    @(negedge clk);
    rst_n = 1'b0;
    skip_cal = skip;
    enable = enabled;
    #1;
    check(busy && !cal_done && !valid && !overrange && sel == 4'b1111 && !en_a && !strobe,
          "status in reset");
    check(gradient == 0 && reading == 0, "results cleared in reset");
    cycles(3);
    rst_n = 1'b1;
    release_edge = edges;
  endtask

  // Called at a falling edge. Enable falls inside the strobe, away from the clock edges, where a
  // zero-delay gate netlist would show a runt strobe that the hardware cannot have.
  task automatic drop_enable_in_trial();
    #(Period / 5);
    check(strobe, "strobe high before enable falls");
    enable = 1'b0;
    #1;
    check(!strobe && !en_a, "strobe and en_a end with enable");
  endtask

  // Returns the cycles until busy falls, or -1 on timeout.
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

  task automatic start_read(input int p, input int q);
    @(negedge clk);
    site_p = p[1:0];
    site_q = q[1:0];
    read = 1'b1;
    @(negedge clk);
    read = 1'b0;
  endtask

  task automatic write_offset(input int index, input int value);
    @(negedge clk);
    offset_sel = index[1:0];
    offset_wdata = value[10:0];
    offset_we = 1'b1;
    @(negedge clk);
    offset_we = 1'b0;
  endtask

  task automatic read_offset(input int index, output int value);
    offset_sel = index[1:0];
    #1 value = $signed(offset_rdata);
  endtask

  // OFFSETS
  int offset_expected [4] = '{0, 0, 0, 0};
  int offset_held [4];

  task automatic check_offsets(input string what);
    int value;
    for (int site = 0; site < 4; site++) begin
      read_offset(site, value);
      check(value == offset_expected[site], $sformatf("%s: offset %s reads %0d, expected %0d",
                                                      what, site_name(site), value,
                                                      offset_expected[site]));
    end
  endtask

  // CALIBRATION
  // Runs from the point where enable is high and the wait has begun, and checks the four
  // conversions in order A to D, the stored offsets and the status.
  task automatic checked_calibration(input string what);
    int taken, first, code_a;
    first = searches;
    for (int site = 0; site < 4; site++) begin
      check_clear_of_taps(site);
      check_identity(site);
    end
    wait_idle(4 * (20 + 10 * count_now) + 100, taken);
    check(taken > 0, {what, ": calibration finishes"});
    check(cal_done && !valid, {what, ": cal_done without valid"});
    check(searches - first == 4 * count_now, $sformatf("%s: %0d searches at %0d a conversion",
                                                       what, searches - first, count_now));
    for (int n = 0; n < 4 * count_now && first + n < searches; n++) begin
      check(search_site[first + n] == n / count_now &&
            search_levels[first + n] == level_of(n % count_now, count_now),
            $sformatf("%s: search %0d at site %s at level %0d", what, n,
                      site_name(search_site[first + n]), search_levels[first + n]));
    end
    code_a = expected_code(0);
    offset_expected = '{0, expected_code(1) - code_a, expected_code(2) - code_a,
                        expected_code(3) - code_a};
    check_offsets(what);
    $display("%s at %.0f C, %0d searches: codes %0d %0d %0d %0d, offsets %0d %0d %0d", what,
             die_temperature, count_now, code_a, expected_code(1), expected_code(2),
             expected_code(3), offset_expected[1], offset_expected[2], offset_expected[3]);
  endtask

  task automatic reset_and_calibrate(input string what);
    apply_reset(1'b0, 1'b1);
    checked_calibration(what);
  endtask

  // READING
  // Runs one reading to its end and checks every result against the model and the offsets.
  int last_gradient = 0;
  int last_reading = 0;
  int read_cycles = 0;      // read pulse to the fall of busy, of the last reading

  task automatic checked_read(input int p, input int q);
    int  taken, first, value_p, value_q, expect_reading, expect_gradient;
    real temperature_step;
    bit  expect_over;
    string what;
    what = $sformatf("reading %s %s", site_name(p), site_name(q));
    check_clear_of_taps(p);
    check_clear_of_taps(q);
    check_identity(p);
    check_identity(q);
    first = searches;
    start_read(p, q);
    check(busy && !valid, {what, ": busy, valid cleared"});
    wait_idle(2 * (20 + 10 * count_now) + 100, taken);
    check(taken > 0, {what, ": finishes"});
    read_cycles = taken;

    value_p = expected_code(p) - offset_expected[p];
    value_q = expected_code(q) - offset_expected[q];
    expect_reading = value_p;
    expect_gradient = (p == q) ? 0 : value_q - value_p;
    expect_over = expected_rail(p) || (p != q && expected_rail(q));
    check(valid, {what, ": valid"});
    check(reading == expect_reading,
          $sformatf("%s: reading %0d, expected %0d", what, reading, expect_reading));
    check(gradient == expect_gradient,
          $sformatf("%s: gradient %0d, expected %0d", what, gradient, expect_gradient));
    check(overrange == expect_over, $sformatf("%s: overrange %b", what, overrange));
    check(searches - first == ((p == q) ? 1 : 2) * count_now,
          $sformatf("%s: %0d searches at %0d a conversion", what, searches - first, count_now));
    for (int n = 0; n < 2 * count_now && first + n < searches; n++)
      check(search_site[first + n] == (n < count_now ? p : q) &&
            search_levels[first + n] == level_of(n % count_now, count_now),
            $sformatf("%s: search %0d at site %s at level %0d", what, n,
                      site_name(search_site[first + n]), search_levels[first + n]));

    // Away from the rails the gradient follows the heat: positive when p is hotter.
    if (!expect_over && p != q) begin
      temperature_step = rise[p] - rise[q];
      if (temperature_step > 2.0)
        check(gradient > 0, $sformatf("%s: gradient %0d with p %.1f C hotter", what, gradient,
                                      temperature_step));
      else if (temperature_step < -2.0)
        check(gradient < 0, $sformatf("%s: gradient %0d with q %.1f C hotter", what, gradient,
                                      -temperature_step));
    end
    last_gradient = gradient;
    last_reading = reading;
    $display("%s at %.0f C, %0d searches: reading %0d, gradient %0d, overrange %b", what,
             die_temperature, count_now, reading, gradient, overrange);
  endtask

  // Against the unrounded VO1 of the four codes, with the offsets from the last calibration.
  real calibration_ideal [4];

  task automatic hold_calibration_ideal();
    for (int site = 0; site < 4; site++)
      calibration_ideal[site] = ideal_code(site);
  endtask

  task automatic check_dither_span(input int p, input int q);
    real ideal;
    ideal = (ideal_code(q) - calibration_ideal[q]) - (ideal_code(p) - calibration_ideal[p]);
    check($abs(gradient - ideal) <= DitherSpan,
          $sformatf("gradient %0d against %.2f from VO1, more than %.1f half-LSB apart", gradient,
                    ideal, DitherSpan));
  endtask

  // SEQUENCE
  real temperatures [3] = '{-40.0, 27.0, 125.0};
  int  taken, count_before, value;
  real shift, heat;

  // averaging runs: average value and die temperature
  logic [1:0] average_values [4] = '{2'd1, 2'd2, 2'd2, 2'd1};
  real        average_temperatures [4] = '{27.0, 27.0, 125.0, -40.0};
  int         cycles_at [3];
  int         sum;

  task automatic set_average(input logic [1:0] value);
    average = value;
    count_now = searches_for(value);
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    mismatch = '{0.37e-3, 4.13e-3, -3.37e-3, 1.71e-3};
    set_die(27.0, 0.0, 0.0, 0.0, 0.0);
    check(analog.DitherStep / lsb() >= 0.35 && analog.DitherStep / lsb() <= 0.65,
          $sformatf("model dither step %.3f LSB", analog.DitherStep / lsb()));

    // calibration and gradients at each die temperature
    foreach (temperatures[n]) begin
      test_name = $sformatf("tdie %.0f C", temperatures[n]);
      set_die(temperatures[n], 0.0, 0.0, 0.0, 0.0);
      reset_and_calibrate("calibration");
      hold_calibration_ideal();

      checked_read(0, 1);
      check_dither_span(0, 1);
      checked_read(3, 2);
      check_dither_span(3, 2);

      // heat B or, at the top of the range, cool it
      heat = temperatures[n] > 115.0 ? -1.0 : 1.0;
      set_die(temperatures[n], 0.0, 10.0 * heat, 0.0, 0.0);
      checked_read(1, 0);
      check_dither_span(1, 0);
      checked_read(0, 1);
      check_dither_span(0, 1);
      checked_read(2, 1);
      check_dither_span(2, 1);

      // D a few degrees apart from C, both ways
      set_die(temperatures[n], 0.0, 0.0, -3.5 * heat, 4.5 * heat);
      checked_read(3, 2);
      check_dither_span(3, 2);
      checked_read(2, 3);
      check_dither_span(2, 3);
      checked_read(3, 0);
      check_dither_span(3, 0);

      test_name = $sformatf("equal sites at %.0f C", temperatures[n]);
      checked_read(2, 2);
      check(gradient == 0, "equal sites give no gradient");
      checked_read(0, 0);
      check(reading == expected_code(0), "site A alone reads its code");
    end

    // overrange at both ends of the DAC
    test_name = "overrange";
    set_die(27.0, 0.0, 0.0, 0.0, 0.0);
    reset_and_calibrate("calibration for overrange");

    shift = mismatch[2];
    mismatch[2] = shift - (site_vo1[2] - analog.Vrefl) - 50.3e-3;      // below VREFL
    apply_die();
    check(expected_search(2, 0) == 0 && expected_search(2, 2) == 0, "site C below the DAC");
    checked_read(0, 2);
    checked_read(2, 0);

    mismatch[2] = shift - (site_vo1[2] - analog.Vrefh) + 50.3e-3;      // above VREFH
    apply_die();
    check(expected_search(2, 0) == 511 && expected_search(2, 2) == 511,
          "site C above the DAC");
    checked_read(0, 2);
    checked_read(2, 3);

    // one search at a rail, the other inside
    mismatch[2] = mismatch[2] - (position(2, 0) - 510.7) * lsb();
    apply_die();
    check(expected_search(2, 0) == 510 && expected_search(2, 2) == 511,
          "only the dithered search of C at 511");
    checked_read(1, 2);
    mismatch[2] = mismatch[2] - (position(2, 0) - 0.7) * lsb();
    apply_die();
    check(expected_search(2, 0) == 0 && expected_search(2, 2) == 1,
          "only the undithered search of C at 0");
    checked_read(2, 1);
    mismatch[2] = mismatch[2] - (position(2, 0) - 1.7) * lsb();
    apply_die();
    check(!expected_rail(2), "both searches of C clear of the rails");
    checked_read(2, 1);
    check(!overrange, "overrange cleared by the next reading");

    mismatch[2] = shift;
    apply_die();

    // read requests that must be dropped
    test_name = "read while busy";
    set_die(27.0, 0.0, 0.0, 6.0, 0.0);
    start_read(2, 3);
    cycles(20);
    count_before = searches;
    start_read(1, 0);
    wait_idle(200, taken);
    check(taken > 0 && valid, "first reading finishes");
    check(gradient == (expected_code(3) - offset_expected[3]) - (expected_code(2) - offset_expected[2]),
          "result of the first request");
    check(gradient > 0, "hot site C reads positive");
    cycles(40);
    check(!busy && searches - count_before == 4 && search_site[searches - 1] == 3,
          "second request dropped");

    test_name = "read while disabled";
    @(negedge clk);
    enable = 1'b0;
    cycles(2);
    check(!busy && !valid && !en_a && sel == 4'b1111, "disabled: idle, valid cleared, all sites");
    count_before = searches;
    start_read(0, 1);
    cycles(60);
    check(!busy && !valid && searches == count_before, "read dropped while disabled");
    check_offsets("offsets kept while disabled");

    test_name = "read in the wait";
    @(negedge clk);
    enable = 1'b1;
    cycles(2);
    check(busy && en_a && sel == 4'b1111, "wait after enable rises");
    start_read(0, 1);
    wait_idle(100, taken);
    check(taken > 0 && !valid && searches == count_before, "read in the wait dropped");
    checked_read(0, 2);

    // enable dropped in the middle of a reading
    test_name = "enable drop mid-reading";
    set_die(27.0, 0.0, 0.0, 0.0, -7.0);
    checked_read(0, 3);
    start_read(3, 1);
    for (int n = 0; n < 100 && !(single_site(sel) == 1 && trials >= 4); n++)
      @(negedge clk);
    check(busy && single_site(sel) == 1 && trials >= 4, "search of the second site running");
    drop_enable_in_trial();
    cycles(2);
    check(!busy && !valid && !en_a && !strobe && sel == 4'b1111, "reading aborted");
    check(gradient == last_gradient && reading == last_reading, "aborted reading stores nothing");
    check_offsets("offsets kept through the abort");
    cycles(5);
    enable = 1'b1;
    wait_idle(100, taken);
    check(taken > 0 && !valid && cal_done, "wait ends without valid, calibration kept");
    checked_read(3, 1);

    // reset in the middle of a reading
    test_name = "reset mid-reading";
    start_read(1, 2);
    cycles(30);
    check(busy && trials > 0, "search running before reset");
    offset_expected = '{0, 0, 0, 0};
    apply_reset(1'b1, 1'b1);
    check_offsets("reset clears the offsets");
    wait_idle(100, taken);
    check(edges - release_edge == 49,
          $sformatf("skip_cal: busy fell %0d edges after release, expected 49", edges - release_edge));
    check(!cal_done && !valid, "no calibration with skip_cal");

    // warm restart: offsets written back by firmware
    test_name = "offset write";
    set_die(27.0, 0.0, 0.0, 0.0, 0.0);
    apply_reset(1'b1, 1'b0);
    count_before = searches;
    cycles(60);
    write_offset(1, 1023);
    write_offset(2, -1024);
    write_offset(3, -1);
    write_offset(0, 555);
    offset_expected = '{0, 1023, -1024, -1};
    check_offsets("extremes written");
    @(negedge clk);
    enable = 1'b1;
    wait_idle(100, taken);
    check(!cal_done && searches == count_before, "no calibration after a skip_cal reset");
    checked_read(1, 2);
    checked_read(2, 1);
    check(gradient == (expected_code(1) - 1023) - (expected_code(2) + 1024),
          "gradient with offsets at both ends");

    // the offsets of a calibration at 125 C written back at 27 C
    set_die(125.0, 0.0, 0.0, 0.0, 0.0);
    reset_and_calibrate("warm calibration");
    for (int site = 0; site < 4; site++)
      offset_held[site] = offset_expected[site];
    set_die(27.0, 0.0, 0.0, 0.0, 0.0);
    apply_reset(1'b1, 1'b1);
    wait_idle(100, taken);
    offset_expected = '{0, 0, 0, 0};
    check_offsets("cleared by reset");
    for (int site = 1; site < 4; site++)
      write_offset(site, offset_held[site]);
    for (int site = 0; site < 4; site++)
      offset_expected[site] = offset_held[site];
    check_offsets("written back");
    set_die(27.0, 0.0, 8.0, 0.0, 0.0);
    checked_read(1, 0);
    checked_read(3, 1);

    // enable dropped during a calibration, with firmware offsets already in place
    test_name = "enable drop mid-calibration";
    set_die(-40.0, 0.0, 0.0, 0.0, 0.0);
    apply_reset(1'b0, 1'b0);
    cycles(60);
    check(!busy && !cal_done, "calibration waits for enable");
    write_offset(1, 100);
    write_offset(2, 200);
    write_offset(3, 300);
    offset_expected = '{0, 100, 200, 300};
    check_offsets("written before calibration");
    @(negedge clk);
    enable = 1'b1;
    for (int n = 0; n < 400 && sel != 4'b1000; n++)
      @(negedge clk);
    check(busy && sel == 4'b1000, "site D converting");
    cycles(30);
    check(busy && trials > 0, "site D search running");
    drop_enable_in_trial();
    cycles(2);
    check(!busy && !cal_done && !valid, "calibration aborted");
    check_offsets("aborted calibration stores nothing");
    cycles(10);
    @(negedge clk);
    enable = 1'b1;
    checked_calibration("calibration rerun");
    checked_read(0, 3);

    // AVERAGING
    // Calibrations and readings at 8 and 32 searches, each code the rounded mean of its searches.
    foreach (average_values[k]) begin
      set_average(average_values[k]);
      test_name = $sformatf("%0d searches at %.0f C", count_now, average_temperatures[k]);
      set_die(average_temperatures[k], 0.0, 0.0, 0.0, 0.0);
      reset_and_calibrate("calibration");
      hold_calibration_ideal();
      checked_read(0, 1);
      check_dither_span(0, 1);
      heat = average_temperatures[k] > 115.0 ? -1.0 : 1.0;
      set_die(average_temperatures[k], 0.0, 10.0 * heat, 0.0, 0.0);
      checked_read(1, 0);
      check_dither_span(1, 0);
      set_die(average_temperatures[k], 0.0, 0.0, -3.5 * heat, 4.5 * heat);
      checked_read(3, 2);
      check_dither_span(3, 2);
      checked_read(2, 2);
      check(gradient == 0, "equal sites give no gradient");
    end

    // A conversion is 16 settle cycles and N searches of 10 cycles, so a reading of two sites
    // at N searches is 20 (N - 2) cycles longer than at two.
    test_name = "conversion time";
    set_die(27.0, 0.0, 0.0, 0.0, 0.0);
    for (int value = 0; value < 3; value++) begin
      set_average(value[1:0]);
      checked_read(0, 1);
      cycles_at[value] = read_cycles;
    end
    $display("reading of two sites, read to idle: %0d, %0d and %0d cycles at 2, 8 and 32 searches",
             cycles_at[0], cycles_at[1], cycles_at[2]);
    check(cycles_at[1] - cycles_at[0] == 20 * 6 && cycles_at[2] - cycles_at[0] == 20 * 30,
          $sformatf("readings take %0d, %0d and %0d cycles at 2, 8 and 32 searches", cycles_at[0],
                    cycles_at[1], cycles_at[2]));

    test_name = "reserved average";
    set_average(2'd3);
    check(count_now == 2, "the reserved value reads as 2 searches");
    reset_and_calibrate("calibration at the reserved value");
    checked_read(1, 2);
    check(read_cycles == cycles_at[0], $sformatf("reading takes %0d cycles, %0d at 2 searches",
                                                 read_cycles, cycles_at[0]));

    // Site C at 300.5 LSB above the level 0 threshold: the four levels give 300, 300, 300 and
    // 301 with the model's steps, so the mean of 8 or 32 searches is an exact half.
    test_name = "rounding of an exact half";
    shift = mismatch[2];
    mismatch[2] = mismatch[2] - (position(2, 0) - 300.5) * lsb();
    apply_die();
    for (int value = 1; value < 3; value++) begin
      set_average(value[1:0]);
      sum = search_sum(2, count_now);
      check((2 * sum) % count_now == count_now / 2,
            $sformatf("%0d searches of C sum to %0d, an exact half", count_now, sum));
      checked_read(2, 2);
      check(reading + offset_expected[2] == (2 * sum) / count_now + 1,
            $sformatf("code %0d at %0d searches, %0d.5 rounded up", reading + offset_expected[2],
                      count_now, (2 * sum) / count_now));
    end

    // Only the level 3 search of C reaches 511, which two searches never use.
    test_name = "overrange with averaging";
    mismatch[2] = mismatch[2] - (position(2, 0) - 510.5) * lsb();
    apply_die();
    set_average(2'd1);
    check(expected_rail(2) && expected_search(2, 3) == 511 && expected_search(2, 2) == 510,
          "only the level 3 searches of C at 511");
    checked_read(1, 2);
    check(overrange, "overrange at 8 searches");
    set_average(2'd0);
    check(!expected_rail(2), "no search of C at a rail at 2 searches");
    checked_read(1, 2);
    check(!overrange, "no overrange at 2 searches");
    mismatch[2] = shift;
    apply_die();

    // The count latched at the start of a calibration or reading holds to its end.
    test_name = "average changed in a calibration";
    set_average(2'd2);
    apply_reset(1'b0, 1'b1);
    fork
      begin
        cycles(48 + 200);
        check(busy && !cal_done && trials > 0, "calibration at 32 searches running");
        average = 2'd0;
      end
    join_none
    checked_calibration("calibration at 32 with average changed");
    count_now = 2;
    checked_read(0, 1);

    test_name = "average changed in a reading";
    set_average(2'd1);
    fork
      begin
        cycles(60);
        check(busy && trials > 0, "reading at 8 searches running");
        average = 2'd2;
      end
    join_none
    checked_read(3, 0);
    count_now = 32;
    checked_read(3, 0);
    set_average(2'd0);

    // closing
    test_name = "monitors";
    check(monitor_errors == 0, $sformatf("%0d search and output monitor errors", monitor_errors));
    check(unknown_errors == 0, $sformatf("%0d unknown outputs", unknown_errors));
    $display("%0d checks passed, %0d failed, %0d searches", passed, failed, searches);
    $display("failures = %0d", failed);
    $finish;
  end

  initial begin
    #100ms;
    $fatal(1, "logic bench timed out in [%s]", test_name);
  end

endmodule
