// Reset test: every register and output of the calibration logic is known in reset and in every clock after it
`timescale 1ns / 1ps
module reset_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       sign = 1'b0;
  logic [1:0] bw = 2'b11;
  logic [6:0] code;
  logic [1:0] bw_out;
  logic       half, tone, az, strobe, cal, cal_done;

  cal_ctrl dut (.*);

  always #62.5 clk = !clk;

  // the latch output toggles from the first strobe on
  always @(posedge strobe) #5 sign = !sign;

  // Registers are named one by one, because an unknown one can stay away from the outputs behind an
  // if. The bench compares this list with the registers that it finds in the RTL.
  localparam int Signals = 19;
  string      names[Signals] = '{
    "count", "sync", "kept", "trial", "votes", "no_step_up", "cal_done", "tone", "strobe", "az", "cal",
    "out.code", "out.bw_out", "out.half", "out.tone", "out.az", "out.strobe", "out.cal", "out.cal_done"};
  integer     first_seen[Signals];
  string      first_when[Signals];
  integer     samples = 0;

  task automatic check(input string when);
    logic found[Signals];
    found = '{$isunknown(dut.count), $isunknown(dut.sync), $isunknown(dut.kept), $isunknown(dut.trial),
              $isunknown(dut.votes), $isunknown(dut.no_step_up), $isunknown(dut.cal_done), $isunknown(dut.tone),
              $isunknown(dut.strobe), $isunknown(dut.az), $isunknown(dut.cal),
              $isunknown(code), $isunknown(bw_out), $isunknown(half), $isunknown(tone), $isunknown(az),
              $isunknown(strobe), $isunknown(cal), $isunknown(cal_done)};
    samples = samples + 1;
    for (int index = 0; index < Signals; index++)
      if (found[index] && first_seen[index] < 0) begin
        first_seen[index] = samples;
        first_when[index] = when;
      end
  endtask

  initial begin
    integer unknowns;
    for (int index = 0; index < Signals; index++) first_seen[index] = -1;

    // an edge on the asynchronous reset before the first clock
    #0.5 rst_n = 1'b0;
    #0.5 check("in reset");
    repeat (3) @(negedge clk) check("in reset");
    rst_n = 1'b1;
    repeat (120) @(negedge clk) check("after release");

    // reset again in the first vote, between clock edges, then run past CAL_DONE
    @(posedge clk) #20 rst_n = 1'b0;
    #1 check("in the second reset");
    repeat (2) @(negedge clk) check("in the second reset");
    rst_n = 1'b1;
    repeat (200) @(negedge clk) check("after the second release");

    unknowns = 0;
    for (int index = 0; index < Signals; index++)
      if (first_seen[index] >= 0) begin
        unknowns = unknowns + 1;
        $display("unknown %s from sample %0d (%s)", names[index], first_seen[index], first_when[index]);
      end
    $write("checked:");
    for (int index = 0; index < Signals; index++) $write(" %s", names[index]);
    $display("");
    $display("samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
