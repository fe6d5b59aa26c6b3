`timescale 1ns / 1ps
// rd_fifo: one DQ bit's read FIFO, the only crossing from the strobe's domain (the 2:8's wr pulse) to the
// word clock wclk (architecture.md, "Logic"; docs/interfaces.md, "Rules for parts not built yet", case 2).
//
// Write side: each rising edge of wr (deser2to8.wr, one pulse a word, made from the edge that took the word's
// last bit) writes q[7:0] (q7 first in time). No strobe edge after a burst is needed, so the last word of a
// read is written too (R3). Read side: 16 bits a wclk cycle, the older word in the high byte, so rd_data[15]
// is the first bit in time.
//
// Pointers: binary counters with gray copies that run free; nothing resets them per burst (R3: a reset at
// the next opening drops words in flight). rst_n is the power-on reset only, asserted while no burst runs.
// Each gray pointer crosses through two flops. The read side's `flush` moves the read pointer to the synced
// write pointer: the byte uses it only after a burst's deadline, when a short burst left a word behind.
// DEPTH 16 words: the two clocks carry the same rate (16 bits each 10 ns), so the FIFO holds the crossing's
// latency (two wclk of sync, two of pop) with room to spare.
module rd_fifo #(
    parameter int AW = 4                 // 2**AW words of 8 bits
) (
    input  logic        rst_n,           // power-on reset, asynchronous
    // write side, the bit's 2:8 (strobe domain)
    input  logic        wr,              // deser2to8.wr: q is written on its rising edge
    input  logic [7:0]  q,               // deser2to8.q, q[7] first in time
    output logic        ovf_w,           // sticky, wr domain: a word arrived with the FIFO full
    // read side, wclk
    input  logic        wclk,
    input  logic        pop2,            // take two words (16 bits)
    input  logic        flush,           // drop what is held
    output logic [15:0] rd_data,         // the two oldest words, rd_data[15] first in time
    output logic        has2,            // at least two words held
    output logic [AW:0] count,           // words held
    output logic        ovf              // ovf_w, synchronised to wclk
);
    logic [7:0] mem [0:(1<<AW)-1];

    logic [AW:0] rbin, rgray;            // read pointer (read side, below)

    // ---- write side ----
    logic [AW:0] wbin, wgray;
    logic [AW:0] rgray_w1, rgray_w2;     // read pointer (gray) into the wr domain
    logic [AW:0] rbin_w;

    function automatic logic [AW:0] g2b(input logic [AW:0] g);
        logic [AW:0] b;
        b[AW] = g[AW];
        for (int i = AW - 1; i >= 0; i--) b[i] = b[i + 1] ^ g[i];
        return b;
    endfunction

    assign rbin_w = g2b(rgray_w2);

    always_ff @(posedge wr or negedge rst_n) begin
        if (!rst_n) begin
            wbin <= '0;
            wgray <= '0;
            rgray_w1 <= '0;
            rgray_w2 <= '0;
            ovf_w <= 1'b0;
        end else begin
            rgray_w1 <= rgray;
            rgray_w2 <= rgray_w1;
            // full as seen from here (the read pointer lags by two wr pulses, so this is conservative)
            if ((wbin - rbin_w) == (AW + 1)'(1 << AW)) begin
                ovf_w <= 1'b1;
            end else begin
                wbin <= wbin + 1'b1;
                wgray <= ((wbin + 1'b1) >> 1) ^ (wbin + 1'b1);
            end
        end
    end

    always_ff @(posedge wr) begin
        if ((wbin - rbin_w) != (AW + 1)'(1 << AW)) mem[wbin[AW-1:0]] <= q;
    end

    // ---- read side ----
    logic [AW:0] wgray_r1, wgray_r2;
    logic [AW:0] wbin_r;
    logic        ovf_r1, ovf_r2;

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            wgray_r1 <= '0;
            wgray_r2 <= '0;
            ovf_r1 <= 1'b0;
            ovf_r2 <= 1'b0;
        end else begin
            wgray_r1 <= wgray;
            wgray_r2 <= wgray_r1;
            ovf_r1 <= ovf_w;
            ovf_r2 <= ovf_r1;
        end
    end

    assign wbin_r = g2b(wgray_r2);
    assign count = wbin_r - rbin;
    assign has2 = (count >= (AW + 1)'(2));
    assign ovf = ovf_r2;
    assign rd_data = {mem[rbin[AW-1:0]], mem[(rbin[AW-1:0] + 1'b1) & {AW{1'b1}}]};

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            rbin <= '0;
            rgray <= '0;
        end else if (flush) begin
            rbin <= wbin_r;
            rgray <= (wbin_r >> 1) ^ wbin_r;
        end else if (pop2 && has2) begin
            rbin <= rbin + (AW + 1)'(2);
            rgray <= ((rbin + (AW + 1)'(2)) >> 1) ^ (rbin + (AW + 1)'(2));
        end
    end
endmodule
