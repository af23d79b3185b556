* 5-bit top-plate-sampled SAR array, one 16-unit array per side
.subckt sar_array LOP LON TOPP TOPN SMP SMP_N SBP3 SBP2 SBP1 SBP0 SBN3 SBN2 SBN1 SBN0
+ SBP3_N SBP2_N SBP1_N SBP0_N SBN3_N SBN2_N SBN1_N SBN0_N VREF VDDA AVSS

* sample switch drive
* The top plates keep tracking LOP/LON for about 17 ns (tt) after SMP falls, so
* that the charge which the integrator's cascodes still pass after the Gm parks
* on the same edge is in the sample. Two weak inverters on cmim units, as in the
* comparator's delay line, then a square-up inverter and one more for the other
* polarity, so the two halves of each switch turn within one gate delay. SMP_N
* is not used here.
xsd1_n smp_d1 SMP AVSS AVSS sg13_lv_nmos w=0.15u l=2u $ long, sets the falling delay with xsdc1
xsd1_p smp_d1 SMP VDDA VDDA sg13_lv_pmos w=0.15u l=0.53u $ shorter than the NMOS for equal rise and fall
xsdc1 smp_d1 AVSS cap_cmim w=8u l=8u $ about 95 fF, about 9 ns a stage at tt
xsd2_n smp_d2 smp_d1 AVSS AVSS sg13_lv_nmos w=0.15u l=2u $ as xsd1_n
xsd2_p smp_d2 smp_d1 VDDA VDDA sg13_lv_pmos w=0.15u l=0.53u $ as xsd1_p
xsdc2 smp_d2 AVSS cap_cmim w=8u l=8u $ as xsdc1
xsmp_n1 smp_b smp_d2 AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, squares the delayed edge
xsmp_p1 smp_b smp_d2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ twice the NMOS, drives two PMOS gates and xsmp_n2
xsmp_n2 smp_t smp_b AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ drives two NMOS gates in about 0.2 ns
xsmp_p2 smp_t smp_b VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS for equal edges
xwsd1 smp_d1 AVSS cparasitic c=1.7f $ 10 um, to the cmim and the next stage
xwsd2 smp_d2 AVSS cparasitic c=1.7f $ 10 um, to the cmim and the square-up inverter

* sample switches
* The top plates sit between 0.35 and 0.65 V, where neither device alone conducts well at ss_cold,
* so each switch is a transmission gate. Both halves use L = 0.3u, which has a lower threshold than
* minimum length and leaks less at ff_hot while the top plates hold.
xswp_n LOP smp_t TOPP AVSS sg13_lv_nmos w=0.5u l=0.3u $ a few kOhm, tracks LOP within 2 ns
xswp_p LOP smp_b TOPP VDDA sg13_lv_pmos w=1u l=0.3u $ twice the NMOS for the upper inputs
xswn_n LON smp_t TOPN AVSS sg13_lv_nmos w=0.5u l=0.3u $ a few kOhm, tracks LOP within 2 ns
xswn_p LON smp_b TOPN VDDA sg13_lv_pmos w=1u l=0.3u $ twice the NMOS for the upper inputs

* top-plate routing over the 16 units
xwire_p TOPP AVSS cparasitic c=4f
xwire_n TOPN AVSS cparasitic c=4f

* bottom-plate drivers
* VREF is only 0.1 V above AVSS, so both bottom-plate switches are NMOS. One size serves every bit
* because even the 8-unit plate settles in under 1 ns through VREF's 500 Ohm.
* The VREF switch gate is an inverter of the bit's complement, which the sequencer supplies, and
* the AVSS switch gate is a NOR of the bit and the VREF switch gate, which rises through a weak
* pull-up, so the two switches never conduct together. With complementary inverters on the two
* gates both conducted at every edge and shorted VREF to AVSS.
xbp3_n2 bp3_t SBP3_N AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ VREF switch off fast
xbp3_p2 bp3_t SBP3_N VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u $ weak: the VREF gate rises after the AVSS gate has fallen
xbp3_g1 bp3_m SBP3 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ NOR of the bit and the VREF gate
xbp3_g2 bp3_g bp3_t bp3_m VDDA sg13_lv_pmos w=0.3u l=0.13u $ NOR, series pair
xbp3_g3 bp3_g SBP3 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ AVSS switch off one gate after the bit
xbp3_g4 bp3_g bp3_t AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ holds the AVSS gate low while the VREF gate is high
xbp3_ref VREF bp3_t bp3 AVSS sg13_lv_nmos w=0.3u l=0.13u $ about 2 kOhm at ss_cold
xbp3_gnd bp3 bp3_g AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ about 2 kOhm at ss_cold

