* offset: shorted inputs, 16 valid codes
.include benches/harness.sp

* the supply ramps up, so the operating point is found with every latch unpowered
vvdda vdda 0 pwl(0 0 0.05u 0 0.35u {vdd})
vinp inp_src 0 0
rshort inp_src inn_src 1m
vrstn rstn_src 0 pwl(0 0 0.5u 0 0.501u {vdd})
vtest test_src 0 0

.control
set wr_singlescale
set wr_vecnames
save v(code4) v(code3) v(code2) v(code1) v(code0) v(code_valid) v(xchan.smp)
+ v(inp_src) v(inn_src) v(test) v(xchan.lop) v(xchan.lon)
tran 62.5n 23.6u 0 2.9n

* the integrator's mean state, an analog figure that moves with mismatch
let integrator = v(xchan.lop) - v(xchan.lon)
meas tran integrator_mean avg integrator from=8u to=23.6u
let integrator_mv = integrator_mean*1e3
echo "integrator_mv = $&integrator_mv"
let smp = v(xchan.smp)
let vdiff = v(inp_src) - v(inn_src)
linearize code4 code3 code2 code1 code0 code_valid smp vdiff test
wrdata codes.dat code4 code3 code2 code1 code0 code_valid smp vdiff test
.endc
.end
