* the logic in icarus, its 640 MHz clock and the bridges to the analog top

* event-driven clock, so its edges never reach the analog solver
vclk_control clk_control 0 0
aclk20 clk_control clk20 clock20
.model clock20 d_osc cntl_array=[-1 1] freq_array=[640e6 640e6] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p

* pins and the analog outputs into the logic
ain [rst_n_a calen_a rctrim0_a rctrim1_a rctrim2_a rctrim3_a rctrim4_a rctrim5_a test_a t0 t1 t2 cal] [rst_n calen rctrim0 rctrim1 rctrim2 rctrim3 rctrim4 rctrim5 test t0_d t1_d t2_d cal_d] bridge_in
.model bridge_in adc_bridge in_low={0.45*dvdd} in_high={0.55*dvdd} rise_delay=10p fall_delay=10p

* the shift clock is a digital source from the bench's own file: an edge that enters
* through a bridge can be seen twice by the logic when ngspice rejects a time step
asclk [sclk] sclk_source

acosim [cal_d t2_d t1_d t0_d sclk test rctrim5 rctrim4 rctrim3 rctrim2 rctrim1 rctrim0 calen rst_n clk20] [tdone_d pass_d sdo_d dclk_d dout1_d dout0_d tapsel_d ten_d d5_d d4_d d3_d d2_d d1_d d0_d irst_d crst_d chg_d w2_d w1_d ckq_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/gavia_cosim"]

* phases and controls with 100 ps edges and 1 kOhm of drive
aout [ckq_d w1_d w2_d chg_d crst_d irst_d d0_d d1_d d2_d d3_d d4_d d5_d ten_d tapsel_d] [ckq_b w1_b w2_b chg_b crst_b irst_b d0_b d1_b d2_b d3_b d4_b d5_b ten_b tapsel_b] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=100p t_fall=100p
rckq ckq_b ckq 1k
rw1 w1_b w1 1k
rw2 w2_b w2 1k
rchg chg_b chg 1k
rcrst crst_b crst 1k
rirst irst_b irst 1k
rd0 d0_b d0 1k
rd1 d1_b d1 1k
rd2 d2_b d2 1k
rd3 d3_b d3 1k
rd4 d4_b d4 1k
rd5 d5_b d5 1k
rten ten_b ten 1k
rtapsel tapsel_b tapsel 1k

* digital outputs, each into a 100 fF pin load
aport [dout1_d dout0_d dclk_d sdo_d pass_d tdone_d] [dout1 dout0 dclk sdo pass tdone] bridge_out
cdout1 dout1 0 100f
cdout0 dout0 0 100f
cdclk dclk 0 100f
csdo sdo 0 100f
cpass pass 0 100f
ctdone tdone 0 100f
