* dqs_gate bench: gate placement and burst length with the channel's strobe through dqs_rx
* Three runs, gate_en rising 9.9 ns, 5 ns and 0.3 ns before the preamble (t0); each run has a BL16 read
* (bl = 0) and then two reads back to back (bl = 1). Both legs carry 3 mV rms of seeded noise throughout.
* Prints false_edges, edges_bl0, edges_bl1, closed_low, gate_dcd_ps, gate_delay_ps, gate_delay_fall_ps,
* rx_to_gated_ps, rx_to_dly_ps, close_ps, gate_idd_ua. strobe_out is loaded as in the lane: dqs_delay
* itself (code 0, 20 uA bias, its output on the lane's 230 fF) and 4 fF of wire. rx_to_gated_ps and
* rx_to_dly_ps time the same edge from dqs_rx's input crossing, because the gate's load slows dqs_rx's
* output edge: they are what the gate costs the strobe path.
* Run: cd ../.. && signoff sim signoff/coir.toml dqsgate --corner tt   (or make CORNER=ss here)

*---- Include ----------------------------------------------------------------------------------
* signoff supplies the kit models, temperature, .param vdd / vddq and the listed cells
* (dqs_gate, dqs_rx, pad_rx, dqs_delay); the far-end driver, the channel, the sources that do not move
* with the bursts and the DUT are in dqs_gate_dut.sp, shared with dqs_gate_open.sp (bench dqsopen).
.include benches/dqs_gate/dqs_gate_dut.sp

*---- Options ----------------------------------------------------------------------------------
.option method=gear maxord=2

*---- Parameters -------------------------------------------------------------------------------
* strobe framing (docs/interfaces.md): t0 the far end turns on with the strobe low, r1 = t0 + tCK/2 the
* first preamble rising edge; 4 preamble edges, 16 (bl + 1) data edges, a postamble rise and fall, then
* low for tCK/2 and undriven at tend. gate_en falls 2 ns after tend, bl changes 1 ns after that.
.param ui=625p tck=1.25n edge=120p lead=9.9n
.param t0a=12n r1a={t0a+tck/2} na=22 tenda={r1a+(na-1)*ui+ui}
.param t0b={tenda+13n} r1b={t0b+tck/2} nb=38 tendb={r1b+(nb-1)*ui+ui}
.param tstop={tendb+4n}
.csparam ui={ui} edge={edge} r1a={r1a} na={na} r1b={r1b} nb={nb} t0a={t0a} t0b={t0b}
.csparam tenda={tenda} tendb={tendb} tstop={tstop} vdd_c={vdd}

*---- Force ------------------------------------------------------------------------------------
* (the shared sources are in dqs_gate_dut.sp)
* far-end enable (0..1 V): on from t0 to tend of each burst
Vsen sen 0 pwl(0 0 {t0a-edge} 0 {t0a} 1 {tenda} 1 {tenda+edge} 0 {t0b-edge} 0 {t0b} 1 {tendb} 1
+ {tendb+edge} 0)
* gate_en on the word clock's grid: rises lead before t0, falls 2 ns after tend
Vge gate_en 0 pwl(0 0 {t0a-lead-50p} 0 {t0a-lead+50p} {vdd} {tenda+2n} {vdd} {tenda+2.1n} 0
+ {t0b-lead-50p} 0 {t0b-lead+50p} {vdd} {tendb+2n} {vdd} {tendb+2.1n} 0)
* bl = 0 for the first burst, 1 for the second (set between them, stable while the gate is open)
Vbl0 bl0 0 pwl(0 0 {tenda+3n} 0 {tenda+3.1n} {vdd})

*---- DUT --------------------------------------------------------------------------------------
* (dqs_gate_dut.sp)

*---- Control ----------------------------------------------------------------------------------
.control
*---- Measures ---------------------------------------------------------------------------------
set wr_singlescale
let vmid = vdd_c/2
* ---- DQS_t data: one ramp a UI from r1 of each burst; DQS_c is its complement ----
let npt = 2*(na+nb) + 4
let pt = vector(2*npt)
let pc = vector(2*npt)
let j = 0
let pt[0] = 0
let pt[1] = 0
let pc[0] = 0
let pc[1] = 1
let j = 1
let b = 0
while b lt 2
  if b eq 0
    let r1 = r1a
    let nedg = na
  else
    let r1 = r1b
    let nedg = nb
  end
  let e = 0
  while e lt nedg
    let tc = r1 + e*ui
    let vo = e - 2*floor(e/2)
    let pt[2*j] = tc - edge/2
    let pt[2*j+1] = vo
    let pc[2*j] = tc - edge/2
    let pc[2*j+1] = 1 - vo
    let j = j + 1
    let pt[2*j] = tc + edge/2
    let pt[2*j+1] = 1 - vo
    let pc[2*j] = tc + edge/2
    let pc[2*j+1] = vo
    let j = j + 1
    let e = e + 1
  end
  let b = b + 1
end
while j lt npt
  let pt[2*j] = tstop + j*1n
  let pt[2*j+1] = 0
  let pc[2*j] = tstop + j*1n
  let pc[2*j+1] = 1
  let j = j + 1
end
* ---- noise: 3 mV rms on each leg, a new gaussian value every 100 ps; the generator's seed is the run's
* fixed .option seed (signoff sets it), and each run and leg takes the next draws ----
let nn = floor(tstop/100p) + 2
let tn = vector(nn) * 100p
let pn = vector(2*nn)
* ---- three runs ----
let false_edges = 0
let e0 = 11
let e1 = 19
let closed_low = 1
let run = 0
foreach ld 9.9n 5n 0.3n
  alterparam lead = $ld
  reset
  alter @vst[pwl] = pt
  alter @vsc[pwl] = pc
  let vn = sgauss(vector(nn)) * 3m
  let i = 0
  while i lt nn
    let pn[2*i] = tn[i]
    let pn[2*i+1] = vn[i]
    let i = i + 1
  end
  alter @vnt[pwl] = pn
  let vn = sgauss(vector(nn)) * 3m
  let i = 0
  while i lt nn
    let pn[2*i+1] = vn[i]
    let i = i + 1
  end
  alter @vnc[pwl] = pn
  * 10 ps largest step: the edges take shorter steps from the truncation error anyway, so the bound acts on the
  * flat stretches between them; 5 ps cost 1.5 times the CPU for figures within 0.7 ps at tt
  * (docs/design-notes.md, "dqsgate bench: a 5 ps largest step where 10 ps fits the edges"). The first-cut gate
  * stopped at a strobe breakpoint with 10 ps and dqs_delay as its load (timestep too small); this gate ran at
  * tt, ss and ff
  tran 2p $&tstop 0 10p
  * rising edges of the gated strobe, inside and outside each burst's window (r1 - 0.3 ns .. tend)
  let s = v(gated) gt vmid
  let n = length(s)
  let m1 = n - 1
  let m2 = n - 2
  let s1 = s[1,$&m1]
  let s0 = s[0,$&m2]
  let t1 = time[1,$&m1]
  let up = s1 gt s0
  let wa = (t1 gt (r1a - 300p)) * (t1 lt tenda)
  let wb = (t1 gt (r1b - 300p)) * (t1 lt tendb)
  let ca = mean(up*wa)*length(up)
  let cb = mean(up*wb)*length(up)
  let cx = mean(up*(1 - wa - wb))*length(up)
  let false_edges = false_edges + cx
  if abs(ca - 11) gt abs(e0 - 11)
    let e0 = ca
  end
  if abs(cb - 19) gt abs(e1 - 19)
    let e1 = cb
  end
  * the gate's state changes (the strobe path's enable ton rises and falls once a burst) must meet a low
  * strobe
  let k = 1
  while k le 2
    meas tran to when v(xg.ton)=$&vmid rise=$&k > /dev/null
    meas tran so find v(strobe) at=$&to > /dev/null
    if so gt vmid
      let closed_low = 0
    end
    meas tran tc when v(xg.ton)=$&vmid fall=$&k > /dev/null
    meas tran sc find v(strobe) at=$&tc > /dev/null
    if sc gt vmid
      let closed_low = 0
    end
    let k = k + 1
  end
  echo "run with gate_en $ld before t0: edges $&ca and $&cb in the bursts, $&cx outside"
  let run = run + 1