xbp2_n2 bp2_t SBP2_N AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ VREF switch off fast
xbp2_p2 bp2_t SBP2_N VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u $ weak: the VREF gate rises after the AVSS gate has fallen
xbp2_g1 bp2_m SBP2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ NOR of the bit and the VREF gate
xbp2_g2 bp2_g bp2_t bp2_m VDDA sg13_lv_pmos w=0.3u l=0.13u $ NOR, series pair
xbp2_g3 bp2_g SBP2 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ AVSS switch off one gate after the bit
xbp2_g4 bp2_g bp2_t AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ holds the AVSS gate low while the VREF gate is high
xbp2_ref VREF bp2_t bp2 AVSS sg13_lv_nmos w=0.3u l=0.13u $ about 2 kOhm at ss_cold
xbp2_gnd bp2 bp2_g AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ about 2 kOhm at ss_cold

xbp1_n2 bp1_t SBP1_N AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ VREF switch off fast
xbp1_p2 bp1_t SBP1_N VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u $ weak: the VREF gate rises after the AVSS gate has fallen
xbp1_g1 bp1_m SBP1 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ NOR of the bit and the VREF gate
xbp1_g2 bp1_g bp1_t bp1_m VDDA sg13_lv_pmos w=0.3u l=0.13u $ NOR, series pair
xbp1_g3 bp1_g SBP1 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ AVSS switch off one gate after the bit
xbp1_g4 bp1_g bp1_t AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ holds the AVSS gate low while the VREF gate is high
xbp1_ref VREF bp1_t bp1 AVSS sg13_lv_nmos w=0.3u l=0.13u $ about 2 kOhm at ss_cold
xbp1_gnd bp1 bp1_g AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ about 2 kOhm at ss_cold

xbp0_n2 bp0_t SBP0_N AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ VREF switch off fast
xbp0_p2 bp0_t SBP0_N VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u $ weak: the VREF gate rises after the AVSS gate has fallen
xbp0_g1 bp0_m SBP0 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ NOR of the bit and the VREF gate
xbp0_g2 bp0_g bp0_t bp0_m VDDA sg13_lv_pmos w=0.3u l=0.13u $ NOR, series pair
xbp0_g3 bp0_g SBP0 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ AVSS switch off one gate after the bit
xbp0_g4 bp0_g bp0_t AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ holds the AVSS gate low while the VREF gate is high
xbp0_ref VREF bp0_t bp0 AVSS sg13_lv_nmos w=0.3u l=0.13u $ about 2 kOhm at ss_cold
xbp0_gnd bp0 bp0_g AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ about 2 kOhm at ss_cold

xbn3_n2 bn3_t SBN3_N AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ VREF switch off fast
xbn3_p2 bn3_t SBN3_N VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u $ weak: the VREF gate rises after the AVSS gate has fallen
xbn3_g1 bn3_m SBN3 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ NOR of the bit and the VREF gate
xbn3_g2 bn3_g bn3_t bn3_m VDDA sg13_lv_pmos w=0.3u l=0.13u $ NOR, series pair
xbn3_g3 bn3_g SBN3 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ AVSS switch off one gate after the bit
xbn3_g4 bn3_g bn3_t AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ holds the AVSS gate low while the VREF gate is high
xbn3_ref VREF bn3_t bn3 AVSS sg13_lv_nmos w=0.3u l=0.13u $ about 2 kOhm at ss_cold
xbn3_gnd bn3 bn3_g AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ about 2 kOhm at ss_cold

xbn2_n2 bn2_t SBN2_N AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ VREF switch off fast
xbn2_p2 bn2_t SBN2_N VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u $ weak: the VREF gate rises after the AVSS gate has fallen
xbn2_g1 bn2_m SBN2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ NOR of the bit and the VREF gate
xbn2_g2 bn2_g bn2_t bn2_m VDDA sg13_lv_pmos w=0.3u l=0.13u $ NOR, series pair
xbn2_g3 bn2_g SBN2 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ AVSS switch off one gate after the bit
xbn2_g4 bn2_g bn2_t AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ holds the AVSS gate low while the VREF gate is high
xbn2_ref VREF bn2_t bn2 AVSS sg13_lv_nmos w=0.3u l=0.13u $ about 2 kOhm at ss_cold
xbn2_gnd bn2 bn2_g AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ about 2 kOhm at ss_cold

xbn1_n2 bn1_t SBN1_N AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ VREF switch off fast
xbn1_p2 bn1_t SBN1_N VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u $ weak: the VREF gate rises after the AVSS gate has fallen
xbn1_g1 bn1_m SBN1 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ NOR of the bit and the VREF gate
xbn1_g2 bn1_g bn1_t bn1_m VDDA sg13_lv_pmos w=0.3u l=0.13u $ NOR, series pair
xbn1_g3 bn1_g SBN1 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ AVSS switch off one gate after the bit
xbn1_g4 bn1_g bn1_t AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ holds the AVSS gate low while the VREF gate is high
xbn1_ref VREF bn1_t bn1 AVSS sg13_lv_nmos w=0.3u l=0.13u $ about 2 kOhm at ss_cold
xbn1_gnd bn1 bn1_g AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ about 2 kOhm at ss_cold

