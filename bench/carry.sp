carry: integrators move their code across 32 to 31 and back while holding 0.3 V
.include ../circuit/integrator1.spice
.include ../circuit/integrator2.spice
.include ../circuit/bankdrive.spice

.param tick = 1.5625n
.param move_down = 300n
.param move_up = 400n

vavdd avdd 0 {vdd}
vref vref_pin 0 0.6
rref vref_pin vref 10
xref vref vbp vbo avdd 0 refcell

* inputs: full scale for long enough to charge each integrator to about 0.3 V,
* then back to the common mode, so that the state is held
vi1p i1p_src 0 pwl(0 0.30 60n 0.30 60.1n 0.425 173n 0.425 173.1n 0.30)
vi1n i1n_src 0 pwl(0 0.30 60n 0.30 60.1n 0.175 173n 0.175 173.1n 0.30)
ri1p i1p_src i1p 50
ri1n i1n_src i1n 50
xr1p i1p s1p 0 rsil w=1u l=2908u b=0
xr1n i1n s1n 0 rsil w=1u l=2908u b=0
vi2p o1p_src 0 pwl(0 0.60 60n 0.60 60.1n 0.725 93n 0.725 93.1n 0.60)
vi2n o1n_src 0 pwl(0 0.60 60n 0.60 60.1n 0.475 93n 0.475 93.1n 0.60)
ri2p o1p_src o1p 50
ri2n o1n_src o1n 50

* reset for the first 50 ns
virst irst_src 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
rirst irst_src irst 1k

* code lines through 1 kOhm with 100 ps edges, timed as the logic times them:
* a bit that leaves drops its connect line a tick before its park line rises,
* and a bit that joins drops its park line a tick before its connect line rises
vcl cl_src 0 pwl(0 0 {move_down+tick} 0 {move_down+tick+0.1n} {vdd} {move_up} {vdd} {move_up+0.1n} 0)
vpl pl_src 0 pwl(0 {vdd} {move_down} {vdd} {move_down+0.1n} 0 {move_up+tick} 0 {move_up+tick+0.1n} {vdd})
vc5 c5_src 0 pwl(0 {vdd} {move_down} {vdd} {move_down+0.1n} 0 {move_up+tick} 0 {move_up+tick+0.1n} {vdd})
vp5 p5_src 0 pwl(0 0 {move_down+tick} 0 {move_down+tick+0.1n} {vdd} {move_up} {vdd} {move_up+0.1n} 0)
rcl cl_src cl 1k
rpl pl_src pl 1k
rc5 c5_src c5 1k
rp5 p5_src p5 1k

xdrive cl cl cl cl cl c5 pl pl pl pl pl p5 cb0 cb1 cb2 cb3 cb4 cb5 pb0 pb1 pb2 pb3 pb4 pb5 park1 park2 vbp avdd 0 bankdrive
xint1 s1p s1n o1p_1 o1n_1 vref vbo irst cl cl cl cl cl c5 pl pl pl pl pl p5 park1 avdd 0 integrator1
xint2 o1p o1n s2p s2n o2p o2n vref vbo irst cl cl cl cl cl c5
+ cb0 cb1 cb2 cb3 cb4 cb5 pb0 pb1 pb2 pb3 pb4 pb5 park2 avdd 0 integrator2

* loads: r2 and the second summing node after the first, three comparator gates after the second
xr2p o1p_1 l2p 0 rsil w=1u l=207.2u b=9
xr2n o1n_1 l2n 0 rsil w=1u l=207.2u b=9
vl2p l2p 0 0.6
vl2n l2n 0 0.6
co2p o2p 0 45f
co2n o2n 0 45f

* move times as nodes, for the measurement
vmove_down move_down_node 0 {move_down}
vmove_up move_up_node 0 {move_up}

.tran 50p 500n 0 200p
.control
set num_threads=1
save v(o1p_1) v(o1n_1) v(o2p) v(o2n) v(irst) v(move_down_node) v(move_up_node)
run
let first = v(o1p_1) - v(o1n_1)
let second = v(o2p) - v(o2n)
meas tran move_down find v(move_down_node) at=0
meas tran move_up find v(move_up_node) at=0
let before_down = move_down - 5e-9
let after_down = move_down + 40e-9
let before_up = move_up - 5e-9
let after_up = move_up + 40e-9
meas tran first_held find first at=$&before_down
meas tran first_down find first at=$&after_down
meas tran first_back_held find first at=$&before_up
meas tran first_up find first at=$&after_up
meas tran second_held find second at=$&before_down
meas tran second_down find second at=$&after_down
meas tran second_back_held find second at=$&before_up
meas tran second_up find second at=$&after_up
let int1_step_down_pct = 100*(first_down - first_held)/first_held
let int1_step_up_pct = 100*(first_up - first_back_held)/first_back_held
let int2_step_down_pct = 100*(second_down - second_held)/second_held
let int2_step_up_pct = 100*(second_up - second_back_held)/second_back_held
let int1_carry_pct = max(abs(int1_step_down_pct), abs(int1_step_up_pct))
let int2_carry_pct = max(abs(int2_step_down_pct), abs(int2_step_up_pct))
print first_held second_held
print int1_step_down_pct int1_step_up_pct int2_step_down_pct int2_step_up_pct
print int1_carry_pct int2_carry_pct
.endc
.end
