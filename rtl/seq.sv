`timescale 1ns / 1ps
// seq: the byte's training sequencer and the owner of every code (architecture.md, "Logic"; design-review.md
// R6, R7, R10, L3). Training runs in R6's order; each step has a time-out (regs, in wclk) and error codes:
//
//   step 1 OFFSET   cal = 1, fb_en = 1, wt = 0 on every bit (R7: no flying capacitor selected; L6: with cal = 1
//                   cells/dfe.sp keeps its port on the legs, so the legs sit at their running common mode while
//                   the latches decide; the wt codes come back at the step's end): both
//                   amplifier inputs on VREF, so each latch decides the sign of
//                   its own offset less its trim. Each sampler's trim (signed -31..+31, sent sign-magnitude,
//                   bit 5 = 1 raising the threshold) is found by successive approximation, 16, 8, 4, 2, 1,
//                   toward as many 1s as 0s in a calibration burst (the clk_e latch owns the even places of
//                   the raw stream, clk_o the odd), and checked by one more burst.
//   step 2 COARSE   default DFE code (tau_def, wt_def), deskew 32 on every bit, VREF at its default: dqs_delay
//                   scanned in steps of 4; at each code one burst finds each bit's slip (prbs.sv) and a second
//                   checks it; the byte passes where every bit has no error. The longest passing run's centre
//                   is the byte's strobe code. An eye where every bit's slip is 0 is preferred (the 2:8
//                   frames from f2, so a slip of +-1 leaves a bit at the burst's end in no framed decision):
//                   if the scan with the deskews at 32 has none, it repeats with them at 8 and at 56 (the
//                   deskew's range as byte delay); if none of the three has one, the longest eye at 32 is
//                   taken, slipped (data words then flag the lost place, rd_lost). If nothing passes at all,
//                   VREF moves by +8, -8, +16, -16 and the scans repeat. Then VREF is scanned in steps of 2 at that code and centred, and the slips are
//                   found again there. L3's repair: the slip (which strobe edge takes bit 0, and the framing)
//                   comes from the pattern, so dqs_delay needs a reach of one UI plus drift only.
//   step 3 DESKEW   each bit's deskew scanned over the byte's base (32, 8 or 56) +- dsk_half (regs: the codes of half a UI) with its slip
//                   held: a neighbouring eye then fails (its bits are one place off), so the search stays within
//                   +-0.5 UI of the byte's centre (R10). Each bit takes its passing run's centre; the run's
//                   width is kept for tracking. A run that ends at code 0 or 63 is cut by the deskew's
//                   reach, not by the eye, and its centre is not the eye's: each such bit's deskew is then
//                   scanned again in steps of 2 over the same window, with VREF scanned at each code in
//                   steps of 2 over the coarse VREF +- 20, and the bit takes the middle of the codes whose
//                   VREF window is widest, the eye's tallest place inside the reach (issue 20: at ss the
//                   run was cut at code 0 and its centre sampled 0.29 UI after the pulse's peak).
//   step 4 DFE      at the final phase: wt 0..7 at tau_def, then tau 0..7 at each bit's best wt; each candidate
//                   scored by the width of its VREF window (VREF in steps of 2 over the coarse VREF +- 20);
//                   each bit keeps its widest.
//   step 5 FINE     VREF scanned in steps of 1 over its whole range and centred; dqs_delay re-centred in steps
//                   of 1 over +-16, unless the byte's passing run ends at code 0 or 127 (cut by the reach:
//                   dqs_delay then keeps its code).
//   step 6 DFE2     one more DFE pass (step 4 again).
//   step 7 FINAL    the slips found once more and one checking burst with no error on any bit.
//
// Error codes (err): 1 a trim at its end with the latch still unbalanced; 2 no strobe code passes; 3 no VREF
// passes; 4 a bit's deskew finds no pass; 5 a bit's DFE candidates all fail; 6 the final burst has errors;
// 7 a burst came back short; 8 a bit's slip not found; 16 + step: that step's time-out.
module seq (
    input  logic        wclk,
    input  logic        rst_n,
    input  logic        start,             // regs: begin training from the codes' defaults
    input  logic        restore,           // regs: the codes now set (from a saved training) are trained
    output logic        busy,
    output logic        trained,
    output logic [3:0]  step,              // step now running (0 none)
    output logic        step_done,         // pulse at the end of each step (the bench's training trace)
    output logic [7:0]  err,               // 0 none
    // settings (regs)
    input  logic [111:0] timeout,          // per step k = 1..7 at [16(k-1) +: 16], wclk
    input  logic [5:0]  vref_def,
    input  logic [2:0]  tau_def,
    input  logic [2:0]  wt_def,
    input  logic [5:0]  dsk_half,          // deskew codes in half a UI
    input  logic [5:0]  train_bl,          // burst length of training bursts (bl code)
    input  logic [5:0]  cal_bl,
    // code writes from regs (when not busy) and moves from track
    input  logic        cw,
    input  logic [4:0]  cw_idx,            // 0 vref, 1 dly, 2 {cal, fb_en}, 8+i lane i {slip, wt, tau, dsk}, 16+i {trim_o, trim_e}
    input  logic [31:0] cw_data,
    input  logic [7:0]  mv_dsk_up, mv_dsk_dn,   // track: deskew of bit i one step later / earlier
    input  logic        mv_dly_up, mv_dly_dn,
    // the codes
    output logic [5:0]  vref,
    output logic [6:0]  dly,
    output logic        fb_en,
    output logic        cal,
    output logic [47:0] dsk,
    output logic [23:0] tau,
    output logic [23:0] wt,
    output logic [47:0] trim_e,
    output logic [47:0] trim_o,
    output logic [47:0] slip,              // signed 6-bit a bit
    output logic [47:0] width,             // each bit's deskew pass width (codes), for track
    // bursts
    output logic        req,
    output logic [1:0]  req_kind,
    output logic [5:0]  req_bl,
    input  logic        gnt,
    input  logic        done,              // done of a burst of this requester
    input  logic        bbusy,             // a burst is in flight (its codes must hold)
    input  logic        done_short,
    input  logic [127:0] r_errs,           // 16 a bit
    input  logic [127:0] r_bits,
    input  logic [127:0] r_ones_e,
    input  logic [127:0] r_ones_o,
    input  logic [7:0]  r_slip_ok,
    input  logic [47:0] r_slip
);
    // ---- codes ----
    logic signed [5:0] te [0:7];
    logic signed [5:0] to_ [0:7];
    logic [5:0] dskr [0:7];
    logic [2:0] taur [0:7];
    logic [2:0] wtr [0:7];
    logic signed [5:0] slipr [0:7];
    logic [5:0] widr [0:7];

    function automatic logic [5:0] sm(input logic signed [5:0] t);   // signed -> sign-magnitude
        if (t >= 0) return {1'b1, t[4:0]};
        else return {1'b0, 5'(-t)};
    endfunction
    function automatic logic signed [5:0] unsm(input logic [5:0] c);
        if (c[5]) return $signed({1'b0, c[4:0]});
        else return -$signed({1'b0, c[4:0]});
    endfunction

    genvar gi;
    generate
        for (gi = 0; gi < 8; gi++) begin : g_out
            assign dsk[6*gi +: 6] = dskr[gi];
            assign tau[3*gi +: 3] = taur[gi];
            assign wt[3*gi +: 3] = wtr[gi];
            assign trim_e[6*gi +: 6] = sm(te[gi]);
            assign trim_o[6*gi +: 6] = sm(to_[gi]);
            assign slip[6*gi +: 6] = slipr[gi];
            assign width[6*gi +: 6] = widr[gi];
        end
    endgenerate

    // ---- the FSM ----
    typedef enum logic [5:0] {
        S_IDLE, S_REQ, S_WAIT,
        S_OFS_INIT, S_OFS_MEAS, S_OFS_UPD, S_OFS_CHK,
        S_CO_INIT, S_CO_PT, S_CO_FIND, S_CO_CHK, S_CO_NEXT, S_CO_END,
        S_VR_INIT, S_VR_PT, S_VR_NEXT, S_VR_END, S_SL_FIND, S_SL_SET,
        S_DK_INIT, S_DK_PT, S_DK_NEXT, S_DK_END,
        S_DW_CODE, S_DW_CEND,
        S_DF_INIT, S_DF_CAND, S_DF_PT, S_DF_NEXT, S_DF_CEND, S_DF_END,
        S_FI_INIT, S_FI_PT, S_FI_NEXT, S_FI_VEND, S_FI_DEND,
        S_FN_FIND, S_FN_SET, S_FN_CHK, S_FN_END,
        S_FAIL, S_STEP_END
    } st_t;
    st_t s, ret;                           // ret: where S_WAIT returns with the burst's results

    logic [4:0]  sa_step;                  // successive approximation step 16..1
    logic [6:0]  cur, lo, hi;              // scan point and range
    logic [2:0]  stepsz;
    logic [6:0]  cs, cl;                   // byte's current passing run: start, length
    logic [6:0]  bs, bln;                  // longest byte run
    logic [6:0]  lcs [0:7];                // per bit current run
    logic [6:0]  lcl [0:7];
    logic [6:0]  lbs [0:7];                // per bit longest run
    logic [6:0]  lbl [0:7];
    logic [2:0]  vtry;                     // coarse: VREF attempts
    logic [1:0]  dtry;                     // coarse: deskew base attempts (32, 8, 56)
    logic [5:0]  dbase;                    // the byte's deskew base
    logic [6:0]  zcs, zcl, zbs, zbln;      // runs with every slip 0
    logic [6:0]  fbs, fbl;                 // the longest run at deskew 32, any slip
    logic        slips_zero;
    logic [5:0]  vref_c;                   // coarse VREF
    logic        df_phase;                 // 0: wt scan, 1: tau scan
    logic [2:0]  cand;
    logic [6:0]  bestw [0:7];
    logic [2:0]  bestv [0:7];              // best wt (phase 0) or tau (phase 1)
    logic        fi_dly;                   // fine: 0 VREF scan, 1 dly scan
    logic [6:0]  dly_keep;                 // fine: dqs_delay before its re-centring
    logic [7:0]  cut;                      // deskew: the bit's passing run ends at code 0 or 63 (reach)
    logic [6:0]  dwc, dwhi;                // deskew by VREF window: code now tried, last code to try
    logic        dw;                       // the VREF-window scan (S_DF_PT, S_DF_NEXT) serves step 3's S_DW_*
    logic [5:0]  blo [0:7];                // the first and last deskew code of the widest VREF window
    logic [5:0]  bhi [0:7];
    logic [15:0] tmr;
    logic [7:0]  lpass;
    logic        short_seen;

    // per-bit pass of the last burst: no error at the bit's slip, and something compared
    always_comb begin
        for (int i = 0; i < 8; i++)
            lpass[i] = (r_errs[16*i +: 16] == 16'd0) && (r_bits[16*i +: 16] != 16'd0);
    end

    // step 3's runs: none passed (dk_none), or the longest ends at deskew code 0 or 63 (dk_cut)
    logic [7:0] dk_none, dk_cut;
    always_comb begin
        for (int i = 0; i < 8; i++) begin
            dk_none[i] = (lbl[i] == 0);
            dk_cut[i] = !dk_none[i] && (lbs[i] == 7'd0 || lbs[i] + lbl[i] - 1'b1 >= 7'd63);
        end
    end

    always_comb begin
        slips_zero = 1'b1;
        for (int i = 0; i < 8; i++) if (slipr[i] != 0) slips_zero = 1'b0;
    end

    assign busy = (s != S_IDLE);
    assign req = (s == S_REQ);

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            s <= S_IDLE; ret <= S_IDLE;
            trained <= 1'b0; step <= '0; step_done <= 1'b0; err <= '0; dw <= 1'b0;
            vref <= 6'd26; dly <= 7'd64; fb_en <= 1'b1; cal <= 1'b0;
            for (int i = 0; i < 8; i++) begin
                te[i] <= '0; to_[i] <= '0; dskr[i] <= 6'd32; taur[i] <= 3'd3; wtr[i] <= 3'd4;
                slipr[i] <= '0; widr[i] <= '0;
                lcs[i] <= '0; lcl[i] <= '0; lbs[i] <= '0; lbl[i] <= '0; bestw[i] <= '0; bestv[i] <= '0;
            end
            req_kind <= 2'd1; req_bl <= '0;
            sa_step <= '0; cur <= '0; lo <= '0; hi <= '0; stepsz <= 3'd1;
            cs <= '0; cl <= '0; bs <= '0; bln <= '0; vtry <= '0; vref_c <= '0;
            dtry <= '0; dbase <= 6'd32; zcs <= '0; zcl <= '0; zbs <= '0; zbln <= '0; fbs <= '0; fbl <= '0;
            df_phase <= 1'b0; cand <= '0; fi_dly <= 1'b0; tmr <= '0; short_seen <= 1'b0;
        end else begin
            step_done <= 1'b0;
            // ---- moves from track (only while training is not running) ----
            if (s == S_IDLE) begin
                // track's moves keep each deskew within the byte's base +- dsk_half (R10: no walk into a
                // neighbouring eye, nor to a range end where one side's probes are clamped and never fail)
                for (int i = 0; i < 8; i++) begin
                    if (mv_dsk_up[i] && dskr[i] != 6'd63 && 7'(dskr[i]) < 7'(dbase) + 7'(dsk_half))
                        dskr[i] <= dskr[i] + 1'b1;
                    else if (mv_dsk_dn[i] && dskr[i] != 6'd0 && 7'(dskr[i]) + 7'(dsk_half) > 7'(dbase))
                        dskr[i] <= dskr[i] - 1'b1;
                end
                if (mv_dly_up && dly != 7'd127) dly <= dly + 1'b1;
                else if (mv_dly_dn && dly != 7'd0) dly <= dly - 1'b1;
                if (cw) begin
                    case (cw_idx)
                        5'd0: vref <= cw_data[5:0];
                        5'd1: dly <= cw_data[6:0];
                        5'd2: begin fb_en <= cw_data[0]; cal <= cw_data[1]; end
                        default:
                            if (cw_idx[4:3] == 2'b01) begin
                                dskr[cw_idx[2:0]] <= cw_data[5:0];
                                taur[cw_idx[2:0]] <= cw_data[10:8];
                                wtr[cw_idx[2:0]] <= cw_data[14:12];
                                slipr[cw_idx[2:0]] <= cw_data[21:16];
                            end else if (cw_idx[4:3] == 2'b10) begin
                                te[cw_idx[2:0]] <= unsm(cw_data[5:0]);
                                to_[cw_idx[2:0]] <= unsm(cw_data[13:8]);
                            end
                    endcase
                end
            end
            if (done && done_short) short_seen <= 1'b1;

            case (s)
                S_IDLE: if (restore) begin
                    trained <= 1'b1; err <= '0;
                end else if (start) begin
                    trained <= 1'b0; err <= '0; short_seen <= 1'b0; dw <= 1'b0;
                    // all-default codes
                    vref <= vref_def; dly <= 7'd64; fb_en <= 1'b1; cal <= 1'b0;
                    for (int i = 0; i < 8; i++) begin
                        te[i] <= '0; to_[i] <= '0; dskr[i] <= 6'd32; taur[i] <= tau_def; wtr[i] <= wt_def;
                        slipr[i] <= '0; widr[i] <= '0;
                    end
                    step <= 4'd1; tmr <= '0;
                    s <= S_OFS_INIT;
                end

                // ---- a burst: request, wait for its results, return ----
                S_REQ: if (gnt) s <= S_WAIT;
                S_WAIT: if (done) begin
                    if (done_short) begin
                        err <= 8'd7;
                        s <= S_FAIL;
                    end else s <= ret;
                end

                // ---- step 1: offset calibration ----
                S_OFS_INIT: begin
                    cal <= 1'b1; fb_en <= 1'b1;
                    for (int i = 0; i < 8; i++) begin te[i] <= '0; to_[i] <= '0; wtr[i] <= '0; end
                    sa_step <= 5'd16;
                    req_kind <= 2'd2; req_bl <= cal_bl;
                    ret <= S_OFS_UPD; s <= S_REQ;
                end
                S_OFS_UPD: begin
                    for (int i = 0; i < 8; i++) begin
                        // decisions per latch: 8 (cal_bl + 1); more ones than half: raise the threshold
                        if (r_ones_e[16*i +: 16] > 16'(4 * (int'(cal_bl) + 1)))
                            te[i] <= (te[i] + $signed({1'b0, sa_step}) > 31) ? 6'sd31 : te[i] + $signed({1'b0, sa_step});
                        else if (r_ones_e[16*i +: 16] < 16'(4 * (int'(cal_bl) + 1)))
                            te[i] <= (te[i] - $signed({1'b0, sa_step}) < -31) ? -6'sd31 : te[i] - $signed({1'b0, sa_step});
                        if (r_ones_o[16*i +: 16] > 16'(4 * (int'(cal_bl) + 1)))
                            to_[i] <= (to_[i] + $signed({1'b0, sa_step}) > 31) ? 6'sd31 : to_[i] + $signed({1'b0, sa_step});
                        else if (r_ones_o[16*i +: 16] < 16'(4 * (int'(cal_bl) + 1)))
                            to_[i] <= (to_[i] - $signed({1'b0, sa_step}) < -31) ? -6'sd31 : to_[i] - $signed({1'b0, sa_step});
                    end
                    if (sa_step == 5'd1) begin
                        ret <= S_OFS_CHK; s <= S_REQ;
                    end else begin
                        sa_step <= sa_step >> 1;
                        ret <= S_OFS_UPD; s <= S_REQ;
                    end
                end
                S_OFS_CHK: begin
                    // a latch still deciding all 1s or all 0s with its trim at an end has no trim left
                    s <= S_STEP_END;
                    for (int i = 0; i < 8; i++) begin
                        if (((te[i] == 31 || te[i] == -31) &&
                             (r_ones_e[16*i +: 16] == 0 || r_ones_e[16*i +: 16] == 16'(8 * (int'(cal_bl) + 1)))) ||
                            ((to_[i] == 31 || to_[i] == -31) &&
                             (r_ones_o[16*i +: 16] == 0 || r_ones_o[16*i +: 16] == 16'(8 * (int'(cal_bl) + 1))))) begin
                            err <= 8'd1;
                            s <= S_FAIL;
                        end
                    end
                    cal <= 1'b0; fb_en <= 1'b1;
                    for (int i = 0; i < 8; i++) wtr[i] <= wt_def;
                end

                // ---- step 2: coarse strobe centring, then VREF ----
                S_CO_INIT: begin
                    lo <= 7'd0; hi <= 7'd127; stepsz <= 3'd4; cur <= 7'd0;
                    cs <= '0; cl <= '0; bs <= '0; bln <= '0;
                    zcs <= '0; zcl <= '0; zbs <= '0; zbln <= '0;
                    for (int i = 0; i < 8; i++) dskr[i] <= dbase;
                    req_kind <= 2'd1; req_bl <= train_bl;
                    s <= S_CO_PT;
                end
                S_CO_PT: begin
                    dly <= cur;
                    ret <= S_CO_FIND; s <= S_REQ;
                end
                S_CO_FIND: begin
                    for (int i = 0; i < 8; i++) if (r_slip_ok[i]) slipr[i] <= $signed(r_slip[6*i +: 6]);
                    ret <= S_CO_CHK; s <= S_REQ;
                end
                S_CO_CHK: begin
                    if (&lpass) begin
                        if (cl == 0) cs <= cur;
                        cl <= cl + 1'b1;
                        if (cl + 1'b1 > bln) begin bln <= cl + 1'b1; bs <= (cl == 0) ? cur : cs; end
                    end else cl <= '0;
                    // the same for the codes where every bit's slip is 0 (complete bursts)
                    if (&lpass && slips_zero) begin
                        if (zcl == 0) zcs <= cur;
                        zcl <= zcl + 1'b1;
                        if (zcl + 1'b1 > zbln) begin zbln <= zcl + 1'b1; zbs <= (zcl == 0) ? cur : zcs; end
                    end else zcl <= '0;
                    s <= S_CO_NEXT;
                end
                S_CO_NEXT: begin
                    if (cur + 7'(stepsz) > hi || cur + 7'(stepsz) < cur) s <= S_CO_END;
                    else begin cur <= cur + 7'(stepsz); s <= S_CO_PT; end
                end
                S_CO_END: begin
                    // L3: prefer an eye where every bit's slip is 0 (the 2:8 frames from f2, so a slip of +-1
                    // leaves a bit at the burst's end in no framed decision); look for one with the deskews
                    // at 32, then 8, then 56 (byte-wide deskew as reach); else take the longest eye at 32
                    if (dtry == 2'd0) begin fbs <= bs; fbl <= bln; end
                    if (zbln >= 7'd2) begin
                        dly <= zbs + 7'((int'(zbln) - 1) * 2);
                        s <= S_SL_FIND; ret <= S_VR_INIT;
                        vtry <= '0; dtry <= '0;
                    end else if (dtry != 2'd2) begin
                        dtry <= dtry + 1'b1;
                        dbase <= (dtry == 2'd0) ? 6'd8 : 6'd56;
                        s <= S_CO_INIT;
                    end else begin
                        dtry <= '0;
                        dbase <= 6'd32;
                        for (int i = 0; i < 8; i++) dskr[i] <= 6'd32;
                        if (fbl != 0) begin
                            dly <= fbs + 7'((int'(fbl) - 1) * 2);
                            s <= S_SL_FIND; ret <= S_VR_INIT;
                            vtry <= '0;
                        end else begin
                            vtry <= vtry + 1'b1;
                            case (vtry)
                                3'd0: vref <= vref_def + 6'd8;
                                3'd1: vref <= vref_def - 6'd8;
                                3'd2: vref <= vref_def + 6'd16;
                                3'd3: vref <= vref_def - 6'd16;
                                default: ;
                            endcase
                            if (vtry >= 3'd4) begin err <= 8'd2; s <= S_FAIL; end
                            else s <= S_CO_INIT;
                        end
                    end
                end
                // find the slips at the codes now set, check them, then go on (or fail)
                S_SL_FIND: begin
                    req_kind <= 2'd1; req_bl <= train_bl;
                    s <= S_REQ;                         // ret: set by the caller
                end
                S_VR_INIT: begin
                    // arrives here from S_SL_FIND's burst
                    for (int i = 0; i < 8; i++) begin
                        if (!r_slip_ok[i]) begin err <= 8'd8; s <= S_FAIL; end
                        else slipr[i] <= $signed(r_slip[6*i +: 6]);
                    end
                    if (&r_slip_ok) begin
                        lo <= 7'd0; hi <= 7'd63; stepsz <= 3'd2; cur <= 7'd0;
                        cs <= '0; cl <= '0; bs <= '0; bln <= '0;
                        s <= S_VR_PT;
                    end
                end
                S_VR_PT: begin
                    vref <= cur[5:0];
                    ret <= S_VR_NEXT; s <= S_REQ;
                end
                S_VR_NEXT: begin
                    if (&lpass) begin
                        if (cl == 0) cs <= cur;
                        cl <= cl + 1'b1;
                        if (cl + 1'b1 > bln) begin bln <= cl + 1'b1; bs <= (cl == 0) ? cur : cs; end
                    end else cl <= '0;
                    if (cur + 7'(stepsz) > hi) s <= S_VR_END;
                    else begin cur <= cur + 7'(stepsz); s <= S_VR_PT; end
                end
                S_VR_END: begin
                    if (bln == 0) begin err <= 8'd3; s <= S_FAIL; end
                    else begin
                        vref <= 6'(bs + 7'((int'(bln) - 1) * int'(stepsz) / 2));
                        vref_c <= 6'(bs + 7'((int'(bln) - 1) * int'(stepsz) / 2));
                        ret <= S_SL_SET; s <= S_SL_FIND;
                    end
                end
                S_SL_SET: begin
                    for (int i = 0; i < 8; i++) begin
                        if (!r_slip_ok[i]) begin err <= 8'd8; s <= S_FAIL; end
                        else slipr[i] <= $signed(r_slip[6*i +: 6]);
                    end
                    if (&r_slip_ok) s <= S_STEP_END;
                end

                // ---- step 3: per-bit deskew within +-0.5 UI of the byte's centre (R10) ----
                S_DK_INIT: begin
                    // +-dsk_half about the byte's deskew base (32, or 8 / 56 when the coarse step needed it)
                    lo <= (dsk_half > dbase) ? 7'd0 : 7'(dbase - dsk_half);
                    hi <= (7'(dbase) + 7'(dsk_half) > 7'd63) ? 7'd63 : 7'(dbase + dsk_half);
                    cur <= (dsk_half > dbase) ? 7'd0 : 7'(dbase - dsk_half);
                    stepsz <= 3'd1;
                    for (int i = 0; i < 8; i++) begin lcl[i] <= '0; lbl[i] <= '0; lbs[i] <= '0; lcs[i] <= '0; end
                    req_kind <= 2'd1; req_bl <= train_bl;
                    s <= S_DK_PT;
                end
                S_DK_PT: begin
                    for (int i = 0; i < 8; i++) dskr[i] <= cur[5:0];
                    ret <= S_DK_NEXT; s <= S_REQ;
                end
                S_DK_NEXT: begin
                    for (int i = 0; i < 8; i++) begin
                        if (lpass[i]) begin
                            if (lcl[i] == 0) lcs[i] <= cur;
                            lcl[i] <= lcl[i] + 1'b1;
                            if (lcl[i] + 1'b1 > lbl[i]) begin
                                lbl[i] <= lcl[i] + 1'b1; lbs[i] <= (lcl[i] == 0) ? cur : lcs[i];
                            end
                        end else lcl[i] <= '0;
                    end
                    if (cur + 1'b1 > hi || cur == 7'd63) s <= S_DK_END;
                    else begin cur <= cur + 1'b1; s <= S_DK_PT; end
                end
                S_DK_END: begin
                    // issue 20: a run that ends at code 0 or 63 is cut by the deskew's reach, not by the eye:
                    // its middle is not the eye's, so such a bit is placed by its VREF window (S_DW_*)
                    if (|dk_none) begin err <= 8'd4; s <= S_FAIL; end
                    else if (|dk_cut) s <= S_DW_CODE;
                    else s <= S_STEP_END;
                    cut <= dk_cut;
                    for (int i = 0; i < 8; i++) begin
                        if (dk_none[i]) dskr[i] <= 6'd32;
                        else begin
                            dskr[i] <= 6'(lbs[i] + (lbl[i] - 1'b1) / 2);
                            widr[i] <= (lbl[i] > 7'd63) ? 6'd63 : 6'(lbl[i]);   // a run of all 64 codes reads 63
                        end
                        bestw[i] <= '0; blo[i] <= '0; bhi[i] <= '0;
                    end
                    dwc <= lo; dwhi <= hi;
                end
                // step 3, a cut run: each cut bit's deskew scanned in steps of 2 over the step's window; at
                // each code VREF is scanned in steps of 2 over the coarse VREF +- 20 (as the DFE step scores
                // its candidates), and the bit takes the middle of the codes whose VREF window is widest
                // (the eye's tallest place that the reach allows). Bits whose run was whole keep its middle.
                S_DW_CODE: begin
                    for (int i = 0; i < 8; i++) begin
                        if (cut[i]) dskr[i] <= dwc[5:0];
                        lcl[i] <= '0; lbl[i] <= '0;
                    end
                    lo <= (vref_c < 6'd20) ? 7'd0 : 7'(vref_c - 6'd20);
                    hi <= (vref_c > 6'd43) ? 7'd63 : 7'(vref_c + 6'd20);
                    cur <= (vref_c < 6'd20) ? 7'd0 : 7'(vref_c - 6'd20);
                    stepsz <= 3'd2;
                    dw <= 1'b1;
                    s <= S_DF_PT;
                end
                S_DW_CEND: begin
                    for (int i = 0; i < 8; i++) begin
                        if (lbl[i] > bestw[i]) begin bestw[i] <= lbl[i]; blo[i] <= dwc[5:0]; bhi[i] <= dwc[5:0]; end
                        else if (lbl[i] == bestw[i] && lbl[i] != 0 && 7'(bhi[i]) + 7'd2 == dwc) bhi[i] <= dwc[5:0];
                    end
                    if (dwc + 7'd2 > dwhi) begin
                        dw <= 1'b0;
                        vref <= vref_c;
                        s <= S_STEP_END;
                        for (int i = 0; i < 8; i++)
                            if (cut[i]) begin
                                if (bestw[i] == 0 && lbl[i] == 0) begin err <= 8'd4; s <= S_FAIL; end
                                else if (lbl[i] > bestw[i]) dskr[i] <= dwc[5:0];
                                else if (lbl[i] == bestw[i] && 7'(bhi[i]) + 7'd2 == dwc)
                                    dskr[i] <= 6'((7'(blo[i]) + dwc) / 2);
                                else dskr[i] <= 6'((7'(blo[i]) + 7'(bhi[i])) / 2);
                            end
                    end else begin
                        dwc <= dwc + 7'd2;
                        s <= S_DW_CODE;
                    end
                end

                // ---- steps 4 and 6: DFE per bit at the final phase ----
                S_DF_INIT: begin
                    df_phase <= 1'b0; cand <= 3'd0;
                    for (int i = 0; i < 8; i++) begin bestw[i] <= '0; bestv[i] <= wtr[i]; end
                    s <= S_DF_CAND;
                end
                S_DF_CAND: begin
                    for (int i = 0; i < 8; i++) begin
                        if (!df_phase) begin taur[i] <= tau_def; wtr[i] <= cand; end
                        else taur[i] <= cand;
                        lcl[i] <= '0; lbl[i] <= '0;
                    end
                    lo <= (vref_c < 6'd20) ? 7'd0 : 7'(vref_c - 6'd20);
                    hi <= (vref_c > 6'd43) ? 7'd63 : 7'(vref_c + 6'd20);
                    cur <= (vref_c < 6'd20) ? 7'd0 : 7'(vref_c - 6'd20);
                    stepsz <= 3'd2;
                    req_kind <= 2'd1; req_bl <= train_bl;
                    s <= S_DF_PT;
                end
                S_DF_PT: begin
                    vref <= cur[5:0];
                    ret <= S_DF_NEXT; s <= S_REQ;
                end
                S_DF_NEXT: begin
                    for (int i = 0; i < 8; i++) begin
                        if (lpass[i]) begin
                            lcl[i] <= lcl[i] + 1'b1;
                            if (lcl[i] + 1'b1 > lbl[i]) lbl[i] <= lcl[i] + 1'b1;
                        end else lcl[i] <= '0;
                    end
                    if (cur + 7'(stepsz) > hi) begin
                        if (dw) s <= S_DW_CEND; else s <= S_DF_CEND;
                    end
                    else begin cur <= cur + 7'(stepsz); s <= S_DF_PT; end
                end
                S_DF_CEND: begin
                    for (int i = 0; i < 8; i++)
                        if (lbl[i] > bestw[i]) begin bestw[i] <= lbl[i]; bestv[i] <= cand; end
                    if (cand == 3'd7) begin
                        if (!df_phase) begin
                            // phase 1: each bit's best wt, tau scanned
                            df_phase <= 1'b1; cand <= 3'd0;
                            for (int i = 0; i < 8; i++) begin
                                wtr[i] <= (lbl[i] > bestw[i]) ? 3'd7 : bestv[i];
                                bestv[i] <= tau_def;
                            end
                            s <= S_DF_CAND;
                        end else s <= S_DF_END;
                    end else begin
                        cand <= cand + 1'b1;
                        s <= S_DF_CAND;
                    end
                end
                S_DF_END: begin
                    vref <= vref_c;
                    s <= S_STEP_END;
                    for (int i = 0; i < 8; i++) begin
                        taur[i] <= bestv[i];
                        if (bestw[i] == 0) begin err <= 8'd5; s <= S_FAIL; end
                    end
                end

                // ---- step 5: fine VREF, then re-centre dqs_delay ----
                S_FI_INIT: begin
                    fi_dly <= 1'b0;
                    lo <= 7'd0; hi <= 7'd63; cur <= 7'd0; stepsz <= 3'd1;
                    cs <= '0; cl <= '0; bs <= '0; bln <= '0;
                    req_kind <= 2'd1; req_bl <= train_bl;
                    s <= S_FI_PT;
                end
                S_FI_PT: begin
                    if (!fi_dly) vref <= cur[5:0]; else dly <= cur;
                    ret <= S_FI_NEXT; s <= S_REQ;
                end
                S_FI_NEXT: begin
                    if (&lpass) begin
                        if (cl == 0) cs <= cur;
                        cl <= cl + 1'b1;
                        if (cl + 1'b1 > bln) begin bln <= cl + 1'b1; bs <= (cl == 0) ? cur : cs; end
                    end else cl <= '0;
                    if (cur + 1'b1 > hi || cur == 7'd127) begin
                        if (fi_dly) s <= S_FI_DEND; else s <= S_FI_VEND;
                    end
                    else begin cur <= cur + 1'b1; s <= S_FI_PT; end
                end
                S_FI_VEND: begin
                    if (bln == 0) begin err <= 8'd3; s <= S_FAIL; end
                    else begin
                        vref <= 6'(bs + (bln - 1'b1) / 2);
                        vref_c <= 6'(bs + (bln - 1'b1) / 2);
                        fi_dly <= 1'b1;
                        dly_keep <= dly;
                        lo <= (dly < 7'd16) ? 7'd0 : dly - 7'd16;
                        hi <= (dly > 7'd111) ? 7'd127 : dly + 7'd16;
                        cur <= (dly < 7'd16) ? 7'd0 : dly - 7'd16;
                        cs <= '0; cl <= '0; bs <= '0; bln <= '0;
                        s <= S_FI_PT;
                    end
                end
                S_FI_DEND: begin
                    if (bln == 0) begin err <= 8'd2; s <= S_FAIL; end
                    else begin
                        // a run that ends at code 0 or 127 is cut by dqs_delay's reach: its middle is not the
                        // eye's, and dqs_delay keeps its code (issue 20; the deskews placed the bits)
                        dly <= (bs == 7'd0 || bs + bln - 1'b1 >= 7'd127) ? dly_keep : bs + (bln - 1'b1) / 2;
                        s <= S_STEP_END;
                    end
                end

                // ---- step 7: final slips and check ----
                S_FN_FIND: begin
                    req_kind <= 2'd1; req_bl <= train_bl;
                    ret <= S_FN_SET; s <= S_REQ;
                end
                S_FN_SET: begin
                    for (int i = 0; i < 8; i++) begin
                        if (!r_slip_ok[i]) begin err <= 8'd8; s <= S_FAIL; end
                        else slipr[i] <= $signed(r_slip[6*i +: 6]);
                    end
                    if (&r_slip_ok) begin ret <= S_FN_END; s <= S_REQ; end
                end
                S_FN_END: begin
                    if (!(&lpass)) begin err <= 8'd6; s <= S_FAIL; end
                    else s <= S_STEP_END;
                end

                // ---- step sequencing ----
                S_STEP_END: begin
                    step_done <= 1'b1;
                    tmr <= '0;
                    case (step)
                        4'd1: begin step <= 4'd2; s <= S_CO_INIT; vtry <= '0; dtry <= '0; dbase <= 6'd32; vref <= vref_def; end
                        4'd2: begin step <= 4'd3; s <= S_DK_INIT; end
                        4'd3: begin step <= 4'd4; s <= S_DF_INIT; end
                        4'd4: begin step <= 4'd5; s <= S_FI_INIT; end
                        4'd5: begin step <= 4'd6; s <= S_DF_INIT; end
                        4'd6: begin step <= 4'd7; s <= S_FN_FIND; end
                        default: begin step <= 4'd0; trained <= 1'b1; s <= S_IDLE; end
                    endcase
                end
                S_FAIL: if (!bbusy) begin
                    // once no burst is in flight: codes stay as they are; cal off, feedback on (a failed or
                    // timed-out offset step gives the wt codes back, as its end does)
                    cal <= 1'b0; fb_en <= 1'b1;
                    if (step == 4'd1) for (int i = 0; i < 8; i++) wtr[i] <= wt_def;
                    step_done <= 1'b1;
                    step <= 4'd0;
                    s <= S_IDLE;
                end
                default: s <= S_IDLE;
            endcase
            // ---- step time-out (after the case, so that it wins) ----
            if (s != S_IDLE && s != S_FAIL && s != S_STEP_END && step != 0) begin
                tmr <= tmr + 1'b1;
                if (tmr >= timeout[16 * (int'(step) - 1) +: 16]) begin
                    err <= 8'd16 + 8'(step);
                    s <= S_FAIL;
                end
            end
        end
    end
endmodule
