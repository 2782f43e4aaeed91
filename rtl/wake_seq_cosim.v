// d_cosim wrapper of wake_seq for ngspice (built by `ngspice vlnggen`): one input
// vector and one output vector, since vlnggen orders ports by its own rule.
//   din[2] = por, din[1] = pd, din[0] = clk;  dout[0] = ready
`timescale 1ns / 1ps
module wake_seq_cosim (
    input  wire [2:0] din,
    output wire [0:0] dout
);
    wake_seq #(.COUNT(100)) u_seq (
        .clk  (din[0]),
        .por  (din[2]),
        .pd   (din[1]),
        .ready(dout[0])
    );
endmodule
