* mysenseloop recording channel: the leaves wired, with estimated wire loads
*
* The sequencer runs through d_cosim and drives every control through an
* XSPICE bridge, in both polarities where the control switches within a
* period. Each leaf buffers its controls with its own inverters, so no bridge
* drives a switch gate. A d_cosim node list starts at the highest bit.

.subckt channel INP INN VREF VCM IBIAS CLK RST_N TEST
+ CODE4 CODE3 CODE2 CODE1 CODE0 CODE_VALID VDDA AVSS

* input side
xinput INP INN XP XN BP4 BP3 BP2 BP1 BP0 BN4 BN3 BN2 BN1 BN0 TBP TBN
+ GA GB GI AVSS input_array
xindrv CHA_N CHB_N ISO_N GA GB GI VDDA AVSS input_driver
xdac DP4 DP3 DP2 DP1 DP0 DN4 DN3 DN2 DN1 DN0 TP TN TP_N TN_N
+ BP4 BP3 BP2 BP1 BP0 BN4 BN3 BN2 BN1 BN0 TBP TBN VREF VDDA AVSS dac_driver

* Gm, integrator and bias
xgm XP XN LOP LON SPP SPN SNP SNN AZ AZ_N OCA OCA_N OCB OCB_N WIN WIN_N DUMP_N
+ SMP SMP_N RST VTREP VBP VDMP VCM VDDA AVSS gm
xfilter SPP SPN SNP SNN LOP LON RST VCP VCN VCM VDDA AVSS loop_filter
xbias IBIAS VTREP VBP VCP VCN VDMP VDDA AVSS bias

* quantiser
xsar LOP LON TOPP TOPN SMP SMP_N SBP3 SBP2 SBP1 SBP0 SBN3 SBN2 SBN1 SBN0
+ SBP3_N SBP2_N SBP1_N SBP0_N SBN3_N SBN2_N SBN1_N SBN0_N VREF VDDA AVSS sar_array
xcomp TOPP TOPN CKC CKC_N COMP VDDA AVSS comparator

* wire loads
* X from the drawn array's buses to the Gm gates, about 40 um of Metal3
xwxp XP AVSS cparasitic c=4f
xwxn XN AVSS cparasitic c=4f
xwlop LOP AVSS cparasitic c=25f
xwlon LON AVSS cparasitic c=25f
xwtopp TOPP AVSS cparasitic c=8f
xwtopn TOPN AVSS cparasitic c=8f
xwsp1 SPP AVSS cparasitic c=4f
xwsp2 SPN AVSS cparasitic c=4f
xwsn1 SNP AVSS cparasitic c=4f
xwsn2 SNN AVSS cparasitic c=4f
xwcomp COMP AVSS cparasitic c=5f
xwiso ISO_N AVSS cparasitic c=6f
xwcha CHA_N AVSS cparasitic c=6f
xwchb CHB_N AVSS cparasitic c=6f
xwaz AZ AVSS cparasitic c=6f
xwazn AZ_N AVSS cparasitic c=6f
xwoca OCA AVSS cparasitic c=6f
xwocan OCA_N AVSS cparasitic c=6f
xwocb OCB AVSS cparasitic c=6f
xwocbn OCB_N AVSS cparasitic c=6f
xwwin WIN AVSS cparasitic c=6f
xwwinn WIN_N AVSS cparasitic c=6f
xwdumpn DUMP_N AVSS cparasitic c=6f
xwsmp SMP AVSS cparasitic c=8f
xwsmpn SMP_N AVSS cparasitic c=8f
xwrst RST AVSS cparasitic c=8f
xwckc CKC AVSS cparasitic c=5f
xwckcn CKC_N AVSS cparasitic c=5f

* sequencer
aclkin [CLK RST_N TEST COMP] [dclk drst_n dtest dcomp] seq_in
* One threshold at VDD/2: the unknown band between two thresholds stalled the
* transient whenever COMP crossed it at a comparator decision (timestep too small).
.model seq_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p)

aseq [dclk drst_n dtest dcomp]
+ [dcode4 dcode3 dcode2 dcode1 dcode0 dvalid diso dcha dchb
+  ddp4 ddp3 ddp2 ddp1 ddp0 dtp dtn
+  daz doca docb dsmp drst dsbp3 dsbp2 dsbp1 dsbp0 dsbn3 dsbn2 dsbn1 dsbn0 dckc
+  ddn4 ddn3 ddn2 ddn1 ddn0 diso_n dcha_n dchb_n dtp_n dtn_n
+  daz_n doca_n docb_n dwin dwin_n ddump_n dsmp_n
+  dsbp3_n dsbp2_n dsbp1_n dsbp0_n dsbn3_n dsbn2_n dsbn1_n dsbn0_n dckc_n]
+ null sequencer
* The outputs follow a CLK edge after 3 ns, the clock-to-output delay of a kit
* flip-flop and its line buffer at 1.08 V with margin. d_cosim cuts the analog
* step whenever the step that follows an input event is longer than this
* delay, so every channel transient keeps its step limit below it (2.9 ns).
.model sequencer d_cosim simulation="$ROOT/build/sequencer_ngspice.so" delay=3n

* ISO, CHA and CHB leave unloaded, since the input driver takes their complements
aseqout
+ [dcode4 dcode3 dcode2 dcode1 dcode0 dvalid diso dcha dchb
+  ddp4 ddp3 ddp2 ddp1 ddp0 dtp dtn
+  daz doca docb dsmp drst dsbp3 dsbp2 dsbp1 dsbp0 dsbn3 dsbn2 dsbn1 dsbn0 dckc]
+ [CODE4 CODE3 CODE2 CODE1 CODE0 CODE_VALID ISO CHA CHB
+  DP4 DP3 DP2 DP1 DP0 TP TN
+  AZ OCA OCB SMP RST SBP3 SBP2 SBP1 SBP0 SBN3 SBN2 SBN1 SBN0 CKC] seq_out
aseqcomp
+ [ddn4 ddn3 ddn2 ddn1 ddn0 diso_n dcha_n dchb_n dtp_n dtn_n
+  daz_n doca_n docb_n dwin dwin_n ddump_n dsmp_n
+  dsbp3_n dsbp2_n dsbp1_n dsbp0_n dsbn3_n dsbn2_n dsbn1_n dsbn0_n dckc_n]
+ [DN4 DN3 DN2 DN1 DN0 ISO_N CHA_N CHB_N TP_N TN_N
+  AZ_N OCA_N OCB_N WIN WIN_N DUMP_N SMP_N
+  SBP3_N SBP2_N SBP1_N SBP0_N SBN3_N SBN2_N SBN1_N SBN0_N CKC_N] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n)

.ends channel
