Corners and crossings of 2026-12-20
===================================

Written by scripts/corners.tcl (make corners) at commit beb54f1, on the schematic of every block but the input array, which is extracted. Each section is the output of one signoff call, failures included.
This record holds the crossings only (make crossings): the locked corners and mismatch samples come from a whole signoff run.

Crossing ss_1v08_85c (ss_cold with --at temp=85)
------------------------------------------------

::

   noise ss_cold temp=85.0: vn_nv=80.291
   stability ss_cold temp=85.0: az_pm_deg=101.6, az_dc_gain_db=29.29, az_ugf_mhz=0.6657, cmfb_pm_deg=88.66, cmfb_dc_gain_db=63.63, cmfb_ugf_mhz=0.3948
   headroom ss_cold temp=85.0: gm_side_us=21.389, vds_margin_mv=28.924, rout_mohm=115.8
   gm_loop ss_cold temp=85.0: d0=-6.0439e-12, d1=2.9122e-10, d2=-1.7099e-07, d3=0.0050987, d4=0.010424, d7=0.057841, d8=0.058294, d10=0.057951, d8w=0.058412, cmmax=0.0063488, cmmin=-0.00038193, pavg=2.8903e-06, vtrep_ramp=0.70327, vtrep_end=0.70433, cmpre=-0.010332, cmpost=0.038397, cmlate=-0.0065663, toppa=0.52439, toppb=0.5184, topna=0.46789, topnb=0.46189, vrefv=0.099992, k=0.86999, droop_pct=0.063455, droop_signed_pct=-0.063455, droop_hold_pct=-0.20277, lop_cm_mv=6.3488, power_uw=2.8903, drift_lsb=-2.8589e-05, sar_lsb_mv=5.9912 and 4 more
   headroom ss_cold temp=85.0 vdd=1.08: gm_side_us=21.389, vds_margin_mv=28.924, rout_mohm=115.8
   headroom ss_cold temp=85.0 vdd=1.32: gm_side_us=22.731, vds_margin_mv=36.518, rout_mohm=109.77
   gm_loop ss_cold temp=85.0 vdd=1.08: d0=-6.0439e-12, d1=2.9122e-10, d2=-1.7099e-07, d3=0.0050987, d4=0.010424, d7=0.057841, d8=0.058294, d10=0.057951, d8w=0.058412, cmmax=0.0063488, cmmin=-0.00038193, pavg=2.8903e-06, vtrep_ramp=0.70327, vtrep_end=0.70433, cmpre=-0.010332, cmpost=0.038397, cmlate=-0.0065663, toppa=0.52439, toppb=0.5184, topna=0.46789, topnb=0.46189, vrefv=0.099992, k=0.86999, droop_pct=0.063455, droop_signed_pct=-0.063455, droop_hold_pct=-0.20277, lop_cm_mv=6.3488, power_uw=2.8903, drift_lsb=-2.8589e-05, sar_lsb_mv=5.9912 and 4 more
   gm_loop ss_cold temp=85.0 vdd=1.32: d0=-1.0992e-12, d1=-1.2538e-10, d2=-1.7527e-07, d3=0.005552, d4=0.011335, d7=0.062782, d8=0.063255, d10=0.062897, d8w=0.063473, cmmax=0.0056858, cmmin=-0.00051312, pavg=3.8628e-06, vtrep_ramp=0.93949, vtrep_end=0.94053, cmpre=-0.012335, cmpost=0.035997, cmlate=-0.0082431, toppa=0.52501, toppb=0.51902, topna=0.46363, topnb=0.45764, vrefv=0.099991, k=0.94597, droop_pct=0.061015, droop_signed_pct=-0.061015, droop_hold_pct=-0.34448, lop_cm_mv=5.6858, power_uw=3.8628, drift_lsb=-2.9232e-05, sar_lsb_mv=5.9915 and 4 more
   comparator ss_cold temp=85.0: decide_ns=30.479, power_uw=0.62242, vin_min_mv=3.0046
   sar ss_cold temp=85.0: bit_errors=0, kickback_fc=0.11876, lsb_mv=5.972
   charge ss_cold temp=85.0: ratio_error_pct=0.038195, settle_ns=137.25, injection_uv=6.5599
   dac_settle ss_cold temp=85.0: settle_ns=29.234, iref_na=240.94
   row noise, met on the schematic: 80.2912 nV/rtHz (at most 120) at ss_cold temp=85.0
   row noise_stretch, missed on the schematic: 80.2912 nV/rtHz (at most 80) at ss_cold temp=85.0
   row az_stability, met on the schematic: 101.6 deg (at least 45) at ss_cold temp=85.0
   row cmfb_stability, met on the schematic: 88.66 deg (at least 45) at ss_cold temp=85.0
   row headroom_vds, met on the schematic: 28.9238 mV (at least 0) at ss_cold temp=85.0
   row lop_resistance, met on the schematic: 115.796 MOhm (at least 100) at ss_cold temp=85.0
   row integrator_loss, met on the schematic: 0.0634552 % (at most 0.5) at ss_cold temp=85.0
   row loop_gain, met on the schematic: 0.869994 (at least 0.8, at most 1.2) at ss_cold temp=85.0
   row cm_refresh, met on the schematic: 6.56633 mV (at most 20) at ss_cold temp=85.0
   row cm_kick, met on the schematic: 48.7297 mV (at least 40) at ss_cold temp=85.0
   row headroom_vds_crossed, met on the schematic: 28.9238 mV (at least 0) at ss_cold temp=85.0 vdd=1.08; 2 values from 28.924 to 36.518
   row lop_resistance_crossed, met on the schematic: 109.774 MOhm (at least 100) at ss_cold temp=85.0 vdd=1.32; 2 values from 109.77 to 115.8
   row integrator_loss_crossed, met on the schematic: 0.0634552 % (at most 0.5) at ss_cold temp=85.0 vdd=1.08; 2 values from 0.061015 to 0.063455
   row loop_gain_crossed, met on the schematic: 0.869994 (at least 0.8, at most 1.2) at ss_cold temp=85.0 vdd=1.08; 2 values from 0.86999 to 0.94597
   row cm_refresh_crossed, met on the schematic: 8.24307 mV (at most 20) at ss_cold temp=85.0 vdd=1.32; 2 values from 6.5663 to 8.2431
   row cm_kick_crossed, met on the schematic: 48.3321 mV (at least 40) at ss_cold temp=85.0 vdd=1.32; 2 values from 48.332 to 48.73
   row comparator_decision, met on the schematic: 30.4794 ns (at most 45) at ss_cold temp=85.0
   row sar_decisions, met on the schematic: 0 count (at most 0) at ss_cold temp=85.0
   row sar_kickback, met on the schematic: 0.118757 fC (at most 1.5) at ss_cold temp=85.0
   row input_ratio, met on the schematic: 0.0381952 % (at most 0.2) at ss_cold temp=85.0
   row input_injection, met on the schematic: 6.55993 uV (at most 300) at ss_cold temp=85.0
   row dac_settling, met on the schematic: 29.2339 ns (at most 30) at ss_cold temp=85.0
   Not a sign-off. Schematic of input_driver, bias, gm, loop_filter, sar_array and 2 more; runs in build/corners/ss_1v08_85c/spec

