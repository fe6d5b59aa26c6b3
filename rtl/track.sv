`timescale 1ns / 1ps
// track: re-centres the strobe as rppd and the delay cells drift (architecture.md, "Logic"; design-review.md
// R9; docs/interfaces.md, "Rules for parts not built yet", case 4).
//
// Every `period` wclk (1024, regs), when trained and no data read waits, a tracking slot runs: 64 wclk of
// the known pattern as four probe bursts of 16 wclk (bl = 15), each bit's deskew offset for the burst only:
//     p0 = -(h - 1), p1 = -(h - 3), p2 = +(h - 1), p3 = +(h - 3),   h = W / 2,
// W the bit's passing width found in training, so p0 and p2 sit one code inside the trained eye edges and p1
// and p3 three codes inside. A bit whose eye moved later fails on the left probes: p0 alone failing is an
// error of about two steps, p0 and p1 failing more than that; the same to the right, negative. Both sides
// failing (the eye shrank) gives no estimate. The probes re-find each bit's eye edges against its code.
//
// A code moves only when two slots agree (R9, no dither on one noisy slot): by one step, or by two when both
// slots put the error over two steps. When every bit agrees on the same direction, dqs_delay moves one step
// and the deskews stay (the byte's common part); otherwise each agreeing bit's deskew moves. Data bursts are
// never disturbed: a slot starts only between reads, a waiting data read goes before each probe, a probe
// once requested goes before data, and the deskew offsets are zero outside the probe bursts.
module track (
    input  logic        wclk,
    input  logic        rst_n,
    input  logic        en,              // trained and tracking enabled (regs) and not idle
    input  logic        kick,            // run a slot now (idle's timer, a wake)
    input  logic        hist_clr,        // training: forget the slots before
    input  logic [15:0] period,
    input  logic [5:0]  probe_bl,        // 15: 16 wclk a probe, 64 a slot
    input  logic        data_wait,       // a data read is waiting: do not start a slot
    input  logic        data_busy,       // a data burst is in flight
    input  logic [47:0] width,           // trained deskew pass widths (seq)
    output logic        busy,
    output logic [47:0] probe_off,       // signed 6-bit a bit, added to dsk during a probe
    output logic        req,
    output logic [5:0]  req_bl,
    input  logic        gnt,
    input  logic        done,            // done of a burst of this requester
    input  logic        done_short,
    input  logic [127:0] r_errs,
    input  logic [127:0] r_bits,
    output logic [7:0]  mv_dsk_up, mv_dsk_dn,
    output logic        mv_dly_up, mv_dly_dn,
    output logic        slot_done,       // pulse
    output logic        agree,           // the last slot agreed with the one before
    output logic [15:0] slots,           // slots run
    output logic [15:0] moves            // code moves made
);
    typedef enum logic [2:0] {T_IDLE, T_SET, T_REQ, T_WAIT, T_EVAL, T_MOVE, T_MOVE2} tst_t;
    tst_t s;
    logic [15:0] cnt;
    logic [1:0]  pr;                     // probe 0..3
    logic [3:0]  fails [0:7];            // per bit, one flag a probe
    logic signed [2:0] est [0:7];        // this slot's estimate
    logic signed [2:0] prev [0:7];       // the slot before
    logic        prev_v;
    logic [1:0]  mvn;                    // steps still to make
    logic signed [2:0] old2 [0:7];       // this slot's estimate per bit, and whether it agrees with the slot before
    logic signed [2:0] est_n [0:7];
    logic        agr_n, up_n, dn_n;
    always_comb begin
        agr_n = prev_v; up_n = 1'b1; dn_n = 1'b1;
        for (int i = 0; i < 8; i++) begin
            // left probes failing: the eye moved later (deskew up)
            est_n[i] = 3'sd0;
            if ((fails[i][0] || fails[i][1]) && !(fails[i][2] || fails[i][3]))
                est_n[i] = fails[i][1] ? 3'sd2 : 3'sd1;
            else if ((fails[i][2] || fails[i][3]) && !(fails[i][0] || fails[i][1]))
                est_n[i] = fails[i][3] ? -3'sd2 : -3'sd1;
            if (!(prev_v && prev[i] == est_n[i])) agr_n = 1'b0;
            if (!(prev_v && est_n[i] > 0 && prev[i] > 0)) up_n = 1'b0;
            if (!(prev_v && est_n[i] < 0 && prev[i] < 0)) dn_n = 1'b0;
        end
    end

    // the estimate of the slot before the one just evaluated
    logic        old2_v;
    logic        kick_p;                 // a kick waiting for the slot engine
    logic        up_all, dn_all;         // this slot moves dqs_delay

    function automatic logic signed [5:0] poff(input logic [5:0] w, input logic [1:0] p);
        logic signed [6:0] h, v;
        h = $signed({2'b0, w[5:1]});
        case (p)
            2'd0: v = -(h - 7'sd1);
            2'd1: v = -(h - 7'sd3);
            2'd2: v = h - 7'sd1;
            default: v = h - 7'sd3;
        endcase
        // a narrow eye: never past the centre on the wrong side
        if (p == 2'd0 || p == 2'd1) begin if (v > 0) v = 0; end
        else begin if (v < 0) v = 0; end
        return 6'(v);
    endfunction

    genvar gi;
    generate
        for (gi = 0; gi < 8; gi++) begin : g_off
            assign probe_off[6*gi +: 6] = (s == T_REQ || s == T_WAIT) ? poff(width[6*gi +: 6], pr) : 6'sd0;
        end
    endgenerate

    assign busy = (s != T_IDLE);
    assign req = (s == T_REQ);
    assign req_bl = probe_bl;

    // the estimate of the slot before the one just evaluated
    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            old2_v <= 1'b0;
            for (int i = 0; i < 8; i++) old2[i] <= '0;
        end else if (hist_clr) old2_v <= 1'b0;
        else if (en && s == T_EVAL) begin
            old2_v <= prev_v;
            for (int i = 0; i < 8; i++) old2[i] <= prev[i];
        end
    end

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            s <= T_IDLE; cnt <= '0; pr <= '0; prev_v <= 1'b0; agree <= 1'b0; mvn <= '0; kick_p <= 1'b0; up_all <= 1'b0; dn_all <= 1'b0;
            slot_done <= 1'b0; slots <= '0; moves <= '0;
            mv_dsk_up <= '0; mv_dsk_dn <= '0; mv_dly_up <= 1'b0; mv_dly_dn <= 1'b0;
            for (int i = 0; i < 8; i++) begin fails[i] <= '0; est[i] <= '0; prev[i] <= '0; end
        end else begin
            slot_done <= 1'b0;
            mv_dsk_up <= '0; mv_dsk_dn <= '0; mv_dly_up <= 1'b0; mv_dly_dn <= 1'b0;
            if (kick) kick_p <= 1'b1;
            if (hist_clr) prev_v <= 1'b0;
            if (!en) begin
                // idle powers the byte down between slots: the last slot's estimate is kept
                s <= T_IDLE; cnt <= '0;
            end else begin
                case (s)
                    T_IDLE: begin
                        cnt <= cnt + 1'b1;
                        if ((cnt + 1'b1 >= period || kick || kick_p) && !data_wait && !data_busy) begin
                            cnt <= '0; pr <= '0; s <= T_SET; kick_p <= 1'b0;
                            for (int i = 0; i < 8; i++) fails[i] <= '0;
                        end
                    end
                    // a waiting or running data read goes first; the probe's offsets are applied only from
                    // T_REQ, where the arbiter serves track before data, to the probe's end
                    T_SET: if (!data_wait && !data_busy) s <= T_REQ;
                    T_REQ: if (gnt) s <= T_WAIT;
                    T_WAIT: if (done) begin
                        for (int i = 0; i < 8; i++)
                            fails[i][pr] <= done_short || (r_errs[16*i +: 16] != 16'd0) || (r_bits[16*i +: 16] == 16'd0);
                        if (pr == 2'd3) s <= T_EVAL;
                        else begin pr <= pr + 1'b1; s <= T_SET; end
                    end
                    T_EVAL: begin
                        for (int i = 0; i < 8; i++) begin
                            est[i] <= est_n[i];
                            prev[i] <= est_n[i];
                        end
                        agree <= agr_n;
                        prev_v <= 1'b1;
                        slots <= slots + 1'b1;
                        slot_done <= 1'b1;
                        up_all <= up_n;
                        dn_all <= dn_n;
                        s <= T_MOVE;
                    end
                    T_MOVE: if (!data_busy) begin
                        // codes move only with no burst in flight
                        if (up_all || dn_all) begin
                            mv_dly_up <= up_all; mv_dly_dn <= dn_all; moves <= moves + 1'b1; s <= T_IDLE;
                        end else begin
                        // each bit whose two slots agree moves one step; a second step when both put the
                        // error over two steps
                        for (int i = 0; i < 8; i++) begin
                            if (old2_v && est[i] > 0 && old2[i] > 0) begin mv_dsk_up[i] <= 1'b1; end
                            if (old2_v && est[i] < 0 && old2[i] < 0) begin mv_dsk_dn[i] <= 1'b1; end
                        end
                        s <= T_MOVE2;
                        end
                    end
                    T_MOVE2: if (!data_busy) begin
                        for (int i = 0; i < 8; i++) begin
                            if (est[i] == 3'sd2 && old2[i] == 3'sd2) mv_dsk_up[i] <= 1'b1;
                            if (est[i] == -3'sd2 && old2[i] == -3'sd2) mv_dsk_dn[i] <= 1'b1;
                        end
                        if (mv_dsk_up != 0 || mv_dsk_dn != 0) moves <= moves + 1'b1;
                        s <= T_IDLE;
                    end
                    default: s <= T_IDLE;
                endcase
            end
        end
    end

endmodule
