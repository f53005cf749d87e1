// Top of channel_ctrl for d_cosim under Verilator, with the ports packed into two vectors.

module channel_ctrl_cosim (
  input  logic [9:0] din,  // {fuse[4:0], cmp, tm, pd, rst_n, clk}
  output logic [7:0] dout  // {done, run, half, code[4:0]}
);

  logic [4:0] code;
  logic       half, run, done;

  channel_ctrl ctrl (
    .clk   (din[0]),
    .rst_n (din[1]),
    .pd    (din[2]),
    .tm    (din[3]),
    .cmp   (din[4]),
    .fuse  (din[9:5]),
    .code  (code),
    .half  (half),
    .run   (run),
    .done  (done)
  );

  // The vlnggen shim reports an output only when it differs from the last
  // value it sent, and that record outlives a reset of the ngspice run. Every
  // output is held low during reset so that both sides agree again.
  assign dout = din[1] ? {done, run, half, code} : 8'b0;

endmodule
