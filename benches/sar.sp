sar: conversions of known inputs with the comparator on the array

.option method=gear reltol=1e-4

vdda vdda 0 {vdd}
vref_src vref_src 0 {vref}
rref vref_src vref 500

* integrator outputs
* One input per period, centred between decision levels for the LSB of 5.97 mV that the
* bench reads at tt with the channel's top-plate load:
* differential -68.6, -3, +3, +38.8 and +86.5 mV at common modes
* from 0.40 to 0.60 V. The sources step at h = 8, after the reconnection of the period before.
vlop lop_src 0 pwl(0 0.46570
+ 1000n 0.46570 1001n 0.39850 2000n 0.39850 2001n 0.60150 3000n 0.60150 3001n 0.46940 4000n 0.46940 4001n 0.59325)
vlon lon_src 0 pwl(0 0.53430
+ 1000n 0.53430 1001n 0.40150 2000n 0.40150 2001n 0.59850 3000n 0.59850 3001n 0.43060 4000n 0.43060 4001n 0.50675)
rlop lop_src lop 20k
rlon lon_src lon 20k
cint_p lop 0 2.5p
cint_n lon 0 2.5p

* charge meters into the array
vmeter_p lop lop_array 0
vmeter_n lon lon_array 0

* sequencer stand-in
* Periods start at 500 ns with SMP falling (h = 0), h steps are 62.5 ns. The SB pattern is the
* one that the correct decisions imply (00100 01111 10000 10110 11110), so each decision is checked on its own.
vsmp smp 0 pwl(0 {vdd}
+ 500n {vdd} 501n 0 937.5n 0 938.5n {vdd} 1500n {vdd} 1501n 0 1937.5n 0 1938.5n {vdd}
+ 2500n {vdd} 2501n 0 2937.5n 0 2938.5n {vdd} 3500n {vdd} 3501n 0 3937.5n 0 3938.5n {vdd}
+ 4500n {vdd} 4501n 0 4937.5n 0 4938.5n {vdd})
vsmp_n smp_n 0 pwl(0 0
+ 500n 0 501n {vdd} 937.5n {vdd} 938.5n 0 1500n 0 1501n {vdd} 1937.5n {vdd} 1938.5n 0
+ 2500n 0 2501n {vdd} 2937.5n {vdd} 2938.5n 0 3500n 0 3501n {vdd} 3937.5n {vdd} 3938.5n 0
+ 4500n 0 4501n {vdd} 4937.5n {vdd} 4938.5n 0)
vck ck_src 0 pwl(0 0
+ 562.5n 0 563.5n {vdd} 625n {vdd} 626n 0 687.5n 0 688.5n {vdd} 750n {vdd} 751n 0
+ 812.5n 0 813.5n {vdd} 1562.5n {vdd} 1563.5n 0 1625n 0 1626n {vdd} 1687.5n {vdd} 1688.5n 0
+ 1750n 0 1751n {vdd} 1812.5n {vdd} 1813.5n 0 2562.5n 0 2563.5n {vdd} 2625n {vdd} 2626n 0
+ 2687.5n 0 2688.5n {vdd} 2750n {vdd} 2751n 0 2812.5n 0 2813.5n {vdd} 3562.5n {vdd} 3563.5n 0
+ 3625n 0 3626n {vdd} 3687.5n {vdd} 3688.5n 0 3750n 0 3751n {vdd} 3812.5n {vdd} 3813.5n 0
+ 4562.5n 0 4563.5n {vdd} 4625n {vdd} 4626n 0 4687.5n 0 4688.5n {vdd} 4750n {vdd} 4751n 0
+ 4812.5n 0 4813.5n {vdd})
rck ck_src ckc 1k
vck_n ck_n_src 0 pwl(0 {vdd}
+ 562.5n {vdd} 563.5n 0 625n 0 626n {vdd} 687.5n {vdd} 688.5n 0 750n 0 751n {vdd}
+ 812.5n {vdd} 813.5n 0 1562.5n 0 1563.5n {vdd} 1625n {vdd} 1626n 0 1687.5n 0 1688.5n {vdd}
+ 1750n {vdd} 1751n 0 1812.5n 0 1813.5n {vdd} 2562.5n {vdd} 2563.5n 0 2625n 0 2626n {vdd}
+ 2687.5n {vdd} 2688.5n 0 2750n 0 2751n {vdd} 2812.5n {vdd} 2813.5n 0 3562.5n 0 3563.5n {vdd}
+ 3625n {vdd} 3626n 0 3687.5n 0 3688.5n {vdd} 3750n {vdd} 3751n 0 3812.5n 0 3813.5n {vdd}
+ 4562.5n {vdd} 4563.5n 0 4625n 0 4626n {vdd} 4687.5n {vdd} 4688.5n 0 4750n 0 4751n {vdd}
+ 4812.5n {vdd} 4813.5n 0)
rck_n ck_n_src ckc_n 1k
vsbp3 sbp3 0 pwl(0 {vdd}
+ 2625n {vdd} 2626n 0 2875n 0 2876n {vdd} 3625n {vdd} 3626n 0 3875n 0 3876n {vdd}
+ 4625n {vdd} 4626n 0 4875n 0 4876n {vdd})
vsbp3_n sbp3_n 0 pwl(0 0
+ 2625n 0 2626n {vdd} 2875n {vdd} 2876n 0 3625n 0 3626n {vdd} 3875n {vdd} 3876n 0
+ 4625n 0 4626n {vdd} 4875n {vdd} 4876n 0)
vsbp2 sbp2 0 pwl(0 {vdd}
+ 1687.5n {vdd} 1688.5n 0 1875n 0 1876n {vdd} 4687.5n {vdd} 4688.5n 0 4875n 0 4876n {vdd})
vsbp2_n sbp2_n 0 pwl(0 0
+ 1687.5n 0 1688.5n {vdd} 1875n {vdd} 1876n 0 4687.5n 0 4688.5n {vdd} 4875n {vdd} 4876n 0)
vsbp1 sbp1 0 pwl(0 {vdd}
+ 750n {vdd} 751n 0 875n 0 876n {vdd} 1750n {vdd} 1751n 0 1875n 0 1876n {vdd}
+ 3750n {vdd} 3751n 0 3875n 0 3876n {vdd} 4750n {vdd} 4751n 0 4875n 0 4876n {vdd})
vsbp1_n sbp1_n 0 pwl(0 0
+ 750n 0 751n {vdd} 875n {vdd} 876n 0 1750n 0 1751n {vdd} 1875n {vdd} 1876n 0
+ 3750n 0 3751n {vdd} 3875n {vdd} 3876n 0 4750n 0 4751n {vdd} 4875n {vdd} 4876n 0)
vsbp0 sbp0 0 pwl(0 {vdd}
+ 1812.5n {vdd} 1813.5n 0 1875n 0 1876n {vdd} 3812.5n {vdd} 3813.5n 0 3875n 0 3876n {vdd}
+ 4812.5n {vdd} 4813.5n 0 4875n 0 4876n {vdd})
vsbp0_n sbp0_n 0 pwl(0 0
+ 1812.5n 0 1813.5n {vdd} 1875n {vdd} 1876n 0 3812.5n 0 3813.5n {vdd} 3875n {vdd} 3876n 0
+ 4812.5n 0 4813.5n {vdd} 4875n {vdd} 4876n 0)
vsbn3 sbn3 0 pwl(0 {vdd}
+ 625n {vdd} 626n 0 875n 0 876n {vdd} 1625n {vdd} 1626n 0 1875n 0 1876n {vdd})
vsbn3_n sbn3_n 0 pwl(0 0
+ 625n 0 626n {vdd} 875n {vdd} 876n 0 1625n 0 1626n {vdd} 1875n {vdd} 1876n 0)
vsbn2 sbn2 0 pwl(0 {vdd}
+ 687.5n {vdd} 688.5n 0 875n 0 876n {vdd} 2687.5n {vdd} 2688.5n 0 2875n 0 2876n {vdd}
+ 3687.5n {vdd} 3688.5n 0 3875n 0 3876n {vdd})
vsbn2_n sbn2_n 0 pwl(0 0
+ 687.5n 0 688.5n {vdd} 875n {vdd} 876n 0 2687.5n 0 2688.5n {vdd} 2875n {vdd} 2876n 0
+ 3687.5n 0 3688.5n {vdd} 3875n {vdd} 3876n 0)
vsbn1 sbn1 0 pwl(0 {vdd}
+ 2750n {vdd} 2751n 0 2875n 0 2876n {vdd})
vsbn1_n sbn1_n 0 pwl(0 0
+ 2750n 0 2751n {vdd} 2875n {vdd} 2876n 0)
vsbn0 sbn0 0 pwl(0 {vdd}
+ 812.5n {vdd} 813.5n 0 875n 0 876n {vdd} 2812.5n {vdd} 2813.5n 0 2875n 0 2876n {vdd})
vsbn0_n sbn0_n 0 pwl(0 0
+ 812.5n 0 813.5n {vdd} 875n {vdd} 876n 0 2812.5n 0 2813.5n {vdd} 2875n {vdd} 2876n 0)

xarray lop_array lon_array topp topn smp smp_n sbp3 sbp2 sbp1 sbp0 sbn3 sbn2 sbn1 sbn0
+ sbp3_n sbp2_n sbp1_n sbp0_n sbn3_n sbn2_n sbn1_n sbn0_n vref vdda 0 sar_array
xcomp topp topn ckc ckc_n comp vdda 0 comparator
cload comp 0 5f

* the channel's top-plate routing to the comparator
xwtopp topp 0 cparasitic c=8f
xwtopn topn 0 cparasitic c=8f
bvd vd 0 v=v(topp)-v(topn)

.tran 0.1n 5.5u

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vdda) v(comp) v(vd) i(vmeter_p) i(vmeter_n)
run
wrdata sar.dat v(vdda) v(comp) v(vd) i(vmeter_p) i(vmeter_n)
.endc

.end
