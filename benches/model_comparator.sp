* comparator offset for the model: a slow differential ramp up and down through its decisions

.option method=gear reltol=1e-4

vdda vdda 0 {vdd}

* CKC toggles every 62.5 ns from 40 ns, and every edge fires a decision. The
* first two only set OUT, then 48 decisions see the rising ramp and 48 the
* falling one. The model bench reads the decisions at these instants.
vck ck_src 0 pulse(0 {vdd} 40n 1n 1n 61.5n 125n)
rck ck_src ckc 1k
vck_n ck_n_src 0 pulse({vdd} 0 40n 1n 1n 61.5n 125n)
rck_n ck_n_src ckc_n 1k

* top-plate stand-in, as in the comparator bench, at VCM
* The top plates start 3 mV apart (INN higher), and the bottom plates move
* 6.2 mV apart and back, so the held input sweeps -3 mV to +3 mV and back in
* steps of about 0.13 mV a decision.
vbp bp_src 0 pwl(0 0.1 150n 0.1 3150n 0.1031 6150n 0.1)
vbn bn_src 0 pwl(0 0.1 150n 0.1 3150n 0.0969 6150n 0.1)
rbp bp_src bp 500
rbn bn_src bn 500
xcap_p inp bp cap_cmim w=14u l=14u
xcap_n inn bn cap_cmim w=14u l=14u
xwire_p inp 0 cparasitic c=6f
xwire_n inn 0 cparasitic c=6f
vdc_p dc_p 0 {vcm-1.5m}
vdc_n dc_n 0 {vcm+1.5m}
rdc_p dc_p inp 1g
rdc_n dc_n inn 1g
bvd vd 0 v=v(inp)-v(inn)

xdut inp inn ckc ckc_n out vdda 0 comparator

* next stage
cload out 0 5f

.tran 0.1n 6.2u

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vdda) v(out) v(vd)
run
wrdata model_comparator.dat v(vdda) v(out) v(vd)
.endc

.end
