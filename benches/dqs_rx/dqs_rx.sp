* dqs_rx bench: the channel's strobe through the receiver with the gate open (R5)
* Prints idle_low, spacing_err_ps, pad_spacing_err_ps, delay_ps, delay_fall_ps, rise_ps, idd_ua, ofs_mv,
* ofs0_mv, off_ua, off_out_v, and last the ac figures bw_mhz and gdrop_2g_db (see Measures).
* Run: cd ../.. && signoff sim signoff/coir.toml dqsrx --corner tt   (or make CORNER=ss here)

*---- Include ----------------------------------------------------------------------------------
* signoff supplies the kit models, temperature, .param vdd / vddq and the listed cells
* (dqs_rx, pad_rx); the far-end driver and the channel are bench fixtures.
.include benches/fixtures/driver.sp
.include benches/fixtures/channel.sp

*---- Options ----------------------------------------------------------------------------------
.option method=gear maxord=2

*---- Parameters -------------------------------------------------------------------------------
* UI 625 ps, tCK 1.25 ns; far-end edges 120 ps (0..1 V controls of drv_far, ramp centred on the edge)
.param ui=625p tck=1.25n edge=120p
* t0: the far end turns on (strobe low for tCK/2); r1: first preamble rising edge (docs/interfaces.md)
.param t0=6n r1={t0+tck/2}
* 24 strobe periods: 2 of preamble, then data edges from r3 = r1 + 2 tCK
.param ncyc=24 tstop={r1+ncyc*tck+1n}
* the same numbers for .control
.csparam ui={ui} tck={tck} r1={r1} ncyc={ncyc} tstop={tstop} vdd_c={vdd}

*---- Force ------------------------------------------------------------------------------------
Vdd vdd 0 {vdd}
Vq vq 0 {vddq}
* bias: rx_bias.ibias_dqs stand-in, 20 uA sourced into the block's diode (docs/interfaces.md)
Ib 0 ibias dc 20u
Ven en 0 {vdd}
* far-end enable: off (undriven, both legs 0 V) until t0
Vsen sen 0 pwl(0 0 {t0-edge-50p} 0 {t0-edge+50p} 1)
* DQS_t and DQS_c data: complementary, edge-aligned, 120 ps ramps centred on r1 + k UI
Vst st 0 pulse(0 1 {r1-edge/2} {edge} {edge} {ui-edge} {tck})
Vsc sc 0 pulse(1 0 {r1-edge/2} {edge} {edge} {ui-edge} {tck})
* ofs_en as dqs_gate drives it: 1 while closed and until the first rising edge has passed
Vofs ofs_en 0 pwl(0 {vdd} {r1+300p} {vdd} {r1+350p} 0)
* termination on
Vodt odt 0 {vdd}

*---- DUT --------------------------------------------------------------------------------------
Xdt padft st sen vq drv_far
Xct padft padt channel
Xdc padfc sc sen vq drv_far
Xcc padfc padc channel
Xpt padt rxt odt vdd 0 pad_rx
Xpc padc rxc odt vdd 0 pad_rx
X1 rxt rxc out ofs_en ibias en vdd 0 dqs_rx
* load: dqs_gate's input and 20 um of wire (wire load, doubled until drawn)
Cl out 0 10f
* small-signal copy for the bandwidth (own supply, so idd_ua counts X1 alone)
Vdd2 vdd2 0 {vdd}
Ib2 0 ibias2 dc 20u
Vcm cm 0 0.18
Vip ip cm dc 0 ac 0.5
Vin in cm dc 0 ac -0.5
Vz z 0 0
X2 ip in out2 z ibias2 vdd2 vdd2 0 dqs_rx
Cl2 out2 0 10f
* disabled copy (en = 0) with ofs_en = 1, legs at 0.18 V and ibias still fed: its supply current and out
Vdd3 vdd3 0 {vdd}
Ib3 0 ibias3 dc 20u
Vcm3 cm3 0 0.18
X3 cm3 cm3 out3 vdd3 ibias3 0 vdd3 0 dqs_rx
Cl3 out3 0 10f

*---- Control ----------------------------------------------------------------------------------
.control
*---- Measures ---------------------------------------------------------------------------------
set wr_singlescale
tran 2p $&tstop
let vmid = vdd_c/2
let vd = v(padt) - v(padc)
let v20 = 0.2*vdd_c
let v80 = 0.8*vdd_c
* idle: 5 ns of undriven strobe with ofs_en = 1 before t0
meas tran outmax max v(out) from=0.5n to=5.5n > /dev/null
let idle_low = outmax lt vmid
* high times over the data edges (r3 onward): k-th rise of out is the k-th strobe rising edge; each
* high time ends at the first fall after its rise (the far end's turn-on can cross 0 before the first
* rise, so falls are not counted from the start)
let errmax = 0
let perrmax = 0
let k = 3
while k <= ncyc - 1
  meas tran tor when v(out)=$&vmid rise=$&k > /dev/null
  meas tran tof when v(out)=$&vmid fall=1 td=$&tor > /dev/null
  meas tran tvr when vd=0 rise=$&k > /dev/null
  meas tran tvf when vd=0 fall=1 td=$&tvr > /dev/null
  let th = tof - tor
  let tp = tvf - tvr
  let e = abs(th - ui)
  let pe = abs(tp - ui)
  if e > errmax
    let errmax = e
  end
  if pe > perrmax
    let perrmax = pe
  end
  let k = k + 1
