gm auto-zero loop and common-mode loop, AC loop gain with the loops broken by L and C

* gear: the operating point at ff_hot falls back to a transient one, which
* trapezoidal integration does not finish
.option method=gear
.param ibref=ibias
.param cbig=1 lbig=1e6
vdda vdda 0 {vdd}
vvcm vcm 0 {vcm}
vvref vref 0 {vref}
vsrc vsrc 0 {vdd}
bib vsrc ibias i='ibref*(temper+273.15)/300.15'

* AZ connection first
vaz az 0 {vdd}
voca oca 0 0
vocb ocb 0 0
vsmp smp 0 0
vrst rst 0 0
vsmpb smpb 0 {vdd}

xbias ibias vtrep vbp vcp vcn vdmp vdda 0 bias
xgm xp xn lopb lonb spp spn snp snn az oca ocb smp rst vtrep vbp vdmp vcm vdda 0 gm
xlf spp spn snp snn lopa lona rst vcp vcn vcm vdda 0 loop_filter

* X networks: 107 units each, plus the extra unit
.param nx=108 wu=3.5u
xcxp xp 0 cap_cmim w='wu*(nx-sqrt(nx*nx-nx))' l='wu*(nx+sqrt(nx*nx-nx))'
xcxn xn 0 cap_cmim w='wu*(nx-sqrt(nx*nx-nx))' l='wu*(nx+sqrt(nx*nx-nx))'

* SAR load on the loop filter side
xtgpn lopa smp topp 0 sg13_lv_nmos w=0.5u l=0.13u
xtgpp lopa smpb topp vdda sg13_lv_pmos w=0.5u l=0.13u
xtgnn lona smp topn 0 sg13_lv_nmos w=0.5u l=0.13u
xtgnp lona smpb topn vdda sg13_lv_pmos w=0.5u l=0.13u
xsarp topp vref cap_cmim w='wu*(16-sqrt(240))' l='wu*(16+sqrt(240))'
xsarn topn vref cap_cmim w='wu*(16-sqrt(240))' l='wu*(16+sqrt(240))'

* AZ loop break on side P: the X switch is held open and its path is rebuilt
* outside through L, the gate side is driven through C, and the open end carries
* a replica of the X load (X network and the coupling capacitor)
vazx xgm.azx 0 0
vgsw gsw 0 {vdd}
xsw xgm.dnp gsw xsw_a 0 sg13_lv_nmos w=0.3u l=0.5u
lbaz xsw_a xp {lbig}
cbaz xp azin {cbig}
vaz_ac azin 0 dc 0 ac 0
xrepx xsw_a 0 cap_cmim w='wu*(nx-sqrt(nx*nx-nx))' l='wu*(nx+sqrt(nx*nx-nx))'
xrepc xsw_a 0 cap_cmim w=23u l=23u

* CM loop break at LOP/LON between the integrator and the CMFB sense; the open
* end carries a replica of the sense capacitor
lbp lopa lopb {lbig}
lbn lona lonb {lbig}
cbp lopb cmin {cbig}
cbn lonb cmin {cbig}
vcm_ac cmin 0 dc 0 ac 0
xrepp lopa 0 cap_cmim w=14u l=14u
xrepn lona 0 cap_cmim w=14u l=14u

* DC only: the refresh sets the CMFB node as VTREP plus the LOP/LON common-mode
* error, X and the PMOS gates keep their AZ values, and a differential hold
* keeps LOP and LON near VCM
bvc vcdc 0 v='v(vtrep) + (v(lopb) + v(lonb))/2 - v(vcm)'
rvc xgm.vctl vcdc 1e9
rgp xgm.gpp vbp 1e9
rgn xgm.gpn vbp 1e9
vxp xph 0 0.2
vxn xnh 0 0.2
rxp xp xph 1e15
rxn xn xnh 1e15
rhp lopa vcm 1e9
rhn lona vcm 1e9

* floating cascode sources in AZ and the SC nodes need a path for the operating point
.option rshunt=1e12

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* AZ loop
alter vaz_ac ac = 1
ac dec 20 1k 1g
let tl = -v(xsw_a)/v(xp)
let loop_re = real(tl)
let loop_im = imag(tl)
wrdata az_loop.dat loop_re loop_im

* window-A connection with the CMFB closed
op
set xpv = $&v(xp)
set xnv = $&v(xn)
alter vxp dc = $xpv
alter vxn dc = $xnv
alter rxp = 1e9
alter rxn = 1e9
alter vgsw dc = 0
alter vaz dc = 0
alter voca dc = $&v(vdda)
alter vsmp dc = $&v(vdda)
alter vsmpb dc = 0
alter vaz_ac ac = 0
alter vcm_ac ac = 1
ac dec 20 1k 1g
let tl = -(v(lopa) + v(lona))/(v(lopb) + v(lonb))
let loop_re = real(tl)
let loop_im = imag(tl)
wrdata cmfb_loop.dat loop_re loop_im
.endc
.end
