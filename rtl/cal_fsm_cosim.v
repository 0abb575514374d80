// Flat-vector wrapper of cal_fsm for the ngspice d_cosim model.

// vlnggen maps the ports by declaration order, and d_cosim sends each vector
// most significant bit first. The instance lists are therefore
//   inputs  [los_raw decision cmp rst_n clk]
//   outputs [done cmp_en cmp_clk test round_fine round_coarse
//            s3 s2 s1 s0 l3 l2 l1 l0 f2 f1 f0 c5 c4 c3 c2 c1 c0]
// with s for los_trim and l for la_trim.
module cal_fsm_cosim (
    input  [4:0]  din,   // {los_raw, decision, cmp, rst_n, clk}
    output [22:0] dout   // {done, cmp_en, cmp_clk, test, round_fine, round_coarse, los_trim[3:0], la_trim[3:0], fine[2:0], code[5:0]}
);

    cal_fsm fsm (
        .clk          (din[0]),
        .rst_n        (din[1]),
        .cmp          (din[2]),
        .decision     (din[3]),
        .los_raw      (din[4]),
        .code         (dout[5:0]),
        .fine         (dout[8:6]),
        .la_trim      (dout[12:9]),
        .los_trim     (dout[16:13]),
        .round_coarse (dout[17]),
        .round_fine   (dout[18]),
        .test         (dout[19]),
        .cmp_clk      (dout[20]),
        .cmp_en       (dout[21]),
        .done         (dout[22])
    );

endmodule
