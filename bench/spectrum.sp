spectrum: whole modulator with a -3 dBFS tone, codes written for the spectrum measurement
.include whole_chip.spice

* -3 dBFS on bin 7 of 2048 codes (109.375 kHz), seeded noise of 400 uV a clock on the positive input
.param codes = 2048
.param tone_fs = 0.70795
.param tone_hz = 109375
vinp tone_p 0 sin(0.30 {0.25*tone_fs} {tone_hz})
vinn inn_src 0 sin(0.30 {-0.25*tone_fs} {tone_hz})

* 1 mV between the inputs at t = 0 only: the logic's outputs start low, IRST among them,
* and with equal inputs the operating point of the two open integrators did not converge
* (integration notes); the step is gone 2 ns later, long before the integrators' release
vstart tone_q tone_p pwl(0 1m 2n 0)
xnoise inp_src tone_q input_noise
rinp inp_src inp 50
rinn inn_src inn 50

vtest test_a 0 0
vsclk sclk_a 0 0

* the record length as a node, for the loop below
vcodes count 0 {codes}
rcodes count 0 1meg

* 16 settling clocks after the release at 0.571 us, then the record
.tran 50p {0.6u + (codes + 18)*31.25n} 0 500p
.control
set num_threads=1
save v(count) v(irst) v(dout1) v(dout0)
run
let period = 31.25e-9
meas tran record find v(count) at=0
meas tran release when v(irst)=0.6 fall=1
shell rm -f codes.txt
let k = 17
let last = 17 + record
let total = 0
while k lt last
  let instant = release + (k + 0.25)*period
  meas tran bit1 find v(dout1) at=$&instant
  meas tran bit0 find v(dout0) at=$&instant
  let code = 4*(bit1 gt 0.6) + 2*(bit0 gt 0.6) - 3
  echo $&code >> codes.txt
  let total = total + 1
  let k = k + 1
end
print total
.endc
.end
