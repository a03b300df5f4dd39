op probe: whole modulator operating point only
.include whole_chip.spice
vinp inp_src 0 0.30
vinn inn_src 0 0.30
rinp inp_src inp 50
rinn inn_src inn 50
vtest test_a 0 0
vsclk sclk_a 0 0
.control
set num_threads=1
op
print v(vref) v(xdut.vbp) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
.endc
.end
