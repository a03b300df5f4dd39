ideal transconductor in a loop behind a source impedance into a capacitive load
* the loop is open between cmfb_x (load side) and cmfb_y (return side)
g1 out 0 cmfb_x 0 1m
r1 out 0 100k
c1 out 0 1p
rs out cmfb_y 10k
cl cmfb_x 0 1p

* an excitation of the deck's own, which the loop-gain runs must switch off
iin 0 out dc 0 ac 0

.control
set num_threads=1
op
foreach load 1 4
if $load = 4
  alter cl = 4e-12
end
alter @iin[acmag] = 1e-3
ac dec 40 10 10g
print v(out)[0]
end
.endc
.end