Crossing ss_1v32_0c (ss_cold with --at vdd=1.32)
------------------------------------------------

::

   noise ss_cold vdd=1.32: vn_nv=65.336
   stability ss_cold vdd=1.32: az_pm_deg=90.76, az_dc_gain_db=31.46, az_ugf_mhz=0.9912, cmfb_pm_deg=88.48, cmfb_dc_gain_db=70.26, cmfb_ugf_mhz=0.3569
   headroom ss_cold vdd=1.32: gm_side_us=23.505, vds_margin_mv=23.96, rout_mohm=145.96
   gm_loop ss_cold vdd=1.32: d0=-2.049e-12, d1=-8.8579e-10, d2=-2.7651e-07, d3=0.0059704, d4=0.012128, d7=0.067001, d8=0.067359, d10=0.067017, d8w=0.067573, cmmax=0.0015752, cmmin=-0.00058774, pavg=2.9836e-06, vtrep_ramp=0.89582, vtrep_end=0.89659, cmpre=-0.01247, cmpost=0.038379, cmlate=-0.0096442, toppa=0.52495, toppb=0.51896, topna=0.4594, topnb=0.45341, vrefv=0.099992, k=1.012, droop_pct=0.0082212, droop_signed_pct=-0.0082212, droop_hold_pct=-0.3177, lop_cm_mv=1.5752, power_uw=2.9836, drift_lsb=-4.5992e-05, sar_lsb_mv=5.9928 and 4 more
   headroom ss_cold temp=0 vdd=1.32: gm_side_us=23.505, vds_margin_mv=23.96, rout_mohm=145.96
   headroom ss_cold temp=85 vdd=1.32: gm_side_us=22.731, vds_margin_mv=36.518, rout_mohm=109.77
   gm_loop ss_cold temp=0 vdd=1.32: d0=-2.049e-12, d1=-8.8579e-10, d2=-2.7651e-07, d3=0.0059704, d4=0.012128, d7=0.067001, d8=0.067359, d10=0.067017, d8w=0.067573, cmmax=0.0015752, cmmin=-0.00058774, pavg=2.9836e-06, vtrep_ramp=0.89582, vtrep_end=0.89659, cmpre=-0.01247, cmpost=0.038379, cmlate=-0.0096442, toppa=0.52495, toppb=0.51896, topna=0.4594, topnb=0.45341, vrefv=0.099992, k=1.012, droop_pct=0.0082212, droop_signed_pct=-0.0082212, droop_hold_pct=-0.3177, lop_cm_mv=1.5752, power_uw=2.9836, drift_lsb=-4.5992e-05, sar_lsb_mv=5.9928 and 4 more
   gm_loop ss_cold temp=85 vdd=1.32: d0=-1.0992e-12, d1=-1.2538e-10, d2=-1.7527e-07, d3=0.005552, d4=0.011335, d7=0.062782, d8=0.063255, d10=0.062897, d8w=0.063473, cmmax=0.0056858, cmmin=-0.00051312, pavg=3.8628e-06, vtrep_ramp=0.93949, vtrep_end=0.94053, cmpre=-0.012335, cmpost=0.035997, cmlate=-0.0082431, toppa=0.52501, toppb=0.51902, topna=0.46363, topnb=0.45764, vrefv=0.099991, k=0.94597, droop_pct=0.061015, droop_signed_pct=-0.061015, droop_hold_pct=-0.34448, lop_cm_mv=5.6858, power_uw=3.8628, drift_lsb=-2.9232e-05, sar_lsb_mv=5.9915 and 4 more
   comparator ss_cold vdd=1.32: decide_ns=29.948, power_uw=0.95551, vin_min_mv=3.0046
   sar ss_cold vdd=1.32: bit_errors=0, kickback_fc=0.099004, lsb_mv=5.9732
   charge ss_cold vdd=1.32: ratio_error_pct=0.038457, settle_ns=130.44, injection_uv=5.3428
   dac_settle ss_cold vdd=1.32: settle_ns=17.675, iref_na=240.34
   row noise, met on the schematic: 65.3356 nV/rtHz (at most 120) at ss_cold vdd=1.32
   row noise_stretch, met on the schematic: 65.3356 nV/rtHz (at most 80) at ss_cold vdd=1.32
   row az_stability, met on the schematic: 90.76 deg (at least 45) at ss_cold vdd=1.32
   row cmfb_stability, met on the schematic: 88.48 deg (at least 45) at ss_cold vdd=1.32
   row headroom_vds, met on the schematic: 23.9605 mV (at least 0) at ss_cold vdd=1.32
   row lop_resistance, met on the schematic: 145.956 MOhm (at least 100) at ss_cold vdd=1.32
   row integrator_loss, met on the schematic: 0.00822121 % (at most 0.5) at ss_cold vdd=1.32
   row loop_gain, met on the schematic: 1.01198 (at least 0.8, at most 1.2) at ss_cold vdd=1.32
   row cm_refresh, met on the schematic: 9.64419 mV (at most 20) at ss_cold vdd=1.32
   row cm_kick, met on the schematic: 50.8487 mV (at least 40) at ss_cold vdd=1.32
   row headroom_vds_crossed, met on the schematic: 23.9605 mV (at least 0) at ss_cold temp=0 vdd=1.32; 2 values from 23.96 to 36.518
   row lop_resistance_crossed, met on the schematic: 109.774 MOhm (at least 100) at ss_cold temp=85 vdd=1.32; 2 values from 109.77 to 145.96
   row integrator_loss_crossed, met on the schematic: 0.0610153 % (at most 0.5) at ss_cold temp=85 vdd=1.32; 2 values from 0.0082212 to 0.061015
   row loop_gain_crossed, met on the schematic: 0.945967 (at least 0.8, at most 1.2) at ss_cold temp=85 vdd=1.32; 2 values from 0.94597 to 1.012
   row cm_refresh_crossed, met on the schematic: 9.64419 mV (at most 20) at ss_cold temp=0 vdd=1.32; 2 values from 8.2431 to 9.6442
   row cm_kick_crossed, met on the schematic: 48.3321 mV (at least 40) at ss_cold temp=85 vdd=1.32; 2 values from 48.332 to 50.849
   row comparator_decision, met on the schematic: 29.948 ns (at most 45) at ss_cold vdd=1.32
   row sar_decisions, met on the schematic: 0 count (at most 0) at ss_cold vdd=1.32
   row sar_kickback, met on the schematic: 0.0990045 fC (at most 1.5) at ss_cold vdd=1.32
   row input_ratio, met on the schematic: 0.0384571 % (at most 0.2) at ss_cold vdd=1.32
   row input_injection, met on the schematic: 5.34276 uV (at most 300) at ss_cold vdd=1.32
   row dac_settling, met on the schematic: 17.6749 ns (at most 30) at ss_cold vdd=1.32
   Not a sign-off. Schematic of input_driver, bias, gm, loop_filter, sar_array and 2 more; runs in build/corners/ss_1v32_0c/spec

