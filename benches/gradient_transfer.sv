`timescale 1ns/1ps

module gradient_transfer;

  localparam int  Period   = 500;      // ns, 2 MHz
  localparam real Span     = 20.0;     // C, largest applied gradient
  localparam real Step     = 2.0;      // C
  localparam real Coldest  = -40.0;
  localparam real Hottest  = 125.0;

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

  gyrat_seq dut (.*);

  gyrat_analog analog (.sel, .dac, .strobe, .dither, .dither_quarter, .en_a, .decision);

  always #(Period / 2) clk = ~clk;

  int failed = 0;

  task automatic fail(input string what);
    failed++;
    $display("FAIL %s at %0t", what, $realtime);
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

  // DIE
  // Site B is moved by the applied gradient. Where that would take it outside the die range,
  // site A is moved the other way instead, so the gradient B - A is the same.
  task automatic set_gradient(input real temperature, input real applied);
    analog.tdie = temperature;
    for (int site = 0; site < 4; site++) begin
      analog.trise[site] = 0.0;
      analog.offset_v[site] = 0.0;
    end
    if (temperature + applied > Hottest || temperature + applied < Coldest)
      analog.trise[0] = -applied;
    else
      analog.trise[1] = applied;
  endtask

  // CALIBRATION AT AN ISOTHERMAL DIE
  task automatic calibrate(input real temperature);
    int taken;
    set_gradient(temperature, 0.0);
    @(negedge clk);
    rst_n = 1'b0;
    enable = 1'b1;
    skip_cal = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    wait_idle(400, taken);
    if (taken < 0 || !cal_done)
      fail($sformatf("calibration at %.0f C", temperature));
  endtask

  // READING OF B AGAINST A
  task automatic read_point(input real temperature, input real applied);
    int taken;
    set_gradient(temperature, applied);
    @(negedge clk);
    site_p = 2'd1;
    site_q = 2'd0;
    read = 1'b1;
    @(negedge clk);
    read = 1'b0;
    wait_idle(200, taken);
    if (taken < 0 || !valid || overrange)
      fail($sformatf("reading at %.0f C with %.0f C applied (valid %b, overrange %b)",
                     temperature, applied, valid, overrange));
    else
      $display("transfer: tdie=%.1f applied=%.1f gradient=%0d", temperature, applied, gradient);
  endtask

  // SEQUENCE
  real temperatures [3] = '{-40.0, 27.0, 125.0};
  int  points;

  initial begin
    points = int'(2.0 * Span / Step) + 1;
    foreach (temperatures[n]) begin
      calibrate(temperatures[n]);
      for (int k = 0; k < points; k++)
        read_point(temperatures[n], -Span + k * Step);
    end
    $display("failures = %0d", failed);
    $finish;
  end

  initial begin
    #20ms;
    $fatal(1, "gradient transfer timed out");
  end

endmodule
