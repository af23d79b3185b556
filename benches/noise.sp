unchopped Gm noise at 1 MHz, referred to the channel input

* gear: the operating point at ff_hot falls back to a transient one, which
* trapezoidal integration does not finish
.option method=gear
.param ibref=ibias
vdda vdda 0 {vdd}
vvcm vcm 0 {vcm}
vvref vref 0 {vref}
vsrc vsrc 0 {vdd}
bib vsrc ibias i='ibref*(temper+273.15)/300.15'

* input through 10 kOhm with 1 pF at each pin
vcmi inn_s 0 0
vin inp_s inn_s dc 0 ac 1
rsp inp_s inp 10k
rsn inn_s inn 10k
cpp inp 0 1p
cpn inn 0 1p

* static controls: chopper in phase A, Gm in window A, AZ connection first
vcha cha 0 {vdd}
vchb chb 0 0
viso iso 0 0
vaz az 0 {vdd}
voca oca 0 0
vocb ocb 0 0
vsmp smp 0 0
vsmpb smpb 0 {vdd}
vrst rst 0 0

xin inp inn xp xn vref vref vref vref vref 0 0 0 0 0 0 0 ga gb gi 0 input_array
xindrv cha chb iso ga gb gi vdda 0 input_driver
xbias ibias vtrep vbp vcp vcn vdmp vdda 0 bias
xgm xp xn lop lon spp spn snp snn az oca ocb smp rst vtrep vbp vdmp vcm vdda 0 gm
xlf spp spn snp snn lop lon rst vcp vcn vcm vdda 0 loop_filter

* SAR load
.param wu=3.5u
xtgpn lop smp topp 0 sg13_lv_nmos w=0.5u l=0.13u
xtgpp lop smpb topp vdda sg13_lv_pmos w=0.5u l=0.13u
xtgnn lon smp topn 0 sg13_lv_nmos w=0.5u l=0.13u
xtgnp lon smpb topn vdda sg13_lv_pmos w=0.5u l=0.13u
xsarp topp vref cap_cmim w='wu*(16-sqrt(240))' l='wu*(16+sqrt(240))'
xsarn topn vref cap_cmim w='wu*(16-sqrt(240))' l='wu*(16+sqrt(240))'

* DC only, noiseless: X and the PMOS gates at their AZ values, the CMFB node
* as the refresh leaves it, and LOP - LON defined
vxp xph 0 0.2
vxn xnh 0 0.2
rxp xp xph 1e15 noisy=0
rxn xn xnh 1e15 noisy=0
rgp xgm.gpp vbp 1e9 noisy=0
rgn xgm.gpn vbp 1e9 noisy=0
bvc vcdc 0 v='v(vtrep) + (v(lop) + v(lon))/2 - v(vcm)'
rvc xgm.vctl vcdc 1e9 noisy=0
rdm lop lon 1e9 noisy=0

.control
set noaskquit
op
set xpv = $&v(xp)
set xnv = $&v(xn)
alter vxp dc = $xpv
alter vxn dc = $xnv
alter rxp = 1e9
alter rxn = 1e9
alter vaz dc = 0
alter voca dc = $&v(vdda)
alter vsmp dc = $&v(vdda)
alter vsmpb dc = 0
noise v(lop, lon) vin lin 1 1meg 1meg
setplot noise1
* inoise_spectrum is already a density in V/rtHz
let vn_nv = vecmax(inoise_spectrum)*1e9
echo "vn_nv = $&vn_nv"
.endc
.end
