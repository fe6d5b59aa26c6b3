* dqs_gate benches' shared circuit: the far-end strobe driver and the channel on both legs, the pads, dqs_rx,
* dqs_gate and its load, with the sources that do not move with the bursts. Included by dqs_gate.sp (bench
* dqsgate) and dqs_gate_open.sp (bench dqsopen); each deck gives the burst's sources sen (far-end enable),
* gate_en and bl0, writes DQS_t/DQS_c (st, sc) and the noise (rxtn, rxcn) in its .control, and names the
* parameters vdd and vddq (signoff) and nothing else used here.
* Nodes the decks read: strobe (dqs_rx's output), gated (dqs_gate's strobe_out), dly (dqs_delay's output),
* rxtn, rxcn (the receiver's inputs with the noise), xg.ton (the strobe path's enable), vddg (the gate's supply).

.include benches/fixtures/driver.sp
.include benches/fixtures/channel.sp

*---- Force (shared) ---------------------------------------------------------------------------
Vdd vdd 0 {vdd}
* the gate on its own supply, so that its current is measured alone
Vddg vddg 0 {vdd}
Vq vq 0 {vddq}
Ib 0 ibias dc 20u
Ven en 0 {vdd}
Vodt odt 0 {vdd}
* DQS_t and DQS_c data (0..1 V): written edge by edge in .control
Vst st 0 pwl(0 0 1 0)
Vsc sc 0 pwl(0 1 1 1)
Vbl1 bl1 0 0
Vbl2 bl2 0 0
Vbl3 bl3 0 0
Vbl4 bl4 0 0
Vbl5 bl5 0 0
* seeded noise on both legs at the receiver input (written in .control)
Vnt rxtn rxt pwl(0 0 1 0)
Vnc rxcn rxc pwl(0 0 1 0)

*---- DUT --------------------------------------------------------------------------------------
Xdt padft st sen vq drv_far
Xct padft padt channel
Xdc padfc sc sen vq drv_far
Xcc padfc padc channel
Xpt padt rxt odt vdd 0 pad_rx
Xpc padc rxc odt vdd 0 pad_rx
Xrx rxtn rxcn strobe ofs_en ibias en vdd 0 dqs_rx
Xg strobe gate_en gated ofs_en bl5 bl4 bl3 bl2 bl1 bl0 vddg 0 dqs_gate
* load, as in the lane (cells/dqs_path.sp): dqs_delay at code 0 on the main supply, its output on the
* lane's 230 fF (eight deskew inputs and the spine), and 10 um of wire at 0.2 fF/um, doubled until drawn
Ibd 0 ibd dc 20u
Xd gated dly 0 0 0 0 0 0 0 ibd en vdd 0 dqs_delay
Cdl dly 0 230f
Cw gated 0 4f
