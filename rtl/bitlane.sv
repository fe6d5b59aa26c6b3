`timescale 1ns / 1ps
// bitlane: one DQ bit's path in the word-clock domain: its rd_fifo, the slip rotation (L3's repair), its
// prbs checker and the burst's sums that training and tracking read.
//
// The byte's receiver (burst.sv) pops every bit's FIFO together, one 16-bit raw word a wclk (pop; popz pops
// a zero word for a place a short burst never wrote), and after a burst's last word gives one cycle with no
// pop (zshift). The raw words of a burst are r[0 .. 16L-1] (L = bl + 1 words), r[j] the j-th framed
// decision from f2 (docs/interfaces.md, "Clocks and framing"). A strobe edge one or more UI off takes a
// neighbouring bit: r[j] = b[j - o]. The rotation undoes that: the burst's word k is
//     out_k[i] = r[16k + i + o],  i = 0..15 (i = 0 first in time, out[15]),  o = slip, -16..+15,
// read from a three-word window {w(k-1), w(k), w(k+1)}, one wclk after w(k+1) was popped (or after the
// zshift for the last word). Places with 16k + i + o outside 0 .. 16L-1 were framed in no decision of this
// burst (the preamble's or postamble's edges hold them, or none): they are masked, counted as lost in a data
// word, and not compared by the checker. A slip that training did not set is not masked: R10.
module bitlane (
    input  logic        wclk,
    input  logic        rst_n,
    // the bit's 2:8 (strobe domain)
    input  logic        wr,
    input  logic [7:0]  q,
    // the byte's receiver
    input  logic        pop,          // pop a raw word from the FIFO
    input  logic        popz,         // take a zero raw word instead (short burst)
    input  logic        first,        // this pop is word 0 of a burst
    input  logic [6:0]  pidx,         // index of the word popped
    input  logic [6:0]  plen,         // L of the burst being popped
    input  logic        zshift,       // the cycle after a burst's last pop
    input  logic        flush,
    output logic        has2,
    output logic [4:0]  fcount,
    output logic        ovf,
    // codes
    input  logic signed [5:0] slip,
    input  logic [6:0]  seed,
    // the burst's word out (one wclk after its last raw word)
    output logic        ov,           // out_k valid this cycle
    output logic        olast,        // k = L - 1
    output logic [6:0]  ok_idx,       // k
    output logic [15:0] odata,        // out_k, masked places 0
    output logic [15:0] omask,
    output logic [4:0]  oerrs,        // checker: places differing from the pattern, under the mask
    // the burst's sums, valid from the cycle after olast until the next burst's first word
    output logic [15:0] s_errs,
    output logic [15:0] s_bits,
    output logic [15:0] s_ones_e,     // ones decided by the clk_e latch (even places of the raw stream)
    output logic [15:0] s_ones_o,     // ones decided by the clk_o latch (odd places)
    output logic        s_slip_ok,
    output logic signed [5:0] s_slip
);
    // ---- FIFO ----
    logic [15:0] fdata;
    logic [4:0]  cnt;
    rd_fifo #(.AW(4)) u_fifo (
        .rst_n(rst_n), .wr(wr), .q(q), .ovf_w(),
        .wclk(wclk), .pop2(pop), .flush(flush), .rd_data(fdata), .has2(has2), .count(cnt), .ovf(ovf)
    );
    assign fcount = cnt;

    function automatic logic [4:0] pop16(input logic [15:0] v);
        logic [4:0] n;
        n = '0;
        for (int i = 0; i < 16; i++) n = n + {4'b0, v[i]};
        return n;
    endfunction

    // ---- window and emission control ----
    logic [15:0] wa, wb, wc;          // w(k-1), w(k), w(k+1)
    logic [15:0] raw;
    logic        e_v, e_last;
    logic [6:0]  e_k, e_len;
    logic [15:0] raw1;
    assign raw = popz ? 16'h0000 : fdata;

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            wa <= '0; wb <= '0; wc <= '0;
            e_v <= 1'b0; e_last <= 1'b0; e_k <= '0; e_len <= 7'd1;
            raw1 <= '0;
        end else begin
            e_v <= 1'b0;
            e_last <= 1'b0;
            if (pop || popz) begin
                wa <= wb; wb <= wc; wc <= raw;
                if (pidx != 0) begin
                    e_v <= 1'b1;
                    e_k <= pidx - 1'b1;
                    e_len <= plen;
                end
                if (pidx == 7'd1) raw1 <= raw;
            end else if (zshift) begin
                wa <= wb; wb <= wc; wc <= '0;
                e_v <= 1'b1;
                e_last <= 1'b1;
                e_k <= plen - 1'b1;
                e_len <= plen;
            end
        end
    end

    // ---- rotation and mask ----
    logic [47:0] win;
    logic [5:0]  sh;
    assign win = {wa, wb, wc};
    assign sh = 6'(16 - slip);                 // 1 .. 32
    always_comb begin
        logic [47:0] t;
        t = win >> sh;
        odata = t[15:0];
        for (int i = 0; i < 16; i++) begin
            // place of out bit i (i = 0 first in time) in the burst's raw stream
            int pos;
            pos = 16 * int'(e_k) + i + int'(slip);
            omask[15 - i] = (pos >= 0) && (pos < 16 * int'(e_len));
        end
        odata = odata & omask;
    end
    assign ov = e_v;
    assign olast = e_last;
    assign ok_idx = e_k;

    // ---- checker ----
    logic [15:0] ref_word;
    logic [4:0]  nchk;
    logic        f_ok;
    logic signed [5:0] f_slip;
    prbs u_prbs (
        .wclk(wclk), .rst_n(rst_n), .seed(seed),
        .load(first && (pop || popz)), .adv(e_v),
        .ref_word(ref_word), .data(odata), .mask(omask), .errs(oerrs), .nchk(nchk),
        .raw1(raw1), .slip_ok(f_ok), .slip_found(f_slip)
    );

    // ---- the burst's sums ----
    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            s_errs <= '0; s_bits <= '0; s_ones_e <= '0; s_ones_o <= '0;
            s_slip_ok <= 1'b0; s_slip <= '0;
        end else begin
            if (first && (pop || popz)) begin
                s_ones_e <= 16'(pop16(raw & 16'haaaa));
                s_ones_o <= 16'(pop16(raw & 16'h5555));
            end else if (pop || popz) begin
                s_ones_e <= s_ones_e + 16'(pop16(raw & 16'haaaa));
                s_ones_o <= s_ones_o + 16'(pop16(raw & 16'h5555));
            end
            if (e_v && e_k == 0) begin
                s_errs <= 16'(oerrs);
                s_bits <= 16'(nchk);
            end else if (e_v) begin
                s_errs <= s_errs + 16'(oerrs);
                s_bits <= s_bits + 16'(nchk);
            end
            if (e_last) begin
                s_slip_ok <= f_ok && (e_len >= 7'd2);
                s_slip <= f_slip;
            end
        end
    end
endmodule
