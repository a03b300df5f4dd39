rccal transition code by successive approximation

* The replica crosses VREF at the end of the 25 ns charge when
* Rref cnom (0.5 + code/64) = 25 ns, with Rref and cnom at the corner:
*   tt         rsil 1.000, cmim 1.00                        expected code 32.0
*   slow_cold  rsil 7.98/7 (1 - 27 x 3100 ppm) = 1.045, cmim 1.10   expected code 23.7
*   fast_hot   rsil 6.02/7 (1 + 73 x 3100 ppm) = 1.055, cmim 0.90   expected code 35.4
* cal_code is the smallest code at which CAL reads 0, so it is the expected code rounded up.
* Parasitics on the replica top plate (comparator gate, switches, wiring) add to the bank
* and move cal_code down.

.include ../circuit/rccal.spice

.param tclk=31.25n t0=2n
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=1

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

* CRST fills the first period and CHG the second (0.05T to 0.85T), and the decision is taken
* at t0 + 2 tclk. The comparator's clock pulses only in that decision period, as CKC does in the
* product (CKQ gated by the logic's compare window): a free-running clock kicked the replica plate
* in the middle of the charge and put the search one step low at tt and two at fast_hot
vck ck_src 0 pwl(0 0 {t0+2*tclk-50p} 0 {t0+2*tclk+50p} {vdd} {t0+2.5*tclk-50p} {vdd} {t0+2.5*tclk+50p} 0)
rck ck_src ck 1k
vcrst crst_src 0 pwl(0 0 {t0+0.05*tclk-50p} 0 {t0+0.05*tclk+50p} {vdd} {t0+0.85*tclk-50p} {vdd} {t0+0.85*tclk+50p} 0)
rcrst crst_src crst 1k
vchg chg_src 0 pwl(0 0 {t0+1.05*tclk-50p} 0 {t0+1.05*tclk+50p} {vdd} {t0+1.85*tclk-50p} {vdd} {t0+1.85*tclk+50p} 0)
rchg chg_src chg 1k

* code bits from the logic, static during a trial
vd0 d0_src 0 {b0*vdd}
vd1 d1_src 0 {b1*vdd}
vd2 d2_src 0 {b2*vdd}
vd3 d3_src 0 {b3*vdd}
vd4 d4_src 0 {b4*vdd}
vd5 d5_src 0 {b5*vdd}
rd0 d0_src d0 1k
rd1 d1_src d1 1k
rd2 d2_src d2 1k
rd3 d3_src d3 1k
rd4 d4_src d4 1k
rd5 d5_src d5 1k

xdut vref vbp chg crst ck d0 d1 d2 d3 d4 d5 cal avdd 0 rccal

* logic bridge
ccal cal 0 20f

.tran 20p {t0+2*tclk+6n} 0 100p

.control
set num_threads=1
save v(avdd) v(cal) v(xdut.top) v(vref) i(vdd)
let t_end = 2e-9 + 2 * 31.25e-9 - 0.5e-9
let t_read = 2e-9 + 2 * 31.25e-9 + 5e-9
let t_from = 2e-9
let t_to = 2e-9 + 2 * 31.25e-9

* code 32 first: top plate against VREF just before the decision, and supply current
run
meas tran top_v32 find v(xdut.top) at=$&t_end
meas tran vref_v find v(vref) at=$&t_end
meas tran iavg avg i(vdd) from=$&t_from to=$&t_to
let top_over_vref_pct = (top_v32 / vref_v - 1) * 100
let supply_ua = -iavg * 1e6
print top_over_vref_pct supply_ua
let vhalf = v(avdd)[0] / 2
set vhalf_v = "$&vhalf"
destroy all

* successive approximation, msb first: keep a bit while CAL still reads 1
set code_v = 0
foreach bit 5 4 3 2 1 0
  let weight = 2 ^ $bit
  let trial = $code_v + weight
  let rest = trial
  let w = 32
  foreach b 5 4 3 2 1 0
    let on = floor(rest / w)
    let rest = rest - on * w
    let w = w / 2
    set on_v = "$&on"
    alterparam b$b = $on_v
  end
  set trial_v = "$&trial"
  reset
  run
  meas tran cal_v find v(cal) at=$&t_read
  if cal_v gt $vhalf_v
    set code_v = $trial_v
  end
  destroy all
end
let cal_code = $code_v + 1
print cal_code
.endc
.end