xbn0_n2 bn0_t SBN0_N AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ VREF switch off fast
xbn0_p2 bn0_t SBN0_N VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u $ weak: the VREF gate rises after the AVSS gate has fallen
xbn0_g1 bn0_m SBN0 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ NOR of the bit and the VREF gate
xbn0_g2 bn0_g bn0_t bn0_m VDDA sg13_lv_pmos w=0.3u l=0.13u $ NOR, series pair
xbn0_g3 bn0_g SBN0 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ AVSS switch off one gate after the bit
xbn0_g4 bn0_g bn0_t AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ holds the AVSS gate low while the VREF gate is high
xbn0_ref VREF bn0_t bn0 AVSS sg13_lv_nmos w=0.3u l=0.13u $ about 2 kOhm at ss_cold
xbn0_gnd bn0 bn0_g AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ about 2 kOhm at ss_cold

* units, side P
* PLUS is the top plate. Every unit is its own instance, so it takes its own mismatch draw.
xcp3_0 TOPP bp3 cap_cmim w=3.5u l=3.5u $ unit Cu
xcp3_1 TOPP bp3 cap_cmim w=3.5u l=3.5u $ unit Cu
xcp3_2 TOPP bp3 cap_cmim w=3.5u l=3.5u $ unit Cu
xcp3_3 TOPP bp3 cap_cmim w=3.5u l=3.5u $ unit Cu
xcp3_4 TOPP bp3 cap_cmim w=3.5u l=3.5u $ unit Cu
xcp3_5 TOPP bp3 cap_cmim w=3.5u l=3.5u $ unit Cu
xcp3_6 TOPP bp3 cap_cmim w=3.5u l=3.5u $ unit Cu
xcp3_7 TOPP bp3 cap_cmim w=3.5u l=3.5u $ unit Cu
xcp2_0 TOPP bp2 cap_cmim w=3.5u l=3.5u $ unit Cu
xcp2_1 TOPP bp2 cap_cmim w=3.5u l=3.5u $ unit Cu
xcp2_2 TOPP bp2 cap_cmim w=3.5u l=3.5u $ unit Cu
xcp2_3 TOPP bp2 cap_cmim w=3.5u l=3.5u $ unit Cu
xcp1_0 TOPP bp1 cap_cmim w=3.5u l=3.5u $ unit Cu
xcp1_1 TOPP bp1 cap_cmim w=3.5u l=3.5u $ unit Cu
xcp0_0 TOPP bp0 cap_cmim w=3.5u l=3.5u $ unit Cu
xcp_fixed TOPP VREF cap_cmim w=3.5u l=3.5u $ unit Cu, always at VREF

* units, side N
xcn3_0 TOPN bn3 cap_cmim w=3.5u l=3.5u $ unit Cu
xcn3_1 TOPN bn3 cap_cmim w=3.5u l=3.5u $ unit Cu
xcn3_2 TOPN bn3 cap_cmim w=3.5u l=3.5u $ unit Cu
xcn3_3 TOPN bn3 cap_cmim w=3.5u l=3.5u $ unit Cu
xcn3_4 TOPN bn3 cap_cmim w=3.5u l=3.5u $ unit Cu
xcn3_5 TOPN bn3 cap_cmim w=3.5u l=3.5u $ unit Cu
xcn3_6 TOPN bn3 cap_cmim w=3.5u l=3.5u $ unit Cu
xcn3_7 TOPN bn3 cap_cmim w=3.5u l=3.5u $ unit Cu
xcn2_0 TOPN bn2 cap_cmim w=3.5u l=3.5u $ unit Cu
xcn2_1 TOPN bn2 cap_cmim w=3.5u l=3.5u $ unit Cu
xcn2_2 TOPN bn2 cap_cmim w=3.5u l=3.5u $ unit Cu
xcn2_3 TOPN bn2 cap_cmim w=3.5u l=3.5u $ unit Cu
xcn1_0 TOPN bn1 cap_cmim w=3.5u l=3.5u $ unit Cu
xcn1_1 TOPN bn1 cap_cmim w=3.5u l=3.5u $ unit Cu
xcn0_0 TOPN bn0 cap_cmim w=3.5u l=3.5u $ unit Cu
xcn_fixed TOPN VREF cap_cmim w=3.5u l=3.5u $ unit Cu, always at VREF

.ends sar_array
