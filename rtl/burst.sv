`timescale 1ns / 1ps
// burst: the byte's read bursts on wclk: issue, strobe gate, receive (architecture.md, "Logic";
// docs/interfaces.md, "Strobe gating" and "Rules for parts not built yet", cases 1 and 3).
//
// Issue. One requester at a time (the byte's arbiter): a data read of the controller, or a training,
// calibration or tracking burst of seq, track or idle. The read command leaves as dram_rd (one wclk) with
// dram_bl and dram_pat (1: the DRAM's training pattern, PRBS7 from each bit's seed); the DRAM starts the
// preamble RL wclk later, plus its tDQSCK (0.3 .. 9 ns, mesochronous). A burst is issued only when none is in
// flight, or when data follows data (the codes stay as they are) at least bl + 4 wclk after the previous
// command, so every gate closes for one wclk before the next opens. Two BL16 reads back to back are one
// request with bl = 1 (one burst, one gate opening, as the gate counts them).
//
// Gate (cases 1 and 3): gate_en rises RL wclk after the command, in the undriven time before the preamble
// (dqs_gate holds ofs_en until the strobe's first rising edge), with bl[5:0] set for this burst and held;
// it falls bl + 3 wclk later, after the postamble (2.5 + 10 (bl + 1) + 1.9 ns from the preamble, plus
// tDQSCK), and dqs_gate has closed itself by its own count before that. clk_div's rst (div_rst) is high
// while the gate is closed and released as gate_en rises, before the preamble's first edge.
//
// Receive. Words are popped from every bit's FIFO together when all hold two 8-bit words. A burst's words
// belong to the oldest burst in flight (a queue of four); after its L = bl + 1 words, one cycle without a
// pop (zshift) lets the lanes emit the last rotated word. A burst that has not given all its words by its
// deadline (gate close + 8 wclk) is completed with zero words (short) and every FIFO is flushed; so is a
// FIFO left with words when nothing is in flight (extra). Both are counted as errors by the requester.
module burst (
    input  logic        wclk,
    input  logic        rst_n,
    input  logic [3:0]  rl,           // read latency in wclk (regs)
    // request (from the byte's arbiter)
    input  logic        req,
    input  logic [1:0]  req_kind,     // 0 data, 1 pattern (training, tracking), 2 calibration
    input  logic [1:0]  req_tag,      // 0 controller, 1 seq, 2 track, 3 idle's tracking
    input  logic [5:0]  req_bl,
    output logic        gnt,          // the command leaves this cycle
    output logic        busy,         // a burst is in flight
    // toward the DRAM's command path and the strobe path
    output logic        dram_rd,
    output logic [5:0]  dram_bl,
    output logic        dram_pat,
    output logic        gate_en,
    output logic [5:0]  bl,
    output logic        div_rst,
    // toward the lanes
    input  logic [7:0]  has2,
    input  logic [7:0]  nonempty,
    output logic        pop,
    output logic        popz,
    output logic        first,
    output logic [6:0]  pidx,
    output logic [6:0]  plen,
    output logic        zshift,
    output logic        flush,
    // the burst at the lanes' outputs
    output logic [1:0]  o_kind,       // kind and tag of the burst whose words the lanes emit
    output logic [1:0]  o_tag,
    output logic        done,         // the cycle after the burst's last word left the lanes
    output logic [1:0]  done_tag,
    output logic [1:0]  done_kind,
    output logic        done_short,
    output logic        extra         // pulse: words left over with nothing in flight (flushed)
);
    logic [15:0] now;
    always_ff @(posedge wclk or negedge rst_n)
        if (!rst_n) now <= '0; else now <= now + 1'b1;

    // ---- descriptors ----
    logic [1:0]  d_kind [0:3];
    logic [1:0]  d_tag  [0:3];
    logic [5:0]  d_bl   [0:3];
    logic [15:0] d_t    [0:3];
    logic [2:0]  wp, gp, rp;          // issue, gate, receive pointers (mod 8 for full/empty)
    logic [15:0] last_t;
    logic [5:0]  last_bl;
    logic [1:0]  last_kind;
    logic        any;

    assign any = (wp != rp);
    assign busy = any;

    logic can_issue;
    always_comb begin
        can_issue = 1'b0;
        if (!any) can_issue = 1'b1;
        else if (req_kind == 2'd0 && last_kind == 2'd0 && (wp - rp) < 3'd4
                 && (now - last_t) >= 16'(last_bl) + 16'd4) can_issue = 1'b1;
    end
    assign gnt = req && can_issue;

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            wp <= '0;
            last_t <= '0; last_bl <= '0; last_kind <= '0;
            dram_rd <= 1'b0; dram_bl <= '0; dram_pat <= 1'b0;
            for (int i = 0; i < 4; i++) begin
                d_kind[i] <= '0; d_tag[i] <= '0; d_bl[i] <= '0; d_t[i] <= '0;
            end
        end else begin
            dram_rd <= 1'b0;
            if (gnt) begin
                d_kind[wp[1:0]] <= req_kind;
                d_tag[wp[1:0]] <= req_tag;
                d_bl[wp[1:0]] <= req_bl;
                d_t[wp[1:0]] <= now + 1'b1;       // the cycle dram_rd is high
                wp <= wp + 1'b1;
                last_t <= now + 1'b1;
                last_bl <= req_bl;
                last_kind <= req_kind;
                dram_rd <= 1'b1;
                dram_bl <= req_bl;
                dram_pat <= (req_kind != 2'd0);
            end
        end
    end

    // ---- gate ----
    logic [15:0] g_open, g_close;
    assign g_open = d_t[gp[1:0]] + 16'(rl);
    assign g_close = g_open + 16'(d_bl[gp[1:0]]) + 16'd3;
    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            gp <= '0; gate_en <= 1'b0; bl <= '0; div_rst <= 1'b1;
        end else if (gp != wp) begin
            if (!gate_en && now == g_open - 1'b1) begin
                gate_en <= 1'b1;
                div_rst <= 1'b0;
                bl <= d_bl[gp[1:0]];
            end else if (gate_en && now == g_close - 1'b1) begin
                gate_en <= 1'b0;
                div_rst <= 1'b1;
                gp <= gp + 1'b1;
            end
        end
    end

    // ---- receive ----
    typedef enum logic [1:0] {R_WORDS, R_Z, R_DONE} rstate_t;
    rstate_t rs;
    logic [6:0]  n;
    logic [6:0]  L;
    logic        short_f;
    logic [15:0] deadline;
    logic        late;
    assign L = 7'(d_bl[rp[1:0]]) + 7'd1;
    assign deadline = d_t[rp[1:0]] + 16'(rl) + 16'(d_bl[rp[1:0]]) + 16'd3 + 16'd8;
    assign late = ((now - deadline) < 16'h8000);     // now at or past the deadline (wrap-safe)

    always_comb begin
        pop = 1'b0; popz = 1'b0; zshift = 1'b0; first = 1'b0;
        pidx = n; plen = L;
        if (rs == R_WORDS && any) begin
            if (&has2 && !short_f) begin
                pop = 1'b1;
            end else if (short_f || late) begin
                popz = 1'b1;
            end
            first = (n == 0);
        end else if (rs == R_Z) begin
            zshift = 1'b1;
        end
    end
    assign o_kind = d_kind[rp[1:0]];
    assign o_tag = d_tag[rp[1:0]];

    logic [7:0] idle_cnt;
    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            rs <= R_WORDS; n <= '0; rp <= '0; short_f <= 1'b0;
            done <= 1'b0; done_tag <= '0; done_kind <= '0; done_short <= 1'b0;
            flush <= 1'b0; extra <= 1'b0; idle_cnt <= '0;
        end else begin
            done <= 1'b0;
            flush <= 1'b0;
            extra <= 1'b0;
            case (rs)
                R_WORDS: if (any) begin
                    if (!(&has2) && late) short_f <= 1'b1;
                    if (pop || popz) begin
                        if (n == L - 1) begin
                            rs <= R_Z;
                            n <= '0;
                        end else n <= n + 1'b1;
                    end
                end
                R_Z: rs <= R_DONE;
                R_DONE: begin
                    // the last word is at the lanes' outputs now; their sums settle at this edge
                    done <= 1'b1;
                    done_tag <= d_tag[rp[1:0]];
                    done_kind <= d_kind[rp[1:0]];
                    done_short <= short_f;
                    if (short_f) flush <= 1'b1;
                    short_f <= 1'b0;
                    rp <= rp + 1'b1;
                    rs <= R_WORDS;
                end
                default: rs <= R_WORDS;
            endcase
            // words with nothing in flight: after 8 wclk of quiet, drop them
            if (!any && rs == R_WORDS && |nonempty) begin
                idle_cnt <= idle_cnt + 1'b1;
                if (idle_cnt == 8'd8) begin
                    flush <= 1'b1;
                    extra <= 1'b1;
                    idle_cnt <= '0;
                end
            end else idle_cnt <= '0;
        end
    end
endmodule
