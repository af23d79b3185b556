comparator: decision time and power, 3 mV alternating input

.option method=gear reltol=1e-4

vdda vdda 0 {vdd}

* clock, 1 ns edges through 1 kOhm
* A priming edge at 40 ns sets OUT low, then each 1 us period fires at h = 1 to 5.
vck ck_src 0 pwl(0 0 40n 0 41n {vdd}
+ 162.5n {vdd} 163.5n 0   225n 0 226n {vdd}   287.5n {vdd} 288.5n 0   350n 0 351n {vdd}   412.5n {vdd} 413.5n 0
+ 1162.5n 0 1163.5n {vdd} 1225n {vdd} 1226n 0 1287.5n 0 1288.5n {vdd} 1350n {vdd} 1351n 0 1412.5n 0 1413.5n {vdd})
rck ck_src ckc 1k
vck_n ck_n_src 0 pwl(0 {vdd} 40n {vdd} 41n 0
+ 162.5n 0 163.5n {vdd} 225n {vdd} 226n 0 287.5n 0 288.5n {vdd} 350n {vdd} 351n 0 412.5n 0 413.5n {vdd}
+ 1162.5n {vdd} 1163.5n 0 1225n 0 1226n {vdd} 1287.5n {vdd} 1288.5n 0 1350n 0 1351n {vdd} 1412.5n {vdd} 1413.5n 0)
rck_n ck_n_src ckc_n 1k

* top-plate stand-in
* Each input is a floating 16-unit array whose bottom plate moves with every edge, so that the
* held input alternates between -3 mV and +3 mV and OUT toggles on every decision. The common
* mode is 0.40 V in the first period and 0.60 V in the second.
vbp bp_src 0 pwl(0 0.1 162.5n 0.1 163.5n 0.1031 225n 0.1031 226n 0.1 287.5n 0.1 288.5n 0.1031
+ 350n 0.1031 351n 0.1 412.5n 0.1 413.5n 0.1031 900n 0.1031 901n 0.3091
+ 1162.5n 0.3091 1163.5n 0.306 1225n 0.306 1226n 0.3091 1287.5n 0.3091 1288.5n 0.306
+ 1350n 0.306 1351n 0.3091 1412.5n 0.3091 1413.5n 0.306)
vbn bn_src 0 pwl(0 0.1 162.5n 0.1 163.5n 0.0969 225n 0.0969 226n 0.1 287.5n 0.1 288.5n 0.0969
+ 350n 0.0969 351n 0.1 412.5n 0.1 413.5n 0.0969 900n 0.0969 901n 0.3029
+ 1162.5n 0.3029 1163.5n 0.306 1225n 0.306 1226n 0.3029 1287.5n 0.3029 1288.5n 0.306
+ 1350n 0.306 1351n 0.3029 1412.5n 0.3029 1413.5n 0.306)
rbp bp_src bp 500
rbn bn_src bn 500
xcap_p inp bp cap_cmim w=14u l=14u
xcap_n inn bn cap_cmim w=14u l=14u
xwire_p inp 0 cparasitic c=6f
xwire_n inn 0 cparasitic c=6f
vdc_p dc_p 0 0.3985
vdc_n dc_n 0 0.4015
rdc_p dc_p inp 1g
rdc_n dc_n inn 1g
bvd vd 0 v=v(inp)-v(inn)

xdut inp inn ckc ckc_n out vdda 0 comparator

* next stage
cload out 0 5f

.tran 0.1n 2.1u


.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vdda) v(ckc) v(out) v(vd) i(vdda)
run
wrdata comparator.dat v(vdda) v(ckc) v(out) v(vd) i(vdda)
.endc

.end
