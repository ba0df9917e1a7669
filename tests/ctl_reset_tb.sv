`timescale 1ns/1ps
module ctl_reset_tb;
    localparam real T = 153.8;

    logic clk, pd, cmp;                   // all x from time 0
    logic trk, cal, cmp_en, wake, step, valid;
    logic [8:0] dac_p, dac_n;
    logic [8:6] mv_p, mv_n;
    logic [9:0] code, raw;
    logic [5:0] off;

    nowsar_ctrl dut (.clk, .pd, .cmp, .trk, .cal, .cmp_en, .wake, .step, .dac_p, .dac_n, .mv_p, .mv_n,
                     .code, .valid, .raw, .off);

    wire [55:0] outs = {trk, cal, cmp_en, wake, step, dac_p, dac_n, mv_p, mv_n, code, valid, raw, off};

    bit   judging = 0;                    // from the first assertion of pd on
    logic [55:0] seen_unknown = '0;       // each bit that was ever x or z
    int   reset_value_errors = 0, checks = 0;
    int   seed = 1;

    task automatic look(input string where);
        logic [55:0] unk;
        for (int i = 0; i < 56; i++) unk[i] = (outs[i] !== 1'b0) && (outs[i] !== 1'b1);
        checks++;
        if (unk & ~seen_unknown)
            $display("unknown output bits %b %s at %0t ns", unk, where, $time);
        seen_unknown |= unk;
        if (pd === 1'b1 && outs !== '0) begin
            reset_value_errors++;
            if (reset_value_errors <= 10)
                $display("not in power-down state %s at %0t ns: %b", where, $time, outs);
        end
    endtask

    always @(outs) if (judging) #0 look("on a change");

    function automatic logic rnd4();        // 0, 1, x or z
        case ($unsigned($random(seed)) % 4)
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    task automatic power_down_noise(input int steps);
        repeat (steps) begin
            #(1 + $unsigned($random(seed)) % 60);
            if ($random(seed) & 1) clk = rnd4();
            else                   cmp = rnd4();
            #0.1 look("in power-down");
        end
    endtask

    // The clock is defined from the release on, because a synchroniser clocked by x holds x.
    task automatic release_and_run(input int cycles);
        clk = 1'b0;
        cmp = 1'($random(seed));
        #20 look("clock stopped, pd = 1");
        pd = 1'b0;
        #0.1 look("just after release");
        repeat (6) #(T / 2) look("released, no clock edge");

        repeat (cycles) begin                  // cmp moves while clk is low
            #(T / 4 - 0.1) look("clock low");
            cmp = 1'($random(seed));
            #(T / 4) clk = 1'b1;
            #0.1 look("after rise");
            #(T / 2 - 0.1) clk = 1'b0;
            #0.1 look("after fall");
        end
    endtask

    initial begin
        void'($value$plusargs("seed=%d", seed));
        #10;                                   // all inputs x, not judged
        pd = 1'b1;
        judging = 1;
        #0.1 look("pd set, clk and cmp x");
        power_down_noise(200);
        release_and_run(200);

        // pd mid-conversion, clk and cmp x
        #(T / 3) pd = 1'b1;
        clk = 1'bx;
        cmp = 1'bx;
        #0.1 look("pd set mid-conversion");
        power_down_noise(50);
        release_and_run(200);
        #(T);

        // unknown_outputs: output bits ever x or z once pd was first set
        // reset_value_errors: looks with pd = 1 and an output not 0
        $display("unknown_outputs = %0d", $countones(seen_unknown));
        $display("reset_value_errors = %0d", reset_value_errors);
        $display("reset_checks = %0d", checks);
        $display("ctl_reset_tb done");
        $finish;
    end
endmodule
