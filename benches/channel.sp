Bantra bench channel: flight delay and insertion loss
* ============================================================================
* channel.sp   Channel flight delay and loss at 3.5 and 7 GHz
* ============================================================================

.include ../spice/channel.spice
.include ../spice/driver.spice

* Lane common mode, 0.72 of 0.70 V
.param cm   = 0.504
.param cpad = 200f

.options noinit

* ----------------------------------------------------------------------------
* Driver, channel and terminations
* ----------------------------------------------------------------------------

* Step from differential zero
Vbits  BITS 0    dc 0 ac 1 pwl(0 0 1n 0 1.02n 1)

Xdrv   BITS INP INN 0 driver cm={cm} cpad={cpad}
Xch    INP  INN OUTP OUTN 0 channel

Rtp    OUTP VT   50
Rtn    OUTN VT   50
Ctp    OUTP 0    {cpad}
Ctn    OUTN 0    {cpad}
Vt     VT   0    {cm}

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

* The flight delay runs from the 50% point of the source to the point where
* the far end reaches half of its settled (DC) swing.
.control
set num_threads=1

alter vbits dc = 1
op
let half = 0.5 * (v(outp) - v(outn))
set half = "$&half"
alter vbits dc = 0

* The transient window comes from the group delay at 1 MHz, taken as the
* phase turn over a 200 kHz step, which reads delays up to 2.5 us without a
* wrap. An RC-limited line reaches half swing at about 1.15 times this delay,
* so the window holds one and a half of it and 2 ns beyond the source's edge.
ac lin 3 1meg 1.2meg
let vd = v(outp) - v(outn)
let turn = vd[2] / vd[0]
let delay = -ph(turn) / (2 * pi * real(frequency[2] - frequency[0]))
let delay_ns = delay / 1n
echo "group_delay_ns = $&delay_ns"
if delay le 0
  echo "Error: the channel's group delay is not positive"
end
let window = 1.02n + 1.5 * delay + 2n
let window_ns = window / 1n
echo "window_ns = $&window_ns"
set window = "$&window"

tran 1p $window
let sim_end = time[length(time)-1]
print sim_end
let vd = v(outp) - v(outn)
meas tran tsource when v(bits)=0.5 rise=1
meas tran tfar when vd=$half rise=1
let flight = (tfar - tsource) / 1n
echo "flight_delay_ns = $&flight"

ac lin 3 3.5G 10.5G
let s21 = 2 * (v(outp) - v(outn)) / (v(xdrv.ep) - v(xdrv.en))
let loss = -db(s21)
let loss7 = loss[1]
echo "loss_7ghz_pads_db = $&loss7"

* Loss of the channel alone, between 50 ohm legs without pads
alterparam cpad = 1e-21
reset
ac lin 3 3.5G 10.5G
let s21 = 2 * (v(outp) - v(outn)) / (v(xdrv.ep) - v(xdrv.en))
let loss = -db(s21)
let loss3 = loss[0]
let loss7 = loss[1]
echo "loss_3p5ghz_db = $&loss3"
echo "loss_7ghz_db = $&loss7"
.endc

.end
