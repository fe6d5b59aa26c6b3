`timescale 1ns / 1ps
// regs: the byte's APB register file on wclk (architecture.md, "Logic"). Every code, the settle count,
// status, error and bit counters, time-out codes. 32-bit registers, byte addresses; pready is always 1;
// an address outside the map answers pslverr. Codes are written through seq (taken only while training is
// not running; a write during training is dropped and counted in STATUS.dropped).
//
//   0x00 CTRL       W   [0] train (pulse) [1] track_en (1) [2] idle_req [3] clear counters (pulse)
//                       [4] check: one pattern burst at the codes now set, its errors counted (pulse)
//                       [5] restore: the codes written from a saved training are taken as trained (pulse)
//   0x04 STATUS     R   [0] trained [1] training [2] ready [3] idle [4] tracking agreed
//                       [5] a trained slip is not 0 (a place at a burst's end is lost: L3) [7:6] 0
//                       [11:8] step [23:16] error code (seq.sv) [31:24] writes dropped
//   0x08 RL         RW  [3:0] read latency, wclk (4)
//   0x0C SETTLE     RW  [15:0] wake settle count, wclk (20). The row wake_from_idle assumes SETTLE
//                       programmed to the wake bench's settle_count (4 / 3 / 4 word clocks at tt / ss / ff).
//                       The reset value, 20, lengthens the wake by 20 less that count.
//   0x10 TPERIOD    RW  [15:0] tracking period, wclk (1024)
//   0x14 MAXIDLE    RW  [15:0] longest interval without tracking, wclk (10000 = 100 us)
//   0x18 TRAIN      RW  [5:0] vref_def (26) [10:8] tau_def (3) [14:12] wt_def (4) [21:16] dsk_half (32)
//                       [29:24] train_bl (1)
//   0x1C BLS        RW  [5:0] cal_bl (7) [13:8] probe_bl (15)
//   0x20..0x38      RW  time-out of step 1..7, wclk [15:0] (60000)
//   0x40 VREF       RW  [5:0]        0x44 DLY RW [6:0]        0x48 FB RW [0] fb_en [1] cal
//   0x50 + 4i       RW  bit i: [5:0] dsk [10:8] tau [14:12] wt [21:16] slip (signed)
//   0x70 + 4i       RW  bit i: [5:0] trim_e [13:8] trim_o (sign-magnitude, docs/interfaces.md)
//   0x90 + 4i       R   bit i: errors counted by the checker (pattern bursts)
//   0xB0 + 4i       R   bit i: bits compared
//   0xD0, 0xD4      RW  seeds, 7 bits a byte lane: bits 0..3, 4..7
//   0xD8 TRACK      R   [15:0] slots [31:16] moves
//   0xDC BURSTS     R   [15:0] short bursts [31:16] flushed extra words
//   0xE0, 0xE4      R   trained deskew widths, 6 bits a byte lane: bits 0..3, 4..7
//   0xE8 WAKE       R   [15:0] wclk of the last wake, idle exit to ready
//   0xEC CHECK      R   [15:0] errors of the last check burst, all bits [31:16] its bits
module regs (
    input  logic        wclk,
    input  logic        rst_n,
    // APB
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    // control
    output logic        train,
    output logic        track_en,
    output logic        idle_req_r,
    output logic        check,
    output logic        restore,
    output logic [3:0]  rl,
    output logic [15:0] settle,
    output logic [15:0] tperiod,
    output logic [15:0] max_idle,
    output logic [5:0]  vref_def,
    output logic [2:0]  tau_def,
    output logic [2:0]  wt_def,
    output logic [5:0]  dsk_half,
    output logic [5:0]  train_bl,
    output logic [5:0]  cal_bl,
    output logic [5:0]  probe_bl,
    output logic [111:0] timeout,
    output logic [55:0] seeds,
    // code writes to seq
    output logic        cw,
    output logic [4:0]  cw_idx,
    output logic [31:0] cw_data,
    // read-back
    input  logic        trained,
    input  logic        seq_busy,
    input  logic        ready,
    input  logic        is_idle,
    input  logic        agree,
    input  logic [3:0]  step,
    input  logic [7:0]  err,
    input  logic [5:0]  vref,
    input  logic [6:0]  dly,
    input  logic        fb_en,
    input  logic        cal,
    input  logic [47:0] dsk,
    input  logic [23:0] tau,
    input  logic [23:0] wt,
    input  logic [47:0] slip,
    input  logic [47:0] trim_e,
    input  logic [47:0] trim_o,
    input  logic [47:0] width,
    input  logic [255:0] errcnt,
    input  logic [255:0] bitcnt,
    input  logic [15:0] slots,
    input  logic [15:0] moves,
    input  logic [15:0] shorts,
    input  logic [15:0] extras,
    input  logic [15:0] wake_cycles,
    input  logic [31:0] check_res,
    output logic        clr
);
    logic wen, ren;
    logic [7:0] dropped;
    assign wen = psel && penable && pwrite;
    assign ren = psel && !pwrite;
    assign pready = 1'b1;

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            train <= 1'b0; track_en <= 1'b1; idle_req_r <= 1'b0; check <= 1'b0; clr <= 1'b0; restore <= 1'b0;
            rl <= 4'd4; settle <= 16'd20; tperiod <= 16'd1024; max_idle <= 16'd10000;
            vref_def <= 6'd26; tau_def <= 3'd3; wt_def <= 3'd4; dsk_half <= 6'd32; train_bl <= 6'd1;
            cal_bl <= 6'd7; probe_bl <= 6'd15;
            timeout <= {7{16'd60000}};
            seeds <= {7'h5d, 7'h2a, 7'h6b, 7'h13, 7'h4e, 7'h39, 7'h21, 7'h7f};   // bit 7 .. bit 0
            cw <= 1'b0; cw_idx <= '0; cw_data <= '0; dropped <= '0;
        end else begin
            train <= 1'b0; check <= 1'b0; clr <= 1'b0; cw <= 1'b0; restore <= 1'b0;
            if (wen) begin
                case (paddr)
                    8'h00: begin
                        train <= pwdata[0]; track_en <= pwdata[1]; idle_req_r <= pwdata[2];
                        clr <= pwdata[3]; check <= pwdata[4]; restore <= pwdata[5];
                    end
                    8'h08: rl <= pwdata[3:0];
                    8'h0C: settle <= pwdata[15:0];
                    8'h10: tperiod <= pwdata[15:0];
                    8'h14: max_idle <= pwdata[15:0];
                    8'h18: begin
                        vref_def <= pwdata[5:0]; tau_def <= pwdata[10:8]; wt_def <= pwdata[14:12];
                        dsk_half <= pwdata[21:16]; train_bl <= pwdata[29:24];
                    end
                    8'h1C: begin cal_bl <= pwdata[5:0]; probe_bl <= pwdata[13:8]; end
                    8'h20, 8'h24, 8'h28, 8'h2C, 8'h30, 8'h34, 8'h38:
                        timeout[16 * ((paddr - 8'h20) >> 2) +: 16] <= pwdata[15:0];
                    8'hD0: begin
                        seeds[6:0] <= pwdata[6:0]; seeds[13:7] <= pwdata[14:8];
                        seeds[20:14] <= pwdata[22:16]; seeds[27:21] <= pwdata[30:24];
                    end
                    8'hD4: begin
                        seeds[34:28] <= pwdata[6:0]; seeds[41:35] <= pwdata[14:8];
                        seeds[48:42] <= pwdata[22:16]; seeds[55:49] <= pwdata[30:24];
                    end
                    default: ;
                endcase
                // codes, through seq
                if (paddr == 8'h40 || paddr == 8'h44 || paddr == 8'h48 ||
                    (paddr >= 8'h50 && paddr < 8'h90)) begin
                    if (seq_busy) dropped <= dropped + 1'b1;
                    else begin
                        cw <= 1'b1;
                        cw_data <= pwdata;
                        case (paddr)
                            8'h40: cw_idx <= 5'd0;
                            8'h44: cw_idx <= 5'd1;
                            8'h48: cw_idx <= 5'd2;
                            default: cw_idx <= (paddr < 8'h70) ? 5'(8 + ((paddr - 8'h50) >> 2))
                                                               : 5'(16 + ((paddr - 8'h70) >> 2));
                        endcase
                    end
                end
            end
        end
    end

    // read
    always_comb begin
        prdata = '0;
        pslverr = 1'b0;
        case (paddr)
            8'h00: prdata = {29'b0, idle_req_r, track_en, 1'b0};
            8'h04: prdata = {dropped, err, 4'b0, step, 2'b0, (slip != 48'd0), agree, is_idle, ready, seq_busy, trained};
            8'h08: prdata = {28'b0, rl};
            8'h0C: prdata = {16'b0, settle};
            8'h10: prdata = {16'b0, tperiod};
            8'h14: prdata = {16'b0, max_idle};
            8'h18: prdata = {2'b0, train_bl, 2'b0, dsk_half, 1'b0, wt_def, 1'b0, tau_def, 2'b0, vref_def};
            8'h1C: prdata = {18'b0, probe_bl, 2'b0, cal_bl};
            8'h40: prdata = {26'b0, vref};
            8'h44: prdata = {25'b0, dly};
            8'h48: prdata = {30'b0, cal, fb_en};
            8'hD0: prdata = {1'b0, seeds[27:21], 1'b0, seeds[20:14], 1'b0, seeds[13:7], 1'b0, seeds[6:0]};
            8'hD4: prdata = {1'b0, seeds[55:49], 1'b0, seeds[48:42], 1'b0, seeds[41:35], 1'b0, seeds[34:28]};
            8'hD8: prdata = {moves, slots};
            8'hDC: prdata = {extras, shorts};
            8'hE0: prdata = {2'b0, width[23:18], 2'b0, width[17:12], 2'b0, width[11:6], 2'b0, width[5:0]};
            8'hE4: prdata = {2'b0, width[47:42], 2'b0, width[41:36], 2'b0, width[35:30], 2'b0, width[29:24]};
            8'hE8: prdata = {16'b0, wake_cycles};
            8'hEC: prdata = check_res;
            default: begin
                if (paddr >= 8'h20 && paddr <= 8'h38 && paddr[1:0] == 2'b00)
                    prdata = {16'b0, timeout[16 * ((paddr - 8'h20) >> 2) +: 16]};
                else if (paddr >= 8'h50 && paddr < 8'h70 && paddr[1:0] == 2'b00) begin
                    int i;
                    i = (paddr - 8'h50) >> 2;
                    prdata = {10'b0, slip[6*i +: 6], 1'b0, wt[3*i +: 3], 1'b0, tau[3*i +: 3], 2'b0, dsk[6*i +: 6]};
                end else if (paddr >= 8'h70 && paddr < 8'h90 && paddr[1:0] == 2'b00) begin
                    int i;
                    i = (paddr - 8'h70) >> 2;
                    prdata = {18'b0, trim_o[6*i +: 6], 2'b0, trim_e[6*i +: 6]};
                end else if (paddr >= 8'h90 && paddr < 8'hB0 && paddr[1:0] == 2'b00)
                    prdata = errcnt[32 * ((paddr - 8'h90) >> 2) +: 32];
                else if (paddr >= 8'hB0 && paddr < 8'hD0 && paddr[1:0] == 2'b00)
                    prdata = bitcnt[32 * ((paddr - 8'hB0) >> 2) +: 32];
                else pslverr = psel;
            end
        endcase
    end
endmodule
