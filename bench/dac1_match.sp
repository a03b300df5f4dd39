dac1 level errors at codes -3, -1, +1 and +3

.param tclk=31.25n
vdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* vbp from the reference cell, loaded like the product's bias line
vref vrefs 0 0.6
rvref vrefs vref 1k
xref vref vbp vbo avdd 0 refcell
cwire vbp 0 60f
xline dl vbp avdd avdd sg13_lv_pmos w=600u l=1u ng=150
xline2 dl2 vbp avdd avdd sg13_lv_pmos w=96u l=2u ng=24
vline dl 0 0.6
vline2 dl2 0 0.6

* summing nodes, the first integrator's virtual ground and R1 to the input at 0.30 V
rvgp sp vgp 200
rvgn sn vgn 200
vvgp vgp 0 0.3
vvgn vgn 0 0.3
xr1p sp inp 0 rsil w=1u l=290u b=9
xr1n sn inn 0 rsil w=1u l=290u b=9
vinp inp 0 0.3
vinn inn 0 0.3
csp sp 0 80f
csn sn 0 80f
vgate vbp vbpd 0
xdac sp sn t2 t1 t0 w vbpd avdd 0 dvdd dac1

* codes -3 -3 -1 +1 +3, one a clock, bits change 1.5 ns into the clock
vb0 b0s 0 pwl(0 0 {2*tclk+1.5n} 0 {2*tclk+1.6n} {dvdd})
vb1 b1s 0 pwl(0 0 {3*tclk+1.5n} 0 {3*tclk+1.6n} {dvdd})
vb2 b2s 0 pwl(0 0 {4*tclk+1.5n} 0 {4*tclk+1.6n} {dvdd})
rb0 b0s t0 1k
rb1 b1s t1 1k
rb2 b2s t2 1k
vw ws 0 pulse(0 {dvdd} {0.1*tclk} 100p 100p {0.65*tclk-100p} {tclk})
rw ws w 1k

* with reltol 1e-5 the step needs no cap below 500 ps
.tran 10p {5*tclk} 0 500p

.control
set num_threads=1
save i(vvgp) i(vvgn) i(vinp) i(vinn) i(vline) i(vgate)
run
let tclk = 31.25e-9
let window = 0.65*tclk
let idiff = (i(vvgp) + i(vinp) - i(vvgn) - i(vinn))/2
let q = integ(idiff)

* charge of each clock, every boundary measured under its own name
meas tran q1 find q at=31.25e-9
meas tran q2 find q at=62.5e-9
meas tran q3 find q at=93.75e-9
meas tran q4 find q at=125e-9
meas tran q5 find q at=156.24e-9
meas tran line_a avg i(vline) from=0 to=156e-9

* levels, over the window length
let level_m3_ua = 1e6*(q2 - q1)/window
let level_m1_ua = 1e6*(q3 - q2)/window
let level_p1_ua = 1e6*(q4 - q3)/window
let level_p3_ua = 1e6*(q5 - q4)/window
print level_m3_ua level_m1_ua level_p1_ua level_p3_ua

* unit, offset and even order from the full-scale pair
let unit = (level_p3_ua - level_m3_ua)/6
let offset_pct = 100*(level_p3_ua + level_m3_ua)/2/unit
let even_pct = 100*((level_p1_ua + level_m1_ua)/2 - (level_p3_ua + level_m3_ua)/2)/unit
print offset_pct even_pct

* each cell's step in the static order, against the mean of the three
let cell0_pct = 100*((level_m1_ua - level_m3_ua)/2/unit - 1)
let cell1_pct = 100*((level_p1_ua - level_m1_ua)/2/unit - 1)
let cell2_pct = 100*((level_p3_ua - level_p1_ua)/2/unit - 1)
print cell0_pct cell1_pct cell2_pct

* gain against 3 Iu1 of 6.41 uA for Iref of 30 uA; the line load is 25 reference cells
let iref_ua = 1e6*abs(line_a)/25
let gain_pct = 100*((level_p3_ua - level_m3_ua)/2/iref_ua/(3*6.41/30) - 1)
print iref_ua gain_pct

* the bias line's gate current into dac1 at the operating point, positive into the block
let gate = i(vgate)
let vbp_gate_pa = 1e12*gate[0]
print vbp_gate_pa
.endc
.end
