refcell loop gains and currents

vdd avdd 0 {vdd}
vref vrefs 0 0.6
rvref vrefs vref 1k
xdut vref vbp vbo avdd 0 refcell

* vbp line: DAC1's long copy of the reference current, whose 9,700 um2 of gate
* dominates the line's capacitance and gate current
xcopy dcopy vbp avdd avdd sg13_lv_pmos w=540u l=18u ng=45
vcopy dcopy 0 0.6

* wiring and thirty unit mirrors in saturation
cwire vbp 0 40f
xl1 dl vbp avdd avdd sg13_lv_pmos w=4u l=1u ng=1 m=29
vmeas dm 0 0.6
xl2 dm vbp avdd avdd sg13_lv_pmos w=4u l=1u ng=1
vdl dl 0 0.6

* vbo line: the gates of both OTAs' bias mirrors, 130 unit mirrors, and its wiring
cwireo vbo 0 60f
xlo dlo vbo avdd avdd sg13_lv_pmos w=4u l=1u ng=1 m=129
vdlo dlo 0 0.6
xlm dmo vbo avdd avdd sg13_lv_pmos w=4u l=1u ng=1
vmeaso dmo 0 0.6

* loop breaks: 1 F holds each line for ac and leaves the dc loop closed
cbrk vbp inj 1
vinj inj 0 dc 0 ac 1
iinj 0 xdut.x dc 0 ac 0
cbrko vbo injo 1
vinjo injo 0 dc 0 ac 0
iinjo 0 xdut.y dc 0 ac 0

.control
set num_threads=1
op
let iref_ua = 6e6*i(vmeas)
let offset_mv = 1e3*(v(xdut.x) - v(vref))
let cell_ua = -1e6*(i(vdd) + i(vdl) + i(vmeas))
let start_gate_mv = 1e3*v(xdut.s)
let ibias_ua = 6e6*i(vmeaso)
print iref_ua offset_mv cell_ua start_gate_mv ibias_ua

* loop gain: first vbp is driven and x is observed (h), then vbp is held and x is
* driven to get the amplifier transconductance (g). y is what remains at vbp, and
* t = g h / y is the return ratio with the loop cut at the amplifier output.
ac dec 40 1k 10g
let hx = v(xdut.x)
let ia = i(vinj)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 10g
let g = i(vinj)/v(xdut.x)
let yv = ac1.ia - g*ac1.hx
let t = g*ac1.hx/yv
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac t0_db find tdb at=1k
meas ac ugb when tdb=0
meas ac ph_ugb find tph when tdb=0
let reference_pm_deg = 180 + ph_ugb
let ugb_mhz = ugb/1e6
print t0_db ugb_mhz reference_pm_deg

* the same for the OTA bias loop, cut at its amplifier output vbo
alter @iinj[acmag] = 0
alter @vinjo[acmag] = 1
ac dec 40 1k 10g
let hy = v(xdut.y)
let iao = i(vinjo)
alter @vinjo[acmag] = 0
alter @iinjo[acmag] = 1
ac dec 40 1k 10g
let go = i(vinjo)/v(xdut.y)
let yo = ac3.iao - go*ac3.hy
let to = go*ac3.hy/yo
let todb = db(to)
let toph = 180*cph(to)/pi
meas ac bias_t0_db find todb at=1k
meas ac bias_ugb when todb=0
meas ac bias_ph_ugb find toph when todb=0
let bias_pm_deg = 180 + bias_ph_ugb
let bias_ugb_mhz = bias_ugb/1e6
print bias_t0_db bias_ugb_mhz bias_pm_deg
let pm_deg = ac2.reference_pm_deg
if bias_pm_deg lt pm_deg
  let pm_deg = bias_pm_deg
end
print pm_deg
.endc
.end
