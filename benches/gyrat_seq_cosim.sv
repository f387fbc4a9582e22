// Synthesised sequencer with a firmware model, run inside the system testbench through d_cosim.
`timescale 1ns/10ps

module gyrat_seq_cosim (
  input  wire [5:0]  from_spice,
  output wire [20:0] to_spice
);

  // PORT MAPPING
  // d_cosim hands the first node of a vector to its most significant bit.
  wire        clk, rst_n, enable, skip_cal, second_run, decision;
  wire [10:0] offset_rdata;
  wire [12:0] gradient;
  wire [11:0] reading;
  wire        busy, cal_done, valid, overrange, strobe, dither, dither_quarter, en_a;
  wire [3:0]  sel;
  wire [8:0]  dac;
  reg         read = 1'b0;
  reg  [1:0]  site_p = 2'd0, site_q = 2'd0, offset_sel = 2'd0;
  reg         offset_we = 1'b0;
  reg  [1:0]  average = 2'd0;          // the system bench converts at 2 searches
  reg  [10:0] offset_wdata = 11'd0;
  reg         started = 1'b0;

  assign {clk, rst_n, enable, skip_cal, second_run, decision} = from_spice;

  // The Verilator shim keeps the last outputs it sent across an ngspice reset, so every output is
  // held low for the first nanosecond of each run to make the first real level an event.
  // The output bridges drive a fixed 1.2 V while VDDL still ramps. Holding the outputs low through
  // the ramp instead stopped the ff_hot run with "timestep too small" at their release.
  wire [20:0] outputs = {en_a, sel, dac, strobe, dither, dither_quarter, busy, cal_done, valid,
                         overrange};
  assign to_spice = started ? outputs : 21'd0;
  initial #1 started = 1'b1;

  gyrat_seq_gates sequencer (
    .clk            (clk),
    .rst_n          (rst_n),
    .enable         (enable),
    .skip_cal       (skip_cal),
    .average        (average),
    .read           (read),
    .site_p         (site_p),
    .site_q         (site_q),
    .offset_sel     (offset_sel),
    .offset_we      (offset_we),
    .offset_wdata   (offset_wdata),
    .offset_rdata   (offset_rdata),
    .gradient       (gradient),
    .reading        (reading),
    .busy           (busy),
    .cal_done       (cal_done),
    .valid          (valid),
    .overrange      (overrange),
    .sel            (sel),
    .dac            (dac),
    .strobe         (strobe),
    .dither         (dither),
    .dither_quarter (dither_quarter),
    .en_a           (en_a),
    .decision       (decision)
  );

  function automatic string site_name(input [3:0] mask);
    case (mask)
      4'b0001: return "A";
      4'b0010: return "B";
      4'b0100: return "C";
      4'b1000: return "D";
      default: return "X";
    endcase
  endfunction

  function automatic string letter(input [1:0] site);
    return site == 2'd0 ? "A" : site == 2'd1 ? "B" : site == 2'd2 ? "C" : "D";
  endfunction

  // FIRMWARE MODEL
  // The first run reads site B against site A once calibrated and saves the offsets; the second
  // run, started with skip_cal, writes them back before its reading.
  // $fopen inside the Verilator shim aborts ngspice with a double free, so the offsets travel
  // through $writememh and $readmemh. Bit 11 marks a stored word, which a missing file leaves clear.
  integer index;
  reg [11:0] saved [1:3];

  task automatic read_offsets;
    for (index = 1; index <= 3; index = index + 1) begin
      @(negedge clk) offset_sel = index[1:0];
      @(negedge clk) $display("seq: offset site=%0s value=%0d", letter(index[1:0]), $signed(offset_rdata));
      saved[index] = {1'b1, offset_rdata};
    end
    offset_sel = 2'd0;
  endtask

  initial begin
    @(posedge rst_n);
    if (second_run) begin
      for (index = 1; index <= 3; index = index + 1)
        saved[index] = 12'd0;
      $readmemh("offsets.txt", saved);
      if (!(saved[1][11] && saved[2][11] && saved[3][11])) begin
        // $finish leaves ngspice waiting on the d_cosim thread, so the harness reports and
        // idles, and the unreadable line fails the system figures.
        $display("seq: error no offsets from the first run");
        wait (0);
      end
      repeat (4) @(negedge clk);
      for (index = 1; index <= 3; index = index + 1) begin
        @(negedge clk);
        offset_sel = index[1:0];
        offset_wdata = saved[index][10:0];
        offset_we = 1'b1;
        @(negedge clk) offset_we = 1'b0;
      end
      read_offsets();
    end else begin
      wait (cal_done === 1'b1);
    end

    wait (busy === 1'b0);
    repeat (2) @(negedge clk);
    site_p = 2'd1;
    site_q = 2'd0;
    read = 1'b1;
    @(negedge clk) read = 1'b0;
    wait (valid === 1'b1);
    $display("seq: reading t_ns=%0.1f p=%0s q=%0s gradient=%0d reading=%0d overrange=%0d", $realtime,
             letter(site_p), letter(site_q), $signed(gradient), $signed(reading), overrange);

    if (!second_run) begin
      read_offsets();
      $writememh("offsets.txt", saved);
    end
    $display("seq: done t_ns=%0.1f", $realtime);
  end

  // SEARCH LOG
  // A search opens with the MSB trial (code 256, which no later trial repeats). Its result is the
  // ninth trial code with the ninth decision in bit 0, read at the rising edge that ends the search.
  integer   trials = 0;
  reg       search_dither = 1'b0;
  reg [8:0] last_trial = 9'd0;
  reg [3:0] search_sel = 4'd0;

  always @(negedge clk) begin
    #1;
    if (strobe === 1'b1) begin
      last_trial = dac;
      if (dac === 9'h100) begin
        trials = 1;
        search_dither = dither;
        search_sel = sel;
      end else if (trials > 0) begin
        trials = trials + 1;
      end
    end else begin
      trials = 0;
    end
  end

  always @(posedge clk) begin
    #1;
    if (trials == 9) begin
      $display("seq: search t_ns=%0.1f site=%0s dither=%0d code=%0d", $realtime, site_name(search_sel),
               search_dither, {last_trial[8:1], decision});
      trials = 0;
    end
  end

  // STATUS LOG
  reg last_cal_done = 1'b0;

  always @(posedge clk) begin
    if (cal_done !== last_cal_done)
      $display("seq: cal_done t_ns=%0.1f value=%0d", $realtime, cal_done);
    last_cal_done = cal_done;
  end

endmodule
