`timescale 1ns/1ps

module logic_reset;

  localparam int Period = 500;      // ns, 2 MHz
  localparam int Ports  = 13;

  // DUT PORTS
  logic               clk = 1'b0;
  logic               rst_n;
  logic               enable = 1'b1;
  logic               skip_cal = 1'b0;
  logic        [1:0]  average = 2'd0;
  logic               read = 1'b0;
  logic        [1:0]  site_p = 2'd0, site_q = 2'd1;
  logic        [1:0]  offset_sel = 2'd0;
  logic               offset_we = 1'b0;
  logic        [10:0] offset_wdata = '0;
  logic               decision = 1'b0;
  wire         [10:0] offset_rdata;
  wire  signed [12:0] gradient;
  wire  signed [11:0] reading;
  wire                busy, cal_done, valid, overrange;
  wire         [3:0]  sel;
  wire         [8:0]  dac;
  wire                strobe, dither, dither_quarter, en_a;

`ifdef GATES
  gyrat_seq_gates dut (.*);
`else
  gyrat_seq dut (.*);
`endif

  always #(Period / 2) clk = ~clk;

  // UNKNOWN BITS
  string       port_name [Ports] = '{"offset_rdata", "gradient", "reading", "busy", "cal_done",
                                     "valid", "overrange", "sel", "dac", "strobe", "dither",
                                     "dither_quarter", "en_a"};
  int          port_width [Ports] = '{11, 13, 12, 1, 1, 1, 1, 4, 9, 1, 1, 1, 1};
  logic [15:0] unknown_seen [Ports];
  int          samples = 0;

  // Each bit is tested alone, because Icarus 13 gives a wrong $isunknown on some wide vectors.
  task automatic sample(input string when);
    logic [15:0] value [Ports];
    value = '{16'(offset_rdata), 16'(gradient), 16'(reading), 16'(busy), 16'(cal_done),
              16'(valid), 16'(overrange), 16'(sel), 16'(dac), 16'(strobe), 16'(dither),
              16'(dither_quarter), 16'(en_a)};
    samples++;
    for (int port = 0; port < Ports; port++)
      for (int index = 0; index < port_width[port]; index++)
        if (value[port][index] !== 1'b0 && value[port][index] !== 1'b1) begin
          if (unknown_seen[port][index] !== 1'b1)
            $display("FAIL %s[%0d] is %b %s at %0t", port_name[port], index, value[port][index],
                     when, $realtime);
          unknown_seen[port][index] = 1'b1;
        end
  endtask

  // offset_rdata is combinational on offset_sel, so every select is looked at.
  task automatic sample_all_selects(input string when);
    for (int index = 0; index < 4; index++) begin
      offset_sel = index[1:0];
      #1 sample(when);
    end
  endtask

  // Reset is held for a few edges, then every output is looked at in the cycles after release,
  // through the wait and into the first conversion.
  task automatic reset_case(input string name, input bit enabled, input bit skip,
                            input bit read_level, input bit decision_level);
    @(negedge clk);
    rst_n = 1'b0;
    enable = enabled;
    skip_cal = skip;
    read = read_level;
    decision = decision_level;
    sample_all_selects({name, ", in reset"});
    repeat (3) begin
      @(posedge clk);
      #1 sample({name, ", clocked in reset"});
    end
    @(negedge clk);
    rst_n = 1'b1;
    #1 sample({name, ", at release"});
    for (int edge_count = 1; edge_count <= 80; edge_count++) begin
      @(posedge clk);
      #1;
      if (edge_count <= 5 || edge_count % 10 == 0)
        sample_all_selects($sformatf("%s, %0d edges after release", name, edge_count));
      else
        sample($sformatf("%s, %0d edges after release", name, edge_count));
    end
  endtask

  int unknown;

  initial begin
    $timeformat(-9, 0, " ns", 0);
    // Reset is driven from x to 0 at time 0. An initial value in the declaration would give the
    // RTL's asynchronous reset no falling edge, and its flip-flops would stay unknown until the
    // first clock edge, which the flip-flops of the netlist do not.
    rst_n = 1'b0;
    foreach (unknown_seen[port])
      unknown_seen[port] = '0;

    #1 sample("at time 0 in reset");
    sample_all_selects("at time 0 in reset");

    reset_case("enabled, calibration owed", 1'b1, 1'b0, 1'b0, 1'b0);
    reset_case("enabled, calibration owed, decisions high", 1'b1, 1'b0, 1'b0, 1'b1);
    reset_case("disabled, skip_cal", 1'b0, 1'b1, 1'b0, 1'b0);
    reset_case("enabled, skip_cal, read held", 1'b1, 1'b1, 1'b1, 1'b1);

    unknown = 0;
    foreach (unknown_seen[port])
      for (int index = 0; index < port_width[port]; index++)
        unknown += (unknown_seen[port][index] === 1'b1);
    $display("%0d samples, %0d output bits unknown at least once", samples, unknown);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
