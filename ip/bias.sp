* bias: PTAT mirrors for the Gm tail, PMOS gates, cascodes and dump

.subckt bias IBIAS VTREP VBP VCP VCN VDMP VDDA AVSS

* reference diode, 100 nA PTAT into the pin
xmref IBIAS IBIAS AVSS AVSS sg13_lv_nmos w=1u l=4u $ long L, mirrors track at 0.3 to 0.9 V drain

* sinks for the PMOS diodes
xmsink1 VTREP IBIAS AVSS AVSS sg13_lv_nmos w=1u l=4u $ 100 nA
xmsink2 VBP IBIAS AVSS AVSS sg13_lv_nmos w=1u l=4u $ 100 nA
xmsink3 VCP IBIAS AVSS AVSS sg13_lv_nmos w=1u l=4u $ 100 nA

* tail replica
xmtrep VTREP VTREP VDDA VDDA sg13_lv_pmos w=1u l=1u $ one ninth of the Gm tail (9/1)

* PMOS gate and cascode gate diodes
* Both sit at a higher current density than the Gm PMOS, so VDDA - VBP and
* VDDA - VCP exceed its VSG by a margin that grows with temperature like 4 UT.
xmbp VBP VBP VDDA VDDA sg13_lv_pmos w=0.5u l=5u $ tail VSD of 150 to 190 mV
xmcp VCP VCP VDDA VDDA sg13_lv_pmos w=0.3u l=14u $ tail plus Gm PMOS VSD of about 330 mV

* sources for the NMOS diodes
xmsrc1 VCN VTREP VDDA VDDA sg13_lv_pmos w=1u l=1u $ 100 nA
xmsrc2 VDMP VTREP VDDA VDDA sg13_lv_pmos w=0.5u l=1u $ 50 nA, the dump carries only the AZ residue

* NMOS cascode gate
* A stack of a Gm NMOS replica (at the Gm NMOS current density) and a cascode
* replica puts the cascode source about at the AZ level of X, so the Gm NMOS sees
* nearly the same VDS in the windows as in AZ, where its VDS equals its VGS.
xmcn VCN VCN ncn AVSS sg13_lv_nmos w=20u l=8u $ cascode replica, a third of its density
xmcnd ncn ncn AVSS AVSS sg13_lv_nmos w=1.3u l=4u $ Gm NMOS replica, same density

* dump level
xmdmp VDMP VDMP AVSS AVSS sg13_lv_nmos w=0.3u l=20u $ 0.3 to 0.4 V, both parked drains stay saturated

* decoupling against switch injection
* About 0.2 pF each, so 100 nA slews them into place within the start-up reset.
xcvtrep VTREP VDDA cap_cmim w=12u l=12u $ about 0.2 pF
xcvbp VBP VDDA cap_cmim w=12u l=12u $ as xcvtrep
xcvcp VCP VDDA cap_cmim w=12u l=12u $ as xcvtrep
xcvcn VCN AVSS cap_cmim w=12u l=12u $ as xcvtrep
xcvdmp VDMP AVSS cap_cmim w=18u l=18u $ 0.5 pF, takes the drain steps of both sides

.ends bias
