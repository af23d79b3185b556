* late charge: the share of a period's integration that reaches LOP/LON after the SAR sample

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

* 10 LSB of error in the period that ends at trel + 3 tper, none before or after
vamp amp 0 pwl(0 0 '{trel+2*tper+1n}' 0 '{trel+2*tper+2n}' 1 '{trel+3*tper+1n}' 1 '{trel+3*tper+2n}' 0)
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

* SAR array with the bottom plates at VREF, as in the windows
bsbh sbh_d 0 v='v(vdda)'
rsbh sbh_d sbh 1k
vsbl sbl_d 0 0
rsbl sbl_d sbl 1k
xsar lop lon topp topn smp smp_n sbh sbh sbh sbh sbh sbh sbh sbh
+ sbl sbl sbl sbl sbl sbl sbl sbl vref vdda 0 sar_array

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

.save v(lop) v(lon) v(topp) v(topn)

.control
set noaskquit
tran 0.25n 9.5u 0 1n

* LOP - LON before window A against what the SAR holds, after the period with
* the error and after the next one at about the same level, so that the
* integrator's own loss in the hold drops out
let dd = v(lop) - v(lon)
let held = v(topp) - v(topn)
meas tran held_before find held at=7.1u
meas tran held_big find held at=8.1u
meas tran held_next find held at=9.1u
meas tran final_big find dd at=8.43u
meas tran final_next find dd at=9.43u
let charge_mv = 1000*(held_big - held_before)
let late_mv = 1000*((final_big - held_big) - (final_next - held_next))
let late_pct = 100*abs(late_mv/charge_mv)
echo "charge_mv = $&charge_mv"
echo "late_mv = $&late_mv"
echo "late_pct = $&late_pct"
.endc
.end
