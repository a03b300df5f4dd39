model blocks: full-scale charge of each dac a window under supply ripple
.include ../../circuit/loop_coefficients.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tclk=31.25n
.param ripple=0.01
.param ripple_hz=300k
.param settle=48
.param windows=107
.csparam settle={settle}
.csparam windows={windows}

* both supplies carry the ripple in phase
vdd avdd 0 sin({vdd} {ripple} {ripple_hz})
vdvdd dvdd 0 sin({dvdd} {ripple} {ripple_hz})

* vbp from the reference cell with its line load
vref vrefs 0 0.6
rvref vrefs vref 50
xref vref vbp vbo avdd 0 refcell
cwire vbp 0 40f
xload dl vbp avdd avdd sg13_lv_pmos w=4u l=1u ng=1 m=20
vdl dl 0 0.6

* summing nodes held at their common modes
vp1 sp1 0 0.3
vn1 sn1 0 0.3
vp2 sp2 0 0.6
vn2 sn2 0 0.6
xd1 sp1 sn1 t t t w1 vbp avdd 0 dvdd dac1
xd2 sp2 sn2 t t t w2 vbp avdd 0 dvdd dac2 iu2_scale={iu2_scale}

* codes +3 and -3 in turn, +3 in even clocks; the bits change 1.5 ns into the clock
* through 1 kOhm with 100 ps edges
vt ts 0 pulse(0 {dvdd} 1.5n 100p 100p {tclk-100p} {2*tclk})
rt ts t 1k

* windows of the logic through kit buffers on the rippled dvdd
vw1 w1s 0 pulse(0 {dvdd} {0.1*tclk} 100p 100p {0.65*tclk-100p} {tclk})
vw2 w2s 0 pulse(0 {dvdd} {0.1*tclk} 100p 100p {0.75*tclk-100p} {tclk})
xw1 w1 w1s dvdd 0 sg13g2_buf_4
xw2 w2 w2s dvdd 0 sg13g2_buf_4

.tran 10p {(settle+windows)*tclk} 0 500p

.control
set num_threads=1
save i(vp1) i(vn1) i(vp2) i(vn2)
run
let tclk = 31.25e-9
let id1 = i(vn1) - i(vp1)
let id2 = i(vn2) - i(vp2)
let q1 = integ(id1)
let q2 = integ(id2)

* charge of every clock after the settling ones
let k = const.settle
let last = const.settle + const.windows
meas tran qa1 find q1 at=k*tclk
meas tran qa2 find q2 at=k*tclk
while k < last
  let tb = (k+1)*tclk
  meas tran qb1 find q1 at=tb
  meas tran qb2 find q2 at=tb
  set index = "$&k"
  let dac1_window_$index = qb1 - qa1
  let dac2_window_$index = qb2 - qa2
  print dac1_window_$index dac2_window_$index
  let qa1 = qb1
  let qa2 = qb2
  let k = k + 1
end
.endc
.end
