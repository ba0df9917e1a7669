`timescale 1ns/1ps
// nowsar_ctrl: conversion controller of the nowsar 10-bit differential SAR ADC.
//
// Clock: clk at 6.5 MHz (T = 153.8 ns), used on both edges. A conversion is 13 cycles (2.0 us).
// Within a conversion, rising edges r0..r9 are the comparator strobes (the analog clkgen makes
// cmp_clk = clk AND cmp_en) and the falling edges f0..f12 are the controller's:
//
//   f12 (of the conversion before)  trk = 0, cal = 0: the sampling instant; cmp_en = 1
//   r0..r9                          comparator strobes b9..b0 (cmp_en high across all ten)
//   f0..f8                          register cmp (1 = "P above N") as b9..b1 and set
//                                   dac_p[8-k] = cmp, dac_n[8-k] = !cmp at f(k)
//   f9                              register b0 and the raw code {dac_p, cmp}; DAC back to the
//                                   sampling state (all dac_p, dac_n = 0); trk = 1; cmp_en = 0
//   f11                             in a calibration conversion only: cal = 1 (input switches
//                                   open, topp-topn short closes) until f12
//   step                            rises at f0, f1, f2 (an MSB moves) and at f9 (the MSBs
//                                   return) and falls at the next rising edge; it triggers the
//                                   analog step timer (stepgen)
//   mv_p[k], mv_n[k] (k = 8, 7, 6)  high from the falling edge at which dac_p[k] (dac_n[k])
//                                   changes to the next rising edge: the MSB pair driver that the
//                                   bit moves steps through the reservoirs in that window and holds
//                                   its level outside it (the driver keeps no state of its own)
//
// Power-down (design review R4): pd is an asynchronous reset. pd = 1 sets at once every output
// to its power-down state: trk, cal, cmp_en, wake, step, dac_p, dac_n, code, valid all 0. The
// release of pd passes a two-flop synchroniser clocked on the falling edges of clk; the first
// falling edge after it acts as an f9 that takes no code: wake = 1 (reservoir division, A halves
// and LSBs to vref) and trk = 1 together. Then 3 cycles of track (cal from f11), four calibration
// conversions, and converting continuously while pd = 0.
//
// Offset (architecture section 1, design review R7): with S = (sum of the four calibration raw
// codes) - 2046, offset = (S + 2) >>> 2 in integer arithmetic (an arithmetic shift, so a tie
// goes upward), saturated to -31..+31. Every later code is clamp(raw - offset, 0, 1023).
//
// The code/valid handshake:
//   - code and valid change only at the falling edge f9 of a conversion, or at once on pd = 1.
//   - valid is a level. It rises at f9 of the first calibrated conversion, together with the
//     first calibrated code (the 68th falling edge after the release of pd, counting the
//     synchroniser's two: about 67.5 cycles = 10.4 us), and stays high until pd = 1.
//   - While valid = 1, code holds the latest calibrated result: sample it on any rising edge of
//     clk. A new code arrives every 13 cycles, at f9, i.e. 13 k cycles after valid rose.
//   - While valid = 0, code is 0. The calibration codes are never shown on code.
//   - pd = 1 clears code and valid at once (asynchronously): capture code BEFORE asserting pd.
//
// Bench outputs: raw (the last raw code, registered at every f9 that takes one, calibration
// conversions included) and off (the offset register, two's complement, 0 until the end of
// calibration) are observation ports for benches only; no analog block and no user reads them.
module nowsar_ctrl (
    input  logic              clk,
    input  logic              pd,      // power-down, asynchronous reset, active high
    input  logic              cmp,     // comparator decision: 1 = P above N
    output logic              trk,     // input switches track
    output logic              cal,     // calibration short phase (f11 to f12)
    output logic              cmp_en,  // comparator clock enable, high across r0..r9
    output logic              wake,    // reservoirs divided, bottom plates at sampling state
    output logic              step,    // trigger of the shared MSB step timer
    output logic        [8:0] dac_p,   // dac_p[k] = 1: P was above N at the decision for Ck
    output logic        [8:0] dac_n,   // mirror of dac_p; both 0 = sampling state
    output logic        [8:6] mv_p,    // MSB pair moved by dac_p[k] is stepping (see header)
    output logic        [8:6] mv_n,    // the same for dac_n[k]
    output logic        [9:0] code,    // calibrated code, 0..1023
    output logic              valid,   // code holds a calibrated result
    output logic        [9:0] raw,     // bench only: last raw code
    output logic        [5:0] off      // bench only: offset register, two's complement
);

    localparam logic [3:0] LAST_EDGE = 4'd12;  // f12: 13 cycles a conversion
    localparam logic [2:0] NCAL      = 3'd4;   // calibration conversions after each wake

    // ---- release synchroniser: pd asserts at once, releases after two falling edges
    logic sync1, run;
    always_ff @(negedge clk or posedge pd)
        if (pd) {run, sync1} <= 2'b00;
        else    {run, sync1} <= {sync1, 1'b1};

    // ---- state
    logic        [3:0]  ph;     // index k of the next falling edge f(k) of the conversion
    logic        [2:0]  ncal;   // calibration conversions finished since wake, 0..NCAL
    logic        [11:0] sum;    // sum of the first NCAL-1 calibration codes (max 3 * 1023)
    logic signed [5:0]  offset; // the offset register, -31..+31
    logic               s_n;    // step: toggles at a falling edge that starts a step
    logic               s_p;    // step: follows s_n at the next rising edge

    // ---- arithmetic on the raw code that the edge f9 takes
    logic        [9:0]  raw_new;
    logic signed [12:0] s_plus2;   // S + 2 = sum of the four codes - 2044, -2044..2048
    logic signed [10:0] q;         // (S + 2) >>> 2, -511..512
    logic signed [5:0]  off_new;   // q saturated to -31..+31
    logic signed [11:0] diff;      // raw - offset, -31..1054
    logic        [9:0]  code_new;  // clamped to 0..1023

    assign raw_new  = {dac_p, cmp};
    assign s_plus2  = $signed({1'b0, sum}) + $signed({3'b000, raw_new}) - 13'sd2044;
    assign q        = 11'(s_plus2 >>> 2);
    assign off_new  = (q > 11'sd31) ? 6'sd31 : (q < -11'sd31) ? -6'sd31 : 6'(q);
    assign diff     = $signed({2'b00, raw_new}) - 12'(offset);
    assign off      = offset;
    assign code_new = (diff < 12'sd0) ? 10'd0 : (diff > 12'sd1023) ? 10'd1023 : diff[9:0];

    // ---- falling edges: decisions, DAC, track, calibration, codes
    always_ff @(negedge clk or negedge run) begin
        if (!run) begin
            ph     <= 4'd9;       // the first edge after release acts as an f9
            ncal   <= 3'd0;
            sum    <= 12'd0;
            offset <= 6'sd0;
            raw    <= 10'd0;
            code   <= 10'd0;
            valid  <= 1'b0;
            trk    <= 1'b0;
            cal    <= 1'b0;
            cmp_en <= 1'b0;
            wake   <= 1'b0;
            dac_p  <= 9'd0;
            dac_n  <= 9'd0;
            s_n    <= 1'b0;
        end else begin
            ph <= (ph == LAST_EDGE) ? 4'd0 : ph + 4'd1;

            // f0..f8: decision b(9-k) sets C(8-k)
            for (int k = 0; k <= 8; k++)
                if (ph == 4'(8 - k)) begin
                    dac_p[k] <= cmp;
                    dac_n[k] <= ~cmp;
                end

            // step: an MSB moves at f0, f1, f2; the MSBs return at f9 (not at the wake edge)
            if (ph <= 4'd2 || (ph == 4'd9 && wake))
                s_n <= ~s_n;

            if (ph == 4'd9) begin
                trk    <= 1'b1;
                cmp_en <= 1'b0;
                dac_p  <= 9'd0;
                dac_n  <= 9'd0;
                if (!wake) begin
                    wake <= 1'b1;                  // the wake edge: no code to take
                end else begin
                    raw <= raw_new;
                    if (ncal != NCAL) begin       // a calibration conversion ends
                        ncal <= ncal + 3'd1;
                        if (ncal == NCAL - 3'd1) offset <= off_new;
                        else                     sum <= sum + 12'(raw_new);
                    end else begin
                        code  <= code_new;
                        valid <= 1'b1;
                    end
                end
            end

            if (ph == 4'd11)
                cal <= (ncal != NCAL);             // the coming conversion calibrates

            if (ph == LAST_EDGE) begin
                trk    <= 1'b0;                    // the sampling instant
                cal    <= 1'b0;
                cmp_en <= 1'b1;                    // strobes r0..r9 follow
            end
        end
    end

    // ---- rising edges: end of the step pulse and of the move flags
    logic [8:6] dp_r, dn_r;     // dac_p[8:6], dac_n[8:6] as at the last rising edge
    always_ff @(posedge clk or negedge run)
        if (!run) begin
            s_p  <= 1'b0;
            dp_r <= 3'd0;
            dn_r <= 3'd0;
        end else begin
            s_p  <= s_n;
            dp_r <= dac_p[8:6];
            dn_r <= dac_n[8:6];
        end

    assign step = s_n ^ s_p;
    // one input of each XOR changes at a time (a falling edge, then a rising one): no glitch
    assign mv_p = dac_p[8:6] ^ dp_r;
    assign mv_n = dac_n[8:6] ^ dn_r;

endmodule
