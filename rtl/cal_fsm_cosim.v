// Flat-vector wrapper of cal_fsm for the ngspice d_cosim model.

// vlnggen maps the ports by declaration order, and d_cosim sends each vector
// most significant bit first. The instance lists are therefore
//   inputs  [cmp rst_n clk]
//   outputs [done cmp_en cmp_clk test round_fine round_coarse f2 f1 f0 c5 c4 c3 c2 c1 c0]
module cal_fsm_cosim (
    input  [2:0]  din,   // {cmp, rst_n, clk}
    output [14:0] dout   // {done, cmp_en, cmp_clk, test, round_fine, round_coarse, fine[2:0], code[5:0]}
);

    cal_fsm fsm (
        .clk          (din[0]),
        .rst_n        (din[1]),
        .cmp          (din[2]),
        .code         (dout[5:0]),
        .fine         (dout[8:6]),
        .round_coarse (dout[9]),
        .round_fine   (dout[10]),
        .test         (dout[11]),
        .cmp_clk      (dout[12]),
        .cmp_en       (dout[13]),
        .done         (dout[14])
    );

endmodule
