rotator: comparator, sr latch and DAC1 cell rotation delay from CKQ to the cell inputs

.include ../circuit/quantizer.spice
.include ../circuit/rotator.spice
.include ../circuit/dac1.spice

.param tclk=31.25n tck0=1n vcm=0.6
.param nramp=24 vramp=3m vod=1m voff=0
.param tramp={tck0+nramp*tclk}
.param tb={tramp+tclk}

vdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* clock through the bridge resistance and the quantizer's clock buffer, rising at tck0 + k tclk
vck ck_src 0 pulse(0 {vdd} {tck0-50p} 100p 100p {tclk/2-100p} {tclk})
rck ck_src ck 1k
xclock ck clk avdd 0 quantizer_clock

* clock inputs of the other two comparators (26 fF each) and the wiring
cclk clk 0 67f

* differential input: a slow ramp over +-vramp for the offset, then after a high
* decision pairs of -vod and +vod about voff, one pair for each pointer state;
* levels change 19 ns after each decision, in the reset phase
vdiff diff 0 pwl(0 {-vramp} {tramp} {vramp} {tramp+19n} {vramp}
+ {tramp+19.1n} {voff-vod} {tb+19n} {voff-vod} {tb+19.1n} {voff+vod}
+ {tb+tclk+19n} {voff+vod} {tb+tclk+19.1n} {voff-vod} {tb+2*tclk+19n} {voff-vod} {tb+2*tclk+19.1n} {voff+vod}
+ {tb+3*tclk+19n} {voff+vod} {tb+3*tclk+19.1n} {voff-vod} {tb+4*tclk+19n} {voff-vod} {tb+4*tclk+19.1n} {voff+vod})
einp inp_src cm diff 0 0.5
einn inn_src cm diff 0 -0.5
vcm cm 0 {vcm}

* second integrator output, estimated as 200 ohm and its 1 pF of capacitance
rinp inp_src inp 200
rinn inn_src inn 200
cinp inp 0 1p
cinn inn 0 1p

* middle threshold tap, 5 kohm string impedance with 0.5 pF decoupling
vref refs 0 {vcm}
rref refs tap 5k
cref tap 0 0.5p

* PCLR clears the latch at the start, as IRST presets the quantizer
vpclr pclr_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
rpclr pclr_src pclr 1k

xcmp inp inn tap tap clk 0 pclr t1 t1_n avdd 0 comparator

* the other two lines held as code +1 or -1 needs them, through bridge-like drive
vt2 t2_src 0 0
vt0 t0_src 0 {dvdd}
rt2 t2_src t2 1k
rt0 t0_src t0 1k

* T line wiring as in the analog top, and DAC2's driver gates on each line
cw_t2 t2 0 30f
cw_t1 t1 0 30f
cw_t0 t0 0 30f

* pointer one-hot, moved at 0.85T after the rise of each pair, with 100 ps bridge edges
vrot0 rot0_src 0 pwl(0 {dvdd} {tb+tclk+26.5n} {dvdd} {tb+tclk+26.6n} 0)
vrot1 rot1_src 0 pwl(0 0 {tb+tclk+26.5n} 0 {tb+tclk+26.6n} {dvdd} {tb+3*tclk+26.5n} {dvdd} {tb+3*tclk+26.6n} 0)
vrot2 rot2_src 0 pwl(0 0 {tb+3*tclk+26.5n} 0 {tb+3*tclk+26.6n} {dvdd})
rrot0 rot0_src rot0 1k
rrot1 rot1_src rot1 1k
rrot2 rot2_src rot2 1k
cw_rot0 rot0 0 10f
cw_rot1 rot1 0 10f
cw_rot2 rot2 0 10f

xrot t2 t1 t0 rot2 rot1 rot0 cell2 cell1 cell0 dvdd 0 rotator
cw_cell2 cell2 0 10f
cw_cell1 cell1 0 10f
cw_cell0 cell0 0 10f

* DAC1 as the load, into virtual grounds at 0.30 V, its bias from the reference cell.
* W stays low, as it is at every decision, since W1 opens only at 0.1T
vbias vrefs 0 0.6
rbias vrefs vref 1k
xref vref vbp vbo avdd 0 refcell
cw_vbp vbp 0 40f
vsp sp 0 0.3
vsn sn 0 0.3
vw w 0 0
xdac sp sn cell2 cell1 cell0 w vbp avdd 0 dvdd dac1

.control
set num_threads=1
save v(avdd) v(ck) v(t1) v(cell0) v(cell1) v(cell2)

let tclk = 31.25e-9
let tck0 = 1e-9
let vramp = 3e-3
let nramp = 24
let tramp = tck0 + nramp * tclk

* offset from the ramp alone: midway between the last low and the first high decision
tran 20p $&tramp 0 500p
let vhalf = v(avdd)[0] / 2
meas tran tq_ramp when v(t1)=$&vhalf rise=1 td=10n
let k = floor((tq_ramp - tck0) / tclk)
if k lt 3 or k gt nramp - 2
  echo "error: the comparator's offset lies outside the ramp, so no overdrive is known"
  quit 1
