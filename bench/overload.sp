overload: 64 clocks at 1.2 FS after the release, a step back to 0.6 FS, OVL and the 128 codes after 16 clocks
.include whole_chip.spice

* the integrators leave reset at 0.571 us at every locked corner (convert bench); the
* input steps back 64 periods later
.param release_at = 0.571u
.param step_at = {release_at + 64*31.25n}
.param over_fs = 1.2
.param dc_fs = 0.6

* the input through 50 ohm with the convert bench's seeded noise, its step 100 ps long;
* the noise has a source of its own, since ngspice takes one transient function a source
vinp inp_mid 0 pwl(0 {0.30 + 0.25*over_fs} {step_at} {0.30 + 0.25*over_fs} {step_at + 100p} {0.30 + 0.25*dc_fs})
vnoise inp_src inp_mid dc 0 trrandom(2 31.25n 0 400u 0)
vinn inn_src 0 pwl(0 {0.30 - 0.25*over_fs} {step_at} {0.30 - 0.25*over_fs} {step_at + 100p} {0.30 - 0.25*dc_fs})
rinp inp_src inp 50
rinn inn_src inn 50

vtest test_a 0 0
vsclk sclk_a 0 0

* the step and the input after it as nodes, for the measurement
vstep step 0 {step_at}
rstep step 0 1meg
vfullscale fullscale 0 {dc_fs}
rfullscale fullscale 0 1meg

* OVL falls 128 clocks after the last run of 32; the run stops 200 periods after the step
.tran 50p {step_at + 200*31.25n} 0 500p
.control
set num_threads=1
save v(step) v(fullscale) v(irst) v(ovl) v(dout1) v(dout0) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
run
let period = 31.25e-9
let first = v(xdut.o1p) - v(xdut.o1n)
let second = v(xdut.o2p) - v(xdut.o2n)
meas tran step_at find v(step) at=0
meas tran input_fs find v(fullscale) at=0
meas tran release when v(irst)=0.6 fall=1
if abs(release + 64*period - step_at) gt 1n
  echo "Error: the integrators did not leave reset 64 periods before the step"
end
meas tran ovl_rise when v(ovl)=0.6 rise=1
meas tran ovl_fall when v(ovl)=0.6 fall=1
let ovl_rise_clocks = (ovl_rise - release)/period
let ovl_fall_clocks = (ovl_fall - step_at)/period

* the 128 codes read 16 periods after the step, as in the convert bench
let k = 16
let total = 0
while k lt 144
  let instant = step_at + (k + 0.25)*period
  meas tran bit1 find v(dout1) at=$&instant
  meas tran bit0 find v(dout0) at=$&instant
  let total = total + 4*(bit1 gt 0.6) + 2*(bit0 gt 0.6) - 3
  let k = k + 1
end
let mean_code = total/128
let error_fs_pct = abs(mean_code/3 - input_fs)*100

* the integrator outputs at full overload and while the codes are read
let over_start = release + period
meas tran first_over max first from=$&over_start to=$&step_at
meas tran second_over max second from=$&over_start to=$&step_at
let read_start = step_at + 16*period
let read_stop = step_at + 144*period
meas tran first_max max first from=$&read_start to=$&read_stop
meas tran first_min min first from=$&read_start to=$&read_stop
meas tran second_max max second from=$&read_start to=$&read_stop
meas tran second_min min second from=$&read_start to=$&read_stop
let swing_v = max(max(abs(first_max), abs(first_min)), max(abs(second_max), abs(second_min)))
print ovl_rise_clocks ovl_fall_clocks
print mean_code
print error_fs_pct
print swing_v
print first_over second_over
.endc
.end
