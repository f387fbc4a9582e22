// Sequencer that calibrates the four sites against site A and digitises gradient readings.
module gyrat_seq (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               enable,
  input  logic               skip_cal,
  input  logic        [1:0]  average,
  input  logic               read,
  input  logic        [1:0]  site_p,
  input  logic        [1:0]  site_q,
  input  logic        [1:0]  offset_sel,
  input  logic               offset_we,
  input  logic        [10:0] offset_wdata,
  output logic        [10:0] offset_rdata,
  output logic signed [12:0] gradient,
  output logic signed [11:0] reading,
  output logic               busy,
  output logic               cal_done,
  output logic               valid,
  output logic               overrange,
  output logic        [3:0]  sel,
  output logic        [8:0]  dac,
  output logic               strobe,
  output logic               dither,
  output logic               dither_quarter,
  output logic               en_a,
  input  logic               decision
);

  localparam int WaitCycles   = 48;
  localparam int SettleCycles = 16;
  localparam int LastTrial    = 9;   // cycle 0 of a search presets the MSB trial, 1 to 9 decide

  // Searches a conversion, from average. The reserved value 2'd3 acts as 2'd0.
  localparam logic [1:0] TwoSearches       = 2'd0;
  localparam logic [1:0] EightSearches     = 2'd1;
  localparam logic [1:0] ThirtyTwoSearches = 2'd2;

  typedef enum logic [1:0] {WAIT, IDLE, SETTLE, SEARCH} phase_t;

  // STATE
  phase_t            phase;
  logic        [5:0] count;
  logic              started;        // first edge after reset release seen
  logic              enable_q;
  logic              read_q;
  logic              pending;        // calibration still owed
  logic              calibrating;
  logic              at_q;           // reading has moved on to site q
  logic        [1:0] site;
  logic        [1:0] site_q_held;
  logic              trial;
  logic        [1:0] mode;           // average latched at the start of a calibration or reading
  logic        [4:0] search_index;   // search within the conversion
  logic       [13:0] total;          // rounding half plus the results so far
  logic              rail_seen;

  // OFFSETS AND CALIBRATION SCRATCH
  logic        [9:0] code_a;
  logic signed [10:0] diff_b, diff_c;
  logic signed [10:0] offset_b, offset_c, offset_d;
  logic signed [11:0] partial;

  // DECODE
  logic              enable_rise, read_rise, converting, abort;
  logic              search_end, rail, last_search;
  logic        [1:0] average_mode;
  logic        [4:0] final_index;
  logic       [13:0] rounding_half, sum;
  logic        [8:0] trial_bit, trial_next;
  logic        [9:0] code;
  logic signed [10:0] site_offset, code_difference;
  logic signed [11:0] corrected;
  logic signed [12:0] difference;

  function automatic logic [3:0] onehot(input logic [1:0] index);
    onehot = 4'b0001 << index;
  endfunction

  assign enable_rise = enable & ~enable_q;
  assign read_rise   = read & ~read_q;
  assign converting  = (phase == SETTLE) || (phase == SEARCH);
  assign abort       = ~enable & converting;
  assign search_end  = (phase == SEARCH) && (count == LastTrial);

  // The ninth decision completes the result, which trial_next then holds.
  assign trial_bit  = 9'h100 >> (count - 1'b1);
  assign trial_next = (dac & ~trial_bit) | (decision ? trial_bit : 9'd0) | (trial_bit >> 1);
  assign rail       = (trial_next == 9'd0) || (trial_next == 9'd511);

  // The code is the mean of the N results in half-LSB units, 2*sum/N, rounded half up: the
  // shift drops log2(N/2) bits, and the total starts at half the weight of the lowest bit kept
  // (2 at 8 searches, 8 at 32, none at two, where the code is the plain sum).
  assign average_mode = (average == 2'd3) ? TwoSearches : average;

  always_comb begin
    case (mode)
      EightSearches: begin
        final_index   = 5'd7;
        rounding_half = 14'd2;
      end
      ThirtyTwoSearches: begin
        final_index   = 5'd31;
        rounding_half = 14'd8;
      end
      default: begin
        final_index   = 5'd1;
        rounding_half = 14'd0;
      end
    endcase
  end

  assign last_search = search_index == final_index;
  assign sum         = total + {5'd0, trial_next};

  assign code = (mode == EightSearches)     ? sum[11:2] :
                (mode == ThirtyTwoSearches) ? sum[13:4] : sum[9:0];

  always_comb begin
    case (site)
      2'd1:    site_offset = offset_b;
      2'd2:    site_offset = offset_c;
      2'd3:    site_offset = offset_d;
      default: site_offset = '0;
    endcase
  end

  assign code_difference = $signed({1'b0, code}) - $signed({1'b0, code_a});
  assign corrected       = $signed({2'b00, code}) - site_offset;
  assign difference      = corrected - partial;

  // OUTPUTS
  always_comb begin
    case (offset_sel)
      2'd1:    offset_rdata = offset_b;
      2'd2:    offset_rdata = offset_c;
      2'd3:    offset_rdata = offset_d;
      default: offset_rdata = '0;
    endcase
  end

  assign busy = (phase != IDLE) || (enable && pending);
  assign en_a = enable & started;

  // The two low bits of the search index are the dither legs, so the level in quarter LSB,
  // 2*dither + dither_quarter, runs 0, 2, 1, 3 at 8 and 32 searches and 0, 2 at two: the half
  // leg alternates at every count, and every four searches use each level once.
  assign dither         = search_index[0];
  assign dither_quarter = search_index[1];

  // The trial flag changes only at the rising edge, while the inverted clock is low, so strobe cannot glitch.
  // Enable falling mid-trial ends the strobe at once instead of at the next edge.
  assign strobe = trial & ~clk & enable;

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= WAIT;
      count        <= '0;
      started      <= 1'b0;
      enable_q     <= 1'b0;
      read_q       <= 1'b0;
      pending      <= 1'b0;
      calibrating  <= 1'b0;
      at_q         <= 1'b0;
      site         <= '0;
      site_q_held  <= '0;
      trial        <= 1'b0;
      mode         <= TwoSearches;
      search_index <= '0;
      total        <= '0;
      rail_seen    <= 1'b0;
      code_a       <= '0;
      diff_b       <= '0;
      diff_c       <= '0;
      offset_b     <= '0;
      offset_c     <= '0;
      offset_d     <= '0;
      partial      <= '0;
      gradient     <= '0;
      reading      <= '0;
      cal_done     <= 1'b0;
      valid        <= 1'b0;
      overrange    <= 1'b0;
      sel          <= 4'b1111;
      dac          <= '0;
    end else begin
      started  <= 1'b1;
      enable_q <= enable;
      read_q   <= read;
      if (!started)
        pending <= ~skip_cal;

      // offset writes
      if (offset_we && !(calibrating && converting)) begin
        case (offset_sel)
          2'd1:    offset_b <= offset_wdata;
          2'd2:    offset_c <= offset_wdata;
          2'd3:    offset_d <= offset_wdata;
          default: ;
        endcase
      end

      if (!enable)
        valid <= 1'b0;

      if (enable_rise) begin
        phase        <= WAIT;
        count        <= '0;
        sel          <= 4'b1111;
        trial        <= 1'b0;
        search_index <= '0;
      end else if (abort) begin
        phase        <= IDLE;
        count        <= '0;
        sel          <= 4'b1111;
        trial        <= 1'b0;
        search_index <= '0;
      end else begin
        case (phase)
          WAIT: begin
            sel <= 4'b1111;
            if (count == WaitCycles - 1) begin
              phase <= IDLE;
              count <= '0;
            end else begin
              count <= count + 1'b1;
            end
          end

          IDLE: begin
            if (!enable) begin
              sel <= 4'b1111;
            end else if (pending) begin
              calibrating <= 1'b1;
              mode        <= average_mode;
              site        <= 2'd0;
              sel         <= sel | onehot(2'd0);
              phase       <= SETTLE;
              count       <= '0;
            end else if (read_rise) begin
              calibrating <= 1'b0;
              mode        <= average_mode;
              at_q        <= 1'b0;
              site        <= site_p;
              site_q_held <= site_q;
              sel         <= sel | onehot(site_p);
              valid       <= 1'b0;
              overrange   <= 1'b0;
              rail_seen   <= 1'b0;
              phase       <= SETTLE;
              count       <= '0;
            end
          end

          // First settle cycle keeps the old site on as well, then the new site alone.
          SETTLE: begin
            sel <= onehot(site);
            if (count == SettleCycles - 1) begin
              phase <= SEARCH;
              count <= '0;
              dac   <= 9'h100;
              total <= rounding_half;
            end else begin
              count <= count + 1'b1;
            end
          end

          // The MSB trial code is set a whole cycle before its strobe, because the step into
          // code 256 (the 255 to 256 carry moves all nine bits) is the slowest the DAC makes.
          SEARCH: begin
            if (count == 0) begin
              trial <= 1'b1;
              count <= count + 1'b1;
            end else if (!search_end) begin
              dac   <= trial_next;
              count <= count + 1'b1;
            end else begin
              count <= '0;
              trial <= 1'b0;
              if (!calibrating && rail)
                rail_seen <= 1'b1;

              if (!last_search) begin
                total        <= sum;
                search_index <= search_index + 1'b1;
                dac          <= 9'h100;
              end else begin
                search_index <= '0;
                dac          <= trial_next;

                // calibration store
                if (calibrating) begin
                  case (site)
                    2'd0: code_a <= code;
                    2'd1: diff_b <= code_difference;
                    2'd2: diff_c <= code_difference;
                    2'd3: begin
                      offset_b <= diff_b;
                      offset_c <= diff_c;
                      offset_d <= code_difference;
                      cal_done <= 1'b1;
                      pending  <= 1'b0;
                    end
                  endcase
                  if (site == 2'd3) begin
                    phase <= IDLE;
                  end else begin
                    site  <= site + 1'b1;
                    sel   <= sel | onehot(site + 1'b1);
                    phase <= SETTLE;
                  end

                // reading store
                end else if (!at_q && site_q_held != site) begin
                  partial <= corrected;
                  at_q    <= 1'b1;
                  site    <= site_q_held;
                  sel     <= sel | onehot(site_q_held);
                  phase   <= SETTLE;
                end else begin
                  reading   <= at_q ? partial : corrected;
                  gradient  <= at_q ? difference : 13'sd0;
                  valid     <= 1'b1;
                  overrange <= rail_seen | rail;
                  phase     <= IDLE;
                end
              end
            end
          end

          default: phase <= IDLE;
        endcase
      end
    end
  end

endmodule
