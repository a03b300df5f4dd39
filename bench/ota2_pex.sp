ota2 bandwidth lost to extraction, schematic and extracted side by side

* bench/ota_pex.sh puts the corner's header, the configured ota2 and the schematic
* renamed to ota2_schematic in front of this deck

vdd avdd 0 {vdd}
vcm vcm 0 dc 0.6 ac 0

* bias line from 30 uA into six reference units
ibias vbp 0 30u
xr1 vbp vbp avdd avdd sg13_lv_pmos w=4u l=1u ng=1
xr2 vbp vbp avdd avdd sg13_lv_pmos w=4u l=1u ng=1
xr3 vbp vbp avdd avdd sg13_lv_pmos w=4u l=1u ng=1
xr4 vbp vbp avdd avdd sg13_lv_pmos w=4u l=1u ng=1
xr5 vbp vbp avdd avdd sg13_lv_pmos w=4u l=1u ng=1
xr6 vbp vbp avdd avdd sg13_lv_pmos w=4u l=1u ng=1

xsch ips ins ops ons vcm vbp 0 avdd 0 ota2_schematic
xext ipe ine ope one vcm vbp 0 avdd 0 ota2

* each loop broken at the input gates and closed at dc through the inductors
bfps fps 0 v=0.6-0.5*(v(ops)-v(ons))
bfns fns 0 v=0.6+0.5*(v(ops)-v(ons))
lfps fps ips 1e9
lfns fns ins 1e9
cips ips acp 1
cins ins acn 1
bfpe fpe 0 v=0.6-0.5*(v(ope)-v(one))
bfne fne 0 v=0.6+0.5*(v(ope)-v(one))
lfpe fpe ipe 1e9
lfne fne ine 1e9
cipe ipe acp 1
cine ine acn 1
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac -0.5

* integrating capacitor at its nominal code, 2 pF in one cmim
xcps ons sps cap_cmim w=36.46u l=36.46u
xcns ops sns cap_cmim w=36.46u l=36.46u
xcpe one spe cap_cmim w=36.46u l=36.46u
xcne ope sne cap_cmim w=36.46u l=36.46u

* summing nodes: r2 from the first integrator output, taken as a 0.60 V source,
* with estimates for the dac2 drains, reset switch, wiring and the ota gates
* left behind by the break
vo1 vo1 0 0.6
xr2ps vo1 sps 0 rsil w=1u l=207.2u b=9
xr2ns vo1 sns 0 rsil w=1u l=207.2u b=9
xr2pe vo1 spe 0 rsil w=1u l=207.2u b=9
xr2ne vo1 sne 0 rsil w=1u l=207.2u b=9
csps sps 0 150f
csns sns 0 150f
cspe spe 0 150f
csne sne 0 150f

* outputs: three comparator signal gates, the reset switch and wiring
cops ops 0 90f
cons ons 0 90f
cope ope 0 90f
cone one 0 90f

* a start at the outputs' common mode: from zero, newton and gmin stepping fail at
* slow_cold and only source stepping finds the operating point
.nodeset v(ops)=0.6 v(ons)=0.6 v(ope)=0.6 v(one)=0.6 v(ips)=0.6 v(ins)=0.6 v(ipe)=0.6 v(ine)=0.6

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

* a resonance can lift the loop gain through 0 dB again above the first crossing,
* so the margin is the worse of the first and the last crossing
meas ac sch_last when tsdb=0 fall=last
meas ac ext_last when tedb=0 fall=last
meas ac sch_phase_last find tsph at=sch_last
meas ac ext_phase_last find teph at=ext_last
if sch_phase_last lt sch_phase
  let sch_phase = sch_phase_last
end
if ext_phase_last lt ext_phase
  let ext_phase = ext_phase_last
end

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
