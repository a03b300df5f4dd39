comparator delay, offset, kickback and presets

.include ../circuit/quantizer.spice

.param tclk=31.25n tck0=1n vcm=0.6
.param nramp=120 vramp=15m vod=1m voff=0
.param tramp={tck0+nramp*tclk}
.param tb={tramp+tclk}

vdd avdd 0 {vdd}

* clock through the bridge resistance and the quantizer's clock buffer, rising at tck0 + k tclk
vck ck_src 0 pulse(0 {vdd} {tck0-50p} 100p 100p {tclk/2-100p} {tclk})
rck ck_src ck 1k
xclock ck clk avdd_clock 0 quantizer_clock
vdd_clock avdd_clock 0 {vdd}

* clock inputs of the other two comparators (26 fF each) and the wiring
cclk clk 0 67f

* differential input: a slow ramp over +-vramp, then -vod and +vod about voff,
* then a negative decision under PSET and a positive one under PCLR
* levels change 19 ns after each decision, in the reset phase
vdiff diff 0 pwl(0 {-vramp} {tramp} {vramp} {tramp+19n} {vramp}
+ {tramp+19.1n} {voff-vod} {tb+19n} {voff-vod} {tb+19.1n} {voff+vod}
+ {tb+tclk+19n} {voff+vod} {tb+tclk+19.1n} {voff-20m} {tb+2*tclk+19n} {voff-20m} {tb+2*tclk+19.1n} {voff+20m})
einp inp_src cm diff 0 0.5
einn inn_src cm diff 0 -0.5
vcm cm 0 {vcm}

* second integrator output, estimated as 200 ohm and its 1 pF of capacitance
rinp inp_src inp 200
rinn inn_src inn 200
cinp inp 0 1p
cinn inn 0 1p

* threshold taps, 5 kohm string impedance with 0.5 pF decoupling
vref refs 0 {vcm}
rrefp refs refp 5k
rrefn refs refn 5k
crefp refp 0 0.5p
crefn refn 0 0.5p

* presets: PCLR at start, then PSET and PCLR against the input
vpset pset_src 0 pwl(0 0 {tb+tclk+20n} 0 {tb+tclk+20.1n} {vdd} {tb+2*tclk+10n} {vdd} {tb+2*tclk+10.1n} 0)
vpclr pclr_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 {tb+2*tclk+20n} 0 {tb+2*tclk+20.1n} {vdd})
rpset pset_src pset 1k
rpclr pclr_src pclr 1k

xdut inp inn refp refn clk pset pclr q qb avdd 0 comparator

* dac drivers and logic bridge on Q; QB is used inside the latch only
cq q 0 20f
cqb qb 0 5f

.control
set num_threads=1
save v(avdd) v(q) v(ck) v(inp) v(inp_src) i(vdd)

* timing, as in the parameters above; the second run ramps over four clocks
let tclk = 31.25e-9
let tck0 = 1e-9
let vramp = 15e-3
let tramp = tck0 + 120 * tclk
let tb = tck0 + 5 * tclk
let t_before = tb - 5e-9
let t_next = tb + tclk - 5e-9
let t_pset = tb + 2 * tclk + 5e-9
let t_pclr = tb + 3 * tclk + 5e-9
let t_from = tb - tclk
let t_to = tb + tclk
let t_stop = tb + 3 * tclk + 10e-9

* the ramp alone first; the pulses need the offset it gives
tran 20p $&tramp 0 500p
let vhalf = v(avdd)[0] / 2

* offset from the rising ramp: midway between the last low and the first high decision
meas tran tq_ramp when v(q)=$&vhalf rise=1 td=10n
let k = floor((tq_ramp - tck0) / tclk)
let tdec = tck0 + (k - 0.5) * tclk
let offset = -vramp + 2 * vramp * tdec / tramp
let offset_mv = offset * 1e3
print offset_mv

* second run with the pulses centred on the offset, after a short ramp that leaves
* the same high decisions before them
alterparam voff = $&offset
alterparam nramp = 4
reset
tran 20p $&t_stop 0 100p
let vhalf = v(avdd)[0] / 2

meas tran tck1 when v(ck)=$&vhalf rise=1 td=$&t_before
meas tran tq1 when v(q)=$&vhalf fall=1 td=$&t_before
meas tran tck2 when v(ck)=$&vhalf rise=1 td=$&t_next
meas tran tq2 when v(q)=$&vhalf rise=1 td=$&t_next
let delay_fall_ns = (tq1 - tck1) * 1e9
let delay_rise_ns = (tq2 - tck2) * 1e9
let delay_ns = delay_rise_ns
if delay_fall_ns > delay_ns
  let delay_ns = delay_fall_ns
end
print delay_fall_ns delay_rise_ns delay_ns

* kickback on the signal pin, single ended
meas tran kick_p max v(inp) from=$&t_from to=$&t_to
meas tran base_p avg v(inp_src) from=$&t_from to=$&t_to
let kickback_mv = (kick_p - base_p) * 1e3
print kickback_mv

* presets hold against the input
meas tran pset_q_v find v(q) at=$&t_pset
meas tran pclr_q_v find v(q) at=$&t_pclr

* supply current over two decisions
meas tran iavg avg i(vdd) from=$&t_from to=$&t_to
let supply_ua = -iavg * 1e6
print supply_ua
.endc
.end
