// Sign decoder and search against a lowpass phase model, tone leading and lagging in both orders
`timescale 1ns / 1ps
module sign_decoder_tb;

  localparam real ClockNs = 125.0;
  localparam real ToneHz = 2.0e6;
  localparam real Q = 2.0;
  localparam real Pi = 3.14159265358979;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       sign = 1'b0;
  logic [1:0] bw = 2'b10;
  logic [6:0] code;
  logic [1:0] bw_out;
  logic       half, tone, az, strobe, cal, cal_done;

  cal_ctrl dut (.*);

  always #(ClockNs / 2) clk = !clk;

  // lock: the fractional code where fo equals the tone; flip_trial: one search decision read wrong
  real    lock;
  integer flip_trial;
  integer trial_index;
  real    az_time;
  integer failures = 0;
  real    released;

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

  // the lowpass model is phased to the tone's rising edges
  real tone_time;
  always @(posedge tone) tone_time = $realtime;
  always @(negedge az) az_time = $realtime - tone_time;

  always @(posedge strobe) begin
    real difference;
    difference = lowpass($realtime - tone_time, centre(code)) - lowpass(az_time - 500.0, centre(code));
    #5 sign = difference > 0.0;
    if (trial_index == flip_trial && dut.count < 8'd112) sign = !sign;
  end

  // count trials by the code steps of the search
  always @(code) if (!cal_done) trial_index = trial_index + 1;

  // the search result before the votes
  logic [6:0] searched;
  always @(posedge clk) if (dut.count == 8'd112) searched = dut.kept;

  task automatic run(input real at_lock, input integer flip, input integer expected, input string label);
    lock = at_lock;
    flip_trial = flip;
    trial_index = 0;
    rst_n = 1'b0;
    #(3 * ClockNs);
    rst_n = 1'b1;
    released = $realtime;
    wait (cal_done);
    if ($realtime - released > 152.0 * ClockNs || $realtime - released < 151.0 * ClockNs) begin
      failures = failures + 1;
      $display("FAIL %s: CAL_DONE %0.1f ns after reset release", label, $realtime - released);
    end
    #(2 * ClockNs);
    if (code !== 7'(expected)) begin
      failures = failures + 1;
      $display("FAIL %s: code %0d, expected %0d", label, code, expected);
    end else begin
      $display("pass %s: code %0d", label, code);
    end
    if (flip >= 0 && searched === 7'(expected)) begin
      failures = failures + 1;
      $display("FAIL %s: the flipped decision left the search unchanged", label);
    end
    if (bw_out !== bw || half !== 1'b1 || cal !== 1'b0) begin
      failures = failures + 1;
      $display("FAIL %s: run-mode outputs bw %b half %b cal %b", label, bw_out, half, cal);
    end
  endtask

  initial begin
    // first trial 64 leads (fo above), then lags
    run(60.3, -1, 60, "lead then lag");
    // first trial 64 lags, then 96 leads
    run(70.4, -1, 70, "lag then lead");
    run(0.2, -1, 0, "bottom of range");
    run(126.7, -1, 126, "top of range");
    // one wrong search decision, undone by the votes
    run(60.3, 7, 60, "last bit wrongly kept, stepped down");
    run(61.3, 7, 61, "last bit wrongly rejected, stepped up");
    run(64.3, 1, 64, "MSB wrongly rejected next to the lock, stepped up");
    $display("sign_decoder_failures = %0d", failures);
    $finish;
  end

endmodule
