* sequencer through d_cosim: period table at the channel's output bridges
*
* CLK comes through 1 kOhm with 1 ns edges, as in the channel benches. The
* bridge models are those of ip/channel.sp, which keeps them inside its
* subcircuit, so they are repeated here and compared by the check script.
.param vdd=1.2

* sources through their impedance, onto the pin capacitance
vclk clk_src 0 pulse(0 {vdd} 31.25n 1n 1n 61.5n 125n)
rclk clk_src clk 1k
cclk clk 0 10f
vrstn rstn_src 0 pwl(0 0 500n 0 501n {vdd})
rrstn rstn_src rst_n 1k
crstn rst_n 0 10f
* TEST rises after the period table's loop period, so TP and TN switch as well
vtest test_src 0 pwl(0 0 6800n 0 6801n {vdd})
rtest test_src test 1k
ctest test 0 10f
* COMP toggles so that the SAR decisions and codes change
vcomp comp_src 0 pulse(0 {vdd} 300n 1n 1n 410n 820n)
rcomp comp_src comp 1k
ccomp comp 0 10f

* sequencer
aclkin [clk rst_n test comp] [dclk drst_n dtest dcomp] seq_in
.model seq_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p)

aseq [dclk drst_n dtest dcomp]
+ [dcode4 dcode3 dcode2 dcode1 dcode0 dvalid diso dcha dchb
+  ddp4 ddp3 ddp2 ddp1 ddp0 dtp dtn
+  daz doca docb dsmp drst dsbp3 dsbp2 dsbp1 dsbp0 dsbn3 dsbn2 dsbn1 dsbn0 dckc
+  ddn4 ddn3 ddn2 ddn1 ddn0 diso_n dcha_n dchb_n dtp_n dtn_n
+  daz_n doca_n docb_n dwin dwin_n ddump_n dsmp_n
+  dsbp3_n dsbp2_n dsbp1_n dsbp0_n dsbn3_n dsbn2_n dsbn1_n dsbn0_n dckc_n]
+ null sequencer
.model sequencer d_cosim simulation="build/sequencer_ngspice.so" delay=3n

aseqout
+ [dcode4 dcode3 dcode2 dcode1 dcode0 dvalid diso dcha dchb
+  ddp4 ddp3 ddp2 ddp1 ddp0 dtp dtn
+  daz doca docb dsmp drst dsbp3 dsbp2 dsbp1 dsbp0 dsbn3 dsbn2 dsbn1 dsbn0 dckc]
+ [code4 code3 code2 code1 code0 code_valid iso cha chb
+  dp4 dp3 dp2 dp1 dp0 tp tn
+  az oca ocb smp rst sbp3 sbp2 sbp1 sbp0 sbn3 sbn2 sbn1 sbn0 ckc] seq_out
aseqcomp
+ [ddn4 ddn3 ddn2 ddn1 ddn0 diso_n dcha_n dchb_n dtp_n dtn_n
+  daz_n doca_n docb_n dwin dwin_n ddump_n dsmp_n
+  dsbp3_n dsbp2_n dsbp1_n dsbp0_n dsbn3_n dsbn2_n dsbn1_n dsbn0_n dckc_n]
+ [dn4 dn3 dn2 dn1 dn0 iso_n cha_n chb_n tp_n tn_n
+  az_n oca_n ocb_n win win_n dump_n smp_n
+  sbp3_n sbp2_n sbp1_n sbp0_n sbn3_n sbn2_n sbn1_n sbn0_n ckc_n] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n)

* loads: a block's input buffer and its wiring
cl1 smp 0 10f
cl2 az 0 10f
cl3 oca 0 10f
cl4 ocb 0 10f
cl5 iso 0 10f
cl6 cha 0 10f
cl7 chb 0 10f
cl8 ckc 0 10f
cl9 rst 0 10f
cl10 code_valid 0 10f
cl11 az_n 0 10f
cl12 oca_n 0 10f
cl13 ocb_n 0 10f
cl14 win 0 10f
cl15 win_n 0 10f
cl16 dump_n 0 10f
cl17 smp_n 0 10f
cl18 iso_n 0 10f
cl19 cha_n 0 10f
cl20 chb_n 0 10f
cl21 ckc_n 0 10f

.control
set wr_singlescale
set wr_vecnames
save clk rst smp az oca ocb iso cha chb ckc tp tn dp4 dp3 dp2 dp1 dp0
+ sbp3 sbp2 sbp1 sbp0 sbn3 sbn2 sbn1 sbn0
+ smp_n az_n oca_n ocb_n iso_n cha_n chb_n ckc_n tp_n tn_n dn4 dn3 dn2 dn1 dn0
+ sbp3_n sbp2_n sbp1_n sbp0_n sbn3_n sbn2_n sbn1_n sbn0_n win win_n dump_n
tran 0.1n 13.5u 0 2n
linearize
wrdata build/logic/cosim.dat clk rst smp az oca ocb iso cha chb ckc tp tn dp4 dp3 dp2 dp1 dp0
+ sbp3 sbp2 sbp1 sbp0 sbn3 sbn2 sbn1 sbn0
+ smp_n az_n oca_n ocb_n iso_n cha_n chb_n ckc_n tp_n tn_n dn4 dn3 dn2 dn1 dn0
+ sbp3_n sbp2_n sbp1_n sbp0_n sbn3_n sbn2_n sbn1_n sbn0_n win win_n dump_n
.endc
.end
