gm auto-zero loop and common-mode loop, AC loop gain with the loops broken by L and C

* gear: kept from the checks of this bench
* Without 1 TOhm shunts on every node the operating point of this open-loop
* connection fails (tried at tt), so the shunts stay in this deck.
.option method=gear rshunt=1e12
.param ibref=ibias
* Break and hold inductors stay open against the 100 MOhm nodes down to 1 Hz,
* so the sweep starts on the loops' DC gain, and they resonate with the node
* capacitances only below 1 Hz.
.param cbig=1 lbig=1e12 lhold=1e12
vdda vdda 0 {vdd}
vvcm vcm 0 {vcm}
vvref vref 0 {vref}
vsrc vsrc 0 {vdd}
bib vsrc ibias i='ibref*(temper+273.15)/300.15'

* AZ connection first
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

xbias ibias vtrep vbp vcp vcn vdmp vdda 0 bias
xgm xp xn lopb lonb spp spn snp snn az az_n oca oca_n ocb ocb_n win win_n dump_n
+ smp smp_n rst vtrep vbp vdmp vcm vdda 0 gm
xlf spp spn snp snn lopa lona rst vcp vcn vcm vdda 0 loop_filter

* X networks: 107 units each, plus the extra unit
.param nx=108 wu=3.5u
xcxp xp 0 cap_cmim w='wu*(nx-sqrt(nx*nx-nx))' l='wu*(nx+sqrt(nx*nx-nx))'
xcxn xn 0 cap_cmim w='wu*(nx-sqrt(nx*nx-nx))' l='wu*(nx+sqrt(nx*nx-nx))'

* SAR array on the loop filter side, bottom plates at VREF as in the windows
xsar lopa lona topp topn smp smp_n sbh sbh sbh sbh sbh sbh sbh sbh
+ sbl sbl sbl sbl sbl sbl sbl sbl vref vdda 0 sar_array

* wire loads of the channel
xwxp xp 0 cparasitic c=12f
xwxn xn 0 cparasitic c=12f
xwlop lopa 0 cparasitic c=25f
xwlon lona 0 cparasitic c=25f
xwtopp topp 0 cparasitic c=8f
xwtopn topn 0 cparasitic c=8f
xwsp1 spp 0 cparasitic c=4f
xwsp2 spn 0 cparasitic c=4f
xwsn1 snp 0 cparasitic c=4f
xwsn2 snn 0 cparasitic c=4f

* AZ loop break on side P: the X switch is held open and its path is rebuilt
* outside through L, the gate side is driven through C, and the open end carries
* a replica of the X load (X network, coupling capacitor and wire)
vazx xgm.azx 0 0
vgsw gsw 0 {vdd}
xsw xgm.dnp gsw xsw_a 0 sg13_lv_nmos w=0.3u l=0.5u
lbaz xsw_a xp {lbig}
cbaz xp azin {cbig}
vaz_ac azin 0 dc 0 ac 0
xrepx xsw_a 0 cap_cmim w='wu*(nx-sqrt(nx*nx-nx))' l='wu*(nx+sqrt(nx*nx-nx))'
xrepc xsw_a 0 cap_cmim w=32.5u l=32.5u
xrepw xsw_a 0 cparasitic c=12f

* CM loop break at LOP/LON between the integrator and the CMFB sense; the open
* end carries a replica of the sense capacitor
lbp lopa lopb {lbig}
lbn lona lonb {lbig}
cbp lopb cmin {cbig}
cbn lonb cmin {cbig}
vcm_ac cmin 0 dc 0 ac 0
xrepp lopa 0 cap_cmim w=14u l=14u
xrepn lona 0 cap_cmim w=14u l=14u

* DC holds
* In AZ, X is held only through 1 GOhm, because the AZ loop itself sets it and
* a hard hold on that node kept the operating point from converging. The
* cascodes carry no current in AZ, so LOP is held at VCM there. In the window
* each inductor fixes its node exactly at DC: X and the PMOS gates at their AZ
* values (a 1 GOhm hold alone let gate leakage move X by 25 mV), the CMFB node
* at VTREP plus the LOP/LON common-mode error, as the refresh leaves it, and
* LOP - LON at zero. The 1 GOhm beside each inductor damps its resonance and
* keeps the node from following leakage below 100 Hz, which no window lasts
* long enough to see.
vxp xph 0 0.2
vxn xnh 0 0.2
rxp xph xpl 1e9
rxn xnh xnl 1e9
lxp xpl xp {lhold}
lxn xnl xn {lhold}
rxdp xph xp 1e9
rxdn xnh xn 1e9
lgp xgm.gpp vbp {lhold}
lgn xgm.gpn vbp {lhold}
rgp xgm.gpp vbp 1e9
rgn xgm.gpn vbp 1e9
bvc vcdc 0 v='v(vtrep) + (v(lopb) + v(lonb))/2 - v(vcm)'
lvc xgm.vctl vcdc {lhold}
rvc xgm.vctl vcdc 1e9
ldm lopa lona {lhold}
rcm vcm lopl 1
lcm lopl lopa {lhold}

.nodeset v(lopa)={vcm} v(lona)={vcm} v(lopb)={vcm} v(lonb)={vcm}
.nodeset v(xp)=0.2 v(xn)=0.2 v(xsw_a)=0.2 v(xgm.dnp)=0.2 v(xgm.dnn)=0.2
.nodeset v(spp)={vcm+0.15} v(spn)={vcm+0.15} v(snp)={vcm-0.25} v(snn)={vcm-0.25}

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* AZ loop
alter vaz_ac ac = 1
ac dec 20 1 1g
let tl = -v(xsw_a)/v(xp)
let loop_re = real(tl)
let loop_im = imag(tl)
wrdata az_loop.dat loop_re loop_im

* window-A connection with the CMFB closed
op
alter vxp dc = $&v(xp)
alter vxn dc = $&v(xn)
alter rxp = 1
alter rxn = 1
alter rcm = 1e15
alter vgsw dc = 0
alter vaz dc = 0
alter vaz_n dc = $&v(vdda)
alter voca dc = $&v(vdda)
alter voca_n dc = 0
alter vwin dc = $&v(vdda)
alter vwin_n dc = 0
alter vsmp dc = $&v(vdda)
alter vsmp_n dc = 0
alter vaz_ac ac = 0
alter vcm_ac ac = 1
ac dec 20 1 1g
let tl = -(v(lopa) + v(lona))/(v(lopb) + v(lonb))
let loop_re = real(tl)
let loop_im = imag(tl)
wrdata cmfb_loop.dat loop_re loop_im
.endc
.end
