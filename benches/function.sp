* function: supply ramp from 0 V, start-up reset, +20 mV, 32 valid codes, the last at 41.06 us
.include benches/harness.sp
.param vin=0.02

vvdda vdda 0 pwl(0 0 0.1u 0 1.1u {vdd})
vinp inp_src 0 {vin/2}
vinn inn_src 0 {-vin/2}
vrstn rstn_src 0 pwl(0 0 2u 0 2.001u {vdd})
vtest test_src 0 0

.control
set wr_singlescale
set wr_vecnames
save v(code4) v(code3) v(code2) v(code1) v(code0) v(code_valid) v(xchan.smp)
+ v(inp_src) v(inn_src) v(test) v(vref) v(vdda) i(vvdda) i(vrefs)
+ v(xchan.lop) v(xchan.lon) v(xchan.oca) v(vcm_src)
tran 62.5n 41.1u 0 2.9n
rusage time
let supply_power = -v(vdda)*i(vvdda) - v(vref)*i(vrefs)
meas tran average_power avg supply_power from=12u to=41u
let power = average_power*1e6
echo "power_uw = $&power"

* LOP/LON common mode in the first window A after the start-up reset
meas tran window_start when v(xchan.oca)=0.5 rise=1 from=2u
meas tran window_end when v(xchan.oca)=0.5 fall=1 from=2u
let common_mode = (v(xchan.lop) + v(xchan.lon))/2 - v(vcm_src)
meas tran first_window_cm avg common_mode from=$&window_start to=$&window_end
let startup_cm = abs(first_window_cm)*1e3
echo "startup_cm_mv = $&startup_cm"
let smp = v(xchan.smp)
let vdiff = v(inp_src) - v(inn_src)
linearize code4 code3 code2 code1 code0 code_valid smp vdiff test
wrdata codes.dat code4 code3 code2 code1 code0 code_valid smp vdiff test
.endc
.end
