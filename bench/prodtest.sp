prodtest: production test at both divider taps, result shifted out on sdo
.include whole_chip.spice

* tdone rises at 9.01 us at every locked corner
.param sclk_start = 9.05u

* signal inputs idle at the common mode, 1 mV apart. The logic's outputs start low, IRST
* among them, so at the operating point both integrators are open: with the inputs equal
* the Newton iteration sits on their balance point, and at tt it did not converge (CI run
* of 64aad9e, integration notes). TEN takes the inputs off the loop for the test itself.
vin in_src 0 0.30
vdiff in_src in_n 1m
rinp in_src inp 50
rinn in_n inn 50

* test asserted from the start, so the logic goes from its calibration straight
* into the test, then shift clocks at 100 MHz; edges past the 27th leave the last bit
vtest test_a 0 {dvdd}
vsclk sclk_src 0 pulse(0 {dvdd} {sclk_start-50p} 100p 100p {5n-100p} 10n)
rsclk sclk_src sclk_a 50
csclk sclk_a 0 100f

* the shift start as a node, for the measurement
vshift shift 0 {sclk_start}
rshift shift 0 1meg

* TMAX 400 ps, not the 500 ps of the other whole-circuit decks: at slow_cold the 500 ps
* grid stopped the solver ("Timestep too small" at 3.52 us, inside the first sum), an
* accident of the time grid that the finer step does not meet (integration notes)
.tran 50p {sclk_start + 280n} 0 400p
.control
set num_threads=1
save v(shift) v(tdone) v(sdo) v(irst) v(sclk_a)
run
meas tran shift_start find v(shift) at=0
meas tran done_at when v(tdone)=0.6 rise=1
meas tran first_shift when v(sclk_a)=0.6 rise=1
if abs(first_shift - shift_start) gt 1n
  echo "Error: the shift clock did not start at shift_start"
end
if done_at gt shift_start
  echo "Error: tdone rose after the shift clock started"
end
let bits = vector(27)
let k = 0
while k lt 27
  let instant = shift_start + k*10n - 1n
  meas tran level find v(sdo) at=$&instant
  let bits[k] = level gt 0.6
  let k = k + 1
end
let sum_p = 0
let sum_n = 0
let k = 0
while k lt 10
  let sum_p = 2*sum_p + bits[k]
  let sum_n = 2*sum_n + bits[k + 10]
  let k = k + 1
end
if sum_p gt 511
  let sum_p = sum_p - 1024
end
if sum_n gt 511
  let sum_n = sum_n - 1024
end
let pass = bits[20]
let trim_code = 32*bits[21] + 16*bits[22] + 8*bits[23] + 4*bits[24] + 2*bits[25] + bits[26]
print sum_p sum_n trim_code
print pass
.endc
.end
