* gm, loop filter and bias in the loop period, with one LSB injected at X

* reset ends four periods after the supply ramp, as in the sequencer
* gear, as the bench was checked with it. Without rshunt the operating point
* at zero supply fails gmin and source stepping and ngspice falls back to a
* transient op.
.option method=gear rshunt=1e12
.param h=62.5n tper=1u trel=5u tb='trel-tper' tramp=1u
.param ibref=ibias
.param ncac=60 ndac=31 nct=16

* supplies ramp from 0 V so the bias start-up is seen too
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vsgm vdda vdd_gm 0
vsbias vdda vdd_bias 0
vslf vdda vdd_lf 0
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 1k
vvref vref_src 0 {vref}
rvref vref_src vref 500
bib vdda ibias i='ibref*(temper+273.15)/300.15*min(1, max(0, time/tramp))'

* sequencer stand-in: period pulses from h = 0 of the period before release
vpaz paz 0 pulse(0 1 '{tb+1*h-0.5n}' 1n 1n '{4*h-1n}' {tper})
vpsmp psmp 0 pulse(0 1 '{tb+7*h-0.5n}' 1n 1n '{9*h-1n}' {tper})
vpoca poca 0 pulse(0 1 '{tb+7*h-0.5n}' 1n 1n '{4*h-1n}' {tper})
vpocb pocb 0 pulse(0 1 '{tb+12*h-0.5n}' 1n 1n '{4*h-1n}' {tper})
vpa pa 0 pulse(0 1 '{tb+6*h-0.5n}' 1n 1n '{5*h-1n}' {tper})
vpb pb 0 pulse(0 1 '{tb+11*h-0.5n}' 1n 1n '{5*h-1n}' {tper})
vprst prst 0 pwl(0 1 '{trel-0.5n}' 1 '{trel+0.5n}' 0)

* reset holds AZ and SMP high and the windows off; levels follow VDDA
baz az_d 0 v='v(vdda)*max(v(prst), (time < trel+5*h-1n) ? 1 : v(paz))'
bsmp smp_d 0 v='v(vdda)*max(v(prst), v(psmp))'
boca oca_d 0 v='v(vdda)*(1-v(prst))*v(poca)'
bocb ocb_d 0 v='v(vdda)*(1-v(prst))*v(pocb)'
brst rst_d 0 v='v(vdda)*v(prst)'
raz az_d az 1k
rsmp smp_d smp 1k
roca oca_d oca 1k
rocb ocb_d ocb 1k
rrst rst_d rst 1k

* complements, window and dump decode
baz_n az_n_d 0 v='v(vdda) - v(az_d)'
bsmp_n smp_n_d 0 v='v(vdda) - v(smp_d)'
boca_n oca_n_d 0 v='v(vdda) - v(oca_d)'
bocb_n ocb_n_d 0 v='v(vdda) - v(ocb_d)'
bwin win_d 0 v='max(v(oca_d), v(ocb_d))'
bwin_n win_n_d 0 v='v(vdda) - v(win_d)'
bdump_n dump_n_d 0 v='max(v(az_d), v(win_d))'
raz_n az_n_d az_n 1k
rsmp_n smp_n_d smp_n 1k
roca_n oca_n_d oca_n 1k
rocb_n ocb_n_d ocb_n 1k
rwin win_d win 1k
rwin_n win_n_d win_n 1k
rdump_n dump_n_d dump_n 1k

* error amplitude per period: 0, 0, 1 LSB, 1 LSB, 3 LSB x 3, then 0 x 3
vamp amp 0 pwl(0 0 '{trel+2*tper}' 0 '{trel+2*tper+1n}' 0.1 '{trel+4*tper}' 0.1
+ '{trel+4*tper+1n}' 0.3 '{trel+7*tper}' 0.3 '{trel+7*tper+1n}' 0)
bep ep_d 0 v='v(vref) + v(amp)*(v(pa) - v(pb))'
ben en_d 0 v='v(vref) - v(amp)*(v(pa) - v(pb))'
rep ep_d ep 500
ren en_d en 500

* X network: CAC, DAC and CT units with bottom plates static, plus the stepped unit
.param wu=3.5u
xcxp xp 0 cap_cmim w='wu*(ncac+ndac+nct-sqrt((ncac+ndac+nct)**2-(ncac+ndac+nct)))' l='wu*(ncac+ndac+nct+sqrt((ncac+ndac+nct)**2-(ncac+ndac+nct)))'
xcxn xn 0 cap_cmim w='wu*(ncac+ndac+nct-sqrt((ncac+ndac+nct)**2-(ncac+ndac+nct)))' l='wu*(ncac+ndac+nct+sqrt((ncac+ndac+nct)**2-(ncac+ndac+nct)))'
xcep xp ep cap_cmim w=3.5u l=3.5u
xcen xn en cap_cmim w=3.5u l=3.5u

