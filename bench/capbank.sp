capbank capacitance over code and largest switch resistance
vdd avdd 0 {vdd}
vtop top 0 dc 0.6 ac 1

* capacitance is read at 10 MHz, inside the loop band, where the leakage of off
* units at 0 V and 100 C no longer shows as capacitance

* code lines through the bridge resistance
vhi hi 0 {vdd}
rhi hi d1 1k
rlo lo 0 1k

* first integrator, 4.7 pF at 0.30 V
v1a b1a 0 0.3
v1b b1b 0 0.3
v1c b1c 0 0.3
x1a top b1a lo lo lo lo lo lo avdd 0 capbank cnom=4.7p
x1b top b1b lo lo lo lo lo d1 avdd 0 capbank cnom=4.7p
x1c top b1c d1 d1 d1 d1 d1 d1 avdd 0 capbank cnom=4.7p

* second integrator, 2 pF at 0.60 V
v2a b2a 0 0.6
v2b b2b 0 0.6
v2c b2c 0 0.6
x2a top b2a lo lo lo lo lo lo avdd 0 capbank cnom=2p
x2b top b2b lo lo lo lo lo d1 avdd 0 capbank cnom=2p
x2c top b2c d1 d1 d1 d1 d1 d1 avdd 0 capbank cnom=2p

* calibration replica, 1.25 pF at 0 V
v3a b3a 0 0
v3b b3b 0 0
v3c b3c 0 0
x3a top b3a lo lo lo lo lo lo avdd 0 capbank cnom=1.25p
x3b top b3b lo lo lo lo lo d1 avdd 0 capbank cnom=1.25p
x3c top b3c d1 d1 d1 d1 d1 d1 avdd 0 capbank cnom=1.25p

.control
set num_threads=1
ac lin 1 10meg 10meg
let w = 2*pi*10e6
let int1_c0_pf = imag(i(v1a))/w*1e12
let int1_c32_pf = imag(i(v1b))/w*1e12
let int1_c63_pf = imag(i(v1c))/w*1e12
let int2_c0_pf = imag(i(v2a))/w*1e12
let int2_c32_pf = imag(i(v2b))/w*1e12
let int2_c63_pf = imag(i(v2c))/w*1e12
let rep_c0_pf = imag(i(v3a))/w*1e12
let rep_c32_pf = imag(i(v3b))/w*1e12
let rep_c63_pf = imag(i(v3c))/w*1e12
print int1_c0_pf int1_c32_pf int1_c63_pf int2_c0_pf int2_c32_pf int2_c63_pf
print rep_c0_pf rep_c32_pf rep_c63_pf

* largest unit alone is the difference of codes 32 and 0, taken at 100 MHz
* where the off units' leakage no longer masks the switch resistance
ac lin 1 100meg 100meg
let int1_rsw5_ohm = real(1/(i(v1b)-i(v1a)))
let int2_rsw5_ohm = real(1/(i(v2b)-i(v2a)))
let rep_rsw5_ohm = real(1/(i(v3b)-i(v3a)))
print int1_rsw5_ohm int2_rsw5_ohm rep_rsw5_ohm
.endc
.end
