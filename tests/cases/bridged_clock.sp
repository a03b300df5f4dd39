bridged clock into a cosimulated edge counter beside a circuit that rejects steps
* ten clock pulses cross an adc_bridge into icarus, which counts posedge events
* and true rises; a diode clamp driven at 310 MHz makes the solver reject about a
* thousand steps, so time points land inside the bridge's undefined band.
* compile the counter beside this deck first:
*   iverilog -g2012 -o bridged_clock_counter bridged_clock_counter.sv
.param threshold_low=0.54 threshold_high=0.66

vclk clk 0 pulse(0 1.2 10n 100p 100p 9.9n 20n 10)
aclk [clk] [clk_d] bridge_in
.model bridge_in adc_bridge in_low={threshold_low} in_high={threshold_high} rise_delay=10p fall_delay=10p
acount [clk_d] [e0 e1 e2 e3 e4 e5 e6 e7 r0 r1 r2 r3 r4 r5 r6 r7] counter
.model counter d_cosim simulation="ivlng" sim_args=["bridged_clock_counter"]

* stiff load
vdrive drive 0 sin(0 3 310meg)
rdrive drive clamp 50
dclamp clamp 0 fast
dback 0 clamp fast
cclamp clamp 0 20f
.model fast d(is=1e-14 n=1 cjo=10f tt=1p)

.control
set num_threads=1
tran 1n 220n
rusage all
.endc
.end