* SAR array with the bottom plates at VREF, as in the windows. In the hold of
* the last period the LSB plates drop to AVSS one side at a time, so the
* top-plate steps give the LSB that the channel's SAR really resolves.
.param tlsbp=25.1u tlsbn=25.2u tlsbr=25.3u
vplsb plsb 0 pwl(0 1 {tlsbp} 1 '{tlsbp+1n}' 0 {tlsbr} 0 '{tlsbr+1n}' 1)
vnlsb nlsb 0 pwl(0 1 {tlsbn} 1 '{tlsbn+1n}' 0 {tlsbr} 0 '{tlsbr+1n}' 1)
bsbh sbh_d 0 v='v(vdda)'
bsbp0 sbp0_d 0 v='v(vdda)*v(plsb)'
bsbn0 sbn0_d 0 v='v(vdda)*v(nlsb)'
rsbh sbh_d sbh 1k
rsbp0 sbp0_d sbp0 1k
rsbn0 sbn0_d sbn0 1k
vsbl sbl_d 0 0
bsbp0_n sbp0_n_d 0 v='v(vdda)*(1 - v(plsb))'
bsbn0_n sbn0_n_d 0 v='v(vdda)*(1 - v(nlsb))'
rsbl sbl_d sbl 1k
rsbp0_n sbp0_n_d sbp0_n 1k
rsbn0_n sbn0_n_d sbn0_n 1k
xsar lop lon topp topn smp smp_n sbh sbh sbh sbp0 sbh sbh sbh sbn0
+ sbl sbl sbl sbp0_n sbl sbl sbl sbn0_n vref vdda 0 sar_array

* wire loads of the channel
xwxp xp 0 cparasitic c=12f
xwxn xn 0 cparasitic c=12f
xwlop lop 0 cparasitic c=25f
xwlon lon 0 cparasitic c=25f
xwtopp topp 0 cparasitic c=8f
xwtopn topn 0 cparasitic c=8f
xwsp1 spp 0 cparasitic c=4f
xwsp2 spn 0 cparasitic c=4f
xwsn1 snp 0 cparasitic c=4f
xwsn2 snn 0 cparasitic c=4f

xbias ibias vtrep vbp vcp vcn vdmp vdd_bias 0 bias
xgm xp xn lop lon spp spn snp snn az az_n oca oca_n ocb ocb_n win win_n dump_n
+ smp smp_n rst vtrep vbp vdmp vcm vdd_gm 0 gm
xlf spp spn snp snn lop lon rst vcp vcn vcm vdd_lf 0 loop_filter

* common-mode kick: equal charge into LOP and LON in the AZ after the droop
* periods, while both nodes are high impedance
.param tkick='trel+10*tper+h' qkick=260f tflat=80n
ikp 0 lop pulse(0 '{qkick/(tflat+10n)}' {tkick} 10n 10n {tflat} 1)
ikn 0 lon pulse(0 '{qkick/(tflat+10n)}' {tkick} 10n 10n {tflat} 1)

bcm cm 0 v='(v(lop) + v(lon))/2 - v(vcm)'
bpsup psup 0 v='v(vdda)*(i(vsgm) + i(vsbias))'

.save v(lop) v(lon) v(vtrep) v(cm) v(psup) v(topp) v(topn) v(vref)

.control
set noaskquit
* A 0.25 ns print step and a 1 ns step limit avoid a "timestep too small" in the
* periods after the kick.
tran 0.25n 25.7u 0 1n

let dd = v(lop) - v(lon)

* differential at the start of each period, just after SMP falls
meas tran d0 find dd at=5.03u
meas tran d1 find dd at=6.03u
meas tran d2 find dd at=7.03u
meas tran d3 find dd at=8.03u
meas tran d4 find dd at=9.03u
meas tran d7 find dd at=12.03u
meas tran d8 find dd at=13.03u
meas tran d10 find dd at=15.03u
meas tran d8w find dd at=13.4375u

meas tran cmmax max v(cm) from=5.4375u to=5.6875u
meas tran cmmin min v(cm) from=5.4375u to=5.6875u
meas tran pavg avg v(psup) from=13u to=14u
meas tran vtrep_ramp find v(vtrep) at=4.5u
meas tran vtrep_end find v(vtrep) at=14.9u

* kick size in the hold, and the window-A common mode ten periods later
meas tran cmpre find v(cm) at=15.05u
meas tran cmpost find v(cm) at=15.2u
meas tran cmlate avg v(cm) from=25.47u to=25.68u

* LSB steps of the top plates, and VREF beside them
meas tran toppa find v(topp) at=25.09u
meas tran toppb find v(topp) at=25.19u
meas tran topna find v(topn) at=25.19u
meas tran topnb find v(topn) at=25.29u
meas tran vrefv avg v(vref) from=25.05u to=25.3u
let lsbp = toppa - toppb
let lsbn = topna - topnb

echo "d0 $&d0" > gm_loop.dat
echo "d1 $&d1" >> gm_loop.dat
echo "d2 $&d2" >> gm_loop.dat
echo "d3 $&d3" >> gm_loop.dat
echo "d4 $&d4" >> gm_loop.dat
echo "d7 $&d7" >> gm_loop.dat
echo "d8 $&d8" >> gm_loop.dat
echo "d10 $&d10" >> gm_loop.dat
echo "d8w $&d8w" >> gm_loop.dat
echo "cmmax $&cmmax" >> gm_loop.dat
echo "cmmin $&cmmin" >> gm_loop.dat
echo "pavg $&pavg" >> gm_loop.dat
echo "vtrep_ramp $&vtrep_ramp" >> gm_loop.dat
echo "vtrep_end $&vtrep_end" >> gm_loop.dat
echo "cmpre $&cmpre" >> gm_loop.dat
echo "cmpost $&cmpost" >> gm_loop.dat
echo "cmlate $&cmlate" >> gm_loop.dat
echo "lsbp $&lsbp" >> gm_loop.dat
echo "lsbn $&lsbn" >> gm_loop.dat
echo "vref $&vrefv" >> gm_loop.dat
.endc
.end
