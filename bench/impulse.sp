impulse: open-loop loop filter, one clock of dac pulses after calibration
.include ../circuit/loop_coefficients.spice
.include ../circuit/loopfilter.spice
.include ../circuit/quantizer.spice
.include ../circuit/rccal.spice
.include logic_hookup.spice

.param dac1_on = 1
.param dac2_on = 1
.param pulse_frame = 804.95n
.param tick = 1.5625n

.include supplies.spice

* the open loop's operating point is not unique: the second integrator and the idle bank
* units float until the logic resets them. The four latches start cleared, which leads
* KLU to the state the sparse solver finds; left free, KLU settles with a balanced second
* integrator and the figure with CALEN low moves by 0.014 % of peak at tt. The first
* newton pass never converges here, so it is skipped
.option noopiter
.ic v(t2)=0 v(t1)=0 v(t0)=0 v(cal)=0

* input held at its common mode
vin in_src 0 0.30
rinp in_src inp 50
rinn in_src inn 50

vtest test_a 0 0
vsclk sclk_a 0 0

* code +1 held on both dacs, one window each from the bench
vt2 tb2_src 0 0
vt1 tb1_src 0 {dvdd}
vt0 tb0_src 0 {dvdd}
rt2 tb2_src tb2 1k
rt1 tb1_src tb1 1k
rt0 tb0_src tb0 1k
vw1 wb1_src 0 pwl(0 0 {pulse_frame+2*tick} 0 {pulse_frame+2*tick+100p} {dac1_on*dvdd} {pulse_frame+15*tick} {dac1_on*dvdd} {pulse_frame+15*tick+100p} 0)
vw2 wb2_src 0 pwl(0 0 {pulse_frame+2*tick} 0 {pulse_frame+2*tick+100p} {dac2_on*dvdd} {pulse_frame+17*tick} {dac2_on*dvdd} {pulse_frame+17*tick+100p} 0)
rw1b wb1_src wb1 1k
rw2b wb2_src wb2 1k

* the frame start as a node, for the measurement
vframe frame 0 {pulse_frame}
rframe frame 0 1meg

xref vref vbp vbo avdd 0 refcell
xmux inp inn vref ten tapsel s1p s1n avdd 0 inmux
xloop s1p s1n o1p o1n o2p o2n vref vbp vbo irst c0 c1 c2 c3 c4 c5 p0 p1 p2 p3 p4 p5
+ tb2 tb1 tb0 tb2 tb1 tb0 wb1 wb2 avdd 0 dvdd loopfilter
+ r2_scale={r2_scale} iu2_scale={iu2_scale}
xquant o2p o2n ckq irst vbp t2 t1 t0 avdd 0 quantizer
xcal vref vbp chg crst ckc r0 r1 r2 r3 r4 r5 cal avdd 0 rccal
cw_vbp vbp 0 60f
cw_vref vref 0 60f
ct2 t2 0 20f
ct1 t1 0 20f
ct0 t0 0 20f
ccal cal 0 20f

.tran 50p {pulse_frame + 3.5*31.25n} 0 500p
.control
set num_threads=1
save v(frame) v(irst) v(ckq) v(o2p) v(o2n) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)
run
let period = 31.25e-9
* the loop filter acts on minus the dac output, so its response is read with that sign
let response = v(o2n) - v(o2p)
meas tran start find v(frame) at=0
meas tran release when v(irst)=0.6 fall=1
let look = start - 2n
meas tran edge when v(ckq)=0.6 rise=1 td=$&look
let skew = edge - start
if (start - release) lt period
  echo "Error: the pulse period starts before the integrators leave reset"
end
if abs(skew) gt 0.5e-9
  echo "Error: the pulse period is not aligned with the quantizer clock"
end
let instant = start
meas tran level0 find response at=$&instant
let instant = start + period
meas tran level1 find response at=$&instant
let instant = start + 2*period
meas tran level2 find response at=$&instant
let instant = start + 3*period
meas tran level3 find response at=$&instant
meas tran code_d0 find v(c0) at=$&start
meas tran code_d1 find v(c1) at=$&start
meas tran code_d2 find v(c2) at=$&start
meas tran code_d3 find v(c3) at=$&start
meas tran code_d4 find v(c4) at=$&start
meas tran code_d5 find v(c5) at=$&start
let trim_code = (code_d0 gt 0.6) + 2*(code_d1 gt 0.6) + 4*(code_d2 gt 0.6) + 8*(code_d3 gt 0.6) + 16*(code_d4 gt 0.6) + 32*(code_d5 gt 0.6)
let sample1 = (level1 - level0)/0.06
let sample2 = (level2 - level0)/0.06
let sample3 = (level3 - level0)/0.06
let error_peak_pct = 100*max(max(abs(sample1 - 2), abs(sample2 - 3)), abs(sample3 - 4))/4
wrdata impulse_response.txt response
print trim_code
print sample1 sample2 sample3
print error_peak_pct
.endc
.end
