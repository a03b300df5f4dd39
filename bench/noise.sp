noise: first integrator, input-referred noise in 500 kHz from .noise
.include ../circuit/integrator1.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref vref 0 0.6

* input at its common mode through the mux, ac on the positive side only
vinp inp 0 dc 0.30 ac 1
vinn inn 0 dc 0.30
vten ten 0 0
vsel tapsel 0 0

* dac1 between windows, where every half-cell still returns into a summing node
vw w 0 0
vt2 t2 0 0
vt1 t1 0 {dvdd}
vt0 t0 0 {dvdd}

* code 32 and integrator out of reset
virst irst 0 0
vlo lo 0 0
vd5 d5 0 {vdd}

xref vref vbp avdd 0 refcell
xmux inp inn vref ten tapsel s1p s1n avdd 0 inmux
xint s1p s1n o1p o1n vref vbp irst lo lo lo lo lo d5 avdd 0 integrator1
xdac s1n s1p t2 t1 t0 w vbp avdd 0 dvdd dac1

* dc feedback for the operating point only, far above the capacitors' impedance at 1 kHz
rdcp s1p o1n 1g
rdcn s1n o1p 1g

* output held near its common mode at dc by the input network of the second integrator
xr2p o1p l2p 0 rsil w=1u l=187u b=9
xr2n o1n l2n 0 rsil w=1u l=187u b=9
vl2p l2p 0 0.6
vl2n l2n 0 0.6

.control
set num_threads=1
noise v(o1p,o1n) vinp dec 20 1k 500k
setplot noise1
let density = inoise_spectrum
let rms = sqrt(integ(density*density))
let last = length(rms) - 1
let input_uv_rms = rms[last]*1e6
let density_nv = density[last]*1e9
print input_uv_rms density_nv
.endc
.end
