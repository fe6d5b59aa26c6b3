* COIR bench channel: insertion loss and delay of the channel fixture in 50 ohm
* Prints loss_db (locked row channel_loss: 6.0..6.5 dB at 800 MHz, tt), loss_db_400m, loss_db_1g6 and
* delay_ps (group delay at 800 MHz) for the datasheet. The channel is passive: no corner moves it.

*** Include
.include benches/fixtures/channel.sp

*** Options
* none: a passive linear network

*** Parameters
.param rref = 50

*** Force
* 1 V (ac) behind 50 ohm: the far end of a matched line would see 0.5 V, so S21 = 2 v(out)
Vsrc src 0 dc 0 ac 1
Rsrc src in {rref}

*** DUT
Xch in out channel
Rload out 0 {rref}

*** Measures
* loss_db       insertion loss -20 log10 |S21| at 800 MHz, S21 = 2 v(out) (the locked row)
* loss_db_400m  the same at 400 MHz, loss_db_1g6 at 1.6 GHz (datasheet)
* delay_ps      group delay -d(phase)/d(omega) at 800 MHz (datasheet)
* They are expressions of the ac vectors, so they are taken in the control block below.

*** Probe
* none: the figures are the probe

*** Control
* 5 MHz grid up to 3.2 GHz: 400 MHz, 800 MHz and 1.6 GHz fall on it
.control
ac lin 640 5e6 3.2e9
let il_db = -db(2*v(out))
let gd = -deriv(cph(v(out)))/(2*pi)
meas ac loss_db      find il_db at=800e6
meas ac loss_db_400m find il_db at=400e6
meas ac loss_db_1g6  find il_db at=1.6e9
* group delay at 800 MHz: point 159 of the grid (5 MHz + 159 x 5 MHz), read by index so that no
* other name = number line is printed
let delay_ps = gd[159]*1e12
echo "delay_ps = $&delay_ps"
.endc
.end
