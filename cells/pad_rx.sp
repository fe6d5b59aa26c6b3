* pad_rx: one receive pin of COIR (DQ, DQS_t or DQS_c).
* Bond-pad stand-in, ESD diodes to vdd and vss, 60 ohm rppd termination to vss through an NMOS odt
* switch, and a small series resistor from the pad to `out` (the rx_amp gate side).
* Designed to (bench benches/pad_rx/pad.sp, `signoff sim signoff/coir.toml pad`):
*   r_odt_ohm = 60 at tt (odt_en = 1, small signal at 0.18 V; rppd body, its poly heads and the
*   switch's on-resistance all counted), c_pad_ff = 200 at 800 MHz, leak_ua small with odt_en = 0.
* Ports: docs/interfaces.md. pad: the bump; out: the pad after ESD, to rx_amp.dq (or dqs_rx).
.subckt pad_rx pad out odt_en vdd vss
* ESD: the kit's 2 kV pair (35 um2 junctions), primary clamp to both rails; about 53 fF at 0.18 V.
XDP vdd pad vss diodevdd_2kv
XDN vdd pad vss diodevss_2kv
* Termination body: rppd w=20u l=3.75u: 260 ohm/sq x 3.75/20 = 48.7 ohm plus two poly heads of
* 35 ohm.um / 20 um = 1.75 ohm each, 52.2 ohm; w=20u keeps 6 mA (0.36 V / 60 ohm) at a low density.
XRT pad nt vss rppd w=20u l=3.75u b=0
* ODT switch, on the vss side so its drain capacitance hides behind the resistor: W=80u (8 fingers
* of 10u) at L=0.13u gives about 8 ohm at Vgs = 1.2 V, 13% of the 60 ohm; it sees at most 50 mV.
XMODT nt odt_en vss vss sg13_lv_nmos w=80u l=0.13u ng=8
* Series resistor to the receiver gate (CDM limiting for the thin-oxide input): rppd w=2u l=0.5u,
* 65 ohm body + 2 x 17.5 ohm heads, about 100 ohm; with about 15 fF of amplifier input its pole is
* near 100 GHz, so it costs no bandwidth.
XRS pad out vss rppd w=2u l=0.5u b=0
* Bond-pad stand-in (the kit's bondpad model is empty): sized so that the pad totals 200 fF at
* 800 MHz with the diodes, resistor and switch (bench pad.sp prints c_pad_ff).
CPAD pad vss 140f
.ends pad_rx