end
let edges_bl0 = e0
let edges_bl1 = e1
* ---- the last run: duty cycle and delay through the open gate, and the gate's supply current ----
* high time of the 20th rising edge (the second burst's 9th, a data edge), strobe and gated strobe
meas tran hin trig v(strobe) val=$&vmid rise=20 targ v(strobe) val=$&vmid fall=20 > /dev/null
meas tran hout trig v(gated) val=$&vmid rise=20 targ v(gated) val=$&vmid fall=20 > /dev/null
meas tran tin when v(strobe)=$&vmid rise=20 > /dev/null
meas tran tout when v(gated)=$&vmid rise=20 > /dev/null
meas tran fin when v(strobe)=$&vmid fall=20 > /dev/null
meas tran fout when v(gated)=$&vmid fall=20 > /dev/null
let gate_dcd_ps = (hout - hin)*1e12
let gate_delay_ps = (tout - tin)*1e12
let gate_delay_fall_ps = (fout - fin)*1e12
* the same rising edge from dqs_rx's input crossing (the first rising crossing in the 400 ps before the
* strobe's edge: the legs' noise crosses zero only while undriven) to strobe_out and to dqs_delay's output
let tq = tin - 400p
let vrx = v(rxtn) - v(rxcn)
meas tran tpx when vrx=0 rise=1 td=$&tq > /dev/null
meas tran tdly when v(dly)=$&vmid rise=1 td=$&tin > /dev/null
let rx_to_gated_ps = (tout - tpx)*1e12
let rx_to_dly_ps = (tdly - tpx)*1e12
* close_ps: from the strobe's last falling edge of the second burst (its 19th) to the strobe path's
* turn-off (ton falling through vdd/2), which must come before the undriven strobe can wander
meas tran flast when v(strobe)=$&vmid fall=30 > /dev/null
meas tran tcl when v(xg.ton)=$&vmid fall=2 > /dev/null
let close_ps = (tcl - flast)*1e12
let ta = r1b + 4*ui
let tb = ta + 32*ui
meas tran ig avg i(vddg) from=$&ta to=$&tb > /dev/null
let gate_idd_ua = -ig*1e6
*---- Probe ------------------------------------------------------------------------------------
echo "false_edges = $&false_edges"
echo "edges_bl0 = $&edges_bl0"
echo "edges_bl1 = $&edges_bl1"
echo "closed_low = $&closed_low"
echo "gate_dcd_ps = $&gate_dcd_ps"
echo "gate_delay_ps = $&gate_delay_ps"
echo "gate_delay_fall_ps = $&gate_delay_fall_ps"
echo "rx_to_gated_ps = $&rx_to_gated_ps"
echo "rx_to_dly_ps = $&rx_to_dly_ps"
echo "close_ps = $&close_ps"
echo "gate_idd_ua = $&gate_idd_ua"
.endc
.end
