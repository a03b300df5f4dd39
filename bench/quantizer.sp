quantizer thresholds, reset preset, supply current and kickback

.include ../circuit/quantizer.spice

.param tclk=31.25n tck0=1n
.param vdm=-200m irst_end=50n

vdd avdd 0 {vdd}
vddref avdd_ref 0 {vdd}

* reference cell and VREF through 50 ohm
vref vref_src 0 0.6
rvref vref_src vref 50
xref vref vbp vbo avdd_ref 0 refcell

* vbp line: wiring and the other mirrors, estimated as 24 units in saturation
cw_vbp vbp 0 40f
xload vbp_load vbp avdd_ref avdd_ref sg13_lv_pmos w=4u l=1u ng=1 m=24
vload vbp_load 0 0.6

* clock and reset through the bridge resistance
vck ck_src 0 pulse(0 {vdd} {tck0-50p} 100p 100p {tclk/2-100p} {tclk})
rck ck_src ck 1k
virst irst_src 0 pwl(0 {vdd} {irst_end} {vdd} {irst_end+0.1n} 0)
rirst irst_src irst 1k

* second integrator output, estimated as 200 ohm and its 1 pF of capacitance
vcm cm 0 0.6
vdiff diff 0 {vdm}
evp vp_src cm diff 0 0.5
evn vn_src cm diff 0 -0.5
rvp vp_src vp 200
rvn vn_src vn 200
cvp vp 0 1p
cvn vn 0 1p

xdut vp vn ck irst vbp t2 t1 t0 avdd 0 quantizer

* dac drivers and logic bridges
ct2 t2 0 20f
ct1 t1 0 20f
ct0 t0 0 20f

.tran 20p 100n 0 500p

.control
set num_threads=1
save v(avdd) v(t2) v(t1) v(t0) v(xdut.tap_hi) v(xdut.tap_mid) v(xdut.tap_lo) i(vdd)
save v(vp) v(vn) v(vp_src) v(vn_src)

* preset under reset with the input below every threshold, then released
run
let vhalf = v(avdd)[0] / 2
meas tran t2_rst find v(t2) at=45n
meas tran t1_rst find v(t1) at=45n
meas tran t0_rst find v(t0) at=45n
meas tran t2_run find v(t2) at=70n
meas tran t1_run find v(t1) at=70n
meas tran t0_run find v(t0) at=70n
let preset_code = 4 * (t2_rst gt vhalf) + 2 * (t1_rst gt vhalf) + (t0_rst gt vhalf)
let low_code = 4 * (t2_run gt vhalf) + 2 * (t1_run gt vhalf) + (t0_run gt vhalf)
print preset_code low_code

* tap levels and supply current
meas tran tap_hi_v avg v(xdut.tap_hi) from=64.5n to=95.75n
meas tran tap_mid_v avg v(xdut.tap_mid) from=64.5n to=95.75n
meas tran tap_lo_v avg v(xdut.tap_lo) from=64.5n to=95.75n
meas tran iavg avg i(vdd) from=64.5n to=95.75n
let supply_ua = -iavg * 1e6
print supply_ua

* bisection on the differential input at each threshold, 8 steps over +-60 mv, in one
* run with the clock running throughout: the taps carry the kickback of every decision
* and settle over about a clock, so thresholds taken from an operating point and two
* decisions read up to 11 mV low. Each step sets the input 19 ns after a decision, in
* the reset phase, lets one decision pass and reads the outputs after the next.
set vhalf_v = "$&vhalf"
alterparam irst_end = 0.2n
reset
set t_read_v = -11.25e-9
set first_v = 1
foreach k 1 2 3
  let nom = ($k - 2) * 0.12
  let lo = nom - 0.06
  let hi = nom + 0.06
  set lo_v = "$&lo"
  set hi_v = "$&hi"
  repeat 8
    let mid = ($lo_v + $hi_v) / 2
    set mid_v = "$&mid"
    alter vdiff dc = $mid_v
    delete all
    let t_read = $t_read_v + 62.5e-9
    set t_read_v = "$&t_read"
    stop when time > $t_read_v
    if $first_v = 1
      set first_v = 0
      tran 20p 1.52e-6 0 500p
    else
      resume
    end
    let last = length(v(t0)) - 1
    if abs(time[last] - $t_read_v) gt 1e-9
      echo "Error: a bisection step did not stop at its read time"
    end
    let count = (v(t0)[last] gt $vhalf_v) + (v(t1)[last] gt $vhalf_v) + (v(t2)[last] gt $vhalf_v)
    if count ge $k
      set hi_v = $mid_v
    else
      set lo_v = $mid_v
    end
  end
  let thr_mv = ($lo_v + $hi_v) / 2 * 1e3
  set thr_v = "$&thr_mv"
  let kk = $k
  if kk = 1
    echo threshold_t0_mv = $thr_v
  end
  if kk = 2
    echo threshold_t1_mv = $thr_v
  end
  if kk = 3
    echo threshold_t2_mv = $thr_v
  end
end

* kickback on the signal pins at every clock edge of the bisection, as the largest
* excursion from the source. The input steps 3.4 ns after a falling edge, so each
* window ends 3 ns after its edge.
let dm_kick = abs((v(vp) - v(vn)) - (v(vp_src) - v(vn_src)))
let cm_kick = abs(v(vp) + v(vn) - v(vp_src) - v(vn_src)) / 2
let phase = time - 1e-9 - 31.25e-9 * floor((time - 1e-9) / 31.25e-9)
let settled = time gt 60e-9
let at_rise = settled * ((phase lt 3e-9) + (phase gt 31.15e-9))
let at_fall = settled * (phase gt 15.525e-9) * (phase lt 18.625e-9)
let kick_rise_dm_mv = vecmax(dm_kick * at_rise) * 1e3
let kick_rise_cm_mv = vecmax(cm_kick * at_rise) * 1e3
let kick_fall_dm_mv = vecmax(dm_kick * at_fall) * 1e3
let kick_fall_cm_mv = vecmax(cm_kick * at_fall) * 1e3
let kick_dm_mv = vecmax(dm_kick * (at_rise + at_fall)) * 1e3
let kick_cm_mv = vecmax(cm_kick * (at_rise + at_fall)) * 1e3
print kick_rise_dm_mv kick_rise_cm_mv kick_fall_dm_mv kick_fall_cm_mv kick_dm_mv kick_cm_mv
.endc
.end
