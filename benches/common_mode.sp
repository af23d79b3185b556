* common_mode: +20 mV differential at +20 mV and then -20 mV input common mode
.include benches/harness.sp
.param vin=0.02 vcmin=0.02

* the common mode steps just after a sample instant (h = 0 at 4.53 us + n us)
* the supply ramps up, so the operating point is found with every latch unpowered
vvdda vdda 0 pwl(0 0 0.05u 0 0.35u {vdd})
vinp inp_src 0 pwl(0 {vcmin+vin/2} 17.6u {vcmin+vin/2} 17.601u {-vcmin+vin/2})
vinn inn_src 0 pwl(0 {vcmin-vin/2} 17.6u {vcmin-vin/2} 17.601u {-vcmin-vin/2})
vrstn rstn_src 0 pwl(0 0 0.5u 0 0.501u {vdd})
vtest test_src 0 0

.control
set wr_singlescale
set wr_vecnames
save v(code4) v(code3) v(code2) v(code1) v(code0) v(code_valid) v(xchan.smp)
+ v(inp_src) v(inn_src) v(test) v(xchan.lop) v(xchan.lon) v(vcm_src)
tran 62.5n 30.6u 0 2.9n

* LOP/LON common mode over the last period at each input common mode
let common_mode = (v(xchan.lop) + v(xchan.lon))/2 - v(vcm_src)
meas tran cm_high avg common_mode from=16.5u to=17.5u
meas tran cm_low avg common_mode from=29.5u to=30.5u
echo "$&cm_high" > drift.dat
echo "$&cm_low" >> drift.dat

let smp = v(xchan.smp)
let vdiff = v(inp_src) - v(inn_src)
let vsum = v(inp_src) + v(inn_src)
linearize code4 code3 code2 code1 code0 code_valid smp vdiff vsum test
wrdata codes.dat code4 code3 code2 code1 code0 code_valid smp vdiff vsum test
.endc
.end
