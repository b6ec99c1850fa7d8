`timescale 1ns/1ps
// euplo_cal_cosim: euplo_cal for ngspice's d_cosim (simulation="ivlng"), with one input vector and
// one output vector. d_cosim numbers a vector's bits MSB first, so the instance lists them as
//   a... [clk rst_n en cmp] [d5 d4 d3 d2 d1 d0 cal cmp_en done] model
// It must be the only top-level module of the .vvp: the shim takes the first one it finds.
module euplo_cal_cosim (
    input  wire [3:0] ins,    // {clk, rst_n, en, cmp}
    output wire [8:0] outs    // {d[5:0], cal, cmp_en, done}
);

    euplo_cal u_cal (
        .clk    (ins[3]),
        .rst_n  (ins[2]),
        .en     (ins[1]),
        .cmp    (ins[0]),
        .d      (outs[8:3]),
        .cal    (outs[2]),
        .cmp_en (outs[1]),
        .done   (outs[0])
    );

endmodule
