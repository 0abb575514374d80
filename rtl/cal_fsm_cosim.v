// Flat-vector wrapper of cal_fsm for the ngspice d_cosim model.

// vlnggen maps the ports by declaration order, and d_cosim sends each vector
// most significant bit first. The instance lists are therefore
//   inputs  [cmp rst_n clk]
//   outputs [done cmp_en cmp_clk code5 code4 code3 code2 code1 code0]
module cal_fsm_cosim (
    input  [2:0] din,   // {cmp, rst_n, clk}
    output [8:0] dout   // {done, cmp_en, cmp_clk, code[5:0]}
);

    cal_fsm fsm (
        .clk     (din[0]),
        .rst_n   (din[1]),
        .cmp     (din[2]),
        .code    (dout[5:0]),
        .cmp_clk (dout[6]),
        .cmp_en  (dout[7]),
        .done    (dout[8])
    );

endmodule
