* the logic in icarus, its 640 MHz clock and the bridges to the analog top

* event-driven clock, so its edges never reach the analog solver
vclk_control clk_control 0 0
aclk20 clk_control clk20 clock20
.model clock20 d_osc cntl_array=[-1 1] freq_array=[640e6 640e6] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p

* pins and the analog outputs into the logic
ain [rst_n_a calen_a rctrim0_a rctrim1_a rctrim2_a rctrim3_a rctrim4_a rctrim5_a test_a t0 t1 t2 cal rot_a]
+ [rst_n calen rctrim0 rctrim1 rctrim2 rctrim3 rctrim4 rctrim5 test t0_d t1_d t2_d cal_d rot] bridge_in
.model bridge_in adc_bridge in_low={0.45*dvdd} in_high={0.55*dvdd} rise_delay=10p fall_delay=10p

* the shift clock crosses a bridge with a single threshold: with two, the bridge puts
* out an unknown level between them, and verilog takes both 0 to x and x to 1 as a
* rising edge, so the logic would see each edge twice. A digital source file is no
* way round it, because a transient operating point spends its events before t = 0
asclk [sclk_a] [sclk] bridge_clock
.model bridge_clock adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=10p fall_delay=10p

* the wrapper's second output vector carries the tracking outputs, since the
* icarus shim takes at most 32 bits a port
acosim [rot cal_d t2_d t1_d t0_d sclk test rctrim5 rctrim4 rctrim3 rctrim2 rctrim1 rctrim0 calen rst_n clk20]
+ [rot2_d rot1_d rot0_d tdone_d pass_d sdo_d dclk_d dout1_d dout0_d tapsel_d ten_d r5_d r4_d r3_d r2_d r1_d r0_d irst_d crst_d chg_d w2_d w1_d ckq_d
+ ovl_d p5_d p4_d p3_d p2_d p1_d p0_d c5_d c4_d c3_d c2_d c1_d c0_d ckc_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/gavia_cosim"]

* phases and controls with 100 ps edges and 1 kOhm of drive
aout [ckq_d ckc_d w1_d w2_d chg_d crst_d irst_d ten_d tapsel_d
+ c0_d c1_d c2_d c3_d c4_d c5_d p0_d p1_d p2_d p3_d p4_d p5_d r0_d r1_d r2_d r3_d r4_d r5_d rot0_d rot1_d rot2_d]
+ [ckq_b ckc_b w1_b w2_b chg_b crst_b irst_b ten_b tapsel_b
+ c0_b c1_b c2_b c3_b c4_b c5_b p0_b p1_b p2_b p3_b p4_b p5_b r0_b r1_b r2_b r3_b r4_b r5_b rot0_b rot1_b rot2_b] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=100p t_fall=100p
rckq ckq_b ckq 1k
rckc ckc_b ckc 1k
rw1 w1_b w1 1k
rw2 w2_b w2 1k
rchg chg_b chg 1k
rcrst crst_b crst 1k
rirst irst_b irst 1k
rten ten_b ten 1k
rtapsel tapsel_b tapsel 1k
rc0 c0_b c0 1k
rc1 c1_b c1 1k
rc2 c2_b c2 1k
rc3 c3_b c3 1k
rc4 c4_b c4 1k
rc5 c5_b c5 1k
rp0 p0_b p0 1k
rp1 p1_b p1 1k
rp2 p2_b p2 1k
rp3 p3_b p3 1k
rp4 p4_b p4 1k
rp5 p5_b p5 1k
rr0 r0_b r0 1k
rr1 r1_b r1 1k
rr2 r2_b r2 1k
rr3 r3_b r3 1k
rr4 r4_b r4 1k
rr5 r5_b r5 1k
rrot0 rot0_b rot0 1k
rrot1 rot1_b rot1 1k
rrot2 rot2_b rot2 1k

* digital outputs, each into a 100 fF pin load
aport [dout1_d dout0_d dclk_d sdo_d pass_d tdone_d ovl_d] [dout1 dout0 dclk sdo pass tdone ovl] bridge_out
cdout1 dout1 0 100f
cdout0 dout0 0 100f
cdclk dclk 0 100f
csdo sdo 0 100f
cpass pass 0 100f
ctdone tdone 0 100f
covl ovl 0 100f