Crossing ff_1v08_85c (ff_hot with --at vdd=1.08)
------------------------------------------------

::

   noise ff_hot vdd=1.08: vn_nv=83.211
   stability ff_hot vdd=1.08: az_pm_deg=96.59, az_dc_gain_db=21.43, az_ugf_mhz=0.6982, cmfb_pm_deg=88.31, cmfb_dc_gain_db=57.14, cmfb_ugf_mhz=0.4403
   headroom ff_hot vdd=1.08: gm_side_us=20.935, vds_margin_mv=28.163, rout_mohm=120.51
   gm_loop ff_hot vdd=1.08: d0=-5.6763e-12, d1=-3.1974e-10, d2=-1.7879e-07, d3=0.0058369, d4=0.011926, d7=0.066172, d8=0.066659, d10=0.066184, d8w=0.066879, cmmax=0.0055174, cmmin=-0.00052455, pavg=2.9419e-06, vtrep_ramp=0.80211, vtrep_end=0.8031, cmpre=-0.013575, cmpost=0.046043, cmlate=-0.0097407, toppa=0.52577, toppb=0.51978, topna=0.46149, topnb=0.45551, vrefv=0.099992, k=0.99627, droop_pct=0.0066162, droop_signed_pct=-0.0066162, droop_hold_pct=-0.32989, lop_cm_mv=5.5174, power_uw=2.9419, drift_lsb=-2.9815e-05, sar_lsb_mv=5.9858 and 4 more
   headroom ff_hot temp=0 vdd=1.08: gm_side_us=20.731, vds_margin_mv=16.56, rout_mohm=191.87
   headroom ff_hot temp=85 vdd=1.08: gm_side_us=20.935, vds_margin_mv=28.163, rout_mohm=120.51
   gm_loop ff_hot temp=0 vdd=1.08: d0=-3.1387e-12, d1=-8.2387e-11, d2=-2.8988e-07, d3=0.0060757, d4=0.012357, d7=0.068429, d8=0.068822, d10=0.06846, d8w=0.069058, cmmax=0.0013621, cmmin=-0.0005321, pavg=2.1875e-06, vtrep_ramp=0.75649, vtrep_end=0.75722, cmpre=-0.012646, cmpost=0.050031, cmlate=-0.01011, toppa=0.52588, toppb=0.51989, topna=0.45874, topnb=0.45275, vrefv=0.099993, k=1.0315, droop_pct=0.015521, droop_signed_pct=-0.015521, droop_hold_pct=-0.34189, lop_cm_mv=1.3621, power_uw=2.1875, drift_lsb=-4.8378e-05, sar_lsb_mv=5.9902 and 4 more
   gm_loop ff_hot temp=85 vdd=1.08: d0=-5.6763e-12, d1=-3.1974e-10, d2=-1.7879e-07, d3=0.0058369, d4=0.011926, d7=0.066172, d8=0.066659, d10=0.066184, d8w=0.066879, cmmax=0.0055174, cmmin=-0.00052455, pavg=2.9419e-06, vtrep_ramp=0.80211, vtrep_end=0.8031, cmpre=-0.013575, cmpost=0.046043, cmlate=-0.0097407, toppa=0.52577, toppb=0.51978, topna=0.46149, topnb=0.45551, vrefv=0.099992, k=0.99627, droop_pct=0.0066162, droop_signed_pct=-0.0066162, droop_hold_pct=-0.32989, lop_cm_mv=5.5174, power_uw=2.9419, drift_lsb=-2.9815e-05, sar_lsb_mv=5.9858 and 4 more
   comparator ff_hot vdd=1.08: decide_ns=15.072, power_uw=0.64826, vin_min_mv=2.9954
   sar ff_hot vdd=1.08: bit_errors=0, kickback_fc=0.15328, lsb_mv=5.9627
   charge ff_hot vdd=1.08: ratio_error_pct=0.030431, settle_ns=125.16, injection_uv=4.0932
   dac_settle ff_hot vdd=1.08: settle_ns=21.026, iref_na=220.05
   row noise, met on the schematic: 83.211 nV/rtHz (at most 120) at ff_hot vdd=1.08
   row noise_stretch, missed on the schematic: 83.211 nV/rtHz (at most 80) at ff_hot vdd=1.08
   row az_stability, met on the schematic: 96.59 deg (at least 45) at ff_hot vdd=1.08
   row cmfb_stability, met on the schematic: 88.31 deg (at least 45) at ff_hot vdd=1.08
   row headroom_vds, met on the schematic: 28.1629 mV (at least 0) at ff_hot vdd=1.08
   row lop_resistance, met on the schematic: 120.507 MOhm (at least 100) at ff_hot vdd=1.08
   row integrator_loss, met on the schematic: 0.00661619 % (at most 0.5) at ff_hot vdd=1.08
   row loop_gain, met on the schematic: 0.996269 (at least 0.8, at most 1.2) at ff_hot vdd=1.08
   row cm_refresh, met on the schematic: 9.74066 mV (at most 20) at ff_hot vdd=1.08
   row cm_kick, met on the schematic: 59.6174 mV (at least 40) at ff_hot vdd=1.08
   row headroom_vds_crossed, met on the schematic: 16.5602 mV (at least 0) at ff_hot temp=0 vdd=1.08; 2 values from 16.56 to 28.163
   row lop_resistance_crossed, met on the schematic: 120.507 MOhm (at least 100) at ff_hot temp=85 vdd=1.08; 2 values from 120.51 to 191.87
   row integrator_loss_crossed, met on the schematic: 0.0155209 % (at most 0.5) at ff_hot temp=0 vdd=1.08; 2 values from 0.0066162 to 0.015521
   row loop_gain_crossed, met on the schematic: 1.03147 (at least 0.8, at most 1.2) at ff_hot temp=0 vdd=1.08; 2 values from 0.99627 to 1.0315
   row cm_refresh_crossed, met on the schematic: 10.1104 mV (at most 20) at ff_hot temp=0 vdd=1.08; 2 values from 9.7407 to 10.11
   row cm_kick_crossed, met on the schematic: 59.6174 mV (at least 40) at ff_hot temp=85 vdd=1.08; 2 values from 59.617 to 62.677
   row comparator_decision, met on the schematic: 15.0715 ns (at most 45) at ff_hot vdd=1.08
   row sar_decisions, met on the schematic: 0 count (at most 0) at ff_hot vdd=1.08
   row sar_kickback, met on the schematic: 0.153282 fC (at most 1.5) at ff_hot vdd=1.08
   row input_ratio, met on the schematic: 0.0304309 % (at most 0.2) at ff_hot vdd=1.08
   row input_injection, met on the schematic: 4.09319 uV (at most 300) at ff_hot vdd=1.08
   row dac_settling, met on the schematic: 21.0258 ns (at most 30) at ff_hot vdd=1.08
   Not a sign-off. Schematic of input_driver, bias, gm, loop_filter, sar_array and 2 more; runs in build/corners/ff_1v08_85c/spec

