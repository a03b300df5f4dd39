comparator offset from a slow ramp on a fast clock

.include ../circuit/quantizer.spice

.param tclk=8n tck0=1n vcm=0.6
.param nramp=48 vspan=24m

vdd avdd 0 {vdd}

* clock through the bridge resistance; 4 ns of evaluation is far longer than the
* comparator's own decision, so the ramp can run faster than the modulator's clock
vck ck_src 0 pulse(0 {vdd} {tck0-50p} 100p 100p {tclk/2-100p} {tclk})
rck ck_src ck 1k

* the quantizer's clock buffer, with the clock inputs of the other two comparators
* (26 fF each) and the wiring
xclock ck clk avdd 0 quantizer_clock
cclk clk 0 67f

* differential input from -vspan to +vspan over nramp clocks, 1 mV a clock; a sample
* beyond the span reads -24.5 mV or finds no edge, and fails either way
vdiff diff 0 pwl(0 {-vspan} {tck0} {-vspan} {tck0+nramp*tclk} {vspan})
einp inp_src cm diff 0 0.5
einn inn_src cm diff 0 -0.5
vcm cm 0 {vcm}

* second integrator output, estimated as 200 ohm and its 1 pF of capacitance
rinp inp_src inp 200
rinn inn_src inn 200
cinp inp 0 1p
cinn inn 0 1p

* threshold taps at the common mode, 5 kohm string impedance with 0.5 pF decoupling
vref refs 0 {vcm}
rrefp refs refp 5k
rrefn refs refn 5k
crefp refp 0 0.5p
crefn refn 0 0.5p

* presets released before the first decision
vpclr pclr_src 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
rpclr pclr_src pclr 1k
rpset pset 0 1k

xdut inp inn refp refn clk pset pclr q qb avdd 0 comparator
cq q 0 20f
cqb qb 0 20f

* ramp timing as nodes, for the measurement
vtck0 tck0_node 0 {tck0}
vtclk tclk_node 0 {tclk}
vspan span_node 0 {vspan}
vnramp nramp_node 0 {nramp}

* the regeneration needs no more than the whole-circuit decks' tolerance
.option reltol=1e-3
.tran 20p {tck0+nramp*tclk+2n} 0 200p
.control
set num_threads=1
save v(q) v(avdd) v(tck0_node) v(tclk_node) v(span_node) v(nramp_node)
run
meas tran tck0 find v(tck0_node) at=0
meas tran tclk find v(tclk_node) at=0
meas tran span find v(span_node) at=0
meas tran nramp find v(nramp_node) at=0
let vhalf = v(avdd)[0] / 2
* the first decision that comes out high ends the search; the threshold lies
* between that clock's input and the one before
meas tran tq when v(q)=vhalf rise=1
let edge = floor((tq - tck0 + 50e-12)/tclk)
let step = 2*span/nramp
let offset_mv = 1e3*(-span + edge*step - step/2)
if edge lt 1
  echo "Error: the comparator came out high at the first decision"
end
print offset_mv
.endc
.end
