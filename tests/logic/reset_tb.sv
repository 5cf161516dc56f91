// Reset test: every output of the calibration logic is known in reset and for 200 clocks after it
`timescale 1ns / 1ps
module reset_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       sign = 1'b0;
  logic [1:0] bw = 2'b11;
  logic [6:0] code;
  logic [1:0] bw_out;
  logic       half, tone, az, strobe, cal, cal_done;
  integer     unknowns = 0;

  cal_ctrl dut (.*);

  always #62.5 clk = !clk;

  // the latch output toggles from the first strobe on
  always @(posedge strobe) #5 sign = !sign;

  task automatic check(input string when);
    if ((^{code, bw_out, half, tone, az, strobe, cal, cal_done}) === 1'bx) begin
      unknowns = unknowns + 1;
      $display("unknown output %s at %0t: %b", when, $realtime,
               {code, bw_out, half, tone, az, strobe, cal, cal_done});
    end
  endtask

  initial begin
    // an edge on the asynchronous reset before the first clock
    #0.5 rst_n = 1'b0;
    #0.5 check("in reset");
    repeat (3) @(negedge clk) check("in reset");
    rst_n = 1'b1;
    repeat (200) @(negedge clk) check("after release");
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
