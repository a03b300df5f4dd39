power: whole modulator converting 0 FS, supply power after calibration
.include whole_chip.spice

* input noise as in the convert bench
vin in_src 0 dc 0.30 trrandom(2 31.25n 0 400u 0)
rinp in_src inp 50
vinn inn_src 0 0.30
rinn inn_src inn 50
vtest test_a 0 0
vsclk sclk_a 0 0

* the average ends 48 periods after the release at 0.571 us
.tran 50p 2.1u 0 500p
.control
set num_threads=1
save v(irst) i(vavdd) i(vdvdd) v(avdd_pin) v(dvdd_pin)
run
let period = 31.25e-9
meas tran release when v(irst)=0.6 fall=1
let start = release + 16*period
let stop = release + 48*period
meas tran avdd_current avg i(vavdd) from=$&start to=$&stop
meas tran dvdd_current avg i(vdvdd) from=$&start to=$&stop
meas tran avdd_level avg v(avdd_pin) from=$&start to=$&stop
meas tran dvdd_level avg v(dvdd_pin) from=$&start to=$&stop
let analog_mw = -1e3*(avdd_current*avdd_level + dvdd_current*dvdd_level)
print analog_mw
.endc
.end
