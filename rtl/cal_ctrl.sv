// Start-up calibration of the biquad centre frequency.
// From the first clock after reset release the tone runs at CLK/4, a whole period at a time, and a
// successive-approximation search sets one code bit every 16 clocks, judging each trial on the
// detector pair that ends in its fourth tone period.
// Two votes of four decisions follow, at the final code and at the code above, so that one wrong
// decision in the search can still be undone in either direction.
module cal_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] bw,
  input  logic       sign,
  output logic [6:0] code,
  output logic [1:0] bw_out,
  output logic       half,
  output logic       tone,
  output logic       az,
  output logic       strobe,
  output logic       cal,
  output logic       cal_done
);

  localparam logic [7:0] SearchEnd = 8'd112;
  localparam logic [7:0] VoteLength = 8'd20;
  localparam logic [7:0] DoneCount = SearchEnd + 8'd2 * VoteLength;
  localparam logic [2:0] Majority = 3'd3;

  logic [7:0] count;
  logic [1:0] sync;
  logic [6:0] kept;
  logic [6:0] trial;
  logic [2:0] votes;
  logic       no_step_up;

  // retiming of the latch output
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], sign};
  end

  // the latch reads high when the lowpass sample rose across the pair, so fo is above the tone
  logic above;
  assign above = sync[1];

  // search decision at the end of each 16-clock trial
  logic [6:0] bit_mask;
  logic [6:0] search_result;
  assign bit_mask = 7'd64 >> count[6:4];
  assign search_result = above ? (trial & ~bit_mask) : trial;

  // votes: the first pair after a code change is dropped, the next four count
  logic       first_vote;
  logic [4:0] in_vote;
  logic       vote_ready;
  logic       last_vote;
  logic [2:0] votes_now;
  assign first_vote = count < SearchEnd + VoteLength;
  assign in_vote    = 5'(first_vote ? count - SearchEnd : count - (SearchEnd + VoteLength));
  assign vote_ready = (in_vote[1:0] == 2'd3) && (in_vote >= 5'd7);
  assign last_vote  = in_vote == 5'(VoteLength - 8'd1);
  assign votes_now  = votes + 3'(vote_ready && (first_vote ? above : !above));

  // The count starts on the second clock edge after release, once cal is high, so the first tone
  // period and the first trial get their whole four and sixteen clocks.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count      <= '0;
      kept       <= '0;
      trial      <= 7'd64;
      votes      <= '0;
      no_step_up <= 1'b0;
      cal_done   <= 1'b0;
    end else if (!cal_done) begin
      if (cal) count <= count + 8'd1;

      if (count < SearchEnd) begin
        if (count[3:0] == 4'd15) begin
          kept  <= search_result;
          trial <= (count == SearchEnd - 8'd1) ? search_result : (search_result | (bit_mask >> 1));
        end
      end else begin
        votes <= votes_now;
        if (last_vote) votes <= '0;

        // step down on three votes for above, else try the code above
        if (first_vote && last_vote) begin
          no_step_up <= 1'b1;
          if (votes_now >= Majority && kept != 7'd0) begin
            kept  <= kept - 7'd1;
            trial <= kept - 7'd1;
          end else if (kept != 7'd127) begin
            trial      <= kept + 7'd1;
            no_step_up <= 1'b0;
          end
        end

        // step up on three votes for below
        if (!first_vote && last_vote) begin
          cal_done <= 1'b1;
          if (!no_step_up && votes_now >= Majority) kept <= kept + 7'd1;
        end
      end
    end
  end

  // tone at CLK/4, strobe in the clock after its rising edge, auto-zero in the clock after its falling edge
  logic [1:0] next_phase;
  assign next_phase = 2'(cal ? count + 8'd1 : count);
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tone   <= 1'b0;
      strobe <= 1'b0;
      az     <= 1'b0;
    end else begin
      tone   <= !cal_done && count != DoneCount - 8'd1 && !next_phase[1];
      strobe <= !cal_done && count != DoneCount - 8'd1 && next_phase == 2'd1;
      az     <= !cal_done && count != DoneCount - 8'd1 && next_phase == 2'd2;
    end
  end

  // Calibration mode starts one clock after reset release, not in reset: the detector's cascode
  // gate then charges on a settled supply, and its npn13G2 stay below 1.5 V VCE during power-up.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) cal <= 1'b0;
    else        cal <= !cal_done;
  end

  assign code   = cal_done ? kept : trial;
  assign half   = cal_done;
  assign bw_out = cal ? 2'b01 : bw;

endmodule
