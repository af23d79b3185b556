quantiser: comparator and SAR array through a channel-like decision sequence, for timestep checks

* Controls come from PWL sources with 1 ns edges through 1 kOhm, and LOP/LON
* move in windows A and B as the integrator does in the channel. The bottom
* plates follow the decisions that the sampled inputs imply. Some residues are
* below 1 mV, so those decisions regenerate slowly. The deck prints how far the
* transient got and how many times COMP switched.
* The deck sets no integration method, so the configuration that runs it chooses
* trap or gear. The transient keeps the channel's 2 ns step limit.

vdda vdda 0 {vdd}
vref_src vref_src 0 {vref}
rref vref_src vref 500

* integrator outputs, Cint and the channel's wire load
rlop lop_src lop 20k
rlon lon_src lon 20k
cint_p lop 0 2.5p
cint_n lon 0 2.5p
xwlop lop 0 cparasitic c=25f
xwlon lon 0 cparasitic c=25f

* sequencer stand-in
* Periods start at 500 ns with SMP falling (h = 0), h steps are 62.5 ns.
vlop lop_src 0 pwl(0n 0.51010 937.5n 0.51010 1187.5n 0.53463 1250n 0.53463 1500n 0.55916 1937.5n 0.55916
+ 2187.5n 0.58242 2250n 0.58242 2500n 0.60567 2937.5n 0.60567 3187.5n 0.56741 3250n 0.56741
+ 3500n 0.52914 3937.5n 0.52914 4187.5n 0.50300 4250n 0.50300 4500n 0.47686 4937.5n 0.47686
+ 5187.5n 0.47350 5250n 0.47350 5500n 0.47014 5937.5n 0.47014 6187.5n 0.43349 6250n 0.43349
+ 6500n 0.39683 6937.5n 0.39683 7187.5n 0.44657 7250n 0.44657 7500n 0.49631 7937.5n 0.49631
+ 8187.5n 0.52070 8250n 0.52070 8500n 0.54509 8937.5n 0.54509 9187.5n 0.57331 9250n 0.57331
+ 9500n 0.60154 9937.5n 0.60154 10187.5n 0.55628 10250n 0.55628 10500n 0.51101
+ 10937.5n 0.51101 11187.5n 0.50623 11250n 0.50623 11500n 0.50145 11937.5n 0.50145
+ 12187.5n 0.47320 12250n 0.47320 12500n 0.44495 12937.5n 0.44495 13187.5n 0.42327
+ 13250n 0.42327 13500n 0.40160 13937.5n 0.40160 14187.5n 0.44767 14250n 0.44767
+ 14500n 0.49375 14937.5n 0.49375 15187.5n 0.50560 15250n 0.50560 15500n 0.51745
+ 15937.5n 0.51745 16187.5n 0.54630 16250n 0.54630 16500n 0.57516 16937.5n 0.57516
+ 17187.5n 0.59160 17250n 0.59160 17500n 0.60805 17937.5n 0.60805 18187.5n 0.55099
+ 18250n 0.55099 18500n 0.49392 18937.5n 0.49392 19187.5n 0.47992 19250n 0.47992
+ 19500n 0.46592 19937.5n 0.46592 20187.5n 0.44141 20250n 0.44141 20500n 0.41690
+ 20937.5n 0.41690 21187.5n 0.45472 21250n 0.45472 21500n 0.49254 21937.5n 0.49254
+ 22187.5n 0.49656 22250n 0.49656 22500n 0.50058 22937.5n 0.50058 23187.5n 0.54680
+ 23250n 0.54680 23500n 0.59302
+ )
vlon lon_src 0 pwl(0n 0.48990 937.5n 0.48990 1187.5n 0.52603 1250n 0.52603 1500n 0.56216 1937.5n 0.56216
+ 2187.5n 0.55734 2250n 0.55734 2500n 0.55252 2937.5n 0.55252 3187.5n 0.55414 3250n 0.55414
+ 3500n 0.55577 3937.5n 0.55577 4187.5n 0.51572 4250n 0.51572 4500n 0.47566 4937.5n 0.47566
+ 5187.5n 0.42935 5250n 0.42935 5500n 0.38304 5937.5n 0.38304 6187.5n 0.42114 6250n 0.42114
+ 6500n 0.45923 6937.5n 0.45923 7187.5n 0.46103 7250n 0.46103 7500n 0.46283 7937.5n 0.46283
+ 8187.5n 0.50421 8250n 0.50421 8500n 0.54559 8937.5n 0.54559 9187.5n 0.55156 9250n 0.55156
+ 9500n 0.55754 9937.5n 0.55754 10187.5n 0.58163 10250n 0.58163 10500n 0.60571
+ 10937.5n 0.60571 11187.5n 0.54869 11250n 0.54869 11500n 0.49166 11937.5n 0.49166
+ 12187.5n 0.46051 12250n 0.46051 12500n 0.42935 12937.5n 0.42935 13187.5n 0.43537
+ 13250n 0.43537 13500n 0.44139 13937.5n 0.44139 14187.5n 0.43432 14250n 0.43432
+ 14500n 0.42725 14937.5n 0.42725 15187.5n 0.48190 15250n 0.48190 15500n 0.53655
+ 15937.5n 0.53655 16187.5n 0.55540 16250n 0.55540 16500n 0.57426 16937.5n 0.57426
+ 17187.5n 0.55350 17250n 0.55350 17500n 0.53275 17937.5n 0.53275 18187.5n 0.53650
+ 18250n 0.53650 18500n 0.54024 18937.5n 0.54024 19187.5n 0.48903 19250n 0.48903
+ 19500n 0.43782 19937.5n 0.43782 20187.5n 0.43062 20250n 0.43062 20500n 0.42343
+ 20937.5n 0.42343 21187.5n 0.40949 21250n 0.40949 21500n 0.39554 21937.5n 0.39554
+ 22187.5n 0.45436 22250n 0.45436 22500n 0.51318 22937.5n 0.51318 23187.5n 0.52500
+ 23250n 0.52500 23500n 0.53682
+ )
vsmp smp_src 0 pwl(0n {vdd} 500n {vdd} 501n 0 937.5n 0 938.5n {vdd} 1500n {vdd} 1501n 0 1937.5n 0
+ 1938.5n {vdd} 2500n {vdd} 2501n 0 2937.5n 0 2938.5n {vdd} 3500n {vdd} 3501n 0 3937.5n 0
+ 3938.5n {vdd} 4500n {vdd} 4501n 0 4937.5n 0 4938.5n {vdd} 5500n {vdd} 5501n 0 5937.5n 0
+ 5938.5n {vdd} 6500n {vdd} 6501n 0 6937.5n 0 6938.5n {vdd} 7500n {vdd} 7501n 0 7937.5n 0
+ 7938.5n {vdd} 8500n {vdd} 8501n 0 8937.5n 0 8938.5n {vdd} 9500n {vdd} 9501n 0 9937.5n 0
+ 9938.5n {vdd} 10500n {vdd} 10501n 0 10937.5n 0 10938.5n {vdd} 11500n {vdd} 11501n 0
+ 11937.5n 0 11938.5n {vdd} 12500n {vdd} 12501n 0 12937.5n 0 12938.5n {vdd} 13500n {vdd}
+ 13501n 0 13937.5n 0 13938.5n {vdd} 14500n {vdd} 14501n 0 14937.5n 0 14938.5n {vdd}
+ 15500n {vdd} 15501n 0 15937.5n 0 15938.5n {vdd} 16500n {vdd} 16501n 0 16937.5n 0
+ 16938.5n {vdd} 17500n {vdd} 17501n 0 17937.5n 0 17938.5n {vdd} 18500n {vdd} 18501n 0
+ 18937.5n 0 18938.5n {vdd} 19500n {vdd} 19501n 0 19937.5n 0 19938.5n {vdd} 20500n {vdd}
+ 20501n 0 20937.5n 0 20938.5n {vdd} 21500n {vdd} 21501n 0 21937.5n 0 21938.5n {vdd}
+ 22500n {vdd} 22501n 0 22937.5n 0 22938.5n {vdd} 23500n {vdd} 23501n 0 23937.5n 0
+ 23938.5n {vdd}
+ )
vsmp_n smp_n_src 0 pwl(0n 0 500n 0 501n {vdd} 937.5n {vdd} 938.5n 0 1500n 0 1501n {vdd} 1937.5n {vdd}
+ 1938.5n 0 2500n 0 2501n {vdd} 2937.5n {vdd} 2938.5n 0 3500n 0 3501n {vdd} 3937.5n {vdd}
+ 3938.5n 0 4500n 0 4501n {vdd} 4937.5n {vdd} 4938.5n 0 5500n 0 5501n {vdd} 5937.5n {vdd}
+ 5938.5n 0 6500n 0 6501n {vdd} 6937.5n {vdd} 6938.5n 0 7500n 0 7501n {vdd} 7937.5n {vdd}
+ 7938.5n 0 8500n 0 8501n {vdd} 8937.5n {vdd} 8938.5n 0 9500n 0 9501n {vdd} 9937.5n {vdd}
+ 9938.5n 0 10500n 0 10501n {vdd} 10937.5n {vdd} 10938.5n 0 11500n 0 11501n {vdd}
+ 11937.5n {vdd} 11938.5n 0 12500n 0 12501n {vdd} 12937.5n {vdd} 12938.5n 0 13500n 0
+ 13501n {vdd} 13937.5n {vdd} 13938.5n 0 14500n 0 14501n {vdd} 14937.5n {vdd} 14938.5n 0
+ 15500n 0 15501n {vdd} 15937.5n {vdd} 15938.5n 0 16500n 0 16501n {vdd} 16937.5n {vdd}
+ 16938.5n 0 17500n 0 17501n {vdd} 17937.5n {vdd} 17938.5n 0 18500n 0 18501n {vdd}
+ 18937.5n {vdd} 18938.5n 0 19500n 0 19501n {vdd} 19937.5n {vdd} 19938.5n 0 20500n 0
+ 20501n {vdd} 20937.5n {vdd} 20938.5n 0 21500n 0 21501n {vdd} 21937.5n {vdd} 21938.5n 0
+ 22500n 0 22501n {vdd} 22937.5n {vdd} 22938.5n 0 23500n 0 23501n {vdd} 23937.5n {vdd}
+ 23938.5n 0
+ )
vck ck_src 0 pwl(0n 0 562.5n 0 563.5n {vdd} 625n {vdd} 626n 0 687.5n 0 688.5n {vdd} 750n {vdd} 751n 0
+ 812.5n 0 813.5n {vdd} 1562.5n {vdd} 1563.5n 0 1625n 0 1626n {vdd} 1687.5n {vdd} 1688.5n 0
+ 1750n 0 1751n {vdd} 1812.5n {vdd} 1813.5n 0 2562.5n 0 2563.5n {vdd} 2625n {vdd} 2626n 0
+ 2687.5n 0 2688.5n {vdd} 2750n {vdd} 2751n 0 2812.5n 0 2813.5n {vdd} 3562.5n {vdd} 3563.5n 0
+ 3625n 0 3626n {vdd} 3687.5n {vdd} 3688.5n 0 3750n 0 3751n {vdd} 3812.5n {vdd} 3813.5n 0
+ 4562.5n 0 4563.5n {vdd} 4625n {vdd} 4626n 0 4687.5n 0 4688.5n {vdd} 4750n {vdd} 4751n 0
+ 4812.5n 0 4813.5n {vdd} 5562.5n {vdd} 5563.5n 0 5625n 0 5626n {vdd} 5687.5n {vdd} 5688.5n 0
+ 5750n 0 5751n {vdd} 5812.5n {vdd} 5813.5n 0 6562.5n 0 6563.5n {vdd} 6625n {vdd} 6626n 0
+ 6687.5n 0 6688.5n {vdd} 6750n {vdd} 6751n 0 6812.5n 0 6813.5n {vdd} 7562.5n {vdd} 7563.5n 0
+ 7625n 0 7626n {vdd} 7687.5n {vdd} 7688.5n 0 7750n 0 7751n {vdd} 7812.5n {vdd} 7813.5n 0
+ 8562.5n 0 8563.5n {vdd} 8625n {vdd} 8626n 0 8687.5n 0 8688.5n {vdd} 8750n {vdd} 8751n 0
+ 8812.5n 0 8813.5n {vdd} 9562.5n {vdd} 9563.5n 0 9625n 0 9626n {vdd} 9687.5n {vdd} 9688.5n 0
+ 9750n 0 9751n {vdd} 9812.5n {vdd} 9813.5n 0 10562.5n 0 10563.5n {vdd} 10625n {vdd} 10626n 0
+ 10687.5n 0 10688.5n {vdd} 10750n {vdd} 10751n 0 10812.5n 0 10813.5n {vdd} 11562.5n {vdd}
+ 11563.5n 0 11625n 0 11626n {vdd} 11687.5n {vdd} 11688.5n 0 11750n 0 11751n {vdd}
+ 11812.5n {vdd} 11813.5n 0 12562.5n 0 12563.5n {vdd} 12625n {vdd} 12626n 0 12687.5n 0
+ 12688.5n {vdd} 12750n {vdd} 12751n 0 12812.5n 0 12813.5n {vdd} 13562.5n {vdd} 13563.5n 0
+ 13625n 0 13626n {vdd} 13687.5n {vdd} 13688.5n 0 13750n 0 13751n {vdd} 13812.5n {vdd}
+ 13813.5n 0 14562.5n 0 14563.5n {vdd} 14625n {vdd} 14626n 0 14687.5n 0 14688.5n {vdd}
+ 14750n {vdd} 14751n 0 14812.5n 0 14813.5n {vdd} 15562.5n {vdd} 15563.5n 0 15625n 0
+ 15626n {vdd} 15687.5n {vdd} 15688.5n 0 15750n 0 15751n {vdd} 15812.5n {vdd} 15813.5n 0
+ 16562.5n 0 16563.5n {vdd} 16625n {vdd} 16626n 0 16687.5n 0 16688.5n {vdd} 16750n {vdd}
+ 16751n 0 16812.5n 0 16813.5n {vdd} 17562.5n {vdd} 17563.5n 0 17625n 0 17626n {vdd}
+ 17687.5n {vdd} 17688.5n 0 17750n 0 17751n {vdd} 17812.5n {vdd} 17813.5n 0 18562.5n 0
+ 18563.5n {vdd} 18625n {vdd} 18626n 0 18687.5n 0 18688.5n {vdd} 18750n {vdd} 18751n 0
+ 18812.5n 0 18813.5n {vdd} 19562.5n {vdd} 19563.5n 0 19625n 0 19626n {vdd} 19687.5n {vdd}
+ 19688.5n 0 19750n 0 19751n {vdd} 19812.5n {vdd} 19813.5n 0 20562.5n 0 20563.5n {vdd}
+ 20625n {vdd} 20626n 0 20687.5n 0 20688.5n {vdd} 20750n {vdd} 20751n 0 20812.5n 0
+ 20813.5n {vdd} 21562.5n {vdd} 21563.5n 0 21625n 0 21626n {vdd} 21687.5n {vdd} 21688.5n 0
+ 21750n 0 21751n {vdd} 21812.5n {vdd} 21813.5n 0 22562.5n 0 22563.5n {vdd} 22625n {vdd}
+ 22626n 0 22687.5n 0 22688.5n {vdd} 22750n {vdd} 22751n 0 22812.5n 0 22813.5n {vdd}
+ 23562.5n {vdd} 23563.5n 0 23625n 0 23626n {vdd} 23687.5n {vdd} 23688.5n 0 23750n 0
+ 23751n {vdd} 23812.5n {vdd} 23813.5n 0
+ )
vck_n ck_n_src 0 pwl(0n {vdd} 562.5n {vdd} 563.5n 0 625n 0 626n {vdd} 687.5n {vdd} 688.5n 0 750n 0 751n {vdd}
+ 812.5n {vdd} 813.5n 0 1562.5n 0 1563.5n {vdd} 1625n {vdd} 1626n 0 1687.5n 0 1688.5n {vdd}
+ 1750n {vdd} 1751n 0 1812.5n 0 1813.5n {vdd} 2562.5n {vdd} 2563.5n 0 2625n 0 2626n {vdd}
+ 2687.5n {vdd} 2688.5n 0 2750n 0 2751n {vdd} 2812.5n {vdd} 2813.5n 0 3562.5n 0 3563.5n {vdd}
+ 3625n {vdd} 3626n 0 3687.5n 0 3688.5n {vdd} 3750n {vdd} 3751n 0 3812.5n 0 3813.5n {vdd}
+ 4562.5n {vdd} 4563.5n 0 4625n 0 4626n {vdd} 4687.5n {vdd} 4688.5n 0 4750n 0 4751n {vdd}
+ 4812.5n {vdd} 4813.5n 0 5562.5n 0 5563.5n {vdd} 5625n {vdd} 5626n 0 5687.5n 0 5688.5n {vdd}
+ 5750n {vdd} 5751n 0 5812.5n 0 5813.5n {vdd} 6562.5n {vdd} 6563.5n 0 6625n 0 6626n {vdd}
+ 6687.5n {vdd} 6688.5n 0 6750n 0 6751n {vdd} 6812.5n {vdd} 6813.5n 0 7562.5n 0 7563.5n {vdd}
+ 7625n {vdd} 7626n 0 7687.5n 0 7688.5n {vdd} 7750n {vdd} 7751n 0 7812.5n 0 7813.5n {vdd}
+ 8562.5n {vdd} 8563.5n 0 8625n 0 8626n {vdd} 8687.5n {vdd} 8688.5n 0 8750n 0 8751n {vdd}
+ 8812.5n {vdd} 8813.5n 0 9562.5n 0 9563.5n {vdd} 9625n {vdd} 9626n 0 9687.5n 0 9688.5n {vdd}
+ 9750n {vdd} 9751n 0 9812.5n 0 9813.5n {vdd} 10562.5n {vdd} 10563.5n 0 10625n 0 10626n {vdd}
+ 10687.5n {vdd} 10688.5n 0 10750n 0 10751n {vdd} 10812.5n {vdd} 10813.5n 0 11562.5n 0
+ 11563.5n {vdd} 11625n {vdd} 11626n 0 11687.5n 0 11688.5n {vdd} 11750n {vdd} 11751n 0
+ 11812.5n 0 11813.5n {vdd} 12562.5n {vdd} 12563.5n 0 12625n 0 12626n {vdd} 12687.5n {vdd}
+ 12688.5n 0 12750n 0 12751n {vdd} 12812.5n {vdd} 12813.5n 0 13562.5n 0 13563.5n {vdd}
+ 13625n {vdd} 13626n 0 13687.5n 0 13688.5n {vdd} 13750n {vdd} 13751n 0 13812.5n 0
+ 13813.5n {vdd} 14562.5n {vdd} 14563.5n 0 14625n 0 14626n {vdd} 14687.5n {vdd} 14688.5n 0
+ 14750n 0 14751n {vdd} 14812.5n {vdd} 14813.5n 0 15562.5n 0 15563.5n {vdd} 15625n {vdd}
+ 15626n 0 15687.5n 0 15688.5n {vdd} 15750n {vdd} 15751n 0 15812.5n 0 15813.5n {vdd}
+ 16562.5n {vdd} 16563.5n 0 16625n 0 16626n {vdd} 16687.5n {vdd} 16688.5n 0 16750n 0
+ 16751n {vdd} 16812.5n {vdd} 16813.5n 0 17562.5n 0 17563.5n {vdd} 17625n {vdd} 17626n 0
+ 17687.5n 0 17688.5n {vdd} 17750n {vdd} 17751n 0 17812.5n 0 17813.5n {vdd} 18562.5n {vdd}
+ 18563.5n 0 18625n 0 18626n {vdd} 18687.5n {vdd} 18688.5n 0 18750n 0 18751n {vdd}
+ 18812.5n {vdd} 18813.5n 0 19562.5n 0 19563.5n {vdd} 19625n {vdd} 19626n 0 19687.5n 0
+ 19688.5n {vdd} 19750n {vdd} 19751n 0 19812.5n 0 19813.5n {vdd} 20562.5n {vdd} 20563.5n 0
+ 20625n 0 20626n {vdd} 20687.5n {vdd} 20688.5n 0 20750n 0 20751n {vdd} 20812.5n {vdd}
+ 20813.5n 0 21562.5n 0 21563.5n {vdd} 21625n {vdd} 21626n 0 21687.5n 0 21688.5n {vdd}
+ 21750n {vdd} 21751n 0 21812.5n 0 21813.5n {vdd} 22562.5n {vdd} 22563.5n 0 22625n 0
+ 22626n {vdd} 22687.5n {vdd} 22688.5n 0 22750n 0 22751n {vdd} 22812.5n {vdd} 22813.5n 0
+ 23562.5n 0 23563.5n {vdd} 23625n {vdd} 23626n 0 23687.5n 0 23688.5n {vdd} 23750n {vdd}
+ 23751n 0 23812.5n 0 23813.5n {vdd}
+ )
vsbp3 sbp3_src 0 pwl(0n {vdd} 625n {vdd} 626n 0 875n 0 876n {vdd} 2625n {vdd} 2626n 0 2875n 0 2876n {vdd}
+ 4625n {vdd} 4626n 0 4875n 0 4876n {vdd} 5625n {vdd} 5626n 0 5875n 0 5876n {vdd} 7625n {vdd}
+ 7626n 0 7875n 0 7876n {vdd} 9625n {vdd} 9626n 0 9875n 0 9876n {vdd} 11625n {vdd} 11626n 0
+ 11875n 0 11876n {vdd} 12625n {vdd} 12626n 0 12875n 0 12876n {vdd} 14625n {vdd} 14626n 0
+ 14875n 0 14876n {vdd} 16625n {vdd} 16626n 0 16875n 0 16876n {vdd} 17625n {vdd} 17626n 0
+ 17875n 0 17876n {vdd} 19625n {vdd} 19626n 0 19875n 0 19876n {vdd} 21625n {vdd} 21626n 0
+ 21875n 0 21876n {vdd} 23625n {vdd} 23626n 0 23875n 0 23876n {vdd}
+ )
vsbp3_n sbp3_n_src 0 pwl(0n 0 625n 0 626n {vdd} 875n {vdd} 876n 0 2625n 0 2626n {vdd} 2875n {vdd} 2876n 0
+ 4625n 0 4626n {vdd} 4875n {vdd} 4876n 0 5625n 0 5626n {vdd} 5875n {vdd} 5876n 0 7625n 0
+ 7626n {vdd} 7875n {vdd} 7876n 0 9625n 0 9626n {vdd} 9875n {vdd} 9876n 0 11625n 0 11626n {vdd}
+ 11875n {vdd} 11876n 0 12625n 0 12626n {vdd} 12875n {vdd} 12876n 0 14625n 0 14626n {vdd}
+ 14875n {vdd} 14876n 0 16625n 0 16626n {vdd} 16875n {vdd} 16876n 0 17625n 0 17626n {vdd}
+ 17875n {vdd} 17876n 0 19625n 0 19626n {vdd} 19875n {vdd} 19876n 0 21625n 0 21626n {vdd}
+ 21875n {vdd} 21876n 0 23625n 0 23626n {vdd} 23875n {vdd} 23876n 0
+ )
vsbp2 sbp2_src 0 pwl(0n {vdd} 1687.5n {vdd} 1688.5n 0 1875n 0 1876n {vdd} 2687.5n {vdd} 2688.5n 0 2875n 0
+ 2876n {vdd} 3687.5n {vdd} 3688.5n 0 3875n 0 3876n {vdd} 5687.5n {vdd} 5688.5n 0 5875n 0
+ 5876n {vdd} 8687.5n {vdd} 8688.5n 0 8875n 0 8876n {vdd} 13687.5n {vdd} 13688.5n 0 13875n 0
+ 13876n {vdd} 14687.5n {vdd} 14688.5n 0 14875n 0 14876n {vdd} 15687.5n {vdd} 15688.5n 0
+ 15875n 0 15876n {vdd} 17687.5n {vdd} 17688.5n 0 17875n 0 17876n {vdd} 18687.5n {vdd}
+ 18688.5n 0 18875n 0 18876n {vdd} 20687.5n {vdd} 20688.5n 0 20875n 0 20876n {vdd}
+ 21687.5n {vdd} 21688.5n 0 21875n 0 21876n {vdd} 22687.5n {vdd} 22688.5n 0 22875n 0
+ 22876n {vdd} 23687.5n {vdd} 23688.5n 0 23875n 0 23876n {vdd}
+ )
vsbp2_n sbp2_n_src 0 pwl(0n 0 1687.5n 0 1688.5n {vdd} 1875n {vdd} 1876n 0 2687.5n 0 2688.5n {vdd} 2875n {vdd}
+ 2876n 0 3687.5n 0 3688.5n {vdd} 3875n {vdd} 3876n 0 5687.5n 0 5688.5n {vdd} 5875n {vdd}
+ 5876n 0 8687.5n 0 8688.5n {vdd} 8875n {vdd} 8876n 0 13687.5n 0 13688.5n {vdd} 13875n {vdd}
+ 13876n 0 14687.5n 0 14688.5n {vdd} 14875n {vdd} 14876n 0 15687.5n 0 15688.5n {vdd}
+ 15875n {vdd} 15876n 0 17687.5n 0 17688.5n {vdd} 17875n {vdd} 17876n 0 18687.5n 0
+ 18688.5n {vdd} 18875n {vdd} 18876n 0 20687.5n 0 20688.5n {vdd} 20875n {vdd} 20876n 0
+ 21687.5n 0 21688.5n {vdd} 21875n {vdd} 21876n 0 22687.5n 0 22688.5n {vdd} 22875n {vdd}
+ 22876n 0 23687.5n 0 23688.5n {vdd} 23875n {vdd} 23876n 0
+ )
vsbp1 sbp1_src 0 pwl(0n {vdd} 1750n {vdd} 1751n 0 1875n 0 1876n {vdd} 5750n {vdd} 5751n 0 5875n 0 5876n {vdd}
+ 6750n {vdd} 6751n 0 6875n 0 6876n {vdd} 7750n {vdd} 7751n 0 7875n 0 7876n {vdd} 8750n {vdd}
+ 8751n 0 8875n 0 8876n {vdd} 9750n {vdd} 9751n 0 9875n 0 9876n {vdd} 15750n {vdd} 15751n 0
+ 15875n 0 15876n {vdd} 17750n {vdd} 17751n 0 17875n 0 17876n {vdd} 19750n {vdd} 19751n 0
+ 19875n 0 19876n {vdd} 20750n {vdd} 20751n 0 20875n 0 20876n {vdd} 21750n {vdd} 21751n 0
+ 21875n 0 21876n {vdd} 22750n {vdd} 22751n 0 22875n 0 22876n {vdd}
+ )
vsbp1_n sbp1_n_src 0 pwl(0n 0 1750n 0 1751n {vdd} 1875n {vdd} 1876n 0 5750n 0 5751n {vdd} 5875n {vdd} 5876n 0
+ 6750n 0 6751n {vdd} 6875n {vdd} 6876n 0 7750n 0 7751n {vdd} 7875n {vdd} 7876n 0 8750n 0
+ 8751n {vdd} 8875n {vdd} 8876n 0 9750n 0 9751n {vdd} 9875n {vdd} 9876n 0 15750n 0 15751n {vdd}
+ 15875n {vdd} 15876n 0 17750n 0 17751n {vdd} 17875n {vdd} 17876n 0 19750n 0 19751n {vdd}
+ 19875n {vdd} 19876n 0 20750n 0 20751n {vdd} 20875n {vdd} 20876n 0 21750n 0 21751n {vdd}
+ 21875n {vdd} 21876n 0 22750n 0 22751n {vdd} 22875n {vdd} 22876n 0
+ )
vsbp0 sbp0_src 0 pwl(0n {vdd} 812.5n {vdd} 813.5n 0 875n 0 876n {vdd} 1812.5n {vdd} 1813.5n 0 1875n 0
+ 1876n {vdd} 3812.5n {vdd} 3813.5n 0 3875n 0 3876n {vdd} 6812.5n {vdd} 6813.5n 0 6875n 0
+ 6876n {vdd} 8812.5n {vdd} 8813.5n 0 8875n 0 8876n {vdd} 9812.5n {vdd} 9813.5n 0 9875n 0
+ 9876n {vdd} 12812.5n {vdd} 12813.5n 0 12875n 0 12876n {vdd} 14812.5n {vdd} 14813.5n 0
+ 14875n 0 14876n {vdd} 20812.5n {vdd} 20813.5n 0 20875n 0 20876n {vdd} 21812.5n {vdd}
+ 21813.5n 0 21875n 0 21876n {vdd}
+ )
vsbp0_n sbp0_n_src 0 pwl(0n 0 812.5n 0 813.5n {vdd} 875n {vdd} 876n 0 1812.5n 0 1813.5n {vdd} 1875n {vdd}
+ 1876n 0 3812.5n 0 3813.5n {vdd} 3875n {vdd} 3876n 0 6812.5n 0 6813.5n {vdd} 6875n {vdd}
+ 6876n 0 8812.5n 0 8813.5n {vdd} 8875n {vdd} 8876n 0 9812.5n 0 9813.5n {vdd} 9875n {vdd}
+ 9876n 0 12812.5n 0 12813.5n {vdd} 12875n {vdd} 12876n 0 14812.5n 0 14813.5n {vdd}
+ 14875n {vdd} 14876n 0 20812.5n 0 20813.5n {vdd} 20875n {vdd} 20876n 0 21812.5n 0
+ 21813.5n {vdd} 21875n {vdd} 21876n 0
+ )
vsbn3 sbn3_src 0 pwl(0n {vdd} 1625n {vdd} 1626n 0 1875n 0 1876n {vdd} 3625n {vdd} 3626n 0 3875n 0 3876n {vdd}
+ 6625n {vdd} 6626n 0 6875n 0 6876n {vdd} 8625n {vdd} 8626n 0 8875n 0 8876n {vdd}
+ 10625n {vdd} 10626n 0 10875n 0 10876n {vdd} 13625n {vdd} 13626n 0 13875n 0 13876n {vdd}
+ 15625n {vdd} 15626n 0 15875n 0 15876n {vdd} 18625n {vdd} 18626n 0 18875n 0 18876n {vdd}
+ 20625n {vdd} 20626n 0 20875n 0 20876n {vdd} 22625n {vdd} 22626n 0 22875n 0 22876n {vdd}
+ )
vsbn3_n sbn3_n_src 0 pwl(0n 0 1625n 0 1626n {vdd} 1875n {vdd} 1876n 0 3625n 0 3626n {vdd} 3875n {vdd} 3876n 0
+ 6625n 0 6626n {vdd} 6875n {vdd} 6876n 0 8625n 0 8626n {vdd} 8875n {vdd} 8876n 0
+ 10625n 0 10626n {vdd} 10875n {vdd} 10876n 0 13625n 0 13626n {vdd} 13875n {vdd} 13876n 0
+ 15625n 0 15626n {vdd} 15875n {vdd} 15876n 0 18625n 0 18626n {vdd} 18875n {vdd} 18876n 0
+ 20625n 0 20626n {vdd} 20875n {vdd} 20876n 0 22625n 0 22626n {vdd} 22875n {vdd} 22876n 0
+ )
vsbn2 sbn2_src 0 pwl(0n {vdd} 687.5n {vdd} 688.5n 0 875n 0 876n {vdd} 4687.5n {vdd} 4688.5n 0 4875n 0
+ 4876n {vdd} 6687.5n {vdd} 6688.5n 0 6875n 0 6876n {vdd} 7687.5n {vdd} 7688.5n 0 7875n 0
+ 7876n {vdd} 9687.5n {vdd} 9688.5n 0 9875n 0 9876n {vdd} 10687.5n {vdd} 10688.5n 0 10875n 0
+ 10876n {vdd} 11687.5n {vdd} 11688.5n 0 11875n 0 11876n {vdd} 12687.5n {vdd} 12688.5n 0
+ 12875n 0 12876n {vdd} 16687.5n {vdd} 16688.5n 0 16875n 0 16876n {vdd} 19687.5n {vdd}
+ 19688.5n 0 19875n 0 19876n {vdd}
+ )
vsbn2_n sbn2_n_src 0 pwl(0n 0 687.5n 0 688.5n {vdd} 875n {vdd} 876n 0 4687.5n 0 4688.5n {vdd} 4875n {vdd}
+ 4876n 0 6687.5n 0 6688.5n {vdd} 6875n {vdd} 6876n 0 7687.5n 0 7688.5n {vdd} 7875n {vdd}
+ 7876n 0 9687.5n 0 9688.5n {vdd} 9875n {vdd} 9876n 0 10687.5n 0 10688.5n {vdd} 10875n {vdd}
+ 10876n 0 11687.5n 0 11688.5n {vdd} 11875n {vdd} 11876n 0 12687.5n 0 12688.5n {vdd}
+ 12875n {vdd} 12876n 0 16687.5n 0 16688.5n {vdd} 16875n {vdd} 16876n 0 19687.5n 0
+ 19688.5n {vdd} 19875n {vdd} 19876n 0
+ )
vsbn1 sbn1_src 0 pwl(0n {vdd} 750n {vdd} 751n 0 875n 0 876n {vdd} 2750n {vdd} 2751n 0 2875n 0 2876n {vdd}
+ 3750n {vdd} 3751n 0 3875n 0 3876n {vdd} 4750n {vdd} 4751n 0 4875n 0 4876n {vdd}
+ 10750n {vdd} 10751n 0 10875n 0 10876n {vdd} 11750n {vdd} 11751n 0 11875n 0 11876n {vdd}
+ 12750n {vdd} 12751n 0 12875n 0 12876n {vdd} 13750n {vdd} 13751n 0 13875n 0 13876n {vdd}
+ 14750n {vdd} 14751n 0 14875n 0 14876n {vdd} 16750n {vdd} 16751n 0 16875n 0 16876n {vdd}
+ 18750n {vdd} 18751n 0 18875n 0 18876n {vdd} 23750n {vdd} 23751n 0 23875n 0 23876n {vdd}
+ )
vsbn1_n sbn1_n_src 0 pwl(0n 0 750n 0 751n {vdd} 875n {vdd} 876n 0 2750n 0 2751n {vdd} 2875n {vdd} 2876n 0
+ 3750n 0 3751n {vdd} 3875n {vdd} 3876n 0 4750n 0 4751n {vdd} 4875n {vdd} 4876n 0
+ 10750n 0 10751n {vdd} 10875n {vdd} 10876n 0 11750n 0 11751n {vdd} 11875n {vdd} 11876n 0
+ 12750n 0 12751n {vdd} 12875n {vdd} 12876n 0 13750n 0 13751n {vdd} 13875n {vdd} 13876n 0
+ 14750n 0 14751n {vdd} 14875n {vdd} 14876n 0 16750n 0 16751n {vdd} 16875n {vdd} 16876n 0
+ 18750n 0 18751n {vdd} 18875n {vdd} 18876n 0 23750n 0 23751n {vdd} 23875n {vdd} 23876n 0
+ )
vsbn0 sbn0_src 0 pwl(0n {vdd} 2812.5n {vdd} 2813.5n 0 2875n 0 2876n {vdd} 4812.5n {vdd} 4813.5n 0 4875n 0
+ 4876n {vdd} 5812.5n {vdd} 5813.5n 0 5875n 0 5876n {vdd} 7812.5n {vdd} 7813.5n 0 7875n 0
+ 7876n {vdd} 10812.5n {vdd} 10813.5n 0 10875n 0 10876n {vdd} 11812.5n {vdd} 11813.5n 0
+ 11875n 0 11876n {vdd} 13812.5n {vdd} 13813.5n 0 13875n 0 13876n {vdd} 15812.5n {vdd}
+ 15813.5n 0 15875n 0 15876n {vdd} 16812.5n {vdd} 16813.5n 0 16875n 0 16876n {vdd}
+ 17812.5n {vdd} 17813.5n 0 17875n 0 17876n {vdd} 18812.5n {vdd} 18813.5n 0 18875n 0
+ 18876n {vdd} 19812.5n {vdd} 19813.5n 0 19875n 0 19876n {vdd} 22812.5n {vdd} 22813.5n 0
+ 22875n 0 22876n {vdd} 23812.5n {vdd} 23813.5n 0 23875n 0 23876n {vdd}
+ )
vsbn0_n sbn0_n_src 0 pwl(0n 0 2812.5n 0 2813.5n {vdd} 2875n {vdd} 2876n 0 4812.5n 0 4813.5n {vdd} 4875n {vdd}
+ 4876n 0 5812.5n 0 5813.5n {vdd} 5875n {vdd} 5876n 0 7812.5n 0 7813.5n {vdd} 7875n {vdd}
+ 7876n 0 10812.5n 0 10813.5n {vdd} 10875n {vdd} 10876n 0 11812.5n 0 11813.5n {vdd}
+ 11875n {vdd} 11876n 0 13812.5n 0 13813.5n {vdd} 13875n {vdd} 13876n 0 15812.5n 0
+ 15813.5n {vdd} 15875n {vdd} 15876n 0 16812.5n 0 16813.5n {vdd} 16875n {vdd} 16876n 0
+ 17812.5n 0 17813.5n {vdd} 17875n {vdd} 17876n 0 18812.5n 0 18813.5n {vdd} 18875n {vdd}
+ 18876n 0 19812.5n 0 19813.5n {vdd} 19875n {vdd} 19876n 0 22812.5n 0 22813.5n {vdd}
+ 22875n {vdd} 22876n 0 23812.5n 0 23813.5n {vdd} 23875n {vdd} 23876n 0
+ )
rsmp smp_src smp 1k
rck ck_src ckc 1k
rsbp3 sbp3_src sbp3 1k
rsbp2 sbp2_src sbp2 1k
rsbp1 sbp1_src sbp1 1k
rsbp0 sbp0_src sbp0 1k
rsbn3 sbn3_src sbn3 1k
rsbn2 sbn2_src sbn2 1k
rsbn1 sbn1_src sbn1 1k
rsbn0 sbn0_src sbn0 1k
rsmp_n smp_n_src smp_n 1k
rck_n ck_n_src ckc_n 1k
rsbp3_n sbp3_n_src sbp3_n 1k
rsbp2_n sbp2_n_src sbp2_n 1k
rsbp1_n sbp1_n_src sbp1_n 1k
rsbp0_n sbp0_n_src sbp0_n 1k
rsbn3_n sbn3_n_src sbn3_n 1k
rsbn2_n sbn2_n_src sbn2_n 1k
rsbn1_n sbn1_n_src sbn1_n 1k
rsbn0_n sbn0_n_src sbn0_n 1k

xarray lop lon topp topn smp smp_n sbp3 sbp2 sbp1 sbp0 sbn3 sbn2 sbn1 sbn0
+ sbp3_n sbp2_n sbp1_n sbp0_n sbn3_n sbn2_n sbn1_n sbn0_n vref vdda 0 sar_array
xcomp topp topn ckc ckc_n comp vdda 0 comparator

* channel wire loads
xwtopp topp 0 cparasitic c=8f
xwtopn topn 0 cparasitic c=8f
xwcomp comp 0 cparasitic c=5f
xwckc ckc 0 cparasitic c=5f
xwckcn ckc_n 0 cparasitic c=5f
xwsmp smp 0 cparasitic c=8f
xwsmpn smp_n 0 cparasitic c=8f

.tran 0.1n 24.5u 0 2n

.control
save v(comp) v(ckc)
run
let end_us = time[length(time) - 1] * 1e6
echo "end_us = $&end_us"
let points = length(time)
echo "time_points = $&points"
.endc

.end
