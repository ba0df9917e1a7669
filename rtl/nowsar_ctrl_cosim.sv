`timescale 1ns/1ps
// nowsar_ctrl_cosim: the controller as ngspice's d_cosim sees it (Icarus Verilog, ivlng).
//
// d_cosim connects the top module's ports by position: all inputs in declaration order, then
// all outputs in declaration order, and within each vector the most significant bit first. The
// Icarus shim carries each port in one 32-bit word, so no port may be wider than 32 bits: the
// one input vector takes 3 bits, and the outputs take two vectors (29 + 27 bits).
//
//   d_in  (3):  din  = {cmp, pd, clk}
//   d_out (56): dana = {trk, cal, cmp_en, wake, step, dac_p[8:0], dac_n[8:0],
//                       mv_p[8:6], mv_n[8:6]}                                         (29)
//               dobs = {code[9:0], valid, raw[9:0], off[5:0]}                        (27)
//
// so the node lists of the A-device read, in order:
//   [cmp pd clk]
//   [trk cal cmp_en wake step dp8..dp0 dn8..dn0 mp8..mp6 mn8..mn6 c9..c0 valid r9..r0 o5..o0]
// (bench/ctrl_cosim.inc wraps this as the subcircuit nowsar_ctrl_xs). off is two's complement,
// o5 its sign.
module nowsar_ctrl_cosim (
    input  logic [2:0]  din,
    output logic [28:0] dana,
    output logic [26:0] dobs
);
    logic       trk, cal, cmp_en, wake, step, valid;
    logic [8:0] dac_p, dac_n;
    logic [8:6] mv_p, mv_n;
    logic [9:0] code, raw;
    logic [5:0] off;

    nowsar_ctrl u_ctrl (
        .clk(din[0]), .pd(din[1]), .cmp(din[2]),
        .trk, .cal, .cmp_en, .wake, .step, .dac_p, .dac_n, .mv_p, .mv_n, .code, .valid, .raw, .off
    );

    assign dana = {trk, cal, cmp_en, wake, step, dac_p, dac_n, mv_p, mv_n};
    assign dobs = {code, valid, raw, off};
endmodule
