gm headroom and output resistance in the window-A connection

* gear: the operating point at ff_hot falls back to a transient one, which
* trapezoidal integration does not finish
.option method=gear
.param ibref=ibias
vdda vdda 0 {vdd}
vvcm vcm 0 {vcm}
vsrc vsrc 0 {vdd}
* PTAT bench current, 100 nA at 27 C
bib vsrc ibias i='ibref*(temper+273.15)/300.15'
but ut 0 v='8.617333e-5*(temper+273.15)'

* controls: start in the AZ connection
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

xbias ibias vtrep vbp vcp vcn vdmp vdda 0 bias
xgm xp xn lop lon spp spn snp snn az az_n oca oca_n ocb ocb_n win win_n dump_n
+ smp smp_n rst vtrep vbp vdmp vcm vdda 0 gm
xlf spp spn snp snn lop lon rst vcp vcn vcm vdda 0 loop_filter

* X and the PMOS gates are only capacitive in the windows, so they are
* held at their AZ values here, and the CMFB node at the replica level
vxp xph 0 0.1
vxn xnh 0 0.1
rxp xp xph 1e6
rxn xn xnh 1e6
rgp xgm.gpp vbp 1e6
rgn xgm.gpn vbp 1e6
rvc xgm.vctl vtrep 1e6

vlop lop 0 {vcm}
vlon lon 0 {vcm}

.control
set noaskquit

* AZ connection: X settles where the NMOS carries the PMOS current
alter rxp = 1e12
alter rxn = 1e12
op
set vddv = $&v(vdda)
set vcmv = $&v(vcm)
alter vxp dc = $&v(xp)
alter vxn dc = $&v(xn)
alter rxp = 1e6
alter rxn = 1e6

* window A with LOP/LON at VCM - 0.1, VCM and VCM + 0.1
alter vaz dc = 0
alter vaz_n dc = $vddv
alter voca dc = $vddv
alter voca_n dc = 0
alter vwin dc = $vddv
alter vwin_n dc = 0
alter vsmp dc = $vddv
alter vsmp_n dc = 0
echo "levels 3" > headroom.dat
foreach lvl -0.1 0 0.1
  let lv = $vcmv + $lvl
  alter vlop dc = $&lv
  alter vlon dc = $&lv
  op
  let u4 = 4*v(ut)
  let m1 = v(vdda) - v(xgm.tail) - u4
  let m2 = v(xgm.tail) - v(xgm.dpp) - u4
  let m3 = v(xgm.tail) - v(xgm.dpn) - u4
  let m4 = v(spp) - v(lop) - u4
  let m5 = v(spn) - v(lon) - u4
  * the NMOS cascode pair counts by its upper device, the lower one runs near triode
  let m6 = v(lop) - v(xlf.mnp) - u4
  let m7 = v(lon) - v(xlf.mnn) - u4
  let m8 = v(xgm.dnp) - u4
  let m9 = v(xgm.dnn) - u4
  echo "margin $&m1" >> headroom.dat
  echo "margin $&m2" >> headroom.dat
  echo "margin $&m3" >> headroom.dat
  echo "margin $&m4" >> headroom.dat
  echo "margin $&m5" >> headroom.dat
  echo "margin $&m6" >> headroom.dat
  echo "margin $&m7" >> headroom.dat
  echo "margin $&m8" >> headroom.dat
  echo "margin $&m9" >> headroom.dat
end

* output resistance at LOP, VCM
let lv = $vcmv
alter vlop dc = $&lv
alter vlon dc = $&lv
tf i(vlop) vlop
echo "conductance $&transfer_function" >> headroom.dat

* the same at the ends of the swing, printed only
foreach lvl -0.1 0.1
  let lv = $vcmv + $lvl
  alter vlop dc = $&lv
  alter vlon dc = $&lv
  tf i(vlop) vlop
  let rswing = 1e-6/abs(transfer_function)
  echo "rout_swing_mohm = $&rswing"
end
alter vlop dc = $vcmv
alter vlon dc = $vcmv

* transconductance of one side at 1 MHz, X_P driven alone
alter vxp ac = 1
alter rxp = 1
alter rgp = 1e9
alter rgn = 1e9
ac lin 1 1meg 1meg
let gm_side_us = abs(i(vlon))*1e6
echo "gm_side_us = $&gm_side_us"
.endc
.end
