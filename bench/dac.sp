dac unit currents and return-to-zero drains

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

* integrator inputs, ideal virtual grounds at 0.30 V and 0.60 V
vp1 sp1 0 0.3
vn1 sn1 0 0.3
vp2 sp2 0 0.6
vn2 sn2 0 0.6
xd1 sp1 sn1 t2 t1 t0 w1 vbp avdd 0 dvdd dac1
xd2 sp2 sn2 t2 t1 t0 w2 vbp avdd 0 dvdd dac2

* code per clock after two idle clocks: 000 001 000 010 000 100 111 110 111 101 111 011
* bits change 1.5 ns into the clock, through 1 kOhm bridge outputs with 100 ps edges
vb0 b0s 0 pwl(0 0
+ {3*tclk+1.5n} 0 {3*tclk+1.6n} {dvdd}
+ {4*tclk+1.5n} {dvdd} {4*tclk+1.6n} 0
+ {8*tclk+1.5n} 0 {8*tclk+1.6n} {dvdd}
+ {9*tclk+1.5n} {dvdd} {9*tclk+1.6n} 0
+ {10*tclk+1.5n} 0 {10*tclk+1.6n} {dvdd})
vb1 b1s 0 pwl(0 0
+ {5*tclk+1.5n} 0 {5*tclk+1.6n} {dvdd}
+ {6*tclk+1.5n} {dvdd} {6*tclk+1.6n} 0
+ {8*tclk+1.5n} 0 {8*tclk+1.6n} {dvdd}
+ {11*tclk+1.5n} {dvdd} {11*tclk+1.6n} 0
+ {12*tclk+1.5n} 0 {12*tclk+1.6n} {dvdd})
vb2 b2s 0 pwl(0 0
+ {7*tclk+1.5n} 0 {7*tclk+1.6n} {dvdd}
+ {13*tclk+1.5n} {dvdd} {13*tclk+1.6n} 0)
rb0 b0s t0 1k
rb1 b1s t1 1k
rb2 b2s t2 1k
vw1 w1s 0 pulse(0 {dvdd} {0.1*tclk} 100p 100p {0.65*tclk-100p} {tclk})
vw2 w2s 0 pulse(0 {dvdd} {0.1*tclk} 100p 100p {0.75*tclk-100p} {tclk})
rw1 w1s w1 1k
rw2 w2s w2 1k

.tran 10p {14*tclk} 0 50p

.control
set num_threads=1
save i(vp1) i(vn1) i(vp2) i(vn2) v(w1s) v(w2s) v(vbp)
+ v(xd1.dpa0) v(xd1.dpb0) v(xd1.dpa1) v(xd1.dpb1) v(xd1.dpa2) v(xd1.dpb2)
+ v(xd2.dpa0) v(xd2.dpb0) v(xd2.dna0) v(xd2.dnb0) v(xd2.dpa1) v(xd2.dpb1)
+ v(xd2.dna1) v(xd2.dnb1) v(xd2.dpa2) v(xd2.dpb2) v(xd2.dna2) v(xd2.dnb2)
run
let tclk = 31.25e-9
let id1 = (i(vp1) - i(vn1))/2
let id2 = (i(vp2) - i(vn2))/2
let q1 = integ(id1)
let q2 = integ(id2)

* charge of each clock
let nclk = 14
let c1 = vector(nclk)
let c2 = vector(nclk)
let k = 2
while k < nclk
  let ta = k*tclk
  let tb = (k+1)*tclk
  meas tran qa1 find q1 at=ta
  meas tran qb1 find q1 at=tb
  meas tran qa2 find q2 at=ta
  meas tran qb2 find q2 at=tb
  let c1[k] = qb1 - qa1
  let c2[k] = qb2 - qa2
  let k = k + 1
end

* unit current from each single-cell step, both signs
let w1 = 2*0.65*tclk
let w2 = 2*0.75*tclk
let dac1_u0p_ua = 1e6*(c1[3] - c1[2])/w1
let dac1_u1p_ua = 1e6*(c1[5] - c1[4])/w1
let dac1_u2p_ua = 1e6*(c1[7] - c1[6])/w1
let dac1_u0n_ua = 1e6*(c1[8] - c1[9])/w1
let dac1_u1n_ua = 1e6*(c1[10] - c1[11])/w1
let dac1_u2n_ua = 1e6*(c1[12] - c1[13])/w1
let dac2_u0p_ua = 1e6*(c2[3] - c2[2])/w2
let dac2_u1p_ua = 1e6*(c2[5] - c2[4])/w2
let dac2_u2p_ua = 1e6*(c2[7] - c2[6])/w2
let dac2_u0n_ua = 1e6*(c2[8] - c2[9])/w2
let dac2_u1n_ua = 1e6*(c2[10] - c2[11])/w2
let dac2_u2n_ua = 1e6*(c2[12] - c2[13])/w2
print dac1_u0p_ua dac1_u1p_ua dac1_u2p_ua dac1_u0n_ua dac1_u1n_ua dac1_u2n_ua
print dac2_u0p_ua dac2_u1p_ua dac2_u2p_ua dac2_u0n_ua dac2_u1n_ua dac2_u2n_ua

* mean of the six steps and the spread of the cells about it
let u1 = vector(6)
let u1[0] = dac1_u0p_ua
let u1[1] = dac1_u1p_ua
let u1[2] = dac1_u2p_ua
let u1[3] = dac1_u0n_ua
let u1[4] = dac1_u1n_ua
let u1[5] = dac1_u2n_ua
let u2 = vector(6)
let u2[0] = dac2_u0p_ua
let u2[1] = dac2_u1p_ua
let u2[2] = dac2_u2p_ua
let u2[3] = dac2_u0n_ua
let u2[4] = dac2_u1n_ua
let u2[5] = dac2_u2n_ua
let dac1_unit_ua = mean(u1)
let dac2_unit_ua = mean(u2)
let dac1_spread_pct = 100*(vecmax(u1) - vecmin(u1))/dac1_unit_ua
let dac2_spread_pct = 100*(vecmax(u2) - vecmin(u2))/dac2_unit_ua
print dac1_unit_ua dac1_spread_pct dac2_unit_ua dac2_spread_pct

* drain excursion from the summing node while w is low, from 1 ns after the closing edge
let phase = time/tclk - floor(time/tclk)
let rz1 = (phase gt 0.75 + 1e-9/tclk) + (phase lt 0.1)
let rz2 = (phase gt 0.85 + 1e-9/tclk) + (phase lt 0.1)
* the dac1 sinks sit on the summing nodes, so only the source drains can stray
let e1 = 0
foreach n dpa0 dpb0 dpa1 dpb1 dpa2 dpb2
  let e = vecmax(abs(v(xd1.$n) - 0.3)*rz1)
  let e1 = e1 + (e - e1)*(e gt e1)
end
let e2 = 0
foreach n dpa0 dpb0 dna0 dnb0 dpa1 dpb1 dna1 dnb1 dpa2 dpb2 dna2 dnb2
  let e = vecmax(abs(v(xd2.$n) - 0.6)*rz2)
  let e2 = e2 + (e - e2)*(e gt e2)
end
let dac1_rz_mv = 1e3*e1
let dac2_rz_mv = 1e3*e2
print dac1_rz_mv dac2_rz_mv
.endc
.end
