refcell start-up from a supply ramp

vdd avdd 0 pwl(0 0 10u {vdd})
vref vrefs 0 0.6
rvref vrefs vref 1k
xdut vref vbp vbo avdd 0 refcell

* vbp line: DAC1's long copy of the reference current, whose 9,700 um2 of gate
* dominates the line's capacitance and gate current
xcopy dcopy vbp avdd avdd sg13_lv_pmos w=540u l=18u ng=45
vcopy dcopy 0 0.6

* wiring and thirty unit mirrors
cwire vbp 0 40f
xl1 dl vbp avdd avdd sg13_lv_pmos w=4u l=1u ng=1 m=29
vdl dl 0 0.6
xl2 dm vbp avdd avdd sg13_lv_pmos w=4u l=1u ng=1
vmeas dm 0 0.6

* vbo line: the gates of both OTAs' bias mirrors
cwireo vbo 0 60f
xlo dlo vbo avdd avdd sg13_lv_pmos w=4u l=1u ng=1 m=129
vdlo dlo 0 0.6
xlm dmo vbo avdd avdd sg13_lv_pmos w=4u l=1u ng=1
vmeaso dmo 0 0.6

.tran 2n 30u 0 5n

.control
set num_threads=1
save i(vmeas) i(vmeaso) v(xdut.s) v(vbp)
run
let iref = 6*i(vmeas)
meas tran iref_end avg iref from=28u to=30u
let err = abs(iref/iref_end - 1)
meas tran tlast when err=0.01 cross=last
let ibias = 6*i(vmeaso)
meas tran ibias_end avg ibias from=28u to=30u
let erro = abs(ibias/ibias_end - 1)
meas tran tlast_bias when erro=0.01 cross=last
meas tran gate_end find v(xdut.s) at=30u
let settle_us = max(0, (max(tlast, tlast_bias) - 10u)*1e6)
let iref_ua = iref_end*1e6
let start_gate_mv = 1e3*gate_end
print settle_us iref_ua start_gate_mv
.endc
.end
