`timescale 1ns/1ps
module ctl_tb;
    localparam real T = 153.8;            // clock period, ns
    localparam int  NPOST = 9;            // conversions after calibration in each case

    logic clk_free = 1'b0, clk_on = 1'b1, pd, cmp = 1'b0;   // pd: x until the first step
    wire  clk = clk_free & clk_on;        // clkgen's gate: the clock stops while pd = 1

    logic trk, cal, cmp_en, wake, step, valid;
    logic [8:0] dac_p, dac_n;
    logic [8:6] mv_p, mv_n;
    logic [9:0] code, raw;
    logic signed [5:0] off;

    nowsar_ctrl dut (.clk, .pd, .cmp, .trk, .cal, .cmp_en, .wake, .step, .dac_p, .dac_n, .mv_p, .mv_n,
                     .code, .valid, .raw, .off);

    int checks = 0, failures = 0;
    int seed = 1;
    int m = 0;                            // falling edges of clk since the release of pd
    int raw_seq[0:4 + NPOST];             // raw codes of conversions 1.. after a release
    int off_exp = 0;                      // the offset that this case must give
    int strobes = 0;                      // rising edges with cmp_en = 1 in this conversion
    bit gate_clock = 0;                   // stop the clock while pd = 1 (clkgen)

    // EDGE COUNT AND STROBES
    // ten strobes between successive f9
    always @(posedge pd) begin
        m = 0;
        strobes = 0;
    end
    always @(posedge clk) if (!pd && cmp_en) strobes++;
    always @(negedge clk) if (!pd) begin
        m = m + 1;
        if (m >= 16 && phase(m) == 9) begin
            checks++;
            if (strobes != 10) begin
                failures++;
                if (failures <= 20)
                    $display("FAIL strobes: %0d in the conversion ending at %0t ns", strobes, $time);
            end
            strobes = 0;
        end
    end

    // REFERENCE
    // Written from the timing table, not from the RTL. F(m) is the m-th falling edge after the
    // release of pd: F1 and F2 clock the synchroniser, and F3 is the wake edge, which acts as f9.

    function automatic int phase(input int mm);  // k of the falling edge f(k) that F(mm) is
        return (mm - 3 + 9) % 13;
    endfunction

    function automatic int clampi(input int v, input int lo, input int hi);
        return (v < lo) ? lo : (v > hi) ? hi : v;
    endfunction

    // offset as the floor of a real quotient, independent of the RTL
    function automatic int offset_of(input int c1, c2, c3, c4);
        real q;
        q = $floor((c1 + c2 + c3 + c4 - 2046 + 2) / 4.0);
        return clampi(int'(q), -31, 31);
    endfunction

    typedef struct packed {
        logic trk, cal, cmp_en, wake, step;
        logic [8:0] dac_p, dac_n;
        logic [8:6] mv_p, mv_n;
        logic [9:0] code;
        logic valid;
        logic [9:0] raw;
        logic [5:0] off;
    } outs_t;

    function automatic outs_t expected(input bit after_fall);
        outs_t e;
        int p, n, ndone, nsamp;
        logic [9:0] r;
        logic [8:0] dp, dn, mp, mn;
        e = '0;
        dp = '0;
        dn = '0;
        if (pd || m < 3) return e;
        p = phase(m);
        e.wake   = 1'b1;
        e.trk    = (p >= 9 && p <= 11);
        e.cmp_en = !(p >= 9 && p <= 11);
        nsamp    = (m - 5) / 13 + 1;          // the conversion that the next f12 samples
        e.cal    = (p == 11) && (nsamp <= 4);
        if (m >= 7 && p <= 8) begin           // decisions of conversion n so far
            n = (m - 7) / 13 + 1;
            r = raw_seq[n - 1];
            for (int j = 0; j <= p; j++) begin
                dp[8 - j] = r[9 - j];
                dn[8 - j] = !r[9 - j];
            end
        end
        e.dac_p = dp;
        e.dac_n = dn;
        ndone = (m >= 16) ? (m - 16) / 13 + 1 : 0;   // conversions finished
        if (ndone >= 1) e.raw = raw_seq[ndone - 1];
        if (ndone >= 4) e.off = off_exp;
        if (ndone >= 5) begin
            e.code  = clampi(raw_seq[ndone - 1] - off_exp, 0, 1023);
            e.valid = 1'b1;
        end
        e.step = after_fall && (p <= 2 || (p == 9 && m > 3));
        // move flags: pairs set at f0..f2, pairs returned at f9
        mp = '0;
        mn = '0;
        if (after_fall && p <= 2 && m >= 7) begin
            mp[8 - p] = dp[8 - p];
            mn[8 - p] = dn[8 - p];
        end
        if (after_fall && p == 9 && m >= 16) begin
            r = raw_seq[(m - 16) / 13];
            for (int j = 0; j <= 2; j++) begin
                mp[8 - j] = r[9 - j];
                mn[8 - j] = !r[9 - j];
            end
        end
        e.mv_p = mp[8:6];
        e.mv_n = mn[8:6];
        return e;
    endfunction

    function automatic outs_t actual();
        return {trk, cal, cmp_en, wake, step, dac_p, dac_n, mv_p, mv_n, code, valid, raw, off};
    endfunction

    task automatic check(input bit after_fall, input string where);
        outs_t e, a;
        e = expected(after_fall);
        a = actual();
        checks++;
        if (a !== e) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %s at %0t ns, pd=%b m=%0d: got %h expected %h (trk cal cmp_en wake step dac_p dac_n mv_p mv_n code valid raw off)",
                         where, $time, pd, m, a, e);
        end
    endtask

    // COMPARATOR STAND-IN
    // the raw-code bit that the next falling edge takes, random where none is taken
    function automatic logic next_bit();
        int mn, p, n;
        logic [9:0] r;
        mn = m + 1;
        if (pd || mn < 7) return 1'($random(seed));
        p = phase(mn);
        if (p > 9) return 1'($random(seed));
        n = (mn - 7) / 13 + 1;
        r = raw_seq[n - 1];
        return r[9 - p];
    endfunction

    // CLOCK AND PD
    // Each half period is checked 1 ns after its edge and 1 ns before the next, and 0.5 ns after
    // any change of pd placed at split ns into it.
    task automatic half(input real split = -1.0, input logic pd_new = 1'b0);
        clk_free = ~clk_free;
        #1 check(!clk_free, clk_free ? "after rise" : "after fall");
        if (clk_free) #4 cmp = next_bit();
        else          #4;
        if (split > 6.0 && split < T / 2 - 2.0) begin
            #(split - 5.0) pd = pd_new;
            if (!pd_new)         clk_on <= #1 1'b1;   // clkgen lets the clock through again
            else if (gate_clock) clk_on <= #1 1'b0;   // and stops it in power-down
            #0.5 check(!clk_free, pd_new ? "pd set" : "pd released");
            #(T / 2 - 1.0 - split - 0.5);
        end else begin
            #(T / 2 - 6.0);
        end
        check(!clk_free, "before edge");
        #1;
    endtask

    task automatic halves(input int n);
        repeat (n) half();
    endtask

    function automatic real rnd_split();
        return 8.0 + ($unsigned($random(seed)) % 60);
    endfunction

    // CASES
    int fd, nread, ncase = 0;
    int c[4], off_file;
    string line;
    int post[0:NPOST - 1];

    // later codes reach the clamp at both ends for large offsets
    task automatic set_post();
        post[0] = 0;  post[1] = 1023;  post[2] = 512;  post[3] = 31;  post[4] = 992;
        for (int i = 5; i < NPOST; i++) post[i] = $unsigned($random(seed)) % 1024;
        for (int i = 0; i < NPOST; i++) raw_seq[4 + i] = post[i];
        raw_seq[4 + NPOST] = $unsigned($random(seed)) % 1024;   // the conversion that pd cuts
    endtask

    task automatic release_pd();
        // pd high for 2 to 12 half periods
        halves(2 + $unsigned($random(seed)) % 11);
        half(rnd_split(), 1'b0);
    endtask

    task automatic run_case(input int c1, c2, c3, c4, input int off_case);
        off_exp = offset_of(c1, c2, c3, c4);
        checks++;
        if (off_exp != off_case) begin
            failures++;
            $display("FAIL case file: codes %0d %0d %0d %0d give %0d by the bench's arithmetic, file says %0d",
                     c1, c2, c3, c4, off_exp, off_case);
        end
        off_exp = off_case;
        raw_seq[0] = c1; raw_seq[1] = c2; raw_seq[2] = c3; raw_seq[3] = c4;
        set_post();
        gate_clock = ncase % 2;
        release_pd();
        // calibration and NPOST conversions, then pd rises within the next one's decisions
        while (m < 16 + 13 * (3 + NPOST)) half();
        halves(1 + $unsigned($random(seed)) % 17);
        half(rnd_split(), 1'b1);
    endtask

    task automatic cut_calibration();
        // a release cut short during calibration leaves no offset
        for (int i = 0; i <= 4 + NPOST; i++) raw_seq[i] = $unsigned($random(seed)) % 1024;
        off_exp = 0;
        gate_clock = 1;
        release_pd();
        halves(6 + $unsigned($random(seed)) % 100);
        half(rnd_split(), 1'b1);
    endtask

    initial begin
        string path;
        if (!$value$plusargs("cases=%s", path)) path = "tests/cases/ctl_offset.txt";
        void'($value$plusargs("seed=%d", seed));
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "can't open the case file %s", path);

        // pd from x to 1
        #0.5 pd = 1'b1;
        #0.5 check(1'b0, "pd at start");
        while (!$feof(fd)) begin
            line = "";
            nread = 0;
            if ($fgets(line, fd) != 0 && line.len() != 0 && line[0] != "#")
                nread = $sscanf(line, "%d %d %d %d %d", c[0], c[1], c[2], c[3], off_file);
            if (nread > 0) begin                 // comments and blank lines give 0
                if (nread != 5) $fatal(1, "bad line in %s: %s", path, line);
                if (ncase % 3 == 2) cut_calibration();   // before every third case
                run_case(c[0], c[1], c[2], c[3], off_file);
                ncase++;
            end
        end
        $fclose(fd);
        if (ncase == 0) $fatal(1, "no case in %s", path);
        halves(4);
        $display("cases = %0d", ncase);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
