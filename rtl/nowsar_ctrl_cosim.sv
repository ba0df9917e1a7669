`timescale 1ns/1ps
// The nowsar controller as ngspice's d_cosim sees it through Icarus (ivlng).
module nowsar_ctrl_cosim (
    input  logic [2:0]  din,     // {cmp, pd, clk}
    output logic [28:0] dana,    // outputs to the analog blocks
    output logic [26:0] dobs     // code, valid and the bench ports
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

    // d_cosim connects ports by position, MSB first, and Icarus carries each port in one 32-bit
    // word, so the outputs are split into two vectors (bench/ctrl_cosim.inc lists the nodes).
    assign dana = {trk, cal, cmp_en, wake, step, dac_p, dac_n, mv_p, mv_n};
    assign dobs = {code, valid, raw, off};
endmodule