Crossing ff_1v32_0c (ff_hot with --at temp=0)
---------------------------------------------

::

   noise ff_hot temp=0.0: vn_nv=68.884
   stability ff_hot temp=0.0: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/corners/ff_1v32_0c/spec/stability/ff_hot_temp_0.0/run.log
   headroom ff_hot temp=0.0: gm_side_us=22.178, vds_margin_mv=22.245, rout_mohm=180.13
   gm_loop ff_hot temp=0.0: d0=-1.9323e-11, d1=-2.7532e-10, d2=-2.8244e-07, d3=0.0067222, d4=0.013656, d7=0.07555, d8=0.075952, d10=0.075549, d8w=0.076237, cmmax=0.00056448, cmmin=-0.00092081, pavg=2.9825e-06, vtrep_ramp=0.99346, vtrep_end=0.99418, cmpre=-0.015215, cmpost=0.047044, cmlate=-0.012469, toppa=0.52671, toppb=0.52072, topna=0.45275, topnb=0.44676, vrefv=0.099993, k=1.1398, droop_pct=2.3609e-05, droop_signed_pct=2.3609e-05, droop_hold_pct=-0.37629, lop_cm_mv=0.92081, power_uw=2.9825, drift_lsb=-4.7099e-05, sar_lsb_mv=5.9909 and 4 more
   headroom ff_hot temp=0.0 vdd=1.08: gm_side_us=20.731, vds_margin_mv=16.56, rout_mohm=191.87
   headroom ff_hot temp=0.0 vdd=1.32: gm_side_us=22.178, vds_margin_mv=22.245, rout_mohm=180.13
   gm_loop ff_hot temp=0.0 vdd=1.08: d0=-3.1387e-12, d1=-8.2387e-11, d2=-2.8988e-07, d3=0.0060757, d4=0.012357, d7=0.068429, d8=0.068822, d10=0.06846, d8w=0.069058, cmmax=0.0013621, cmmin=-0.0005321, pavg=2.1875e-06, vtrep_ramp=0.75649, vtrep_end=0.75722, cmpre=-0.012646, cmpost=0.050031, cmlate=-0.01011, toppa=0.52588, toppb=0.51989, topna=0.45874, topnb=0.45275, vrefv=0.099993, k=1.0315, droop_pct=0.015521, droop_signed_pct=-0.015521, droop_hold_pct=-0.34189, lop_cm_mv=1.3621, power_uw=2.1875, drift_lsb=-4.8378e-05, sar_lsb_mv=5.9902 and 4 more
   gm_loop ff_hot temp=0.0 vdd=1.32: d0=-1.9323e-11, d1=-2.7532e-10, d2=-2.8244e-07, d3=0.0067222, d4=0.013656, d7=0.07555, d8=0.075952, d10=0.075549, d8w=0.076237, cmmax=0.00056448, cmmin=-0.00092081, pavg=2.9825e-06, vtrep_ramp=0.99346, vtrep_end=0.99418, cmpre=-0.015215, cmpost=0.047044, cmlate=-0.012469, toppa=0.52671, toppb=0.52072, topna=0.45275, topnb=0.44676, vrefv=0.099993, k=1.1398, droop_pct=2.3609e-05, droop_signed_pct=2.3609e-05, droop_hold_pct=-0.37629, lop_cm_mv=0.92081, power_uw=2.9825, drift_lsb=-4.7099e-05, sar_lsb_mv=5.9909 and 4 more
   comparator ff_hot temp=0.0: decide_ns=10.234, power_uw=0.94727, vin_min_mv=2.9973
   sar ff_hot temp=0.0: bit_errors=0, kickback_fc=0.17119, lsb_mv=5.9635
   charge ff_hot temp=0.0: ratio_error_pct=0.046175, settle_ns=121.29, injection_uv=3.5778
   dac_settle ff_hot temp=0.0: settle_ns=14.291, iref_na=217.28
   row noise, met on the schematic: 68.8842 nV/rtHz (at most 120) at ff_hot temp=0.0
   row noise_stretch, met on the schematic: 68.8842 nV/rtHz (at most 80) at ff_hot temp=0.0
   row az_stability, not measured: 1 of 1 runs gave no value: at ff_hot temp=0.0, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/corners/ff_1v32_0c/spec/stability/ff_hot_temp_0.0/run.log
   row cmfb_stability, not measured: 1 of 1 runs gave no value: at ff_hot temp=0.0, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/corners/ff_1v32_0c/spec/stability/ff_hot_temp_0.0/run.log
   row headroom_vds, met on the schematic: 22.2448 mV (at least 0) at ff_hot temp=0.0
   row lop_resistance, met on the schematic: 180.129 MOhm (at least 100) at ff_hot temp=0.0
   row integrator_loss, met on the schematic: 2.36088e-05 % (at most 0.5) at ff_hot temp=0.0
   row loop_gain, met on the schematic: 1.1398 (at least 0.8, at most 1.2) at ff_hot temp=0.0
   row cm_refresh, met on the schematic: 12.469 mV (at most 20) at ff_hot temp=0.0
   row cm_kick, met on the schematic: 62.2589 mV (at least 40) at ff_hot temp=0.0
   row headroom_vds_crossed, met on the schematic: 16.5602 mV (at least 0) at ff_hot temp=0.0 vdd=1.08; 2 values from 16.56 to 22.245
   row lop_resistance_crossed, met on the schematic: 180.129 MOhm (at least 100) at ff_hot temp=0.0 vdd=1.32; 2 values from 180.13 to 191.87
   row integrator_loss_crossed, met on the schematic: 0.0155209 % (at most 0.5) at ff_hot temp=0.0 vdd=1.08; 2 values from 2.3609e-05 to 0.015521
   row loop_gain_crossed, met on the schematic: 1.1398 (at least 0.8, at most 1.2) at ff_hot temp=0.0 vdd=1.32; 2 values from 1.0315 to 1.1398
   row cm_refresh_crossed, met on the schematic: 12.469 mV (at most 20) at ff_hot temp=0.0 vdd=1.32; 2 values from 10.11 to 12.469
   row cm_kick_crossed, met on the schematic: 62.2589 mV (at least 40) at ff_hot temp=0.0 vdd=1.32; 2 values from 62.259 to 62.677
   row comparator_decision, met on the schematic: 10.2344 ns (at most 45) at ff_hot temp=0.0
   row sar_decisions, met on the schematic: 0 count (at most 0) at ff_hot temp=0.0
   row sar_kickback, met on the schematic: 0.171193 fC (at most 1.5) at ff_hot temp=0.0
   row input_ratio, met on the schematic: 0.0461747 % (at most 0.2) at ff_hot temp=0.0
   row input_injection, met on the schematic: 3.57784 uV (at most 300) at ff_hot temp=0.0
   row dac_settling, met on the schematic: 14.2906 ns (at most 30) at ff_hot temp=0.0
   Not a sign-off. Schematic of input_driver, bias, gm, loop_filter, sar_array and 2 more; runs in build/corners/ff_1v32_0c/spec

