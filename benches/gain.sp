* gain: +40 mV and then -40 mV, 16 valid codes each
.include benches/harness.sp
.param vin=0.04

* the level steps just after a sample instant (h = 0 at 4.53 us + n us)
* the supply ramps up, so the operating point is found with every latch unpowered
vvdda vdda 0 pwl(0 0 0.05u 0 0.35u {vdd})
vinp inp_src 0 pwl(0 {vin/2} 23.6u {vin/2} 23.601u {-vin/2})
vinn inn_src 0 pwl(0 {-vin/2} 23.6u {-vin/2} 23.601u {vin/2})
vrstn rstn_src 0 pwl(0 0 0.5u 0 0.501u {vdd})
vtest test_src 0 0

.control
set wr_singlescale
set wr_vecnames
save v(code4) v(code3) v(code2) v(code1) v(code0) v(code_valid) v(xchan.smp)
+ v(inp_src) v(inn_src) v(test)
tran 62.5n 42.6u 0 2.9n
let smp = v(xchan.smp)
let vdiff = v(inp_src) - v(inn_src)
linearize code4 code3 code2 code1 code0 code_valid smp vdiff test
wrdata codes.dat code4 code3 code2 code1 code0 code_valid smp vdiff test
.endc
.end
