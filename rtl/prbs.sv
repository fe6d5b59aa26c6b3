`timescale 1ns / 1ps
// prbs: one DQ bit's PRBS7 generator and aligned checker (architecture.md, "Logic"; design-review.md, R10).
//
// The pattern is PRBS7, x^7 + x^6 + 1: from the 7-bit state s, the next bit is b = s[6] ^ s[5] and the state
// becomes {s[5:0], b}. The DRAM's training pattern starts every training, calibration and tracking burst
// from the bit's own seed (a distinct one per bit, from regs), so the pattern state at a burst's start is
// known: word k of the burst is b[16k] .. b[16k+15], b[16k] first in time (ref_word[15]).
//
// Checker: an aligned compare. The received word, already rotated by the bit's trained slip, is compared
// bit for bit against ref_word under a mask of the places the 2:8 can have taken (a slip leaves places at a
// burst's ends that no framed decision holds). Nothing here re-synchronises on the received stream: a
// slipped bit or word after training differs from the pattern in about half its places and counts as errors.
//
// Slip finder (training only, L3's repair): the received decisions r[16..22] of a burst (raw, before the
// rotation: the top 7 bits of its second 16-bit word) are matched against the pattern's 7-bit windows
// b[p..p+6], p = 1..32; PRBS7's 7-bit windows are unique within its period of 127, so one p matches, and
// the decision stream is r[j] = b[j - o] with o = 16 - p (-16..+15). The trained slip is that o; the byte
// then checks it on a further burst at the same codes before it trusts it.
module prbs (
    input  logic        wclk,
    input  logic        rst_n,
    input  logic [6:0]  seed,        // the bit's seed, nonzero
    input  logic        load,        // a burst starts: state <= seed
    input  logic        adv,         // word done: advance 16 bits
    output logic [15:0] ref_word,    // b[16k] .. b[16k+15] for the burst's current word k
    // aligned checker
    input  logic [15:0] data,        // the received word, rotated
    input  logic [15:0] mask,        // 1: a place some framed decision holds
    output logic [4:0]  errs,        // places where data differs from ref_word, under mask
    output logic [4:0]  nchk,        // places compared (ones of mask)
    // slip finder
    input  logic [15:0] raw1,        // the burst's second raw word r[16..31], raw1[15] = r[16]
    output logic        slip_ok,     // one window matched
    output logic signed [5:0] slip_found   // o = 16 - p
);
    logic [6:0] st;

    function automatic logic [6:0] step16(input logic [6:0] s);
        logic [6:0] t;
        t = s;
        for (int i = 0; i < 16; i++) t = {t[5:0], t[6] ^ t[5]};
        return t;
    endfunction

    function automatic logic [15:0] word16(input logic [6:0] s);
        logic [6:0] t;
        logic [15:0] w;
        t = s;
        for (int i = 0; i < 16; i++) begin
            w[15 - i] = t[6] ^ t[5];
            t = {t[5:0], t[6] ^ t[5]};
        end
        return w;
    endfunction

    function automatic logic [4:0] pop16(input logic [15:0] v);
        logic [4:0] n;
        n = '0;
        for (int i = 0; i < 16; i++) n = n + {4'b0, v[i]};
        return n;
    endfunction

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) st <= 7'h7f;
        else if (load) st <= seed;
        else if (adv) st <= step16(st);
    end

    assign ref_word = word16(st);
    assign errs = pop16((data ^ ref_word) & mask);
    assign nchk = pop16(mask);

    // ---- slip finder: b[0..38] from the seed, windows b[p..p+6] for p = 1..32 ----
    logic [38:0] bseq;               // bseq[38 - j] = b[j]
    always_comb begin
        logic [6:0] t;
        t = seed;
        for (int j = 0; j < 39; j++) begin
            bseq[38 - j] = t[6] ^ t[5];
            t = {t[5:0], t[6] ^ t[5]};
        end
    end

    always_comb begin
        slip_ok = 1'b0;
        slip_found = '0;
        for (int p = 1; p <= 32; p++) begin
            // b[p..p+6] = bseq[38-p -: 7]
            if (!slip_ok && bseq[38 - p -: 7] == raw1[15:9]) begin
                slip_ok = 1'b1;
                slip_found = 6'(16 - p);
            end
        end
    end
endmodule
