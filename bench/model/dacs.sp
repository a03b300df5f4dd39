model blocks: charge and timing of each dac level
.include ../../circuit/loop_coefficients.spice

.param tclk=31.25n
vdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* vbp from the reference cell with its line load
vref vrefs 0 0.6
rvref vrefs vref 1k
xref vref vbp vbo avdd 0 refcell
cwire vbp 0 40f
xload dl vbp avdd avdd sg13_lv_pmos w=4u l=1u ng=1 m=20
vdl dl 0 0.6

* summing nodes held at their common modes
vp1 sp1 0 0.3
vn1 sn1 0 0.3
vp2 sp2 0 0.6
vn2 sn2 0 0.6
xd1 sp1 sn1 t2 t1 t0 w1 vbp avdd 0 dvdd dac1
xd2 sp2 sn2 t2 t1 t0 w2 vbp avdd 0 dvdd dac2 iu2_scale={iu2_scale}

* thermometer code per clock: two idle clocks at 000, then 000 001 011 111 (-3 -1 +1 +3);
* bits change 1.5 ns into the clock through 1 kOhm bridge outputs with 100 ps edges
vb0 b0s 0 pwl(0 0 {3*tclk+1.5n} 0 {3*tclk+1.6n} {dvdd})
vb1 b1s 0 pwl(0 0 {4*tclk+1.5n} 0 {4*tclk+1.6n} {dvdd})
vb2 b2s 0 pwl(0 0 {5*tclk+1.5n} 0 {5*tclk+1.6n} {dvdd})
rb0 b0s t0 1k
rb1 b1s t1 1k
rb2 b2s t2 1k
vw1 w1s 0 pulse(0 {dvdd} {0.1*tclk} 100p 100p {0.65*tclk-100p} {tclk})
vw2 w2s 0 pulse(0 {dvdd} {0.1*tclk} 100p 100p {0.75*tclk-100p} {tclk})
rw1 w1s w1 1k
rw2 w2s w2 1k

.tran 10p {6*tclk} 0 50p

.control
set num_threads=1
save i(vp1) i(vn1) i(vp2) i(vn2)
run
let tclk = 31.25e-9

* differential current into each integrator, its charge and first moment
let id1 = i(vn1) - i(vp1)
let id2 = i(vn2) - i(vp2)
let q1 = integ(id1)
let q2 = integ(id2)
let m1 = integ(id1*time)
let m2 = integ(id2*time)

* one clock each for codes -3 -1 +1 +3
let k = 2
while k < 6
  let ta = k*tclk
  let tb = (k+1)*tclk
  meas tran qa1 find q1 at=ta
  meas tran qb1 find q1 at=tb
  meas tran ma1 find m1 at=ta
  meas tran mb1 find m1 at=tb
  meas tran qa2 find q2 at=ta
  meas tran qb2 find q2 at=tb
  meas tran ma2 find m2 at=ta
  meas tran mb2 find m2 at=tb
  let charge1 = qb1 - qa1
  let charge2 = qb2 - qa2
  let moment1 = mb1 - ma1
  let moment2 = mb2 - ma2
  set level_name = "$&k"
  let dac1_charge_$level_name = charge1
  let dac2_charge_$level_name = charge2
  let dac1_moment_$level_name = moment1 - ta*charge1
  let dac2_moment_$level_name = moment2 - ta*charge2
  print dac1_charge_$level_name dac2_charge_$level_name dac1_moment_$level_name dac2_moment_$level_name
  let k = k + 1
end
.endc
.end
