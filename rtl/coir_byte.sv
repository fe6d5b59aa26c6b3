`timescale 1ns / 1ps
// coir_byte: the logic of one COIR byte (eight DQ bits and the strobe) on the controller's word clock wclk
// (100 MHz; DQS is mesochronous with it). Blocks: bitlane (rd_fifo, slip rotation, prbs) x 8, burst (issue,
// gate, receive), seq (training, the codes), track, idle, regs (APB). architecture.md, "Logic";
// docs/interfaces.md for the codes and the strobe's framing.
//
// Toward the controller (wclk):
//   rd_req, rd_bl    a read of (rd_bl + 1) BL16 back to back, held until rd_gnt; granted only while ready
//                    (trained, awake, settled); the command leaves on dram_rd in the cycle after rd_gnt
//   rd_valid         one 16-bit word a bit: rd_data[16i + 15 : 16i] is bit i, rd_data[16i + 15] first in time;
//   rd_first/last    the read's first and last word; rd_lost[i]: bit i's word holds places that no framed
//                    decision took (a trained slip at a burst's end, L3), or came from a short burst
//   ready            data reads are granted; idle_req asks for idle (with CTRL.idle_req)
//   dram_rd, dram_bl, dram_pat   the read command toward the DRAM (pat 1: its training pattern, PRBS7 from
//                    each bit's seed, from the burst's first bit)
// Toward the analog side: the codes of docs/interfaces.md (vref[5:0], dly[6:0], dsk[5:0], tau[2:0], wt[2:0],
// trim_e[5:0], trim_o[5:0] a bit, flattened bit 0 lowest), fb_en, cal, the enables, gate_en, bl[5:0],
// clk_div's rst (div_rst); from each bit's deser2to8: q[7:0] (q[8i + 7] first in time) and wr.
module coir_byte (
    input  logic         wclk,
    input  logic         rst_n,
    // APB
    input  logic         psel,
    input  logic         penable,
    input  logic         pwrite,
    input  logic [7:0]   paddr,
    input  logic [31:0]  pwdata,
    output logic [31:0]  prdata,
    output logic         pready,
    output logic         pslverr,
    // controller
    input  logic         rd_req,
    input  logic [5:0]   rd_bl,
    output logic         rd_gnt,
    output logic         rd_valid,
    output logic         rd_first,
    output logic         rd_last,
    output logic [127:0] rd_data,
    output logic [7:0]   rd_lost,
    output logic         ready,
    input  logic         idle_req,
    output logic         dram_rd,
    output logic [5:0]   dram_bl,
    output logic         dram_pat,
    // analog side: codes
    output logic [5:0]   vref,
    output logic [6:0]   dly,
    output logic [47:0]  dsk,
    output logic [23:0]  tau,
    output logic [23:0]  wt,
    output logic [47:0]  trim_e,
    output logic [47:0]  trim_o,
    output logic         fb_en,
    output logic         cal,
    // analog side: enables and the strobe path
    output logic         amp_en,
    output logic         dqs_en,
    output logic         dly_en,
    output logic         bias_en,
    output logic         odt_en,
    output logic         gate_en,
    output logic [5:0]   bl,
    output logic         div_rst,
    // from each bit's 2:8
    input  logic [63:0]  q,
    input  logic [7:0]   wr
);
    // ---- regs ----
    logic        r_train, r_track_en, r_idle, r_check, r_clr, r_restore;
    logic [3:0]  rl;
    logic [15:0] settle, tperiod, max_idle;
    logic [5:0]  vref_def, dsk_half, train_bl, cal_bl, probe_bl;
    logic [2:0]  tau_def, wt_def;
    logic [111:0] timeout;
    logic [55:0] seeds;
    logic        cw;
    logic [4:0]  cw_idx;
    logic [31:0] cw_data;

    // ---- seq / track / idle / burst wires ----
    logic        s_busy, trained, s_step_done;
    logic [3:0]  s_step;
    logic [7:0]  s_err;
    logic [47:0] dsk_code, slip, width;
    logic        s_req, s_gnt, s_done;
    logic [1:0]  s_kind;
    logic [5:0]  s_bl;
    logic        t_busy, t_req, t_gnt, t_done, slot_done, agree, kick;
    logic [5:0]  t_bl;
    logic [47:0] probe_off;
    logic [7:0]  mv_up, mv_dn;
    logic        mvd_up, mvd_dn;
    logic [15:0] slots, moves;
    logic        powered, is_idle;
    logic [15:0] wake_cycles;

    logic        b_req, b_gnt, b_busy;
    logic [1:0]  b_kind, b_tag;
    logic [5:0]  b_bl;
    logic        pop, popz, first, zshift, flush, done, done_short, extra;
    logic [6:0]  pidx, plen;
    logic [1:0]  o_kind, o_tag, done_tag, done_kind;
    logic [7:0]  has2, nonempty;

    // ---- lanes ----
    logic [7:0]   l_ov, l_olast;
    logic [6:0]   l_k [0:7];
    logic [127:0] l_data, l_mask;
    logic [39:0]  l_errs;
    logic [127:0] s_errs, s_bits, s_ones_e, s_ones_o;
    logic [7:0]   s_slip_ok;
    logic [47:0]  s_slip;
    logic [7:0]   l_ovf;

    genvar gi;
    generate
        for (gi = 0; gi < 8; gi++) begin : g_lane
            logic [4:0] fc;
            bitlane u_lane (
                .wclk(wclk), .rst_n(rst_n), .wr(wr[gi]), .q(q[8*gi +: 8]),
                .pop(pop), .popz(popz), .first(first), .pidx(pidx), .plen(plen), .zshift(zshift),
                .flush(flush), .has2(has2[gi]), .fcount(fc), .ovf(l_ovf[gi]),
                .slip($signed(slip[6*gi +: 6])), .seed(seeds[7*gi +: 7]),
                .ov(l_ov[gi]), .olast(l_olast[gi]), .ok_idx(l_k[gi]), .odata(l_data[16*gi +: 16]),
                .omask(l_mask[16*gi +: 16]), .oerrs(l_errs[5*gi +: 5]),
                .s_errs(s_errs[16*gi +: 16]), .s_bits(s_bits[16*gi +: 16]),
                .s_ones_e(s_ones_e[16*gi +: 16]), .s_ones_o(s_ones_o[16*gi +: 16]),
                .s_slip_ok(s_slip_ok[gi]), .s_slip(s_slip[6*gi +: 6])
            );
            assign nonempty[gi] = (fc != 0);
            // deskew with track's probe offset (zero outside a probe burst), held in 0..63
            logic signed [7:0] d;
            assign d = $signed({2'b0, dsk_code[6*gi +: 6]}) + $signed({{2{probe_off[6*gi+5]}}, probe_off[6*gi +: 6]});
            assign dsk[6*gi +: 6] = (d < 0) ? 6'd0 : (d > 63) ? 6'd63 : 6'(d);
            assign rd_lost[gi] = (l_mask[16*gi +: 16] != 16'hffff);
        end
    endgenerate

    // ---- data out ----
    assign rd_valid = l_ov[0] && (o_kind == 2'd0);
    assign rd_first = rd_valid && (l_k[0] == 7'd0);
    assign rd_last = rd_valid && l_olast[0];
    assign rd_data = l_data;

    // ---- arbiter: training first; a requested probe, then data; check bursts last ----
    logic c_pend, c_req, c_gnt;
    logic [31:0] check_res;
    always_comb begin
        b_req = 1'b0; b_kind = 2'd0; b_tag = 2'd0; b_bl = '0;
        if (s_busy) begin
            b_req = s_req; b_kind = s_kind; b_tag = 2'd1; b_bl = s_bl;
        end else if (t_req && powered) begin
            // a probe with its deskew offsets applied: before data (track lets a waiting read go first)
            b_req = 1'b1; b_kind = 2'd1; b_tag = 2'd2; b_bl = t_bl;
        end else if (rd_req && ready) begin
            b_req = 1'b1; b_kind = 2'd0; b_tag = 2'd0; b_bl = rd_bl;
        end else if (c_pend && powered && !t_busy) begin
            b_req = 1'b1; b_kind = 2'd1; b_tag = 2'd3; b_bl = train_bl;
        end
    end
    assign s_gnt = b_gnt && s_busy;
    assign t_gnt = b_gnt && !s_busy && t_req && powered;
    assign rd_gnt = b_gnt && !s_busy && !(t_req && powered) && rd_req && ready;
    assign c_gnt = b_gnt && (b_tag == 2'd3);
    assign s_done = done && (done_tag == 2'd1);
    assign t_done = done && (done_tag == 2'd2);

    burst u_burst (
        .wclk(wclk), .rst_n(rst_n), .rl(rl),
        .req(b_req), .req_kind(b_kind), .req_tag(b_tag), .req_bl(b_bl), .gnt(b_gnt), .busy(b_busy),
        .dram_rd(dram_rd), .dram_bl(dram_bl), .dram_pat(dram_pat),
        .gate_en(gate_en), .bl(bl), .div_rst(div_rst),
        .has2(has2), .nonempty(nonempty), .pop(pop), .popz(popz), .first(first), .pidx(pidx), .plen(plen),
        .zshift(zshift), .flush(flush), .o_kind(o_kind), .o_tag(o_tag),
        .done(done), .done_tag(done_tag), .done_kind(done_kind), .done_short(done_short), .extra(extra)
    );

    seq u_seq (
        .wclk(wclk), .rst_n(rst_n), .start(r_train), .restore(r_restore), .busy(s_busy), .trained(trained), .step(s_step),
        .step_done(s_step_done), .err(s_err),
        .timeout(timeout), .vref_def(vref_def), .tau_def(tau_def), .wt_def(wt_def), .dsk_half(dsk_half),
        .train_bl(train_bl), .cal_bl(cal_bl),
        .cw(cw), .cw_idx(cw_idx), .cw_data(cw_data),
        .mv_dsk_up(mv_up), .mv_dsk_dn(mv_dn), .mv_dly_up(mvd_up), .mv_dly_dn(mvd_dn),
        .vref(vref), .dly(dly), .fb_en(fb_en), .cal(cal), .dsk(dsk_code), .tau(tau), .wt(wt),
        .trim_e(trim_e), .trim_o(trim_o), .slip(slip), .width(width),
        .req(s_req), .req_kind(s_kind), .req_bl(s_bl), .gnt(s_gnt), .done(s_done), .bbusy(b_busy), .done_short(done_short),
        .r_errs(s_errs), .r_bits(s_bits), .r_ones_e(s_ones_e), .r_ones_o(s_ones_o),
        .r_slip_ok(s_slip_ok), .r_slip(s_slip)
    );

    track u_track (
        .wclk(wclk), .rst_n(rst_n), .en(trained && r_track_en && !s_busy && powered), .kick(kick),
        .hist_clr(s_busy || !trained),
        .period(tperiod), .probe_bl(probe_bl), .data_wait(rd_req && ready), .data_busy(b_busy),
        .width(width), .busy(t_busy), .probe_off(probe_off), .req(t_req), .req_bl(t_bl), .gnt(t_gnt),
        .done(t_done), .done_short(done_short), .r_errs(s_errs), .r_bits(s_bits),
        .mv_dsk_up(mv_up), .mv_dsk_dn(mv_dn), .mv_dly_up(mvd_up), .mv_dly_dn(mvd_dn),
        .slot_done(slot_done), .agree(agree), .slots(slots), .moves(moves)
    );

    idle u_idle (
        .wclk(wclk), .rst_n(rst_n), .idle_req(idle_req || r_idle), .trained(trained), .track_en(r_track_en),
        .settle(settle), .max_idle(max_idle), .burst_busy(b_busy), .seq_busy(s_busy), .track_busy(t_busy),
        .slot_done(slot_done), .agree(agree),
        .amp_en(amp_en), .dqs_en(dqs_en), .dly_en(dly_en), .bias_en(bias_en), .odt_en(odt_en),
        .powered(powered), .ready(ready), .kick(kick), .is_idle(is_idle), .wake_cycles(wake_cycles)
    );

    // ---- counters: pattern bursts of seq, track and check ----
    logic [255:0] errcnt, bitcnt;
    logic [15:0]  chk_e, chk_b;              // the burst's errors and bits over the byte
    always_comb begin
        chk_e = '0; chk_b = '0;
        for (int i = 0; i < 8; i++) begin
            chk_e = chk_e + s_errs[16*i +: 16];
            chk_b = chk_b + s_bits[16*i +: 16];
        end
    end
    logic [15:0]  shorts, extras;
    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            errcnt <= '0; bitcnt <= '0; shorts <= '0; extras <= '0; c_pend <= 1'b0; check_res <= '0;
        end else begin
            if (r_check) c_pend <= 1'b1;
            else if (c_gnt) c_pend <= 1'b0;
            if (r_clr) begin
                errcnt <= '0; bitcnt <= '0; shorts <= '0; extras <= '0;
            end else begin
                if (done && done_kind == 2'd1) begin
                    for (int i = 0; i < 8; i++) begin
                        errcnt[32*i +: 32] <= errcnt[32*i +: 32] + 32'(s_errs[16*i +: 16]);
                        bitcnt[32*i +: 32] <= bitcnt[32*i +: 32] + 32'(s_bits[16*i +: 16]);
                    end
                end
                if (done && done_short) shorts <= shorts + 1'b1;
                if (extra) extras <= extras + 1'b1;
            end
            if (done && done_tag == 2'd3) check_res <= {chk_b, chk_e};
        end
    end

    regs u_regs (
        .wclk(wclk), .rst_n(rst_n), .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
        .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .train(r_train), .track_en(r_track_en), .idle_req_r(r_idle), .check(r_check), .restore(r_restore), .rl(rl), .settle(settle),
        .tperiod(tperiod), .max_idle(max_idle), .vref_def(vref_def), .tau_def(tau_def), .wt_def(wt_def),
        .dsk_half(dsk_half), .train_bl(train_bl), .cal_bl(cal_bl), .probe_bl(probe_bl), .timeout(timeout),
        .seeds(seeds), .cw(cw), .cw_idx(cw_idx), .cw_data(cw_data),
        .trained(trained), .seq_busy(s_busy), .ready(ready), .is_idle(is_idle), .agree(agree), .step(s_step),
        .err(s_err), .vref(vref), .dly(dly), .fb_en(fb_en), .cal(cal), .dsk(dsk_code), .tau(tau), .wt(wt),
        .slip(slip), .trim_e(trim_e), .trim_o(trim_o), .width(width), .errcnt(errcnt), .bitcnt(bitcnt),
        .slots(slots), .moves(moves), .shorts(shorts), .extras(extras), .wake_cycles(wake_cycles),
        .check_res(check_res), .clr(r_clr)
    );
endmodule
