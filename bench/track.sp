track: whole modulator from code 32 with CALEN low, CALEN raised after reset, then 128 codes
.include whole_chip.spice

.param dc_fs = 0.6
.param calen_level = 0
.param calen_rise = 300n
.param window_start = 3.2u

vinp inp_src 0 dc {0.30 + 0.25*dc_fs} trrandom(2 31.25n 0 400u 0)
vinn inn_src 0 dc {0.30 - 0.25*dc_fs}
rinp inp_src inp 50
rinn inn_src inn 50

vtest test_a 0 0
vsclk sclk_a 0 0

* input and window start as nodes, for the measurement
vfullscale fullscale 0 {dc_fs}
rfullscale fullscale 0 1meg
vwindow window 0 {window_start}
rwindow window 0 1meg

.tran 50p {window_start + 144*31.25n + 20n} 0 500p
.control
set num_threads=1
save v(fullscale) v(window) v(dout1) v(dout0) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
run
let period = 31.25e-9
meas tran input_fs find v(fullscale) at=0
meas tran window_start find v(window) at=0

* the code just before calen rises, at the window start and at the window end
let instants = vector(3)
let instants[0] = 0.29e-6
let instants[1] = window_start
let instants[2] = window_start + 144*period
let codes = vector(3)
let n = 0
while n lt 3
  let instant = instants[n]
  let code = 0
  let weight = 1
  foreach line c0 c1 c2 c3 c4 c5
    meas tran level find v($line) at=$&instant
    let code = code + weight*(level gt 0.6)
    let weight = 2*weight
  end
  let codes[n] = code
  let n = n + 1
end
let code_before = codes[0]
let code_start = codes[1]
let code_end = codes[2]
print code_before code_start code_end

* 128 codes after 16 settling clocks from the window start
let k = 16
let total = 0
while k lt 144
  let instant = window_start + (k + 0.25)*period
  meas tran bit1 find v(dout1) at=$&instant
  meas tran bit0 find v(dout0) at=$&instant
  let total = total + 4*(bit1 gt 0.6) + 2*(bit0 gt 0.6) - 3
  let k = k + 1
end
let mean_code = total/128
let error_fs_pct = abs(mean_code/3 - input_fs)*100
let first = v(xdut.o1p) - v(xdut.o1n)
let second = v(xdut.o2p) - v(xdut.o2n)
let start = window_start + 16*period
let stop = window_start + 144*period
meas tran first_max max first from=$&start to=$&stop
meas tran first_min min first from=$&start to=$&stop
meas tran second_max max second from=$&start to=$&stop
meas tran second_min min second from=$&start to=$&stop
let swing_v = max(max(abs(first_max), abs(first_min)), max(abs(second_max), abs(second_min)))
print mean_code error_fs_pct swing_v
.endc
.end
