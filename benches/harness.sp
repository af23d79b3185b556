* channel harness: bench sources through their real impedances, the channel and its loads
.include ip/channel.sp

* inputs: electrode source resistance and pin capacitance
rinp inp_src inp 10k
cinp inp 0 1p
rinn inn_src inn 10k
cinn inn 0 1p

* references
vrefs vref_src 0 {vref}
rref vref_src vref 500
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 1k
bibias 0 ibias i={ibias}*(temper+273.15)/300.15

* clock and digital inputs
vclk clk_src 0 pulse(0 {vdd} 31.25n 1n 1n 61.5n 125n)
rclk clk_src clk 1k
rrstn rstn_src rst_n 1k
rtest test_src test 1k

xchan inp inn vref vcm ibias clk rst_n test code4 code3 code2 code1 code0 code_valid
+ vdda 0 channel

* next stage: digital inputs
ccode4 code4 0 10f
ccode3 code3 0 10f
ccode2 code2 0 10f
ccode1 code1 0 10f
ccode0 code0 0 10f
cvalid code_valid 0 10f
