// d_cosim wrapper: one input vector and one output vector, so port order survives Verilator
module cal_top (
  input  logic [4:0]  in_bits,
  output logic [14:0] out_bits
);

  logic [6:0] code;
  logic [1:0] bw_out;
  logic       half, tone, az, strobe, cal, cal_done;

  cal_ctrl control (
    .clk      (in_bits[0]),
    .rst_n    (in_bits[1]),
    .sign     (in_bits[2]),
    .bw       (in_bits[4:3]),
    .code     (code),
    .bw_out   (bw_out),
    .half     (half),
    .tone     (tone),
    .az       (az),
    .strobe   (strobe),
    .cal      (cal),
    .cal_done (cal_done)
  );

  assign out_bits = {cal_done, cal, strobe, az, tone, half, bw_out, code};

endmodule
