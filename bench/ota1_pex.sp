ota1 bandwidth lost to extraction, schematic and extracted side by side

* bench/ota_pex.sh puts the corner's header, the configured ota1 and the schematic
* renamed to ota1_schematic in front of this deck

vdd avdd 0 {vdd}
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

xsch ips ins ops ons vcm vbp 0 avdd 0 ota1_schematic
xext ipe ine ope one vcm vbp 0 avdd 0 ota1

* each loop broken at the input gates and closed at dc through the inductors
bfps fps 0 v=0.3-0.5*(v(ops)-v(ons))
bfns fns 0 v=0.3+0.5*(v(ops)-v(ons))
lfps fps ips 1e9
lfns fns ins 1e9
cips ips acp 1
cins ins acn 1
bfpe fpe 0 v=0.3-0.5*(v(ope)-v(one))
bfne fne 0 v=0.3+0.5*(v(ope)-v(one))
lfpe fpe ipe 1e9
lfne fne ine 1e9
cipe ipe acp 1
cine ine acn 1
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac -0.5

* integrating capacitor at its nominal code, 4.7 pF in one cmim
xcps ons sps cap_cmim w=56u l=56u
xcns ops sns cap_cmim w=56u l=56u
xcpe one spe cap_cmim w=56u l=56u
xcne ope sne cap_cmim w=56u l=56u

* summing nodes: r1 from the input, with estimates for the input switch, dac1
* drains, reset switch and wiring
xr1ps sps vic 0 rsil w=1u l=2884u b=0
xr1ns sns vic 0 rsil w=1u l=2884u b=0
xr1pe spe vic 0 rsil w=1u l=2884u b=0
xr1ne sne vic 0 rsil w=1u l=2884u b=0
csps sps 0 200f
csns sns 0 200f
cspe spe 0 200f
csne sne 0 200f

* outputs: reset switch and wiring estimate outside the block
cops ops 0 60f
cons ons 0 60f
cope ope 0 60f
cone one 0 60f

* r2 into the second summing nodes, held at 0.60 V
xr2ps ops s2ps 0 rsil w=1u l=207.2u b=9
xr2ns ons s2ns 0 rsil w=1u l=207.2u b=9
xr2pe ope s2pe 0 rsil w=1u l=207.2u b=9
xr2ne one s2ne 0 rsil w=1u l=207.2u b=9
cs2ps s2ps 0 100f
cs2ns s2ns 0 100f
cs2pe s2pe 0 100f
cs2ne s2ne 0 100f
rs2ps s2ps vs2 1
rs2ns s2ns vs2 1
rs2pe s2pe vs2 1
rs2ne s2ne vs2 1

.control
set num_threads=1
ac dec 40 10 10g

let as = (v(ops)-v(ons))/(v(ips)-v(ins))
let ae = (v(ope)-v(one))/(v(ipe)-v(ine))
let ts = -(v(sps)-v(sns))/(v(ips)-v(ins))
let te = -(v(spe)-v(sne))/(v(ipe)-v(ine))
let asdb = db(as)
let aedb = db(ae)
let tsdb = db(ts)
let tedb = db(te)
let tsph = 180/pi*cph(ts)
let teph = 180/pi*cph(te)

meas ac sch_gain find asdb at=10
meas ac ext_gain find aedb at=10
meas ac sch_ugb when asdb=0
meas ac ext_ugb when aedb=0
meas ac sch_cross when tsdb=0 fall=1
meas ac ext_cross when tedb=0 fall=1
meas ac sch_phase find tsph at=sch_cross
meas ac ext_phase find teph at=ext_cross

let schematic_gain_db = sch_gain
let schematic_ugb_mhz = sch_ugb/1e6
let schematic_pm_deg = 180+sch_phase
let gain_db = ext_gain
let ugb_mhz = ext_ugb/1e6
let pm_deg = 180+ext_phase
let ugb_loss_pct = 100*(sch_ugb-ext_ugb)/sch_ugb
print schematic_gain_db schematic_ugb_mhz schematic_pm_deg
print gain_db ugb_mhz pm_deg
print ugb_loss_pct
.endc
.end
