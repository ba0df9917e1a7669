`timescale 1ns/1ps
// Conversion controller of the nowsar SAR ADC.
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
    output logic        [8:6] mv_p,    // MSB pair moved by dac_p[k] is stepping
    output logic        [8:6] mv_n,    // the same for dac_n[k]
    output logic        [9:0] code,    // calibrated code, 0..1023
    output logic              valid,   // code holds a calibrated result
`ifndef SYNTHESIS
    output logic        [9:0] raw,     // bench only: last raw code
`endif
    output logic        [5:0] off      // bench only: offset register, two's complement
);

    localparam logic [2:0] NCAL = 3'd4;        // calibration conversions after each wake

    // CLOCKING
    // Falling-edge registers are clocked through plain gates on clk (*_gate), because their
    // enables come from ph, which changes only at rising edges. An enable that changes at f9
    // itself goes through the kit's latch gate (*_icg). The gates are instantiated as kit cells so
    // that synthesis keeps them (design note 41).
    function automatic logic [3:0] gray(input logic [4:0] k);
        gray = k[3:0] ^ k[4:1];
    endfunction

    localparam logic [3:0] PH_RELEASE = 4'b1100;   // gray(8): the first rising edge makes it f9

    // RELEASE SYNCHRONISER
    // Clocked at f8 only, which is every falling edge while ph rests at PH_RELEASE.
    logic sync1, run, sync_clk;
    always_ff @(posedge sync_clk or posedge pd)
        if (pd) {run, sync1} <= 2'b00;
        else    {run, sync1} <= {sync1, 1'b1};

    // FALLING-EDGE STATE
    logic        [2:0]  ncal;       // calibration conversions finished since wake, 0..NCAL
    logic        [11:0] sum;        // sum of the first NCAL-1 calibration codes (max 3 * 1023)
    logic signed [5:0]  offset;     // the offset register, -31..+31

    // EDGE INDEX
    // ph is the Gray code of k, the index of the next falling edge f(k), and changes at rising
    // edges. It counts from its own state and run alone, so that no enable decoded from it closes
    // a loop through the registers it gates. The two high bits are clocked through latch gates.
    logic [3:0] ph, ph_next, ph_d;
    assign ph_d = run ? ph_next : PH_RELEASE;

    for (genvar b = 0; b < 4; b++) begin : ph_bit
        logic bit_clk;
        if (b >= 2) begin : gated
            sg13g2_lgcp_1 ph_icg (.CLK(clk), .GATE(ph_d[b] != ph[b]), .GCLK(bit_clk));
        end else begin : free
            assign bit_clk = clk;
        end
        always_ff @(posedge bit_clk or posedge pd)
            if (pd) ph[b] <= PH_RELEASE[b];
            else    ph[b] <= ph_d[b];
    end

    logic [12:0] next_edge;     // next_edge[k]: the coming falling edge is f(k)
    for (genvar k = 0; k <= 12; k++) begin : decode
        assign next_edge[k] = (ph == gray(5'(k)));
    end

    logic [3:0][12:0] next_term;
    for (genvar k = 0; k <= 12; k++) begin : count
        localparam logic [3:0] NEXT = gray(5'((k + 1) % 13));
        for (genvar b = 0; b < 4; b++) begin : by_bit
            assign next_term[b][k] = NEXT[b] && next_edge[k];
        end
    end
    for (genvar b = 0; b < 4; b++) begin : or_terms
        assign ph_next[b] = |next_term[b];
    end

    // FALLING-EDGE GATES
    // cmp gates the DAC clocks through the low phase, so it must hold from the comparator's
    // decision (within 40 ns of a rising edge) to the next rising edge, as the comparator's output
    // latch does.
    logic cmp_b;
    logic msb_clk, lsb_p_clk, lsb_n_clk, track_clk;
    logic ret_clk, trk_clk, f11_clk;
    assign cmp_b = !cmp;

    // group clocks
    sg13g2_nor2_1 msb_gate   (.A(clk), .B(!(|{next_edge[9], next_edge[2:0]})), .Y(msb_clk));
    sg13g2_nor3_1 lsb_p_gate (.A(clk), .B(!(|next_edge[8:3])), .C(cmp_b), .Y(lsb_p_clk));
    sg13g2_nor3_1 lsb_n_gate (.A(clk), .B(!(|next_edge[8:3])), .C(cmp),   .Y(lsb_n_clk));
    sg13g2_nor2_1 track_gate (.A(clk), .B(!(|next_edge[12:8])), .Y(track_clk));

    // single-edge clocks
    sg13g2_and2_1 sync_gate  (.A(track_clk), .B(next_edge[8]), .X(sync_clk));
    sg13g2_and2_1 ret_gate   (.A(track_clk), .B(next_edge[9]), .X(ret_clk));
    sg13g2_and2_1 trk_gate   (.A(track_clk), .B(next_edge[9] || next_edge[12]), .X(trk_clk));
    sg13g2_and2_1 f11_gate   (.A(track_clk), .B(next_edge[11] || next_edge[12]), .X(f11_clk));

    // OFFSET AND CODE ARITHMETIC
    // The raw code is held at 0 outside the cycle before f9, and out of the sum once calibrated,
    // to keep the adders still while the DAC bits move.
    logic        [9:0]  raw_new;
    logic        [9:0]  raw_cal;
    logic signed [12:0] s_plus2;   // S + 2 = sum of the four codes - 2044, -2044..2048
    logic signed [10:0] q;         // (S + 2) >>> 2, -511..512
    logic signed [5:0]  off_new;   // q saturated to -31..+31
    logic signed [11:0] diff;      // raw - offset, -31..1054
    logic        [9:0]  code_new;  // clamped to 0..1023

    assign raw_new  = {dac_p, cmp} & {10{next_edge[9]}};
    assign raw_cal  = raw_new & {10{ncal != NCAL}};
    assign s_plus2  = $signed({1'b0, sum}) + $signed({3'b000, raw_cal}) - 13'sd2044;
    assign q        = 11'(s_plus2 >>> 2);
    assign off_new  = (q > 11'sd31) ? 6'sd31 : (q < -11'sd31) ? -6'sd31 : 6'(q);
    assign diff     = $signed({2'b00, raw_new}) - 12'(offset);
    assign off      = offset;
    assign code_new = (diff < 12'sd0) ? 10'd0 : (diff > 12'sd1023) ? 10'd1023 : diff[9:0];

    // DAC AND MOVE FLAGS
    // Pair k decides at f(8-k), where only the register that cmp selects is clocked. Each move
    // flag is registered beside its dac bit, on the same clock and from the same next value
    // (design note 42).
    logic lsb_hold;
    assign lsb_hold = run && wake && !trk;      // LSB pairs return through their reset

    for (genvar k = 0; k <= 8; k++) begin : dac_bit
        logic p_clk, n_clk;

        if (k >= 6) begin : msb
            logic next_bit, window;       // next_bit: next value of both registers of a side
            sg13g2_and2_1 p_gate (.A(msb_clk), .B((next_edge[8 - k] && cmp) || next_edge[9]),
                                  .X(p_clk));
            sg13g2_and2_1 n_gate (.A(msb_clk), .B((next_edge[8 - k] && cmp_b) || next_edge[9]),
                                  .X(n_clk));
            assign next_bit = !next_edge[9];
            assign window   = run && (next_edge[8 - k] || next_edge[9]);

            always_ff @(posedge p_clk or negedge run)
                if (!run) dac_p[k] <= 1'b0;
                else      dac_p[k] <= next_bit;
            always_ff @(posedge n_clk or negedge run)
                if (!run) dac_n[k] <= 1'b0;
                else      dac_n[k] <= next_bit;

            // The move flags are cleared through window, which falls at the rising edge that
            // ends the step.
            always_ff @(posedge p_clk or negedge window)
                if (!window) mv_p[k] <= 1'b0;
                else         mv_p[k] <= next_bit ^ dac_p[k];
            always_ff @(posedge n_clk or negedge window)
                if (!window) mv_n[k] <= 1'b0;
                else         mv_n[k] <= next_bit ^ dac_n[k];
        end else begin : lsb
            // Each bit is a latch on 1 that holds until trk resets it. The reset holds until wake,
            // so the pulses of pair 0 while ph rests at PH_RELEASE set nothing.
            sg13g2_and2_1 p_gate (.A(lsb_p_clk), .B(next_edge[8 - k]), .X(p_clk));
            sg13g2_and2_1 n_gate (.A(lsb_n_clk), .B(next_edge[8 - k]), .X(n_clk));
            sg13g2_dlhrq_1 p_bit (.D(1'b1), .GATE(p_clk), .RESET_B(lsb_hold), .Q(dac_p[k]));
            sg13g2_dlhrq_1 n_bit (.D(1'b1), .GATE(n_clk), .RESET_B(lsb_hold), .Q(dac_n[k]));
        end
    end

    assign step = |{mv_p, mv_n};

    // TRACK, CALIBRATION PHASE, COMPARATOR ENABLE, WAKE
    // Latches open through the low phase after their edges, with data from ph settled before it.
    // cal_clk takes a latch gate because ncal changes at f9.
    logic cal_clk;
    sg13g2_lgcp_1 cal_phase_icg (.CLK(f11_clk), .GATE(wake && (ncal != NCAL)), .GCLK(cal_clk));
    sg13g2_dlhrq_1 trk_bit    (.D(next_edge[9]),  .GATE(trk_clk), .RESET_B(run), .Q(trk));
    sg13g2_dlhrq_1 cmp_en_bit (.D(next_edge[12]), .GATE(trk_clk), .RESET_B(run), .Q(cmp_en));
    sg13g2_dlhrq_1 cal_bit    (.D(next_edge[11]), .GATE(cal_clk), .RESET_B(run), .Q(cal));
    sg13g2_dlhrq_1 wake_bit   (.D(1'b1), .GATE(ret_clk), .RESET_B(run), .Q(wake));

    // CALIBRATION AND CODE AT F9
    // enables change at f9: latch gates
    logic sum_clk, code_clk;
    sg13g2_lgcp_1 sum_icg   (.CLK(ret_clk), .GATE(wake && (ncal != NCAL)), .GCLK(sum_clk));
    sg13g2_lgcp_1 code_icg  (.CLK(ret_clk), .GATE(wake && (ncal == NCAL)), .GCLK(code_clk));

    always_ff @(posedge sum_clk or negedge run)
        if (!run) begin
            ncal   <= 3'd0;
            sum    <= 12'd0;
            offset <= 6'sd0;
        end else begin
            ncal <= ncal + 3'd1;
            if (ncal == NCAL - 3'd1) offset <= off_new;
            else                     sum    <= sum + 12'(raw_cal);
        end

    always_ff @(posedge code_clk or negedge run)
        if (!run) begin
            code  <= 10'd0;
            valid <= 1'b0;
        end else begin
            code  <= code_new;
            valid <= 1'b1;
        end

    // BENCH-ONLY RAW CODE
`ifndef SYNTHESIS
    always_ff @(negedge clk or negedge run)
        if (!run)                        raw <= 10'd0;
        else if (next_edge[9] && wake)   raw <= {dac_p, cmp};
`endif

endmodule

`ifndef SYNTHESIS
// SIMULATION MODELS OF THE KIT'S GATES
// the netlist takes the kit's cells
module sg13g2_and2_1 (output logic X, input logic A, input logic B);
    assign X = A & B;
endmodule

module sg13g2_nor2_1 (output logic Y, input logic A, input logic B);
    assign Y = !(A | B);
endmodule

module sg13g2_nor3_1 (output logic Y, input logic A, input logic B, input logic C);
    assign Y = !(A | B | C);
endmodule

// latch, open while GATE is high
module sg13g2_dlhrq_1 (output logic Q, input logic D, input logic GATE, input logic RESET_B);
    always_latch
        if (!RESET_B)  Q <= 1'b0;
        else if (GATE) Q <= D;
endmodule

// clock gate, enable latched while CLK is low
module sg13g2_lgcp_1 (output logic GCLK, input logic CLK, input logic GATE);
    logic enable;
    always_latch
        if (!CLK) enable = GATE;
    assign GCLK = CLK & enable;
endmodule
`endif
