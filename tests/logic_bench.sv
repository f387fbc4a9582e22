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
  logic               strobe, dither, en_a;
  logic               decision;

`ifdef GATES
  gyrat_seq_gates dut (.*);
`else
  gyrat_seq dut (.*);
`endif

  gyrat_analog analog (.sel, .dac, .strobe, .dither, .en_a, .decision);

  // A second copy of the model, strobed on one site at a time, gives each site's VO1 to the
  // expectations.
  logic [3:0] probe_sel = 4'b0001;
  logic       probe_strobe = 1'b0;
  logic       probe_decision;
  gyrat_analog probe (.sel(probe_sel), .dac(9'd0), .strobe(probe_strobe), .dither(1'b0),
                      .en_a(1'b1), .decision(probe_decision));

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
  // 511. Dither moves the threshold from half a step above the offset to half a step below.
  function automatic real lsb();
    return (analog.Vrefh - analog.Vrefl) / 512.0;
  endfunction

  function automatic real position(input int site, input bit dithered);
    real threshold;
    threshold = analog.ComparatorOffset + (dithered ? -0.5 : 0.5) * analog.DitherStep;
    return (site_vo1[site] - threshold - analog.Vrefl) / lsb();
  endfunction

  function automatic int search_result(input real x);
    if (x <= 0.0) return 0;
    if (x >= 511.0) return 511;
    return int'($floor(x));
  endfunction

  function automatic bit near_tap(input real x);
    return $abs(x - $floor(x + 0.5)) < Tolerance;
  endfunction

  function automatic int expected_search(input int site, input bit dithered);
    return search_result(position(site, dithered));
  endfunction

  function automatic int expected_code(input int site);
    return expected_search(site, 1'b0) + expected_search(site, 1'b1);
  endfunction

  function automatic bit expected_rail(input int site);
    int first, second;
    first = expected_search(site, 1'b0);
    second = expected_search(site, 1'b1);
    return first == 0 || first == 511 || second == 0 || second == 511;
  endfunction

  // VO1 in half-LSB above the comparator's undithered threshold, before any rounding.
  function automatic real ideal_code(input int site);
    return 2.0 * position(site, 1'b0);
  endfunction

  // With an exact half step, floor(x) + floor(x + 1/2) = floor(2x). The model's step is not
  // exactly half an LSB, so its code may differ from floor(2x) by one half-LSB.
  task automatic check_identity(input int site);
    real x;
    int  code;
    x = position(site, 1'b0);
    code = expected_code(site);
    if (x > 1.0 && x < 510.0 && !near_tap(x) && !near_tap(2.0 * x))
      check(code - int'($floor(2.0 * x)) >= -1 && code - int'($floor(2.0 * x)) <= 1,
            $sformatf("site %s code %0d against floor(2x) = %0d", site_name(site), code,
                      int'($floor(2.0 * x))));
  endtask

  // Expectations must not sit on a tap, where the model may round either way.
  function automatic bit near_tap_in_range(input real x);
    return x > -0.5 && x < 511.5 && near_tap(x);
  endfunction

  task automatic check_clear_of_taps(input int site);
    check(!near_tap_in_range(position(site, 1'b0)) && !near_tap_in_range(position(site, 1'b1)),
          $sformatf("site %s VO1 clear of a tap", site_name(site)));
  endtask

  // SEARCH MONITOR
  // The latch fires at the falling edge and the sequencer samples its decision at the next
  // rising edge, so 1 ns after a falling edge the decision of the previous trial is valid.
  int         trials = 0;
  logic [8:0] trial_dac;
  logic [3:0] search_sel;
  bit         search_dither;
  int         searches = 0;
  int         search_site [$];
  bit         search_dithered [$];
  int         monitor_errors = 0;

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
      search_dither = dither;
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
      if (sel !== search_sel || dither !== search_dither)
        monitor_error($sformatf("sel or dither changed inside a search (%b %b)", sel, dither));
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
      // The ninth decision completes the result. After the plain search the DAC already presets
      // the dithered search's MSB trial; after the dithered one it shows the result.
      expected_dac = (trial_dac & ~9'h001) | (decision ? 9'h001 : 9'd0);
      if (!search_dither && dac !== 9'h100)
        monitor_error($sformatf("dac %h after a plain search, expected the MSB preset", dac));
      if (search_dither && dac !== expected_dac)
        monitor_error($sformatf("search result %h, expected %h", dac, expected_dac));
      searches++;
      search_site.push_back(single_site(search_sel));
      search_dithered.push_back(search_dither);
      if (single_site(search_sel) >= 0 && int'(expected_dac) != expected_search(single_site(search_sel),
                                                                                search_dither))
        monitor_error($sformatf("site %s search %0d with dither %b, expected %0d from VO1",
                                site_name(single_site(search_sel)), expected_dac, search_dither,
                                expected_search(single_site(search_sel), search_dither)));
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
             dither, en_a} === 1'bx;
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
    wait_idle(400, taken);
    check(taken > 0, {what, ": calibration finishes"});
    check(cal_done && !valid, {what, ": cal_done without valid"});
    check(searches - first == 8, $sformatf("%s: %0d searches", what, searches - first));
    for (int n = 0; n < 8 && first + n < searches; n++) begin
      check(search_site[first + n] == n / 2 && search_dithered[first + n] == n[0],
            $sformatf("%s: search %0d at site %s with dither %b", what, n,
                      site_name(search_site[first + n]), search_dithered[first + n]));
    end
    code_a = expected_code(0);
    offset_expected = '{0, expected_code(1) - code_a, expected_code(2) - code_a,
                        expected_code(3) - code_a};
    check_offsets(what);
    $display("%s at %.0f C: codes %0d %0d %0d %0d, offsets %0d %0d %0d", what, die_temperature,
             code_a, expected_code(1), expected_code(2), expected_code(3), offset_expected[1],
             offset_expected[2], offset_expected[3]);
  endtask

  task automatic reset_and_calibrate(input string what);
    apply_reset(1'b0, 1'b1);
    checked_calibration(what);
  endtask

  // READING
  // Runs one reading to its end and checks every result against the model and the offsets.
  int last_gradient = 0;
  int last_reading = 0;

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
    wait_idle(200, taken);
    check(taken > 0, {what, ": finishes"});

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
    check(searches - first == ((p == q) ? 2 : 4),
          $sformatf("%s: %0d searches", what, searches - first));
    for (int n = 0; n < 4 && first + n < searches; n++)
      check(search_site[first + n] == (n < 2 ? p : q) && search_dithered[first + n] == n[0],
            $sformatf("%s: search %0d at site %s with dither %b", what, n,
                      site_name(search_site[first + n]), search_dithered[first + n]));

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
    $display("%s at %.0f C: reading %0d, gradient %0d, overrange %b", what, die_temperature,
             reading, gradient, overrange);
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
    check(expected_search(2, 1'b0) == 0 && expected_search(2, 1'b1) == 0, "site C below the DAC");
    checked_read(0, 2);
    checked_read(2, 0);

    mismatch[2] = shift - (site_vo1[2] - analog.Vrefh) + 50.3e-3;      // above VREFH
    apply_die();
    check(expected_search(2, 1'b0) == 511 && expected_search(2, 1'b1) == 511,
          "site C above the DAC");
    checked_read(0, 2);
    checked_read(2, 3);

    // one search at a rail, the other inside
    mismatch[2] = mismatch[2] - (position(2, 1'b0) - 510.7) * lsb();
    apply_die();
    check(expected_search(2, 1'b0) == 510 && expected_search(2, 1'b1) == 511,
          "only the dithered search of C at 511");
    checked_read(1, 2);
    mismatch[2] = mismatch[2] - (position(2, 1'b0) - 0.7) * lsb();
    apply_die();
    check(expected_search(2, 1'b0) == 0 && expected_search(2, 1'b1) == 1,
          "only the undithered search of C at 0");
    checked_read(2, 1);
    mismatch[2] = mismatch[2] - (position(2, 1'b0) - 1.7) * lsb();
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
