`timescale 1ns/1ps
module ctl_power_tb;
    localparam real T = 153.8;            // 6.5 MHz
    localparam int  VOS = 5;              // comparator offset, half LSB

    logic clk = 1'b0, pd, cmp = 1'b0;     // pd: x until the first step
    logic trk, cal, cmp_en, wake, step, valid;
    logic [8:0] dac_p, dac_n;
    logic [8:6] mv_p, mv_n;
    logic [9:0] code;
    logic [5:0] off;

    nowsar_ctrl dut (.clk, .pd, .cmp, .trk, .cal, .cmp_en, .wake, .step, .dac_p, .dac_n, .mv_p, .mv_n,
                     .code, .valid, .off);

    int seed = 1;
    int conversions = 40;                 // after calibration
    string vcd = "ctl_power.vcd";

    // SAR LOOP STAND-IN
    // Input and residue in half LSB: the centre of code k is 2k - 1023. The shorted input of a
    // calibration conversion is 0.
    int vin = 0, expected = 0;
    int sampled = 0, done = 0, errors = 0;
    logic cal_seen = 1'b0;

    function automatic int residue();
        int r;
        r = vin + VOS;
        for (int k = 0; k <= 8; k++)
            r -= 2 * (1 << k) * (int'(dac_p[k]) - int'(dac_n[k]));
        return r;
    endfunction

    // the comparator decides 5 ns after a strobe and holds its decision until the next one
    always @(posedge clk) if (cmp_en) cmp <= #5 (residue() > 0);

    // a new input at every sampling instant (the fall of trk)
    always @(posedge cal) cal_seen = 1'b1;
    always @(negedge trk) if (wake) begin
        if (cal_seen) begin
            vin = 0;
        end else begin
            expected = $unsigned($random(seed)) % 1024;
            vin = 2 * expected - 1023;
        end
        cal_seen = 1'b0;
        sampled++;
    end

    // each calibrated code, registered at f9 (the rise of trk), against the input of its conversion
    always @(posedge trk) #1 if (valid) begin
        if (code > expected + 1 || code + 1 < expected) errors++;
        done++;
    end

    // SEQUENCE
    initial begin
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("conversions=%d", conversions));
        void'($value$plusargs("vcd=%s", vcd));
        #0.5 pd = 1'b1;                   // an edge, so that the asynchronous reset acts
        #(3 * T);
        $dumpfile(vcd);
        $dumpvars(0, dut);
        #1 pd = 1'b0;
        #(T / 2 - 1);
        // wake, four calibration conversions and the rest take 71 cycles: the count stops a netlist
        // that never gives a code
        for (int cycle = 0; cycle < 13 * conversions + 100 && done < conversions; cycle++) begin
            clk = 1'b1;
            #(T / 2) clk = 1'b0;
            #(T / 2);
        end
        $dumpflush;
        $display("conversions = %0d", done);
        $display("samples = %0d", sampled);
        $display("code_errors = %0d", errors);
        $display("offset = %0d", $signed(off));
        $display("end_ns = %0.1f", $realtime);
        $finish;
    end
endmodule
