* bottom-plate settling and reference current of dac_driver on the input_array

* supplies and reference
VDD VDDA 0 {vdd}
VREFS VREFS 0 {vref}
RREF VREFS VREF 500

* inputs parked, ISO held on
RINP INP 0 10k
RINN INN 0 10k
CINP INP 0 1p
CINN INN 0 1p
VISO_N ISO_NS 0 0
RISO_N ISO_NS ISO_N 1k
VCHA_N CHA_NS 0 {vdd}
RCHA_N CHA_NS CHA_N 1k
VCHB_N CHB_NS 0 {vdd}
RCHB_N CHB_NS CHB_N 1k

* Gm gate stand-in
CXP XP 0 100f
CXN XN 0 100f
VXDC XDC 0 0.35
RXP XP XDC 1T
RXN XN XDC 1T

XARRAY INP INN XP XN BP4 BP3 BP2 BP1 BP0 BN4 BN3 BN2 BN1 BN0 TBP TBN GA GB GI
+ 0 input_array
XINDRV CHA_N CHB_N ISO_N GA GB GI VDDA 0 input_driver
XDRIVER DP4 DP3 DP2 DP1 DP0 DN4 DN3 DN2 DN1 DN0 TP TN TP_N TN_N
+ BP4 BP3 BP2 BP1 BP0 BN4 BN3 BN2 BN1 BN0 TBP TBN VREF VDDA 0 dac_driver

* DAC bits, 1 ns edges through 1 kOhm
* Code 0 in both windows with the test capacitors toggling as in test mode
* moves the most charge: every plate changes at least once a period and ten
* change together at the A to B edge.
VDP4 DP4S 0 pwl(0n {vdd} 687.5n {vdd} 688.5n 0 1000n 0 1001n {vdd} 1687.5n {vdd} 1688.5n 0 2000n 0 2001n {vdd})
RDP4 DP4S DP4 1k
VDN4 DN4S 0 pwl(0n 0 687.5n 0 688.5n {vdd} 1000n {vdd} 1001n 0 1687.5n 0 1688.5n {vdd} 2000n {vdd} 2001n 0)
RDN4 DN4S DN4 1k
VDP3 DP3S 0 pwl(0n 0 375n 0 376n {vdd} 687.5n {vdd} 688.5n 0 1375n 0 1376n {vdd} 1687.5n {vdd} 1688.5n 0)
RDP3 DP3S DP3 1k
VDN3 DN3S 0 pwl(0n {vdd} 375n {vdd} 376n 0 687.5n 0 688.5n {vdd} 1375n {vdd} 1376n 0 1687.5n 0 1688.5n {vdd})
RDN3 DN3S DN3 1k
VDP2 DP2S 0 pwl(0n 0 375n 0 376n {vdd} 687.5n {vdd} 688.5n 0 1375n 0 1376n {vdd} 1687.5n {vdd} 1688.5n 0)
RDP2 DP2S DP2 1k
VDN2 DN2S 0 pwl(0n {vdd} 375n {vdd} 376n 0 687.5n 0 688.5n {vdd} 1375n {vdd} 1376n 0 1687.5n 0 1688.5n {vdd})
RDN2 DN2S DN2 1k
VDP1 DP1S 0 pwl(0n 0 375n 0 376n {vdd} 687.5n {vdd} 688.5n 0 1375n 0 1376n {vdd} 1687.5n {vdd} 1688.5n 0)
RDP1 DP1S DP1 1k
VDN1 DN1S 0 pwl(0n {vdd} 375n {vdd} 376n 0 687.5n 0 688.5n {vdd} 1375n {vdd} 1376n 0 1687.5n 0 1688.5n {vdd})
RDN1 DN1S DN1 1k
VDP0 DP0S 0 pwl(0n 0 375n 0 376n {vdd} 687.5n {vdd} 688.5n 0 1375n 0 1376n {vdd} 1687.5n {vdd} 1688.5n 0)
RDP0 DP0S DP0 1k
VDN0 DN0S 0 pwl(0n {vdd} 375n {vdd} 376n 0 687.5n 0 688.5n {vdd} 1375n {vdd} 1376n 0 1687.5n 0 1688.5n {vdd})
RDN0 DN0S DN0 1k
VTP TPS 0 pwl(0n 0 375n 0 376n {vdd} 687.5n {vdd} 688.5n 0 1375n 0 1376n {vdd} 1687.5n {vdd} 1688.5n 0)
RTP TPS TP 1k
VTP_N TP_NS 0 pwl(0n {vdd} 375n {vdd} 376n 0 687.5n 0 688.5n {vdd} 1375n {vdd} 1376n 0 1687.5n 0 1688.5n {vdd})
RTP_N TP_NS TP_N 1k
VTN TNS 0 pwl(0n 0 687.5n 0 688.5n {vdd} 1000n {vdd} 1001n 0 1687.5n 0 1688.5n {vdd} 2000n {vdd} 2001n 0)
RTN TNS TN 1k
VTN_N TN_NS 0 pwl(0n {vdd} 687.5n {vdd} 688.5n 0 1000n 0 1001n {vdd} 1687.5n {vdd} 1688.5n 0 2000n 0 2001n {vdd})
RTN_N TN_NS TN_N 1k

.option method=gear reltol=1e-4
.save v(VREF) i(VREFS) v(BP4) v(BP3) v(BP2) v(BP1) v(BP0) v(BN4) v(BN3) v(BN2)
+ v(BN1) v(BN0) v(TBP) v(TBN)
.tran 0.2n 2u

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata dac_settle.dat v(VREF) i(VREFS) v(BP4) v(BP3) v(BP2) v(BP1) v(BP0) v(BN4) v(BN3) v(BN2) v(BN1) v(BN0) v(TBP) v(TBN)
.endc

.end
