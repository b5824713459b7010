Bantra channel pulse response and S21
* ============================================================================
* channel_pulse.sp   One-bit pulse and S21 of driver and channel
* ============================================================================

.include ../../spice/channel.spice
.include ../../spice/driver.spice

.options noinit

* One bit at 14 Gb/s from differential zero, 20 ps edges
Vbits  BITS 0 dc 0 ac 1 pwl(
+ 0.000000000e+00  0
+ 1.000000000e-09  0
+ 1.020000000e-09  1
+ 1.071428571e-09  1
+ 1.091428571e-09  0
+ )

Xdrv   BITS INP INN 0 driver cm=0.504
Xch    INP  INN OUTP OUTN 0 channel

Rtp    OUTP VT   50
Rtn    OUTN VT   50
Ctp    OUTP 0    200f
Ctn    OUTN 0    200f
Vt     VT   0    0.504

* Response on a 10 MHz grid, so its FFT spans 100 ns
.control
set num_threads=1
set wr_singlescale

ac lin 5000 10meg 50g
let h = v(outp) - v(outn)
wrdata channel_response.out real(h) imag(h)

tran 1p 14n
wrdata channel_pulse.out v(outp) - v(outn)
.endc

.end
