ideal integrators driven by full-period nrz dac pulses
.param period=31.25n window_start=0 window_stop=1
i1 0 x1 pulse(0 1 {period*(1+window_start)} 1p 1p {period*(window_stop-window_start)-1p} 100u)
c1 x1 0 {period}
r1 x1 0 1e15
g1 0 x2 x1 0 {1/period}
c2 x2 0 1
r2 x2 0 1e15
i2 0 x3 pulse(0 1 {period*(1+window_start)} 1p 1p {period*(window_stop-window_start)-1p} 100u)
c3 x3 0 {period}
r3 x3 0 1e15
.tran 0.1n 160n 0 0.1n
.control
set num_threads=1
run
let second1 = v(x2)*0.06
let second2 = v(x3)*0.06
wrdata dac1.txt second1
wrdata dac2.txt second2
.endc
.end
