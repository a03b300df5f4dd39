model blocks: input resistors and integrating banks at one code
.include ../../circuit/loop_coefficients.spice

.param code=32
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}

vdd avdd 0 {vdd}
vref vref 0 0.6

* r1: the signal path through the mux, from a 50 ohm source into a summing node at 0.30 V
vinp inps 0 0.425
vinn inns 0 0.175
rsp inps inp 50
rsn inns inn 50
vten ten 0 0
vsel tapsel 0 0
vs1p s1p 0 0.3
vs1n s1n 0 0.3
xmux inp inn vref ten tapsel s1p s1n avdd 0 inmux

* r2: one input resistor of the second integrator with 0.1 V across it
vr2a r2a 0 0.65
vr2b r2b 0 0.55
xr2 r2a r2b 0 rsil w=1u l={207.2u*r2_scale} b=9

* code lines: connect where the bit is set, park where it is not
vc0 c0 0 {b0*vdd}
vc1 c1 0 {b1*vdd}
vc2 c2 0 {b2*vdd}
vc3 c3 0 {b3*vdd}
vc4 c4 0 {b4*vdd}
vc5 c5 0 {b5*vdd}
vp0 p0 0 {(1-b0)*vdd}
vp1 p1 0 {(1-b1)*vdd}
vp2 p2 0 {(1-b2)*vdd}
vp3 p3 0 {(1-b3)*vdd}
vp4 p4 0 {(1-b4)*vdd}
vp5 p5 0 {(1-b5)*vdd}

* first bank from an output at 0.60 V into a summing node at 0.30 V
vo1 o1 0 dc 0.6 ac 1
vsum1 sum1 0 0.3
vpark1 park1 0 0.3
xbank1 o1 sum1 park1 c0 c1 c2 c3 c4 c5 p0 p1 p2 p3 p4 p5 0 capbank_n cnom=4.7p

* second bank, all at 0.60 V, with complements for its transmission gates
vo2 o2 0 dc 0.6 ac 1
vsum2 sum2 0 0.6
vpark2 park2 0 0.6
xbank2 o2 sum2 park2 c0 c1 c2 c3 c4 c5 cb0 cb1 cb2 cb3 cb4 cb5
+ pb0 pb1 pb2 pb3 pb4 pb5 avdd 0 capbank cnom=2p
vcb0 cb0 0 {(1-b0)*vdd}
vcb1 cb1 0 {(1-b1)*vdd}
vcb2 cb2 0 {(1-b2)*vdd}
vcb3 cb3 0 {(1-b3)*vdd}
vcb4 cb4 0 {(1-b4)*vdd}
vcb5 cb5 0 {(1-b5)*vdd}
vpb0 pb0 0 {b0*vdd}
vpb1 pb1 0 {b1*vdd}
vpb2 pb2 0 {b2*vdd}
vpb3 pb3 0 {b3*vdd}
vpb4 pb4 0 {b4*vdd}
vpb5 pb5 0 {b5*vdd}

.control
set num_threads=1
op
let r1_ohm = 0.25/(i(vs1p) - i(vs1n))
let r2_ohm = -0.1/i(vr2a)
print r1_ohm r2_ohm
ac lin 1 1meg 1meg
let c1_pf = 1e12*abs(i(vsum1))/(2*pi*1e6)
let c2_pf = 1e12*abs(i(vsum2))/(2*pi*1e6)
print c1_pf c2_pf
.endc
.end
