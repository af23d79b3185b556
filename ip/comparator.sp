* StrongARM comparator with SR latch, fired by a delayed pulse on each CKC edge
.subckt comparator INP INN CKC CKC_N OUT VDDA AVSS

* clock input buffers, one for each polarity of CKC, so both edges of the
* edge detector start together
xck_n1 ck_b CKC AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, light load on CKC
xck_p1 ck_b CKC VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum
xck_n2 ck CKC_N AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, drives the delay line and a NAND
xck_p2 ck CKC_N VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ twice the NMOS for equal edges

* delay line
* Four inverters, each on a cmim unit of about 24 fF, give about 14 ns at tt.
* Every node slews a few ns, so no stage turns a slow ramp into a fast edge.
* The unit keeps each node within a few tens of mV of the rails: with long
* gates and no capacitor, the gate charge of each stage kicked its output up
* to 0.57 V below AVSS at every CKC edge and stopped the channel transients.
xd1_n delay1 ck AVSS AVSS sg13_lv_nmos w=0.15u l=2u $ long, sets the falling delay with xdc1
xd1_p delay1 ck VDDA VDDA sg13_lv_pmos w=0.15u l=0.53u $ shorter than the NMOS for equal rise and fall
xdc1 delay1 AVSS cap_cmim w=4u l=4u $ about 24 fF, sets the delay and holds the node
xd2_n delay2 delay1 AVSS AVSS sg13_lv_nmos w=0.15u l=2u $ as xd1_n
xd2_p delay2 delay1 VDDA VDDA sg13_lv_pmos w=0.15u l=0.53u $ as xd1_p
xdc2 delay2 AVSS cap_cmim w=4u l=4u $ as xdc1
xd3_n delay3 delay2 AVSS AVSS sg13_lv_nmos w=0.15u l=2u $ as xd1_n
xd3_p delay3 delay2 VDDA VDDA sg13_lv_pmos w=0.15u l=0.53u $ as xd1_p
xdc3 delay3 AVSS cap_cmim w=4u l=4u $ as xdc1
xd4_n delay4 delay3 AVSS AVSS sg13_lv_nmos w=0.15u l=2u $ as xd1_n
xd4_p delay4 delay3 VDDA VDDA sg13_lv_pmos w=0.15u l=0.53u $ as xd1_p
xdc4 delay4 AVSS cap_cmim w=4u l=4u $ as xdc1
xdi_n dl_n delay4 AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, squares the delayed edge
xdi_p dl_n delay4 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ twice the NMOS for equal edges
xds_n dl dl_n AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, XOR input
xds_p dl dl_n VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ twice the NMOS for equal edges

* edge detector
* pulse = ck xor dl, high from each CKC edge until the delayed copy catches up.
* Static NAND gates, because a transmission-gate XOR driving pulse stalled the
* channel transients (timestep too small) as pulse fell.
xna1p na1 ck VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum NAND
xna1q na1 dl_n VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum NAND
xna1n na1 ck na1s AVSS sg13_lv_nmos w=0.3u l=0.13u $ series pair, twice the width
xna1m na1s dl_n AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ series pair, twice the width
xna2p na2 ck_b VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum NAND
xna2q na2 dl VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum NAND
xna2n na2 ck_b na2s AVSS sg13_lv_nmos w=0.3u l=0.13u $ series pair, twice the width
xna2m na2s dl AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ series pair, twice the width
xna3p pulse na1 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum NAND
xna3q pulse na2 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum NAND
xna3n pulse na1 na3s AVSS sg13_lv_nmos w=0.3u l=0.13u $ series pair, twice the width
xna3m na3s na2 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ series pair, twice the width
xev_n eval pulse AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ drives the tail and four reset gates
xev_p eval pulse VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ drives the tail and four reset gates

