ota1 open-loop gain and loop gain inside the first integrator, in the loop filter
.include ../circuit/loop_coefficients.spice
.include ../circuit/integrator1.spice
.include ../circuit/integrator2.spice
.include ota_loads.spice

* first integrator, opened by a differential source in series with the ota gates
xota g1p g1n o1p o1n vref vbo rst1 avdd 0 ota1
vinjp s1p g1p dc 0 ac 0.5
vinjn s1n g1n dc 0 ac -0.5
xnet1 s1p s1n o1p o1n rst1 irst c0 c1 c2 c3 c4 c5 p0 p1 p2 p3 p4 p5 park1 avdd 0 integrator1_network

xint2 o1p o1n s2p s2n o2p o2n vref vbo irst c0 c1 c2 c3 c4 c5
+ cb0 cb1 cb2 cb3 cb4 cb5 pb0 pb1 pb2 pb3 pb4 pb5 park2 avdd 0 integrator2 r2_scale={r2_scale}
.nodeset v(g1p)=0.3 v(g1n)=0.3

.control
set num_threads=1
* each ac run starts a new plot, so the code level and the worst figures are kept
* as shell variables
let level = @vhi[dc]
set logic_high = "$&level"
set worst_gain = 1e6
set worst_ugb = 1e6
set worst_pm = 1e6
foreach code 8 60
if $code = 60
  alter @vupc[dc] = $logic_high
  alter @vupp[dc] = 0
end
ac dec 40 10 10g
let a = (v(o1p)-v(o1n))/(v(g1p)-v(g1n))
let t = -(v(s1p)-v(s1n))/(v(g1p)-v(g1n))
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
