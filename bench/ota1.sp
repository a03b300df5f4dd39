ota1 loop gain inside the first integrator
vdd avdd 0 {vdd}
vsup avdd avo 0
vcm vcm 0 dc 0.6 ac 0
vic vic 0 0.3
vs2 vs2 0 0.6

* bias line from 30 uA into six reference units
ibias vbp 0 30u
xr1 vbp vbp avdd avdd sg13_lv_pmos w=4u l=1u ng=1
xr2 vbp vbp avdd avdd sg13_lv_pmos w=4u l=1u ng=1
xr3 vbp vbp avdd avdd sg13_lv_pmos w=4u l=1u ng=1
xr4 vbp vbp avdd avdd sg13_lv_pmos w=4u l=1u ng=1
xr5 vbp vbp avdd avdd sg13_lv_pmos w=4u l=1u ng=1
xr6 vbp vbp avdd avdd sg13_lv_pmos w=4u l=1u ng=1

xota ip in op on vcm vbp 0 avo 0 ota1

* loop broken at the input gates, closed at dc through the inductors
bfp fp 0 v=0.3-0.5*(v(op)-v(on))
bfn fn 0 v=0.3+0.5*(v(op)-v(on))
lfp fp ip 1e9
lfn fn in 1e9
cip ip acp 1
cin in acn 1
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac -0.5

* integrating capacitors at two codes: 8, below the lowest code that calibration
* reaches (tau 1.54, code 10), where the units out of use load the output most,
* and 60, the highest that calibration reaches at any crossing of the corners
* (ff, 1.32 V, 0 C, fast passives), where the feedback factor is
* largest and the output load lightest; the figures are the worse of the two
vhi hi 0 {vdd}
rhi hi ph 1k
rlo lo 0 1k
vupc upc 0 0
rupc upc up 1k
vupp upp 0 {vdd}
rupp upp uq 1k
xdrive lo lo up ph up up ph ph uq lo uq uq cb0 cb1 cb2 cb3 cb4 cb5 pb0 pb1 pb2 pb3 pb4 pb5 park1 park2 vbp avdd 0 bankdrive
xcp on sp park1 lo lo up ph up up ph ph uq lo uq uq 0 capbank_n cnom=4.7p
xcn op sn park1 lo lo up ph up up ph ph uq lo uq uq 0 capbank_n cnom=4.7p

* summing nodes: r1 from the input, with estimates for the input switch,
* dac1 drains, reset switch, wiring and the ota gates left behind by the break
r1p sp vic 20k
r1n sn vic 20k
csp sp 0 200f
csn sn 0 200f

* outputs: reset switch and wiring estimate, then r2 into the second summing
* nodes, taken as held at 0.60 V by the second integrator
cop op 0 60f
con on 0 60f
xr2p op s2p 0 rsil w=1u l=207.2u b=9
xr2n on s2n 0 rsil w=1u l=207.2u b=9
cs2p s2p 0 100f
cs2n s2n 0 100f
rs2p s2p vs2 1
rs2n s2n vs2 1

* the first newton pass from zero never converges here and gmin stepping finds the
* operating point, so the pass is skipped
.option noopiter

.control
set num_threads=1
op
let ota1_idd_ua = i(vsup)*1e6
print ota1_idd_ua v(op) v(on) v(sp) v(xota.n1p) v(xota.tail) v(xota.cmc)

* each ac run starts a new plot, so the code level and the worst figures are kept
* as shell variables
let level = v(hi)
set logic_high = "$&level"
set worst_gain = 1e6
set worst_ugb = 1e6
set worst_pm = 1e6
foreach code 8 60
if $code = 60
  alter @vupc[dc] = $logic_high
  alter @vupp[dc] = 0
end
alter @vacp[acmag] = 0.5
alter @vacn[acmag] = -0.5
ac dec 40 10 10g
let a = (v(op)-v(on))/(v(ip)-v(in))
let t = -(v(sp)-v(sn))/(v(ip)-v(in))
let adb = db(a)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac gain_db find adb at=10
meas ac ugb when adb=0
meas ac tcross when tdb=0 fall=1
meas ac tphase find tph at=tcross
* a resonance can lift the loop gain through 0 dB again above the first crossing,
* so the margin is the worse of the first and the last crossing
meas ac tlast when tdb=0 fall=last
meas ac tphase_last find tph at=tlast
if tphase_last lt tphase
  let tphase = tphase_last
end
let ugb_mhz = ugb/1e6
let pm_deg = 180+tphase
if gain_db lt $worst_gain
  set worst_gain = "$&gain_db"
end
if ugb_mhz lt $worst_ugb
  set worst_ugb = "$&ugb_mhz"
end
if pm_deg lt $worst_pm
  set worst_pm = "$&pm_deg"
end
end
let gain_db = $worst_gain
let ugb_mhz = $worst_ugb
let pm_deg = $worst_pm
print gain_db ugb_mhz pm_deg
.endc
.end
