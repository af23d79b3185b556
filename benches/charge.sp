* charge balance of input_array and dac_driver through the source impedance

* supplies and reference
VDD VDDA 0 {vdd}
VREFS VREFS 0 {vref}
RREF VREFS VREF 500

* inputs: common mode +20 mV, Vd 0, 0, +40, -40 mV, then +50 mV at -20 mV common mode
VINP INPS 0 pwl(0 20m 2100n 20m 2110n 40m 3100n 40m 3110n 0 4100n 0 4110n 5m)
VINN INNS 0 pwl(0 20m 2100n 20m 2110n 0 3100n 0 3110n 40m 4100n 40m 4110n -45m)
RINP INPS INP 10k
RINN INNS INN 10k
CINP INP 0 1p
CINN INN 0 1p

* Gm gate stand-in
* X has no DC path but the 1 TOhm resistors, which only set the operating
* point and hold X for seconds, as the auto-zero does in the channel.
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

* sequencer controls, 1 ns edges through 1 kOhm
* Codes (window A, window B) per period: (15, 16) to start, then (13, 18),
* (25, 30), (1, 6) and (0, 31). Windows A and B balance 2 codes either side of
* 15, 27 and 3 in the middle three periods, and the last one gives the
* largest steps at X for the settling time.
VDP4 DP4S 0 pwl(0n {vdd} 2375n {vdd} 2376n 0 2687.5n 0 2688.5n {vdd} 3687.5n {vdd} 3688.5n 0 4000n 0 4001n {vdd})
RDP4 DP4S DP4 1k
VDN4 DN4S 0 pwl(0n 0 2375n 0 2376n {vdd} 2687.5n {vdd} 2688.5n 0 3687.5n 0 3688.5n {vdd} 4000n {vdd} 4001n 0)
RDN4 DN4S DN4 1k
VDP3 DP3S 0 pwl(0n 0 2687.5n 0 2688.5n {vdd} 3000n {vdd} 3001n 0 3375n 0 3376n {vdd} 3687.5n {vdd} 3688.5n 0 4375n 0 4376n {vdd} 5000n {vdd} 5001n 0)
RDP3 DP3S DP3 1k
VDN3 DN3S 0 pwl(0n {vdd} 2687.5n {vdd} 2688.5n 0 3000n 0 3001n {vdd} 3375n {vdd} 3376n 0 3687.5n 0 3688.5n {vdd} 4375n {vdd} 4376n 0 5000n 0 5001n {vdd})
RDN3 DN3S DN3 1k
VDP2 DP2S 0 pwl(0n 0 2375n 0 2376n {vdd} 3000n {vdd} 3001n 0 3375n 0 3376n {vdd} 4000n {vdd} 4001n 0 4375n 0 4376n {vdd} 5000n {vdd} 5001n 0)
RDP2 DP2S DP2 1k
VDN2 DN2S 0 pwl(0n {vdd} 2375n {vdd} 2376n 0 3000n 0 3001n {vdd} 3375n {vdd} 3376n 0 4000n 0 4001n {vdd} 4375n {vdd} 4376n 0 5000n 0 5001n {vdd})
RDN2 DN2S DN2 1k
VDP1 DP1S 0 pwl(0n 0 1375n 0 1376n {vdd} 2000n {vdd} 2001n 0 2375n 0 2376n {vdd} 3000n {vdd} 3001n 0 3375n 0 3376n {vdd} 4000n {vdd} 4001n 0 4375n 0 4376n {vdd} 5000n {vdd} 5001n 0)
RDP1 DP1S DP1 1k
VDN1 DN1S 0 pwl(0n {vdd} 1375n {vdd} 1376n 0 2000n 0 2001n {vdd} 2375n {vdd} 2376n 0 3000n 0 3001n {vdd} 3375n {vdd} 3376n 0 4000n 0 4001n {vdd} 4375n {vdd} 4376n 0 5000n 0 5001n {vdd})
RDN1 DN1S DN1 1k
VDP0 DP0S 0 pwl(0n 0 4375n 0 4376n {vdd} 5000n {vdd} 5001n 0)
RDP0 DP0S DP0 1k
VDN0 DN0S 0 pwl(0n {vdd} 4375n {vdd} 4376n 0 5000n 0 5001n {vdd})
RDN0 DN0S DN0 1k
VTP TPS 0 pwl(0n 0)
RTP TPS TP 1k
VTP_N TP_NS 0 pwl(0n {vdd})
RTP_N TP_NS TP_N 1k
VTN TNS 0 pwl(0n 0)
RTN TNS TN 1k
VTN_N TN_NS 0 pwl(0n {vdd})
RTN_N TN_NS TN_N 1k
VCHA_N CHA_NS 0 pwl(0n {vdd} 375n {vdd} 376n 0 687.5n 0 688.5n {vdd} 1375n {vdd} 1376n 0 1687.5n 0 1688.5n {vdd} 2375n {vdd} 2376n 0 2687.5n 0 2688.5n {vdd} 3375n {vdd} 3376n 0 3687.5n 0 3688.5n {vdd} 4375n {vdd} 4376n 0 4687.5n 0 4688.5n {vdd})
RCHA_N CHA_NS CHA_N 1k
VCHB_N CHB_NS 0 pwl(0n {vdd} 687.5n {vdd} 688.5n 0 1000n 0 1001n {vdd} 1687.5n {vdd} 1688.5n 0 2000n 0 2001n {vdd} 2687.5n {vdd} 2688.5n 0 3000n 0 3001n {vdd} 3687.5n {vdd} 3688.5n 0 4000n 0 4001n {vdd} 4687.5n {vdd} 4688.5n 0 5000n 0 5001n {vdd})
RCHB_N CHB_NS CHB_N 1k
VISO_N ISO_NS 0 pwl(0n 0 375n 0 376n {vdd} 1000n {vdd} 1001n 0 1375n 0 1376n {vdd} 2000n {vdd} 2001n 0 2375n 0 2376n {vdd} 3000n {vdd} 3001n 0 3375n 0 3376n {vdd} 4000n {vdd} 4001n 0 4375n 0 4376n {vdd} 5000n {vdd} 5001n 0)
RISO_N ISO_NS ISO_N 1k

.option method=gear reltol=1e-4
.save v(XP) v(XN) v(VREF)
.tran 0.2n 5u

.control
set wr_singlescale
set wr_vecnames
* X residues are microvolts on nodes near 0.35 V, so the samples keep 12 digits
set numdgt=12
run
wrdata charge.dat v(XP) v(XN) v(VREF)
.endc

.end
