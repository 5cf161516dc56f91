// Sign decoder, search and votes against a lowpass phase model, with chosen pairs read wrong
`timescale 1ns / 1ps
module sign_decoder_tb;

  localparam real ClockNs = 125.0;
  localparam real ToneHz = 2.0e6;
  localparam real Q = 2.0;
  localparam real Pi = 3.14159265358979;

  // tone periods from reset release: the search decides on the last of each four, each vote window
  // drops its first pair and counts the next four
  localparam int TrialPeriods = 4;
  localparam int Trials = 7;
  localparam int VotePeriods = 5;
  localparam int FirstVote = Trials * TrialPeriods;
  localparam int SecondVote = FirstVote + VotePeriods;
  localparam int DoneClocks = 153;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       sign = 1'b0;
  logic [1:0] bw = 2'b10;
  logic [6:0] code;
  logic [1:0] bw_out;
  logic       half, tone, az, strobe, cal, cal_done;

  cal_ctrl dut (.*);

  always #(ClockNs / 2) clk = !clk;

  // lock: the fractional code where fo equals the tone; wrong: pairs whose sign is inverted
  real         lock;
  logic [63:0] wrong;
  integer      pair;
  integer      failures = 0;
  real         released;
  real         tone_time;
  real         az_time;
  real         az_rise;
  real         code_time;
  real         first_tone_ns;
  logic        first_tone_seen;
  logic [6:0]  searched;

  function automatic real lowpass(input real t, input real fo);
    real w, wo, lag;
    w = 2.0 * Pi * ToneHz;
    wo = 2.0 * Pi * fo;
    lag = $atan2(w * wo / Q, wo * wo - w * w);
    return $sin(w * t * 1.0e-9 - lag);
  endfunction

  function automatic real centre(input integer at_code);
    return ToneHz * (64.0 + at_code) / (64.0 + lock);
  endfunction

  function automatic bit counted(input integer index);
    if (index < FirstVote) return index % TrialPeriods == TrialPeriods - 1;
    return (index - FirstVote) % VotePeriods != 0;
  endfunction

  // the lowpass model is phased to the tone's rising edges
  always @(posedge tone) tone_time = $realtime;
  always @(negedge tone) if (!first_tone_seen) begin
    first_tone_ns = $realtime - tone_time;
    first_tone_seen = 1'b1;
  end
  always @(posedge az) az_rise = $realtime;
  always @(negedge az) az_time = $realtime - tone_time;
  always @(code) code_time = $realtime;

  always @(posedge strobe) begin
    real difference;
    difference = lowpass($realtime - tone_time, centre(code)) - lowpass(az_time - 500.0, centre(code));
    if (counted(pair) && !(az_rise > code_time && az_rise > released)) begin
      failures = failures + 1;
      $display("FAIL pair %0d is counted but has no auto-zero after the last code step", pair);
    end
    if (pair == FirstVote + 1) searched = code;
    #5 sign = (difference > 0.0) ^ wrong[pair];
    pair = pair + 1;
  end

  task automatic run(input real at_lock, input logic [63:0] inverted, input integer expected,
                     input integer expected_search, input string label);
    lock = at_lock;
    wrong = inverted;
    rst_n = 1'b0;
    #(3 * ClockNs);
    @(negedge clk);
    pair = 0;
    first_tone_seen = 1'b0;
    rst_n = 1'b1;
    released = $realtime;
    wait (cal_done);
    if ($realtime - released > DoneClocks * ClockNs || $realtime - released < (DoneClocks - 1) * ClockNs) begin
      failures = failures + 1;
      $display("FAIL %s: CAL_DONE %0.1f ns after reset release", label, $realtime - released);
    end
    if (first_tone_ns != 2.0 * ClockNs) begin
      failures = failures + 1;
      $display("FAIL %s: first tone pulse %0.1f ns wide", label, first_tone_ns);
    end
    #(2 * ClockNs);
    if (code !== 7'(expected)) begin
      failures = failures + 1;
      $display("FAIL %s: code %0d, expected %0d", label, code, expected);
    end else begin
      $display("pass %s: code %0d", label, code);
    end
    if (expected_search >= 0 && searched !== 7'(expected_search)) begin
      failures = failures + 1;
      $display("FAIL %s: search ended at %0d, expected %0d", label, searched, expected_search);
    end
    if (bw_out !== bw || half !== 1'b1 || cal !== 1'b0) begin
      failures = failures + 1;
      $display("FAIL %s: run-mode outputs bw %b half %b cal %b", label, bw_out, half, cal);
    end
  endtask

  // wrong pairs of each vote window, given as the dropped pair and the four counted ones
  function automatic logic [63:0] first_window(input logic [4:0] pairs);
    return 64'(pairs) << FirstVote;
  endfunction

  function automatic logic [63:0] second_window(input logic [4:0] pairs);
    return 64'(pairs) << SecondVote;
  endfunction

  initial begin
    // fo above the first trial 64, then below
    run(60.3, 0, 60, 60, "lead then lag");
    // fo below 64, then above 96
    run(70.4, 0, 70, 70, "lag then lead");
    run(0.2, 0, 0, 0, "bottom of range");
    run(126.7, 0, 126, 126, "top of range");
    run(-0.6, 0, 0, 0, "below the range, no step down from 0");
    run(127.4, 0, 127, 127, "above the range, no code above 127");

    // one wrong search decision, undone by the votes
    run(60.3, 64'(1) << 27, 60, 61, "last bit wrongly kept, stepped down");
    run(61.3, 64'(1) << 27, 61, 60, "last bit wrongly rejected, stepped up");
    run(64.3, 64'(1) << 3, 64, 63, "MSB wrongly rejected next to the lock, stepped up");

    // Split votes at the search result 60, where every pair reads below, and at 61, where every
    // pair reads above. Bit 0 of each window is its dropped pair, bits 1 to 4 its counted pairs.
    run(60.5, first_window(5'b00110), 60, 60, "first vote 2 to 2, stays");
    run(60.5, first_window(5'b01110), 59, 60, "first vote 3 to 1, steps down");
    run(60.5, first_window(5'b10000), 60, 60, "first vote 1 to 3, stays");
    run(60.5, second_window(5'b00110), 60, 60, "second vote 2 to 2, stays");
    run(60.5, second_window(5'b11100), 61, 60, "second vote 3 to 1, steps up");
    run(60.5, second_window(5'b00010), 60, 60, "second vote 1 to 3, stays");
    run(60.5, first_window(5'b01011), 60, 60, "first vote 2 to 2 with the dropped pair wrong, stays");
    run(60.5, second_window(5'b10101), 60, 60, "second vote 2 to 2 with the dropped pair wrong, stays");
    run(60.5, first_window(5'b00001) | second_window(5'b00001), 60, 60, "both dropped pairs wrong, stays");
    run(60.5, first_window(5'b11110) | second_window(5'b11110), 59, 60, "both votes wrong, steps down only");
    $display("sign_decoder_failures = %0d", failures);
    $finish;
  end

endmodule
