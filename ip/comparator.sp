* StrongARM comparator with SR latch, fired by a delayed pulse on each CKC edge
.subckt comparator INP INN CKC OUT VDDA AVSS

* clock input buffer
xck_n1 ck_b CKC AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, light load on CKC
xck_p1 ck_b CKC VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum
xck_n2 ck ck_b AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, drives the delay and the mux
xck_p2 ck ck_b VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ twice the NMOS for equal edges

* delay
* A starved inverter ramps the delay capacitor, and the stage behind it is long so that the
* slow ramp draws little crossover current. The starvers sit at the rails and never switch.
xdl_sp dl_sp AVSS VDDA VDDA sg13_lv_pmos w=0.15u l=8u $ starver, sets the rising delay
xdl_p dl_b ck dl_sp VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum switch
xdl_n dl_b ck dl_sn AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum switch
xdl_sn dl_sn VDDA AVSS AVSS sg13_lv_nmos w=0.15u l=30u $ starver, sets the falling delay
xdl_c dl_b AVSS cap_cmim w=3.5u l=3.5u $ one array unit, linear delay capacitance
xdr_n dls dl_b AVSS AVSS sg13_lv_nmos w=0.15u l=1u $ long, limits crossover on the slow ramp
xdr_p dls dl_b VDDA VDDA sg13_lv_pmos w=0.15u l=1u $ long, limits crossover on the slow ramp
* The slow ramp is squared up by two minimum inverters before it reaches the XOR.
* A slow edge on the transmission-gate XOR stalled gear integration in the whole
* channel (timestep too small) just as eval rose.
xds1n dlm dls AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, squares the delayed edge
xds1p dlm dls VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ twice the NMOS for equal edges
xds2n dl dlm AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, drives the XOR and xdi
xds2p dl dlm VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ twice the NMOS for equal edges
xdi_n dl_n dl AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, XOR input
xdi_p dl_n dl VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ minimum, XOR input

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
* Every inner node gets 0.5 fF. Without them the fast regeneration next to the
* slow starved delay stalled gear integration in the whole channel (timestep too small).
xwck_b ck_b AVSS cparasitic c=0.5f
xwck ck AVSS cparasitic c=0.5f
xwdl_sp dl_sp AVSS cparasitic c=0.5f
xwdl_b dl_b AVSS cparasitic c=0.5f
xwdl_sn dl_sn AVSS cparasitic c=0.5f
xwdl dl AVSS cparasitic c=0.5f
xwdls dls AVSS cparasitic c=0.5f
xwdlm dlm AVSS cparasitic c=0.5f
xwdl_n dl_n AVSS cparasitic c=0.5f
xwpulse pulse AVSS cparasitic c=0.5f
xwna1 na1 AVSS cparasitic c=0.5f
xwna2 na2 AVSS cparasitic c=0.5f
xweval eval AVSS cparasitic c=0.5f
xwtail tail AVSS cparasitic c=0.5f
xwdp dp AVSS cparasitic c=0.5f
xwdn dn AVSS cparasitic c=0.5f
xwop op AVSS cparasitic c=0.5f
xwon on AVSS cparasitic c=0.5f
xwopb opb AVSS cparasitic c=0.5f
xwonb onb AVSS cparasitic c=0.5f
xwq q AVSS cparasitic c=0.5f
xwqb qb AVSS cparasitic c=0.5f
xwq_s q_s AVSS cparasitic c=0.5f
xwqb_s qb_s AVSS cparasitic c=0.5f

.ends comparator
