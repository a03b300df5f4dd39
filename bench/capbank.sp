capbank capacitance over code, switch resistance and the replica's match to the integrator banks
vdd avdd 0 {vdd}
vtop top 0 dc 0.6 ac 1

* capacitance is read at 10 MHz, inside the loop band, where the leakage of off
* units at 0 V and 100 C no longer shows as capacitance

* code lines through the bridge resistance; units out of use are parked
vhi hi 0 {vdd}
rhi hi d1 1k
rlo lo 0 1k
xdrive lo lo lo lo lo lo d1 d1 d1 d1 d1 d1 cz0 cz1 cz2 cz3 cz4 cz5 pz0 pz1 pz2 pz3 pz4 pz5 pk1 pk2 vbp avdd 0 bankdrive
xdrive32 lo lo lo lo lo d1 d1 d1 d1 d1 d1 lo ch0 ch1 ch2 ch3 ch4 ch5 ph0 ph1 ph2 ph3 ph4 ph5 pkh1 pkh2 vbp avdd 0 bankdrive
xdrive63 d1 d1 d1 d1 d1 d1 lo lo lo lo lo lo cf0 cf1 cf2 cf3 cf4 cf5 pf0 pf1 pf2 pf3 pf4 pf5 pkf1 pkf2 vbp avdd 0 bankdrive
ibias vbp 0 30u
xbias vbp vbp avdd avdd sg13_lv_pmos w=24u l=1u ng=6

* park levels held by sources, so that only the bank under test carries ac current
vpk1 park1 0 0.3
vpk2 park2 0 0.6

* first integrator, 4.7 pF at 0.30 V
v1a b1a 0 0.3
v1b b1b 0 0.3
v1c b1c 0 0.3
x1a top b1a park1 lo lo lo lo lo lo d1 d1 d1 d1 d1 d1 0 capbank_n cnom=4.7p
x1b top b1b park1 lo lo lo lo lo d1 d1 d1 d1 d1 d1 lo 0 capbank_n cnom=4.7p
x1c top b1c park1 d1 d1 d1 d1 d1 d1 lo lo lo lo lo lo 0 capbank_n cnom=4.7p

* second integrator, 2 pF at 0.60 V
v2a b2a 0 0.6
v2b b2b 0 0.6
v2c b2c 0 0.6
x2a top b2a park2 lo lo lo lo lo lo cz0 cz1 cz2 cz3 cz4 cz5 pz0 pz1 pz2 pz3 pz4 pz5 avdd 0 capbank cnom=2p
x2b top b2b park2 lo lo lo lo lo d1 ch0 ch1 ch2 ch3 ch4 ch5 ph0 ph1 ph2 ph3 ph4 ph5 avdd 0 capbank cnom=2p
x2c top b2c park2 d1 d1 d1 d1 d1 d1 cf0 cf1 cf2 cf3 cf4 cf5 pf0 pf1 pf2 pf3 pf4 pf5 avdd 0 capbank cnom=2p

* calibration replica, 1.18 pF at 0 V, park lines low as in the product
v3a b3a 0 0
v3b b3b 0 0
v3c b3c 0 0
x3a top b3a 0 lo lo lo lo lo lo 0 0 0 0 0 0 0 capbank_n cnom=1.18p
x3b top b3b 0 lo lo lo lo lo d1 0 0 0 0 0 0 0 capbank_n cnom=1.18p
x3c top b3c 0 d1 d1 d1 d1 d1 d1 0 0 0 0 0 0 0 capbank_n cnom=1.18p

* park path of the largest unit at code 0, seen from the top plate
vpa ppa 0 0.3
x4a top n4a ppa lo lo lo lo lo lo d1 d1 d1 d1 d1 d1 0 capbank_n cnom=4.7p
v4a n4a 0 0.3
vpb ppb 0 0.6
x5a top n5a ppb lo lo lo lo lo lo d1 d1 d1 d1 d1 d1 lo lo lo lo lo lo avdd 0 capbank cnom=2p
v5a n5a 0 0.6

* the first newton pass from zero never converges here and gmin stepping finds the
* operating point, so the pass is skipped
.option noopiter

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

* the calibration trims the replica and the integrators follow by their ratio, so the
* ratio at code 32 against its design value is what mismatch leaves untrimmed
let int1_rep_ratio_pct = 100*((int1_c32_pf/rep_c32_pf)/(4.7/1.18) - 1)
let int2_rep_ratio_pct = 100*((int2_c32_pf/rep_c32_pf)/(2/1.18) - 1)
print int1_rep_ratio_pct int2_rep_ratio_pct

* largest unit alone is the difference of codes 32 and 0, taken at 100 MHz
* where the off units' leakage no longer masks the switch resistance
ac lin 1 100meg 100meg
let int1_rsw5_ohm = real(1/(i(v1b)-i(v1a)))
let int2_rsw5_ohm = real(1/(i(v2b)-i(v2a)))
let rep_rsw5_ohm = real(1/(i(v3b)-i(v3a)))
print int1_rsw5_ohm int2_rsw5_ohm rep_rsw5_ohm

* park path time constant: the parked bank seen through its park switches
let park_z = 1/i(vpa)
let int1_park_ns = real(park_z)*(-1/(2*pi*100e6*imag(park_z)))*1e9
let park_z2 = 1/i(vpb)
let int2_park_ns = real(park_z2)*(-1/(2*pi*100e6*imag(park_z2)))*1e9
print int1_park_ns int2_park_ns
.endc
.end
