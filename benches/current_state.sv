// Gate-level power-up of the sequencer that gives the current bench its starting state.
`timescale 1ns/1ps

module current_state;

  localparam real Period = 500.0;   // ns, 2 MHz
  localparam real High   = 1.2;     // V, typical logic supply

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        enable = 1'b1;
  logic        skip_cal = 1'b1;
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
  wire         strobe, dither, en_a;

  gyrat_seq_gates dut (.*);

  always #(Period / 2) clk = ~clk;

  int file;
  int unknown = 0;

  task automatic report_flop(input string node, input logic q);
    if (q !== 1'b0 && q !== 1'b1) unknown++;
    $fdisplay(file, ".ic v(%s)=%.2f", node, q === 1'b1 ? High : 0.0);
  endtask

  // The transistor run starts in the middle of a low clock phase, two cycles after the
  // power-up wait has ended, with read still low.
  initial begin
    string path;
    if (!$value$plusargs("out=%s", path)) begin
      $display("current_state: no +out= file given");
      $fatal(1);
    end
    #(1.1 * Period) rst_n = 1'b1;
    @(negedge busy);
    repeat (2) @(posedge clk);
    @(negedge clk);
    #(Period / 4);
    if (busy || valid || !en_a || sel !== 4'b1111) begin
      $display("current_state: sequencer not idle after its wait (busy %b, sel %b)", busy, sel);
      $fatal(1);
    end
    file = $fopen(path, "w");
    $fdisplay(file, "* Flip-flop states at the start of the current bench, from benches/current_state.sv");
    `include "seq_flops.svh"
    $fclose(file);
    if (unknown != 0) begin
      $display("current_state: %0d flip-flops unknown", unknown);
      $fatal(1);
    end
    $display("current_state: state written at %0t", $realtime);
    $finish;
  end

  initial begin
    #(200 * Period);
    $display("current_state: the wait did not end");
    $fatal(1);
  end

endmodule
