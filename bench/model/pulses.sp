model blocks: open-loop response of the transistor integrators to one clock of each dac
.include ../../circuit/loop_coefficients.spice
.include ../../circuit/loopfilter.spice

.param code=32
.param dac1_on=1
.param dac2_on=0
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}
.param tclk=31.25n
.param frame={4*tclk}

vdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefs vrefs 0 0.6
rvref vrefs vref 50

* input held at its common mode through the mux
vin in_src 0 0.30
rinp in_src inp 50
rinn in_src inn 50
vten ten 0 0
vsel tapsel 0 0

* capacitor code lines, static
vc0 c0 0 {b0*dvdd}
vc1 c1 0 {b1*dvdd}
vc2 c2 0 {b2*dvdd}
vc3 c3 0 {b3*dvdd}
vc4 c4 0 {b4*dvdd}
vc5 c5 0 {b5*dvdd}
vp0 p0 0 {(1-b0)*dvdd}
vp1 p1 0 {(1-b1)*dvdd}
vp2 p2 0 {(1-b2)*dvdd}
vp3 p3 0 {(1-b3)*dvdd}
vp4 p4 0 {(1-b4)*dvdd}
vp5 p5 0 {(1-b5)*dvdd}

* integrators leave reset two clocks before the frame; code +1 held, one window each
virst irst_src 0 pwl(0 {dvdd} {2*tclk} {dvdd} {2*tclk+100p} 0)
rirst irst_src irst 1k
vt2 t2_src 0 0
vt1 t1_src 0 {dvdd}
vt0 t0_src 0 {dvdd}
rt2 t2_src t2 1k
rt1 t1_src t1 1k
rt0 t0_src t0 1k
vw1 w1_src 0 pwl(0 0 {frame+0.1*tclk} 0 {frame+0.1*tclk+100p} {dac1_on*dvdd} {frame+0.75*tclk} {dac1_on*dvdd} {frame+0.75*tclk+100p} 0)
vw2 w2_src 0 pwl(0 0 {frame+0.1*tclk} 0 {frame+0.1*tclk+100p} {dac2_on*dvdd} {frame+0.85*tclk} {dac2_on*dvdd} {frame+0.85*tclk+100p} 0)
rw1 w1_src w1 1k
rw2 w2_src w2 1k

xref vref vbp vbo avdd 0 refcell
xmux inp inn vref ten tapsel s1p s1n avdd 0 inmux
xloop s1p s1n o1p o1n o2p o2n vref vbp vbo irst c0 c1 c2 c3 c4 c5 p0 p1 p2 p3 p4 p5
+ t2 t1 t0 t2 t1 t0 w1 w2 avdd 0 dvdd loopfilter r2_scale={r2_scale} iu2_scale={iu2_scale}
cw_vbp vbp 0 60f

.tran 50p {frame+3.05*tclk} 0 500p

.control
set num_threads=1
save v(o2p) v(o2n)
let tclk = 31.25e-9
let frame = 4*tclk
foreach dac 1 2
  if $dac eq 2
    alterparam dac1_on = 0
    alterparam dac2_on = 1
    reset
  end
  run
  let second = v(o2p) - v(o2n)
  meas tran level0 find second at=$&frame
  let k = 1
  while k le 3
    let instant = frame + k*tclk
    meas tran level find second at=$&instant
    set index = "$&k"
    let dac{$dac}_response_$index = level - level0
    print dac{$dac}_response_$index
    let k = k + 1
  end
  destroy all
end
.endc
.end
