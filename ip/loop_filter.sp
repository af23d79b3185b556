* loop_filter: cascoded current-input integrator

.subckt loop_filter SPP SPN SNP SNN LOP LON RST VCP VCN VCM VDDA AVSS

* reset buffers
xir1n rstb RST AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ buffer, minimum length, four switch gates
xir1p rstb RST VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS for equal edges
xir2n rst_buf rstb AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ as xir1n
xir2p rst_buf rstb VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ as xir1p

* cascodes
* Each NMOS cascode is a stacked pair on one gate. The upper device, three
* times the lower one's W/L, holds the lower one at about 2 UT of VDS, and
* the pair has the output resistance of a much longer device with the channel
* charge of a short one. A single long cascode held so much charge that part
* of window B's charge reached LOP after the sample, and the loop overshot by
* one code after a large step.
xmcpp LOP VCP SPP SPP sg13_lv_pmos w=30u l=1u ng=3 $ as the Gm PMOS, so VCP tracks its VSG
xmcnp mnp VCN SNP AVSS sg13_lv_nmos w=7.5u l=1.5u $ lower device, W/L 5, 40 to 60 mV of VDS
xmcnpt LOP VCN mnp AVSS sg13_lv_nmos w=15u l=1u $ upper device, W/L 15, 4 UT and 28 mV left at LOP = VCM - 0.1 V, ss at 85 C
xmcpn LON VCP SPN SPN sg13_lv_pmos w=30u l=1u ng=3 $ as xmcpp
xmcnn mnn VCN SNN AVSS sg13_lv_nmos w=7.5u l=1.5u $ as xmcnp
xmcnnt LON VCN mnn AVSS sg13_lv_nmos w=15u l=1u $ as xmcnpt

* integration capacitors
* About 4.2 pF, 5 pF at LOP with the SAR and CMFB loads, which sets k near 1
* against the SAR's own LSB and keeps the refresh loss at 0.13 %.
xcip LOP AVSS cap_cmim w=53u l=53u $ 4.2 pF
xcin LON AVSS cap_cmim w=53u l=53u $ as xcip

* reset to VCM
xsrpn LOP rst_buf VCM AVSS sg13_lv_nmos w=0.3u l=0.5u $ long L keeps the off leakage low at ff_hot
xsrpp LOP rstb VCM VDDA sg13_lv_pmos w=0.3u l=0.5u $ as xsrpn
xsrnn LON rst_buf VCM AVSS sg13_lv_nmos w=0.3u l=0.5u $ as xsrpn
xsrnp LON rstb VCM VDDA sg13_lv_pmos w=0.3u l=0.5u $ as xsrpn

.ends loop_filter
