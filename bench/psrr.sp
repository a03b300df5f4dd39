psrr first integrator rejection of the analog supply at 300 kHz
vdd avdd 0 dc {vdd} ac 0
vcm vcm 0 0.6
vinp inp 0 dc 0.3 ac 0.5
vinn inn 0 dc 0.3 ac -0.5

* bias line from 30 uA into six reference units
ibias vbp 0 30u
xr1 vbp vbp avdd avdd sg13_lv_pmos w=4u l=1u ng=1
xr2 vbp vbp avdd avdd sg13_lv_pmos w=4u l=1u ng=1
xr3 vbp vbp avdd avdd sg13_lv_pmos w=4u l=1u ng=1
xr4 vbp vbp avdd avdd sg13_lv_pmos w=4u l=1u ng=1
xr5 vbp vbp avdd avdd sg13_lv_pmos w=4u l=1u ng=1
xr6 vbp vbp avdd avdd sg13_lv_pmos w=4u l=1u ng=1

* input resistors, 20 kOhm rsil
xr1p inp sp 0 rsil w=1u l=290u b=9
xr1n inn sn 0 rsil w=1u l=290u b=9

* integrator out of reset at code 32
rlo lo 0 1k
vhi hi 0 {vdd}
rhi hi d5 1k
xint sp sn op on vcm vbp lo lo lo lo lo lo d5 avdd 0 integrator1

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
