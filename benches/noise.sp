* unchopped Gm noise at 1 MHz, referred to the channel input

* gear: kept from the checks of this bench. Without rshunt the AZ operating
* point fails gmin and source stepping and ngspice falls back to a transient
* op, whose 1 MH holds have not settled.
.option method=gear rshunt=1e12
.param ibref=ibias
vdda vdda 0 {vdd}
vvcm vcm 0 {vcm}
vvref vref 0 {vref}
vsrc vsrc 0 {vdd}
bib vsrc ibias i='ibref*(temper+273.15)/300.15'

* input through 10 kOhm with 1 pF at each pin
* The source resistors are the electrode's, so their noise is left out of the
* channel's figure.
vcmi inn_s 0 0
vin inp_s inn_s dc 0 ac 1
rsp inp_s inp 10k noisy=0
rsn inn_s inn 10k noisy=0
cpp inp 0 1p
cpn inn 0 1p

* static controls: chopper in phase A, Gm in window A, AZ connection first
vcha_n cha_n 0 0
vchb_n chb_n 0 {vdd}
viso_n iso_n 0 {vdd}
vaz az 0 {vdd}
vaz_n az_n 0 0
voca oca 0 0
voca_n oca_n 0 {vdd}
vocb ocb 0 0
vocb_n ocb_n 0 {vdd}
vwin win 0 0
vwin_n win_n 0 {vdd}
vdump_n dump_n 0 {vdd}
vsmp smp 0 0
vsmp_n smp_n 0 {vdd}
vrst rst 0 0
vsbh sbh 0 {vdd}
vsbl sbl 0 0

xin inp inn xp xn vref vref vref vref vref 0 0 0 0 0 0 0 ga gb gi 0 input_array
xindrv cha_n chb_n iso_n ga gb gi vdda 0 input_driver
xbias ibias vtrep vbp vcp vcn vdmp vdda 0 bias
xgm xp xn lop lon spp spn snp snn az az_n oca oca_n ocb ocb_n win win_n dump_n
+ smp smp_n rst vtrep vbp vdmp vcm vdda 0 gm
xlf spp spn snp snn lop lon rst vcp vcn vcm vdda 0 loop_filter
xsar lop lon topp topn smp smp_n sbh sbh sbh sbh sbh sbh sbh sbh
+ sbl sbl sbl sbl sbl sbl sbl sbl vref vdda 0 sar_array

* wire loads of the channel, as in ip/channel.sp (the array's own buses are in
* its extracted netlist)
xwxp xp 0 cparasitic c=4f
xwxn xn 0 cparasitic c=4f
xwlop lop 0 cparasitic c=25f
xwlon lon 0 cparasitic c=25f
xwtopp topp 0 cparasitic c=8f
xwtopn topn 0 cparasitic c=8f
xwsp1 spp 0 cparasitic c=4f
xwsp2 spn 0 cparasitic c=4f
xwsn1 snp 0 cparasitic c=4f
xwsn2 snn 0 cparasitic c=4f

* DC holds, noiseless and open at 1 MHz
* X and the PMOS gates keep their AZ values, the CMFB node sits where the
* refresh leaves it (VTREP plus the LOP/LON common-mode error), and LOP - LON
* is zero. Each hold is an inductor, so it fixes the operating point exactly:
* a 1 GOhm hold let gate leakage move X by 25 mV at ss_cold. In AZ the
* cascodes carry no current, so LOP is held at VCM there too.
.param lhold=1e6
vxp xph 0 0.2
vxn xnh 0 0.2
rxp xph xpl 1e15 noisy=0
rxn xnh xnl 1e15 noisy=0
lxp xpl xp {lhold}
lxn xnl xn {lhold}
lgp xgm.gpp vbp {lhold}
lgn xgm.gpn vbp {lhold}
bvc vcdc 0 v='v(vtrep) + (v(lop) + v(lon))/2 - v(vcm)'
lvc xgm.vctl vcdc {lhold}
ldm lop lon {lhold}
rcm vcm lopl 1 noisy=0
lcm lopl lop {lhold}

.nodeset v(xp)=0.15 v(xn)=0.15 v(xgm.dnp)=0.15 v(xgm.dnn)=0.15
.nodeset v(lop)={vcm} v(lon)={vcm} v(spp)={vcm+0.15} v(spn)={vcm+0.15} v(snp)={vcm-0.25} v(snn)={vcm-0.25}

.control
set noaskquit
* AZ connection: X settles where the NMOS carries the PMOS current, and the
* holds then take that level for the window
op
alter vxp dc = $&v(xp)
alter vxn dc = $&v(xn)
alter rxp = 1
alter rxn = 1
alter rcm = 1e15
alter vaz dc = 0
alter vaz_n dc = $&v(vdda)
alter voca dc = $&v(vdda)
alter voca_n dc = 0
alter vwin dc = $&v(vdda)
alter vwin_n dc = 0
alter vsmp dc = $&v(vdda)
alter vsmp_n dc = 0
noise v(lop, lon) vin lin 1 1meg 1meg
setplot noise1
* inoise_spectrum is already a density in V/rtHz
let vn_nv = vecmax(inoise_spectrum)*1e9
echo "vn_nv = $&vn_nv"
* The channel integrates half of each period, so its own input noise is the
* unchopped figure times sqrt(2).
let channel_vn_nv = vn_nv*sqrt(2)
echo "channel_vn_nv = $&channel_vn_nv"
.endc
.end
