* supplies, reference and pins shared by the benches that run the logic

.param calen_level = {dvdd}
.param calen_rise = 1
.param rot_level = {dvdd}

* klu for speed; its operating point needs a shunt on every node and more newton
* iterations than the default 100. The shunt is 0.1 nA/V: at 10 nA/V it pulled the bias
* chains (DAC1's source gate moved by 1 mV) and raised DAC1's current by 0.6 %. Some
* decks reach their operating point only through the transient fallback
.option klu reltol=1e-3 rshunt=1e10 itl1=500

* supplies through package resistance
vavdd avdd_pin 0 {vdd}
ravdd avdd_pin avdd 0.5
vdvdd dvdd_pin 0 {dvdd}
rdvdd dvdd_pin dvdd 0.5
cavdd avdd 0 100p
cdvdd dvdd 0 100p

vref vref_pin 0 0.6
rref vref_pin vref 10

* reset released at 20 ns, calibration on, override code 32
vrst rst_n_a 0 pwl(0 0 20n 0 20.1n {dvdd})
* calen at its level, or raised to dvdd at calen_rise
vcalen calen_a 0 pwl(0 {calen_level} {calen_rise} {calen_level} {calen_rise+0.1n} {dvdd})
vr0 rctrim0_a 0 0
vr1 rctrim1_a 0 0
vr2 rctrim2_a 0 0
vr3 rctrim3_a 0 0
vr4 rctrim4_a 0 0
vr5 rctrim5_a 0 {dvdd}
* DAC1 cell rotation on unless a deck lowers it
vrot rot_a 0 {rot_level}
