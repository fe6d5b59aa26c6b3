`timescale 1ns / 1ps
// idle: the byte's power state (architecture.md, "Logic"; docs/interfaces.md, case 4).
//
// Idle powers down rx_amp (amp_en), dqs_rx and the strobe pads' termination (dqs_en, odt_en) and dqs_delay
// (dly_en), and turns rx_bias's outputs off (bias_en = 0: its reference stays on, cells/rx_bias.sp); the gate
// stays closed (no burst is issued) and every code is kept (seq holds them). It enters once no burst is in
// flight and no tracking slot runs.
// Wake (idle_req low): the enables rise, then `settle` wclk (regs; set from the transistor settling of
// rx_bias and rx_amp, the bench `wake`) pass before any burst. After an idle longer than `max_idle` since
// the last tracking slot (100 us = 10000 wclk, regs), tracking slots run until two agree before data is
// released (ready). While idle, the byte wakes by itself for a tracking slot every `max_idle`, so the codes
// never go untracked for longer than the interval (case 4).
module idle (
    input  logic        wclk,
    input  logic        rst_n,
    input  logic        idle_req,        // pin or regs: go idle
    input  logic        trained,
    input  logic        track_en,
    input  logic [15:0] settle,          // wclk from the enables to the first burst
    input  logic [15:0] max_idle,        // wclk, the longest interval without a tracking slot
    input  logic        burst_busy,
    input  logic        seq_busy,
    input  logic        track_busy,
    input  logic        slot_done,
    input  logic        agree,
    output logic        amp_en,
    output logic        dqs_en,
    output logic        dly_en,
    output logic        bias_en,
    output logic        odt_en,
    output logic        powered,         // enables on and settled
    output logic        ready,           // data reads may be granted
    output logic        kick,            // start a tracking slot now
    output logic        is_idle,
    output logic [15:0] wake_cycles      // wclk of the last wake, idle exit to ready
);
    typedef enum logic [2:0] {P_ON, P_DOWN, P_IDLE, P_SETTLE, P_TRACK, P_ITRACK} pst_t;
    pst_t s;
    logic [15:0] t;                      // settle counter
    logic [31:0] since;                  // wclk since the last tracking slot
    logic        periodic;               // woken by the interval, not by the controller
    logic [1:0]  agreed;
    logic [15:0] wk;

    assign amp_en = (s != P_IDLE);
    assign dqs_en = (s != P_IDLE);
    assign dly_en = (s != P_IDLE);
    assign bias_en = (s != P_IDLE);
    assign odt_en = (s != P_IDLE);
    assign powered = (s == P_ON) || (s == P_TRACK) || (s == P_ITRACK) || (s == P_DOWN);
    assign ready = (s == P_ON) && trained && !idle_req;
    assign is_idle = (s == P_IDLE);

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            s <= P_ON; t <= '0; since <= '0; periodic <= 1'b0; kick <= 1'b0; agreed <= '0;
            wk <= '0; wake_cycles <= '0;
        end else begin
            kick <= 1'b0;
            if (slot_done) since <= '0;
            else if (since != 32'hffffffff) since <= since + 1'b1;
            if (s != P_ON && s != P_DOWN) wk <= wk + 1'b1;
            case (s)
                P_ON: if (idle_req && trained) s <= P_DOWN;
                P_DOWN: begin
                    if (!idle_req) s <= P_ON;
                    else if (!burst_busy && !seq_busy && !track_busy) s <= P_IDLE;
                end
                P_IDLE: begin
                    wk <= '0;
                    if (!idle_req) begin
                        periodic <= 1'b0; t <= '0; s <= P_SETTLE;
                    end else if (track_en && since >= 32'(max_idle)) begin
                        periodic <= 1'b1; t <= '0; s <= P_SETTLE;
                    end
                end
                P_SETTLE: begin
                    t <= t + 1'b1;
                    if (t + 1'b1 >= settle) begin
                        agreed <= '0;
                        if (periodic) begin kick <= 1'b1; s <= P_ITRACK; end
                        else if (track_en && since >= 32'(max_idle)) begin kick <= 1'b1; s <= P_TRACK; end
                        else begin s <= P_ON; wake_cycles <= wk + 1'b1; end
                    end
                end
                P_TRACK: if (slot_done) begin
                    // until two slots of this wake agree
                    if (agreed != 2'd3) agreed <= agreed + 1'b1;
                    if (agree && agreed != 2'd0) begin s <= P_ON; wake_cycles <= wk + 1'b1; end
                    else kick <= 1'b1;
                end
                P_ITRACK: if (slot_done) begin
                    // a periodic slot: back to idle; or, when the controller left idle meanwhile, on
                    // as after a long idle (this slot is the first of the wake's)
                    if (idle_req) s <= P_DOWN;
                    else begin agreed <= 2'd1; kick <= 1'b1; s <= P_TRACK; end
                end
                default: s <= P_ON;
            endcase
        end
    end
endmodule
