* StrongARM comparator with SR latch, fired by a delayed pulse on each CKC edge
.subckt comparator INP INN CKC CKC_N OUT VDDA AVSS

* clock input buffers, one for each polarity of CKC, so both edges of the
* edge detector start together
xck_n1 ck_b CKC AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, light load on CKC
xck_p1 ck_b CKC VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum
xck_n2 ck CKC_N AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, drives the delay line and the OAI
xck_p2 ck CKC_N VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ twice the NMOS for equal edges

* delay line
* Two inverters, each on a cmim of about 58 fF, give about 12 ns at tt.
* Every node slews a few ns, so no stage turns a slow ramp into a fast edge.
* The capacitor keeps each node within a few tens of mV of the rails: with
* long gates and no capacitor, the gate charge of each stage kicked its output
* up to 0.57 V below AVSS at every CKC edge and stopped the channel transients.
* Two stages in place of four halve the edges that the transient must follow
* at every decision.
xd1_n delay1 ck AVSS AVSS sg13_lv_nmos w=0.15u l=2u $ long, sets the falling delay with xdc1
xd1_p delay1 ck VDDA VDDA sg13_lv_pmos w=0.15u l=0.53u $ shorter than the NMOS for equal rise and fall
xdc1 delay1 AVSS cap_cmim w=6.25u l=6.25u $ about 58 fF, sets the delay and holds the node
xd2_n delay2 delay1 AVSS AVSS sg13_lv_nmos w=0.15u l=2u $ as xd1_n
xd2_p delay2 delay1 VDDA VDDA sg13_lv_pmos w=0.15u l=0.53u $ as xd1_p
xdc2 delay2 AVSS cap_cmim w=6.25u l=6.25u $ as xdc1
xdi_n dl_n delay2 AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, squares the delayed edge
xdi_p dl_n delay2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ twice the NMOS for equal edges
xds_n dl dl_n AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, XNOR input
xds_p dl dl_n VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ twice the NMOS for equal edges

* edge detector
* eval = ck xnor dl, low from each CKC edge until the delayed copy catches up,
* as one static OAI22 gate on both polarities of ck and dl. A transmission-gate
* XOR stalled the channel transients (timestep too small) as its output fell.
xev_n1 eval ck evs AVSS sg13_lv_nmos w=0.3u l=0.13u $ series pairs, enough for the tail and four reset gates within a ns
xev_n2 eval dl evs AVSS sg13_lv_nmos w=0.3u l=0.13u $ as xev_n1
xev_n3 evs ck_b AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ as xev_n1
xev_n4 evs dl_n AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ as xev_n1
xev_p1 eval ck evp1 VDDA sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
xev_p2 evp1 dl VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ as xev_p1
xev_p3 eval ck_b evp2 VDDA sg13_lv_pmos w=0.6u l=0.13u $ as xev_p1
xev_p4 evp2 dl_n VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ as xev_p1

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
* junctions are in the device models, and the series nodes of the OAI and NOR
* stacks are shared diffusion with no wire.
xwck_b ck_b AVSS cparasitic c=2f $ 12 um, across to the OAI
xwck ck AVSS cparasitic c=2.5f $ 15 um, along the first delay stage and across to the OAI
xwdelay1 delay1 AVSS cparasitic c=1.7f $ 10 um, to the cmim and the next stage
xwdelay2 delay2 AVSS cparasitic c=1.7f $ 10 um, to the cmim and one minimum inverter
xwdl_n dl_n AVSS cparasitic c=2f $ 12 um, back across to the OAI and an inverter
xwdl dl AVSS cparasitic c=2f $ 12 um, back across to the OAI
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
