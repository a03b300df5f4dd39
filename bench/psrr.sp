psrr first integrator rejection of the analog supply at 300 kHz
vdd avdd 0 dc {vdd} ac 0
vdvdd dvdd 0 {dvdd}
vrefs vrefs 0 0.6
rvref vrefs vref 1k
vinp inp 0 dc 0.3 ac 0.5
vinn inn 0 dc 0.3 ac -0.5

* bias from the reference cell, as in the product
xref vref vbp vbo avdd 0 refcell

* input resistors, 20 kOhm rsil
xr1p inp sp 0 rsil w=1u l=290u b=9
xr1n inn sn 0 rsil w=1u l=290u b=9

* dac1 between windows
vw ws 0 0
vt ts 0 {dvdd}
rw ws w 1k
rt ts t 1k
xdac sn sp t t t w vbp avdd 0 dvdd dac1

* integrator out of reset at code 32, units 0 to 4 parked
vlo los 0 0
vhi his 0 {dvdd}
rlo los lo 1k
rhi his hi 1k
xdrive lo lo lo lo lo hi hi hi hi hi hi lo cb0 cb1 cb2 cb3 cb4 cb5 pb0 pb1 pb2 pb3 pb4 pb5 park1 park2 vbp avdd 0 bankdrive
xint sp sn op on vref vbo lo lo lo lo lo lo hi hi hi hi hi hi lo park1 avdd 0 integrator1

* the integrator has no dc path of its own, so a feedback source holds the
* summing nodes through inductors that are open at 300 kHz
bfp fp 0 v=0.3-0.5*(v(op)-v(on))
bfn fn 0 v=0.3+0.5*(v(op)-v(on))
lfp fp sp 1e9
lfn fn sn 1e9

* r2 into the second summing nodes, taken as held at 0.60 V
vs2 vs2 0 0.6
xr2p op vs2 0 rsil w=1u l=207.2u b=9
xr2n on vs2 0 rsil w=1u l=207.2u b=9

.include ../circuit/integrator1.spice
.include ../circuit/bankdrive.spice

* the first newton pass from zero never converges here and gmin stepping finds the
* operating point, so the pass is skipped
.option noopiter

.control
set num_threads=1
ac lin 1 300k 300k
let gin = mag((v(op)-v(on))/(v(inp)-v(inn)))
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 300k 300k
let gsup = mag((v(op)-v(on))/v(avdd))
let psrr1_db = db(ac1.gin/gsup)
print psrr1_db
.endc
.end
