convert: whole modulator from reset, mean of 128 codes at a dc input and the loop state around them
.include whole_chip.spice

.param dc_fs = 0.6

* dc input through 50 ohm, with seeded white noise over the clock rate: 400 uV a
* clock is 70 uV rms in 500 kHz, the noise bench's input-referred figure at fast_hot
vinp inp_src 0 dc {0.30 + 0.25*dc_fs} trrandom(2 31.25n 0 400u 0)
vinn inn_src 0 dc {0.30 - 0.25*dc_fs}
rinp inp_src inp 50
rinn inn_src inn 50

vtest test_a 0 0
vsclk sclk_a 0 0

* the input as a node, for the measurement
vfullscale fullscale 0 {dc_fs}
rfullscale fullscale 0 1meg

* the last code is read 144.25 periods after the release at 0.571 us
.tran 50p 5.11u 0 500p
.control
set num_threads=1
save v(fullscale) v(irst) v(dout1) v(dout0) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)
run
let period = 31.25e-9
let first = v(xdut.o1p) - v(xdut.o1n)
let second = v(xdut.o2p) - v(xdut.o2n)
meas tran input_fs find v(fullscale) at=0
meas tran release when v(irst)=0.6 fall=1
let k = 17
let total = 0
while k lt 145
  let instant = release + (k + 0.25)*period
  meas tran bit1 find v(dout1) at=$&instant
  meas tran bit0 find v(dout0) at=$&instant
  let total = total + 4*(bit1 gt 0.6) + 2*(bit0 gt 0.6) - 3
  let k = k + 1
end
let mean_code = total/128

* loop state at the decisions that open and close the window, for the model
let open_edge = release + 16.5*period
let close_edge = release + 144.5*period
let open_read = release + 17.25*period
meas tran first_open_v find first at=$&open_edge
meas tran second_open_v find second at=$&open_edge
meas tran first_close_v find first at=$&close_edge
meas tran open_bit1 find v(dout1) at=$&open_read
meas tran open_bit0 find v(dout0) at=$&open_read
let open_code = 4*(open_bit1 gt 0.6) + 2*(open_bit0 gt 0.6) - 3
meas tran trim0 find v(c0) at=$&open_edge
meas tran trim1 find v(c1) at=$&open_edge
meas tran trim2 find v(c2) at=$&open_edge
meas tran trim3 find v(c3) at=$&open_edge
meas tran trim4 find v(c4) at=$&open_edge
meas tran trim5 find v(c5) at=$&open_edge
let trim_code = (trim0 gt 0.6) + 2*(trim1 gt 0.6) + 4*(trim2 gt 0.6) + 8*(trim3 gt 0.6) + 16*(trim4 gt 0.6) + 32*(trim5 gt 0.6)
let error_fs_pct = abs(mean_code/3 - input_fs)*100
let start = release + 17*period
let stop = release + 145*period
meas tran first_max max first from=$&start to=$&stop
meas tran first_min min first from=$&start to=$&stop
meas tran second_max max second from=$&start to=$&stop
meas tran second_min min second from=$&start to=$&stop
let swing_v = max(max(abs(first_max), abs(first_min)), max(abs(second_max), abs(second_min)))
print mean_code
print error_fs_pct
print swing_v
print first_open_v second_open_v first_close_v open_code trim_code
.endc
.end