* StrongARM
* It evaluates while eval is high and stays latched with no static current until the next edge.
xtail tail eval AVSS AVSS sg13_lv_nmos w=0.15u l=0.5u $ weak tail stretches the integration, so the pair stays near weak inversion
xin_p dp INP tail AVSS sg13_lv_nmos w=0.3u l=0.3u $ NMOS pair, L = 0.3u has a lower threshold than minimum, small area keeps the kickback low
xin_n dn INN tail AVSS sg13_lv_nmos w=0.3u l=0.3u $ matched to xin_p
xlat_np op on dp AVSS sg13_lv_nmos w=0.3u l=0.13u $ regeneration
xlat_nn on op dn AVSS sg13_lv_nmos w=0.3u l=0.13u $ regeneration
xlat_pp op on VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ regeneration
xlat_pn on op VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ regeneration
xrst_op op eval VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum, a whole delay to precharge
xrst_on on eval VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum
xrst_dp dp eval VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum
xrst_dn dn eval VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum

* output inverters
* The SR latch is driven through inverters, because the NAND inputs of a latch load op and on
* by its state, which gave a hysteresis of several mV.
xop_n opb op AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, equal load on op and on
xop_p opb op VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum
xon_n onb on AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, equal load on op and on
xon_p onb on VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum

* SR latch
* opb rises when INP wins, which clears qb
xq_n1 q onb AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum NOR
xq_n2 q qb AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum NOR
xq_p1 q onb q_s VDDA sg13_lv_pmos w=0.3u l=0.13u $ series pair, twice the width
xq_p2 q_s qb VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ series pair, twice the width
xqb_n1 qb opb AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum NOR
xqb_n2 qb q AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum NOR
xqb_p1 qb opb qb_s VDDA sg13_lv_pmos w=0.3u l=0.13u $ series pair, twice the width
xqb_p2 qb_s q VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ series pair, twice the width

* output
xout_n OUT qb AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, 5 fF load
xout_p OUT qb VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ twice the NMOS for equal edges

* estimated wire loads
* Metal1 with its neighbours at minimum spacing, over diffusion and field, comes
* to about 0.17 fF/um in the kit's extraction rules. The lengths are those of a
* floorplan with the delay line in a column beside the StrongARM. Gates and
* junctions are in the device models, and the series nodes of the NAND and NOR
* stacks are shared diffusion with no wire.
xwck_b ck_b AVSS cparasitic c=2f $ 12 um, to the ck inverter and across to a NAND
xwck ck AVSS cparasitic c=2.5f $ 15 um, along the first delay stage and across to a NAND
xwdelay1 delay1 AVSS cparasitic c=1.7f $ 10 um, to the cmim unit and the next stage
xwdelay2 delay2 AVSS cparasitic c=1.7f $ 10 um
xwdelay3 delay3 AVSS cparasitic c=1.7f $ 10 um
xwdelay4 delay4 AVSS cparasitic c=1f $ 6 um, to one minimum inverter
xwdl_n dl_n AVSS cparasitic c=2f $ 12 um, back across to a NAND and an inverter
xwdl dl AVSS cparasitic c=2f $ 12 um, back across to a NAND
xwna1 na1 AVSS cparasitic c=0.7f $ 4 um, NAND to NAND
xwna2 na2 AVSS cparasitic c=0.7f $ 4 um
xwpulse pulse AVSS cparasitic c=0.5f $ 3 um, NAND to the eval inverter
xweval eval AVSS cparasitic c=3f $ 18 um, across the StrongARM to the tail and four reset gates
xwtail tail AVSS cparasitic c=0.5f $ 3 um, tail to the pair
xwdp dp AVSS cparasitic c=0.7f $ 4 um, pair to latch and reset
xwdn dn AVSS cparasitic c=0.7f $ 4 um
xwop op AVSS cparasitic c=1.5f $ 9 um, cross-coupled pair, reset and output inverter
xwon on AVSS cparasitic c=1.5f $ 9 um
xwopb opb AVSS cparasitic c=1f $ 6 um, to the NOR latch
xwonb onb AVSS cparasitic c=1f $ 6 um
xwq q AVSS cparasitic c=1f $ 6 um, cross-coupled NOR
xwqb qb AVSS cparasitic c=1.5f $ 9 um, cross-coupled NOR and output inverter

.ends comparator