Crossing ff_passives_wcs (process ff vdd 1.32 temp 85 res wcs cap wcs hbt wcs)
------------------------------------------------------------------------------

::

   noise ff_passives_wcs: vn_nv=78.689
   stability ff_passives_wcs: az_pm_deg=95.52, az_dc_gain_db=21.93, az_ugf_mhz=0.6049, cmfb_pm_deg=88.55, cmfb_dc_gain_db=57.31, cmfb_ugf_mhz=0.39
   headroom ff_passives_wcs: gm_side_us=22.172, vds_margin_mv=35.306, rout_mohm=117.99
   gm_loop ff_passives_wcs: d0=-1.581e-12, d1=-9.5733e-11, d2=-1.5e-07, d3=0.0053663, d4=0.010964, d7=0.060842, d8=0.061296, d10=0.060939, d8w=0.061529, cmmax=0.0041008, cmmin=-0.00065585, pavg=3.9264e-06, vtrep_ramp=1.0388, vtrep_end=1.0398, cmpre=-0.014366, cmpost=0.034302, cmlate=-0.010867, toppa=0.52152, toppb=0.51553, topna=0.46203, topnb=0.45604, vrefv=0.099991, k=0.91536, droop_pct=0.05373, droop_signed_pct=-0.05373, droop_hold_pct=-0.3811, lop_cm_mv=4.1008, power_uw=3.9264, drift_lsb=-2.5028e-05, sar_lsb_mv=5.9892 and 4 more
   comparator ff_passives_wcs: decide_ns=14.194, power_uw=1.1959, vin_min_mv=2.9974
   sar ff_passives_wcs: bit_errors=0, kickback_fc=0.16968, lsb_mv=5.9708
   charge ff_passives_wcs: ratio_error_pct=0.022384, settle_ns=131.29, injection_uv=5.4662
   dac_settle ff_passives_wcs: settle_ns=18.625, iref_na=242.69
   Not a sign-off. Schematic of input_driver, bias, gm, loop_filter, sar_array and 2 more; runs in build/corners/ff_passives_wcs/spec

