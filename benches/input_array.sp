* input_array alone: CAC against the 31-unit DAC of each side, from charge steps at X

* supplies
VDD VDDA 0 {vdd}

* Gm gate stand-in, as in the charge bench
CXP XP 0 100f
CXN XN 0 100f
VXDC XDC 0 0.35
RXP XP XDC 1T
RXN XN XDC 1T

XARRAY INP INN XP XN BP4 BP3 BP2 BP1 BP0 BN4 BN3 BN2 BN1 BN0 TBP TBN GA GB GI
+ 0 input_array

* switch gates, 1 ns edges through 1 kOhm: ISO off, then phase A for good
VGA GAS 0 pwl(0 0 110n 0 111n {vdd})
RGA GAS GA 1k
VGB GBS 0 0
RGB GBS GB 1k
VGI GIS 0 pwl(0 {vdd} 100n {vdd} 101n 0)
RGI GIS GI 1k

* Plates start at VREF/2 and step apart by VREF/2 each, as a differential
* input and a differential code do, so the couplings between the sides act
* with the sign that they have in the loop.
* inputs through the source impedance: INP up and INN down at 400 ns
VINP INPS 0 pwl(0 {vref/2} 400n {vref/2} 401n {vref})
VINN INNS 0 pwl(0 {vref/2} 400n {vref/2} 401n 0)
RINP INPS INP 10k
RINN INNS INN 10k
CINP INP 0 1p
CINN INN 0 1p

* every DAC bit of side P up and of side N down at 1000 ns, CT at AVSS
VBP BPS 0 pwl(0 {vref/2} 1000n {vref/2} 1001n {vref})
VBN BNS 0 pwl(0 {vref/2} 1000n {vref/2} 1001n 0)
RBP4 BPS BP4 500
RBP3 BPS BP3 500
RBP2 BPS BP2 500
RBP1 BPS BP1 500
RBP0 BPS BP0 500
RBN4 BNS BN4 500
RBN3 BNS BN3 500
RBN2 BNS BN2 500
RBN1 BNS BN1 500
RBN0 BNS BN0 500
RTBP TBP 0 500
RTBN TBN 0 500

.option method=gear reltol=1e-4
.save v(XP) v(XN) v(INP) v(INN) v(BP4) v(BN4)
.tran 0.5n 1.55u

.control
set wr_singlescale
set wr_vecnames
* the ratio is read from steps of about 20 mV to 1e-5, so keep 12 digits
set numdgt=12
run
wrdata input_array.dat v(XP) v(XN) v(INP) v(INN) v(BP4) v(BN4)
.endc

.end
