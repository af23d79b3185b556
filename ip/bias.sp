* bias: PTAT mirrors for the Gm tail, PMOS gates, cascodes and dump

.subckt bias IBIAS VTREP VBP VCP VCN VDMP VDDA AVSS

* reference diode, 100 nA PTAT into the pin
xmref IBIAS IBIAS AVSS AVSS sg13_lv_nmos w=1u l=4u $ long L, mirrors track at 0.3 to 0.9 V drain

* sinks for the PMOS diodes
xmsink1 VTREP IBIAS AVSS AVSS sg13_lv_nmos w=1u l=4u $ 100 nA
xmsink2 VBP IBIAS AVSS AVSS sg13_lv_nmos w=1u l=4u $ 100 nA
xmsink3 VCP IBIAS AVSS AVSS sg13_lv_nmos w=1u l=4u $ 100 nA

* tail replica
xmtrep VTREP VTREP VDDA VDDA sg13_lv_pmos w=1u l=1u $ one twelfth of the Gm tail (12/1)

* PMOS gate and cascode gate diodes
* Both sit at a higher current density than the Gm PMOS, so VDDA - VBP and
* VDDA - VCP exceed its VSG by a margin that grows with temperature like 4 UT.
* The Gm PMOS and the integrator's PMOS cascode match, so the tail gets
* VDDA - VBP less the Gm VSG, the Gm PMOS gets VBP - VCP, and the cascode the
* rest. At 1.08 V and 85 C with LOP at VCM + 0.1 V the three share 0.48 V,
* and each needs 4 UT (123 mV).
xmbp VBP VBP VDDA VDDA sg13_lv_pmos w=1.2u l=5u $ tail VSD 115 mV at 0 C, 157 mV at 85 C
xmcp VCP VCP VDDA VDDA sg13_lv_pmos w=0.3u l=7u $ VBP - VCP about 125 mV at 0 C, 160 mV at 85 C

* sources for the NMOS diodes
xmsrc1 VCN VTREP VDDA VDDA sg13_lv_pmos w=3u l=1u $ 300 nA, so VCN charges the cascode gates within the start-up reset
xmsrc2 VDMP VTREP VDDA VDDA sg13_lv_pmos w=0.5u l=1u $ 50 nA, the dump carries only the AZ residue

* NMOS cascode gate
* A replica of the cascode pair at a third of its width stands on a long
* device whose gate is VCN too. That device sets the replica's source, and so
* SNP/SNN, a few UT above AVSS at every corner: the Gm NMOS gets 26 to 70 mV
* over its 4 UT in the windows, and the rest of LOP's room goes to the pair.
xmcn mcn VCN ncn AVSS sg13_lv_nmos w=2.5u l=1.5u $ replica of the lower device
xmcnt VCN VCN mcn AVSS sg13_lv_nmos w=5u l=1u $ replica of the upper device
xmcnd ncn VCN AVSS AVSS sg13_lv_nmos w=0.3u l=2.5u $ sets the cascode sources, W/L 0.12 against 1.7 in the replica above it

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
