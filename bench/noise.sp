noise: first integrator, input-referred noise in 500 kHz from .noise, dac1 between and inside W1
.include ../circuit/integrator1.spice
.include ../circuit/bankdrive.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefs vrefs 0 0.6
rvref vrefs vref 1k

* input at its common mode through the mux, ac on the positive side only
vinp inps 0 dc 0.30 ac 1
vinn inns 0 dc 0.30
rsinp inps inp 50
rsinn inns inn 50
vten ten 0 0
vsel tapsel 0 0

* dac1 code +1 (T0 and T1 high), the window set by vw for each run
vt2 t2s 0 0
vt1 t1s 0 {dvdd}
vt0 t0s 0 {dvdd}
vw ws 0 0
rt2 t2s t2 1k
rt1 t1s t1 1k
rt0 t0s t0 1k
rw ws w 1k

* code 32, units 0 to 4 parked, integrator out of reset
vlo lo 0 0
vhi hi 0 {vdd}
virst irst 0 0

xref vref vbp vbo avdd 0 refcell
xmux inp inn vref ten tapsel s1p s1n avdd 0 inmux
xdrive lo lo lo lo lo hi hi hi hi hi hi lo cb0 cb1 cb2 cb3 cb4 cb5 pb0 pb1 pb2 pb3 pb4 pb5 park1 park2 vbp avdd 0 bankdrive
xint s1p s1n o1p o1n vref vbo irst lo lo lo lo lo hi hi hi hi hi hi lo park1 avdd 0 integrator1
xdac s1n s1p t2 t1 t0 w vbp avdd 0 dvdd dac1
cws1p s1p 0 30f
cws1n s1n 0 30f

* Each summing node is held at dc by a servo through an inductor that is open in the
* band. It takes up dac1's current inside the window, which a real integrator only
* carries for 20 ns, so the operating point stays the product's.
bfp fp 0 v=0.3-0.5*(v(o1p)-v(o1n))
bfn fn 0 v=0.3+0.5*(v(o1p)-v(o1n))
lfp fp s1p 1e9
lfn fn s1n 1e9

* output loaded by the input network of the second integrator
xr2p o1p l2p 0 rsil w=1u l=187u b=9
xr2n o1n l2n 0 rsil w=1u l=187u b=9
vl2p l2p 0 0.6
vl2n l2n 0 0.6

* witness of one R1 segment, fed 1 uA, to prove that rsil makes noise here
vwit wa 0 dc 0.3 ac 1
xwit wa wb 0 rsil w=1u l=727u
iwit 0 wb 1u

* the first newton pass from zero never converges here and gmin stepping finds the
* operating point, so the pass is skipped
.option noopiter

.control
set num_threads=1
let kboltz = 1.380649e-23
let kelvin = $temp + 273.15
let dvdd_level = @vdvdd[dc]

* witness resistance, four segments make R1
op
let rseg = (v(wb) - v(wa))/1e-6
noise v(wb) vwit lin 2 10k 20k
let witness_ratio = noise1.onoise_spectrum[0]/sqrt(4*kboltz*kelvin*op1.rseg)
print witness_ratio
if abs(witness_ratio - 1) lt 0.02
  echo "rsil thermal noise present"
else
  echo "error: rsil makes no thermal noise in .noise here, so no noise figure is valid"
  quit 1
end

* between windows
noise v(o1p,o1n) vinp dec 20 1k 500k
setplot noise3
let between_cum = integ(inoise_spectrum*inoise_spectrum)
let between_uv_rms = 1e6*sqrt(between_cum[length(between_cum) - 1])
let floor_ratio = vecmin(inoise_spectrum/sqrt(2*4*kboltz*kelvin*4*op1.rseg))
print floor_ratio
if floor_ratio gt 0.98
  echo "input noise above that of the R1 pair alone"
else
  echo "error: the input noise is below that of the R1 pair alone"
  quit 1
end

* inside W1
alter @vw[dc] = dvdd_level
noise v(o1p,o1n) vinp dec 20 1k 500k
setplot noise5
let inside_cum = integ(inoise_spectrum*inoise_spectrum)
let inside_uv_rms = 1e6*sqrt(inside_cum[length(inside_cum) - 1])

* weighted by the share of the period, 0.35 between windows and 0.65 inside
let between_uv_rms = noise3.between_uv_rms
let input_uv_rms = sqrt(0.35*between_uv_rms^2 + 0.65*inside_uv_rms^2)
print between_uv_rms inside_uv_rms input_uv_rms
.endc
.end
