// Gate-level conversion of the sequencer that gives the current bench its states and activity.
`timescale 1ns/1ps

module current_window;

  localparam real Period    = 500.0;   // ns, 2 MHz
  localparam real FirstEdge = 251.0;   // ns, where the system testbench's clock crosses half VDDL
  localparam real High      = 1.2;     // V, typical logic supply
  localparam int  Edges     = 37;      // rising edges 0 to 36 of the reading's first conversion
  localparam real Lead      = 75.0;    // ns from the logic run's start to its first cycle

  // Inputs follow the system testbench's second run: skip_cal high, offsets written back, then
  // one reading of site B against site A two falling edges after busy falls.
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        enable = 1'b0;
  logic        skip_cal = 1'b1;
  logic [1:0]  average = 2'd0;
  logic        read = 1'b0;
  logic [1:0]  site_p = '0, site_q = '0;
  logic [1:0]  offset_sel = '0;
  logic        offset_we = 1'b0;
  logic [10:0] offset_wdata = '0;
  logic        decision = 1'b0;
  wire  [10:0] offset_rdata;
  wire  [12:0] gradient;
  wire  [11:0] reading;
  wire         busy, cal_done, valid, overrange;
  wire  [3:0]  sel;
  wire  [8:0]  dac;
  wire         strobe, dither, dither_quarter, en_a;

`ifdef ROUTED
  gyrat_seq dut (.*);
`else
  gyrat_seq_gates dut (.*);
`endif

  initial begin
    #(FirstEdge);
    forever begin
      clk = 1'b1;
      #(Period / 2) clk = 1'b0;
      #(Period / 2);
    end
  end

  initial #1501 enable = 1'b1;
  initial #2001 rst_n = 1'b1;

  // DECISIONS
  // One bit per rising edge of the conversion, as the transistor run sampled it just before the
  // edge. Each bit is applied 20 ns after the falling edge ahead of its edge, when the latch has fired.
  logic decisions [Edges];
  real  start = 0.0;
  int   edge_count = -1;

  initial begin
    string path;
    int file, bit_value, index;
    if (!$value$plusargs("decisions=%s", path)) begin
      $display("current_window: no +decisions= file given");
      $fatal(1);
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("current_window: cannot open %s", path);
      $fatal(1);
    end
    for (index = 0; index < Edges; index++) begin
      if ($fscanf(file, "%d", bit_value) != 1 || (bit_value != 0 && bit_value != 1)) begin
        $display("current_window: %s holds no decision for edge %0d", path, index);
        $fatal(1);
      end
      decisions[index] = bit_value[0];
    end
    $fclose(file);
  end

  // FIRMWARE
  initial begin
    @(posedge rst_n);
    repeat (16) @(negedge clk);
    wait (busy === 1'b0);
    repeat (2) @(negedge clk);
    site_p = 2'd1;
    site_q = 2'd0;
    read = 1'b1;
    @(negedge clk) read = 1'b0;
  end

  // edge_count is the index of the next rising edge once the conversion has started
  always @(posedge busy) begin
    if (edge_count < 0 && read) begin
      start = $realtime;
      edge_count = 1;
      $display("current_window: edge 0 t_ns=%0.1f", start);
    end
  end

  always @(posedge clk) begin
    if (edge_count > 0) begin
      $display("current_window: edge %0d t_ns=%0.1f", edge_count, $realtime);
      edge_count++;
    end
  end

  always @(negedge clk) begin
    if (edge_count > 0 && edge_count < Edges) begin
      #20 decision = decisions[edge_count];
    end
  end

  always @(posedge strobe) begin
    if (edge_count > 0)
      $display("current_window: strobe after edge %0d", edge_count - 1);
  end

  // STATE AND ACTIVITY
  // +state= writes every net's value and the flip-flops' storage nodes as the logic run's start,
  // Lead ahead of the point a quarter period before edge +first=; +vcd= dumps the nets from that
  // point up to the same point before edge +last=, or over +halves= half periods.
  int file;
  int unknown = 0;
  int first = 0, last = Edges, halves = 0;

  task automatic report_net(input string node, input logic value);
    if (value !== 1'b0 && value !== 1'b1) unknown++;
    $fdisplay(file, ".nodeset v(%s)=%.2f", node, value === 1'b1 ? High : 0.0);
  endtask

  task automatic report_flop(input string node, input logic q);
    if (q !== 1'b0 && q !== 1'b1) unknown++;
    $fdisplay(file, ".ic v(%s)=%.2f", node, q === 1'b1 ? High : 0.0);
  endtask

  initial begin
    string state_path, vcd_path;
    void'($value$plusargs("first=%d", first));
    void'($value$plusargs("last=%d", last));
    void'($value$plusargs("halves=%d", halves));
    if (halves > 0)
      last = first + (halves + 1) / 2;
    if (first < 0 || last <= first || last > Edges) begin
      $display("current_window: window %0d to %0d is not within one conversion", first, last);
      $fatal(1);
    end
    wait (edge_count > 0);
    #(start + first * Period - Period / 4 - Lead - $realtime);
    if (!busy || valid || !en_a) begin
      $display("current_window: sequencer not converting at edge %0d (busy %b, sel %b)", first, busy, sel);
      $fatal(1);
    end
    if ($value$plusargs("state=%s", state_path)) begin
      file = $fopen(state_path, "w");
      $fdisplay(file, "* Every net and flip-flop %0.1f ns ahead of edge %0d, from benches/current_window.sv",
                Period / 4 + Lead, first);
`ifndef ROUTED
      `include "seq_nets.svh"
      `include "seq_flops.svh"
`endif
      $fclose(file);
      if (unknown != 0) begin
        $display("current_window: %0d nets unknown", unknown);
        $fatal(1);
      end
      $display("current_window: state written at %0.1f ns", $realtime);
    end
    #(Lead);
    if ($value$plusargs("vcd=%s", vcd_path)) begin
      $dumpfile(vcd_path);
      // OpenSTA matches a VCD to cell pins, which sit one level below the nets
      $dumpvars(2, dut);
    end
    if (halves == 0)
      halves = 2 * (last - first);
    #(halves * Period / 2);
    $dumpall;
    $display("current_window: window %0.1f to %0.1f ns", $realtime - halves * Period / 2, $realtime);
    $finish;
  end

  initial begin
    #(200 * Period);
    $display("current_window: the conversion did not start");
    $fatal(1);
  end

endmodule
