* recovery: 0 to +45 mV steps at h = 1.0, 9.5 and 15.5 of the loop period, 47.6 us
.include benches/harness.sp
.param vstep=0.045

* Sample instants (SMP falls, h = 0) are at n + 0.536 us. The first one
* after the reset is at 4.536 us and the first three codes are masked, so
* valid codes are recorded from 8.536 us on, and three of them see 0 V before
* the first step. An artifact is not tied to the loop clock, so the input
* steps at three phases of the period:
*
*   10.6 us        +45 mV  h = 1.0 after sample 10, held for samples 11 to 16
*   17.036 us      0       h = 8, held for samples 17 to 20
*   21.12975 us    +45 mV  h = 9.5 (middle of window A), samples 21 to 26
*   27.036 us      0       h = 8, samples 27 to 30
*   31.50475 us    +45 mV  h = 15.5, 31 ns before sample 31, samples 31 to 46
*   47.6 us        end, just after the record with the code of sample 46
*
* Each of the first two holds gives 2 settled codes (its 5th and 6th loop
* samples), and the last one the other 12 of the 16 that the final needs.

* the supply ramps up, so the operating point is found with every latch unpowered
vvdda vdda 0 pwl(0 0 0.05u 0 0.35u {vdd})
vinp inp_src 0 pwl(0 0 10.6u 0 10.601u {vstep/2} 17.036u {vstep/2} 17.037u 0
+ 21.12975u 0 21.13075u {vstep/2} 27.036u {vstep/2} 27.037u 0
+ 31.50475u 0 31.50575u {vstep/2})
vinn inn_src 0 pwl(0 0 10.6u 0 10.601u {-vstep/2} 17.036u {-vstep/2} 17.037u 0
+ 21.12975u 0 21.13075u {-vstep/2} 27.036u {-vstep/2} 27.037u 0
+ 31.50475u 0 31.50575u {-vstep/2})
vrstn rstn_src 0 pwl(0 0 0.5u 0 0.501u {vdd})
vtest test_src 0 0

.control
set wr_singlescale
set wr_vecnames
save v(code4) v(code3) v(code2) v(code1) v(code0) v(code_valid) v(xchan.smp)
+ v(inp_src) v(inn_src) v(test)
tran 62.5n 47.6u 0 2.9n
rusage time
let smp = v(xchan.smp)
let vdiff = v(inp_src) - v(inn_src)

* each rising step at half its height, and the last SMP fall before it
let half_step = vecmax(vdiff)/2
echo "step sample" > steps.dat
foreach k 1 2 3
  meas tran step_at when vdiff=half_step rise=$k
  meas tran sample_at when smp=0.5 fall=last from=0 to=$&step_at
  echo "$&step_at $&sample_at" >> steps.dat
end

linearize code4 code3 code2 code1 code0 code_valid smp vdiff test
wrdata codes.dat code4 code3 code2 code1 code0 code_valid smp vdiff test
.endc
.end
