inmux tap voltages under load

vdd avdd 0 {vdd}
vref vrefs 0 0.6
rvref vrefs vref 10
xdut inp inn vref ten tapsel sp sn avdd 0 inmux

* first integrator summing nodes as ideal virtual grounds at 0.30 V
vsp sp 0 0.3
vsn sn 0 0.3

* signal source, 50 Ohm per side
vinp inps 0 0.3
vinn inns 0 0.3
rinp inps inp 50
rinn inns inn 50

* control through 1 kOhm bridge outputs
vten tens 0 0
vsel sels 0 0
rten tens ten 1k
rsel sels tapsel 1k

.control
set num_threads=1
op
let vsupply = v(avdd)
set supply = $&vsupply
let ladder_off_na = 1e9*abs(i(vref))
print ladder_off_na

alter vten dc = $supply
op
let vtapp = v(xdut.tapp)
let vtapn = v(xdut.tapn)
let tap_straight_pct = 100*(vtapp - vtapn - v(vref)/3)/0.5
let isp_ua = 1e6*i(vsp)
let isn_ua = 1e6*i(vsn)
print vtapp vtapn tap_straight_pct isp_ua isn_ua

alter vsel dc = $supply
op
let vtapp = v(xdut.tapp)
let vtapn = v(xdut.tapn)
let tap_swapped_pct = 100*(vtapp - vtapn - v(vref)/3)/0.5
let isp_ua = 1e6*i(vsp)
let isn_ua = 1e6*i(vsn)
print vtapp vtapn tap_swapped_pct isp_ua isn_ua
.endc
.end
