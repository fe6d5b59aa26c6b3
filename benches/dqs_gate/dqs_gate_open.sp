* dqsopen bench: the second review's case 1 alone (no strobe edge from an undriven strobe with the gate opened
* 9.9, 5 and 0.3 ns early) on the dqsgate bench's circuit and noise (dqs_gate_dut.sp, shared with
* dqs_gate.sp): the short bench that the case's row and its planted fault (tests/faults/case1_ofs_release.patch,
* rerun at every corner) read; dqs_gate.sp keeps its second burst (bl = 1) and every other figure.
* Three runs, gate_en rising 9.9 ns, 5 ns and 0.3 ns before the preamble (t0). Each run is as long as the case
* needs: 2.1 ns with the gate closed from the operating point, the gate opening over the undriven strobe, the
* preamble and one BL16 read (bl = 0), tend, gate_en falling 2 ns after tend, and 0.9 ns more. Every run thus
* opens the gate 2.1 ns after its start, as dqs_gate.sp's first run does; its first burst is this one.
* Both legs carry 3 mV rms of seeded noise, the same draws as dqs_gate.sp's at the same times from the burst
* (that deck draws 679 values a leg and run for its 67.75 ns runs, its first burst's t0 at 12 ns): run 1 sees
* that deck's first run up to this one's end, runs 2 and 3 that deck's runs from 4.9 and 9.6 ns on.
* Prints false_edges (rising edges of the gated strobe outside r1 - 0.3 ns .. tend, over the three runs; row
* review2_case1_false_edges) and edges_bl0 (the count inside, the one furthest from 11, as dqs_gate.sp's).
* Run: cd ../.. && signoff sim signoff/coir.toml dqsopen --corner tt   (or make open CORNER=ss here)

*---- Include ----------------------------------------------------------------------------------
* signoff supplies the kit models, temperature, .param vdd / vddq and the listed cells
* (dqs_gate, dqs_rx, pad_rx, dqs_delay); the far-end driver, the channel, the sources that do not move
* with the burst and the DUT are in dqs_gate_dut.sp, shared with dqs_gate.sp (bench dqsgate).
.include benches/dqs_gate/dqs_gate_dut.sp

*---- Options ----------------------------------------------------------------------------------
.option method=gear maxord=2

*---- Parameters -------------------------------------------------------------------------------
* strobe framing (docs/interfaces.md) as in dqs_gate.sp's first burst: t0 the far end turns on with the
* strobe low, r1 = t0 + tCK/2 the first preamble rising edge; 4 preamble edges, 16 data edges (bl = 0), a
* postamble rise and fall, then low for tCK/2 and undriven at tend. gate_en rises lead before t0, 2.1 ns
* after the start (topen), and falls 2 ns after tend; the run stops 3 ns after tend.
* t0long, tlong: dqs_gate.sp's t0a and run length, which set the noise draws (above).
.param ui=625p tck=1.25n edge=120p lead=9.9n topen=2.1n na=22
.param t0={lead+topen} r1={t0+tck/2} tend={r1+(na-1)*ui+ui}
.csparam ui={ui} tck={tck} edge={edge} na={na} topen={topen} vdd_c={vdd}
.csparam t0long=12n tlong=67.75n

*---- Force ------------------------------------------------------------------------------------
* (the shared sources are in dqs_gate_dut.sp)
* far-end enable (0..1 V): on from t0 to tend
Vsen sen 0 pwl(0 0 {t0-edge} 0 {t0} 1 {tend} 1 {tend+edge} 0)
* gate_en on the word clock's grid: rises lead before t0, falls 2 ns after tend
Vge gate_en 0 pwl(0 0 {t0-lead-50p} 0 {t0-lead+50p} {vdd} {tend+2n} {vdd} {tend+2.1n} 0)
* bl = 0 (BL16)
Vbl0 bl0 0 0

*---- DUT --------------------------------------------------------------------------------------
* (dqs_gate_dut.sp)

*---- Control ----------------------------------------------------------------------------------
.control
*---- Measures ---------------------------------------------------------------------------------
let vmid = vdd_c/2
* noise: 3 mV rms on each leg, a new gaussian value every 100 ps; the generator's seed is the run's fixed
* .option seed (signoff sets it); each run and leg takes the next nn draws, as dqs_gate.sp does
let nn = floor(tlong/100p) + 2
let false_edges = 0
let e0 = 11
foreach ld 9.9n 5n 0.3n
  alterparam lead = $ld
  reset
  let t0 = $ld + topen
  let r1 = t0 + tck/2
  let tend = r1 + na*ui
  let tstop = tend + 3n
  * ---- DQS_t data: one ramp a UI from r1; DQS_c is its complement ----
  let pt = vector(4*na + 2)
  let pc = vector(4*na + 2)
  let pc[1] = 1
  let e = 0
  while e lt na
    let tc = r1 + e*ui
    let vo = e - 2*floor(e/2)
    let pt[4*e+2] = tc - edge/2
    let pt[4*e+3] = vo
    let pc[4*e+2] = tc - edge/2
    let pc[4*e+3] = 1 - vo
    let pt[4*e+4] = tc + edge/2
    let pt[4*e+5] = 1 - vo
    let pc[4*e+4] = tc + edge/2
    let pc[4*e+5] = vo
    let e = e + 1
  end
  alter @vst[pwl] = pt
  alter @vsc[pwl] = pc
  * ---- noise: this run's draws from dqs_gate.sp's time t0long - t0 on (k samples later) ----
  let k = floor((t0long - t0)/100p + 0.5)
  let nu = floor(tstop/100p) + 2
  let pn = vector(2*nu)
  let vn = sgauss(vector(nn)) * 3m
  let i = 0
  while i lt nu
    let pn[2*i] = i*100p
    let pn[2*i+1] = vn[i+k]
    let i = i + 1
  end
  alter @vnt[pwl] = pn
  let vn = sgauss(vector(nn)) * 3m
  let i = 0
  while i lt nu
    let pn[2*i+1] = vn[i+k]
    let i = i + 1
  end
  alter @vnc[pwl] = pn
  * the dqsgate bench's step bound (docs/design-notes.md, "dqsgate bench: a 5 ps largest step where 10 ps
  * fits the edges")
  tran 2p $&tstop 0 10p
  * rising edges of the gated strobe, inside and outside the burst's window (r1 - 0.3 ns .. tend)
  let s = v(gated) gt vmid
  let n = length(s)
  let m1 = n - 1
  let m2 = n - 2
  let s1 = s[1,$&m1]
  let s0 = s[0,$&m2]
  let t1 = time[1,$&m1]
  let up = s1 gt s0
  let wa = (t1 gt (r1 - 300p)) * (t1 lt tend)
  let ca = mean(up*wa)*length(up)
  let cx = mean(up*(1 - wa))*length(up)
  let false_edges = false_edges + cx
  if abs(ca - 11) gt abs(e0 - 11)
    let e0 = ca
  end
  echo "run with gate_en $ld before t0: edges $&ca in the burst, $&cx outside"
end
let edges_bl0 = e0
*---- Probe ------------------------------------------------------------------------------------
echo "false_edges = $&false_edges"
echo "edges_bl0 = $&edges_bl0"
.endc
.end