end
let tdec = tck0 + (k - 0.5) * tclk
let offset = -vramp + 2 * vramp * tdec / tramp
let offset_mv = offset * 1e3
print offset_mv

* pairs about the offset after one high decision; vectors of this plot are lost at
* the next tran, so the times are recomputed after it
alterparam voff = $&offset
alterparam nramp = 1
reset
let tb_short = tck0 + 2 * tclk
let t_stop = tb_short + 6 * tclk
tran 20p $&t_stop 0 100p

let tclk = 31.25e-9
let tb = 1e-9 + 2 * tclk
let vhalf = v(avdd)[0] / 2

* pointer 001: the latch on cell 1
let from = tb - 5e-9
meas tran ck_fall0 when v(ck)=$&vhalf rise=1 td=$&from
meas tran t1_fall0 when v(t1)=$&vhalf fall=1 td=$&from
meas tran cell_fall0 when v(cell1)=$&vhalf fall=1 td=$&from
let from = tb + tclk - 5e-9
meas tran ck_rise0 when v(ck)=$&vhalf rise=1 td=$&from
meas tran t1_rise0 when v(t1)=$&vhalf rise=1 td=$&from
meas tran cell_rise0 when v(cell1)=$&vhalf rise=1 td=$&from

* pointer 010: on cell 2
let from = tb + 2 * tclk - 5e-9
meas tran ck_fall1 when v(ck)=$&vhalf rise=1 td=$&from
meas tran t1_fall1 when v(t1)=$&vhalf fall=1 td=$&from
meas tran cell_fall1 when v(cell2)=$&vhalf fall=1 td=$&from
let from = tb + 3 * tclk - 5e-9
meas tran ck_rise1 when v(ck)=$&vhalf rise=1 td=$&from
meas tran t1_rise1 when v(t1)=$&vhalf rise=1 td=$&from
meas tran cell_rise1 when v(cell2)=$&vhalf rise=1 td=$&from

* pointer 100: on cell 0
let from = tb + 4 * tclk - 5e-9
meas tran ck_fall2 when v(ck)=$&vhalf rise=1 td=$&from
meas tran t1_fall2 when v(t1)=$&vhalf fall=1 td=$&from
meas tran cell_fall2 when v(cell0)=$&vhalf fall=1 td=$&from
let from = tb + 5 * tclk - 5e-9
meas tran ck_rise2 when v(ck)=$&vhalf rise=1 td=$&from
meas tran t1_rise2 when v(t1)=$&vhalf rise=1 td=$&from
meas tran cell_rise2 when v(cell0)=$&vhalf rise=1 td=$&from

let ck_edges = vector(6)
let t1_edges = vector(6)
let cell_edges = vector(6)
let ck_edges[0] = ck_fall0
let ck_edges[1] = ck_rise0
let ck_edges[2] = ck_fall1
let ck_edges[3] = ck_rise1
let ck_edges[4] = ck_fall2
let ck_edges[5] = ck_rise2
let t1_edges[0] = t1_fall0
let t1_edges[1] = t1_rise0
let t1_edges[2] = t1_fall1
let t1_edges[3] = t1_rise1
let t1_edges[4] = t1_fall2
let t1_edges[5] = t1_rise2
let cell_edges[0] = cell_fall0
let cell_edges[1] = cell_rise0
let cell_edges[2] = cell_fall1
let cell_edges[3] = cell_rise1
let cell_edges[4] = cell_fall2
let cell_edges[5] = cell_rise2

* an edge found in a later clock means the decision or the routing went wrong
let total = (cell_edges - ck_edges) * 1e9
let latch = (t1_edges - ck_edges) * 1e9
let selector = (cell_edges - t1_edges) * 1e9
if vecmin(latch) le 0 or vecmax(total) ge 15 or vecmin(selector) lt -0.05
  echo "error: a cell edge does not follow its decision within the clock"
  print total latch selector
  quit 1
end

* each pointer move connects a low cell input to the high latch output, which sags
let from = tb + tclk + 26e-9
let to = from + 5e-9
meas tran t1_low1 min v(t1) from=$&from to=$&to
let from = tb + 3 * tclk + 26e-9
let to = from + 5e-9
meas tran t1_low2 min v(t1) from=$&from to=$&to
let pointer_sag_mv = (2 * vhalf - min(t1_low1, t1_low2)) * 1e3

let delay_p0_ns = max(total[0], total[1])
let delay_p1_ns = max(total[2], total[3])
let delay_p2_ns = max(total[4], total[5])
let delay_ns = vecmax(total)
let comparator_ns = vecmax(latch)
let selector_ns = vecmax(selector)
print delay_p0_ns delay_p1_ns delay_p2_ns
print comparator_ns selector_ns pointer_sag_mv
print delay_ns
.endc
.end