Crossing ss_passives_bcs (process ss vdd 1.08 temp 0 res bcs cap bcs hbt bcs)
-----------------------------------------------------------------------------

::

   noise ss_passives_bcs: vn_nv=69.686
   stability ss_passives_bcs: az_pm_deg=92.31, az_dc_gain_db=31.46, az_ugf_mhz=1.082, cmfb_pm_deg=88.24, cmfb_dc_gain_db=69.94, cmfb_ugf_mhz=0.4013
   headroom ss_passives_bcs: gm_side_us=21.725, vds_margin_mv=21.088, rout_mohm=157.75
   gm_loop ss_passives_bcs: d0=-1.4068e-12, d1=5.7258e-09, d2=-3.3342e-07, d3=0.0063755, d4=0.012959, d7=0.071699, d8=0.072092, d10=0.071693, d8w=0.072359, cmmax=0.0024332, cmmin=-0.00043932, pavg=2.1967e-06, vtrep_ramp=0.6593, vtrep_end=0.66007, cmpre=-0.011376, cmpost=0.050911, cmlate=-0.0081905, toppa=0.52913, toppb=0.52314, topna=0.45907, topnb=0.45308, vrefv=0.099993, k=1.0819, droop_pct=0.0022235, droop_signed_pct=0.0022235, droop_hold_pct=-0.37064, lop_cm_mv=2.4332, power_uw=2.1967, drift_lsb=-5.6624e-05, sar_lsb_mv=5.9894 and 4 more
   comparator ss_passives_bcs: decide_ns=33.086, power_uw=0.53394, vin_min_mv=3.0055
   sar ss_passives_bcs: bit_errors=0, kickback_fc=0.079882, lsb_mv=5.9656
   charge ss_passives_bcs: ratio_error_pct=0.046698, settle_ns=126.27, injection_uv=4.2664
   dac_settle ss_passives_bcs: settle_ns=23.928, iref_na=217.71
   Not a sign-off. Schematic of input_driver, bias, gm, loop_filter, sar_array and 2 more; runs in build/corners/ss_passives_bcs/spec