end
let spacing_err_ps = errmax * 1e12
let pad_spacing_err_ps = perrmax * 1e12
* delay and edge at the sixth rising edge (a data edge)
meas tran tdel trig vd val=0 rise=6 targ v(out) val=$&vmid rise=6 > /dev/null
* the falling edge after it (the far end's turn-on also crosses 0, so count from the sixth rise)
meas tran tr6 when vd=0 rise=6 > /dev/null
meas tran tdelf trig vd val=0 fall=1 td=$&tr6 targ v(out) val=$&vmid fall=1 td=$&tr6 > /dev/null
meas tran trf trig v(out) val=$&v20 rise=6 targ v(out) val=$&v80 rise=6 > /dev/null
let delay_ps = tdel * 1e12
let delay_fall_ps = tdelf * 1e12
let rise_ps = trf * 1e12
* supply current over 16 strobe periods of data
let ta = r1 + 2*tck
let tb = ta + 16*tck
meas tran iavg avg i(vdd) from=$&ta to=$&tb > /dev/null
let idd_ua = -iavg * 1e6
*---- Probe ------------------------------------------------------------------------------------
echo "dqs_rx at the channel's strobe, gate open after the first rising edge"
echo "idle_low = $&idle_low"
echo "spacing_err_ps = $&spacing_err_ps"
echo "pad_spacing_err_ps = $&pad_spacing_err_ps"
echo "delay_ps = $&delay_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "rise_ps = $&rise_ps"
echo "idd_ua = $&idd_ua"
* offset toward low with ofs_en = 1 (R5): the copy's input difference at which out rises, with both legs
* at the undriven common mode (0 V); it must lie in 20..40 mV
alter vz dc = $&vdd_c
alter vcm dc = 0
dc vip -0.02 0.08 0.0005
let vm2 = vdd_c/2
meas dc vth when v(out2)=$&vm2 rise=1 > /dev/null
let ofs_mv = vth*1000
echo "ofs_mv = $&ofs_mv"
* offset with ofs_en = 0 (gate open, R5: none): the same threshold at the strobe's common mode
alter vz dc = 0
alter vcm dc = 0.18
dc vip -0.02 0.02 0.0001
let vm3 = vdd_c/2
meas dc vth0 when v(out2)=$&vm3 rise=1 > /dev/null
let ofs0_mv = vth0*1000
echo "ofs0_mv = $&ofs0_mv"
* en = 0: supply current of the disabled copy and its out (must be low)
op
let off_ua = -i(vdd3)*1e6
let off_out_v = v(out3)
echo "off_ua = $&off_ua"
echo "off_out_v = $&off_out_v"
* small-signal bandwidth of the first stage (a1p - a1n, the common-gate stage) of the copy, at the
* strobe's common mode with the gate open: where its gain first falls 3 dB under its 10 MHz gain (the
* equaliser lifts it in between). Last in the deck, so that no other figure follows or rests on it.
* The -3 dB point can be missing: above about 50 GHz the stage's gain settles on a floor (4.5..5.4 dB
* from 50 GHz to 2 THz in scratch ac runs, the devices' and the cmims' capacitive paths), so where the
* 10 MHz gain is under about 8 dB (bcs rppd loads: 6.8 dB at ss_bcs, 7.4 dB at ff_hot_lo) the gain
* never falls 3 dB under it and no sweep, however far, finds a crossing. The measure is therefore run
* only when the sweep holds a point 3 dB under the 10 MHz gain (then the same measure and value as
* before at tt, ss, ff); without one, bw_mhz is printed as 0, a value that fails any bandwidth bar
* plainly, and the echo below says why. gdrop_2g_db, the gain at 2 GHz less the 10 MHz gain, is found
* at every corner: the cell header's ">= 2 GHz" is gdrop_2g_db > -3.
ac dec 40 10meg 50g
let g = vdb(x2.a1p, x2.a1n)
meas ac g0 find g at=10meg > /dev/null
meas ac g2g find g at=2g > /dev/null
let gdrop_2g_db = g2g - g0
let g3 = g0 - 3
let gmin = vecmin(g)
if gmin < g3
  meas ac f3 when g=$&g3 fall=1 > /dev/null
  let bw_mhz = f3 / 1e6
else
  let bw_mhz = 0
  echo "bandwidth: the gain stays within 3 dB of its 10 MHz gain up to 50 GHz: no -3 dB point, bw_mhz printed as 0"
end
echo "bw_mhz = $&bw_mhz"
echo "gdrop_2g_db = $&gdrop_2g_db"
.endc
.end
