* the loop filter around an opened ota: supplies, reference, input mux and dacs as the top
* level connects them, with static pins

vdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref vref_pin 0 0.6
rref vref_pin vref 50
xref vref vbp vbo avdd 0 refcell

* input at its common mode, test mux off
vin in_src 0 0.30
rinp in_src inp 100
rinn in_src inn 100
xmux inp inn vref 0 0 s1p s1n avdd 0 inmux

* capacitor code: 8, below the lowest code that calibration reaches (tau 1.54, code 10),
* where the units out of use load the outputs most, and 60, the highest that calibration
* reaches at any crossing of the corners (ff, 1.32 V, 0 C, fast passives), where the
* feedback factor is largest and the output load lightest
vhi hi 0 {dvdd}
vupc upc 0 0
vupp upp 0 {dvdd}
rc0 c0 0 1k
rc1 c1 0 1k
rc2 upc c2 1k
rc3 hi c3 1k
rc4 upc c4 1k
rc5 upc c5 1k
rp0 hi p0 1k
rp1 hi p1 1k
rp2 upp p2 1k
rp3 p3 0 1k
rp4 upp p4 1k
rp5 upp p5 1k
xdrive c0 c1 c2 c3 c4 c5 p0 p1 p2 p3 p4 p5 cb0 cb1 cb2 cb3 cb4 cb5 pb0 pb1 pb2 pb3 pb4 pb5 park1 park2 vbp avdd 0 bankdrive

* dacs at code +1 between windows, reset released
vd2 d2 0 0
vd1 d1 0 {dvdd}
vd0 d0 0 {dvdd}
vw w 0 0
virst irst 0 0
xdac1 s1n s1p d2 d1 d0 w vbp avdd 0 dvdd dac1
xdac2 s2n s2p d2 d1 d0 w vbp avdd 0 dvdd dac2 iu2_scale={iu2_scale}

* wiring of the loop filter and the top level
cw_s1p s1p 0 30f
cw_s1n s1n 0 30f
cw_o1p o1p 0 40f
cw_o1n o1n 0 40f
cw_s2p s2p 0 30f
cw_s2n s2n 0 30f
cw_o2p o2p 0 40f
cw_o2n o2n 0 40f
cw_vbp vbp 0 60f
cw_vref vref 0 60f

* the integrators have no dc feedback of their own, so a differential servo through
* 1 GH holds each output pair balanced at dc and leaves every ac path open
bdc1 dc1 s1n v=v(o1n)-v(o1p)
ldc1 s1p dc1 1e9
bdc2 dc2 s2n v=v(o2n)-v(o2p)
ldc2 s2p dc2 1e9

* a start near the solution, without which newton fails and gmin stepping takes a minute
.nodeset v(vref)=0.6 v(vbp)=0.69 v(vbo)=0.69
.nodeset v(s1p)=0.3 v(s1n)=0.3 v(o1p)=0.6 v(o1n)=0.6 v(s2p)=0.6 v(s2n)=0.6 v(o2p)=0.6 v(o2n)=0.6
