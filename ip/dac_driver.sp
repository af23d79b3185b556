* dac_driver: VREF/AVSS bottom-plate drivers for CDAC and CT

.subckt dac_driver DP4 DP3 DP2 DP1 DP0 DN4 DN3 DN2 DN1 DN0 TP TN BP4 BP3 BP2
+ BP1 BP0 BN4 BN3 BN2 BN1 BN0 TBP TBN VREF VDDA AVSS

* Both plate switches are NMOS because the plate only moves between AVSS and
* VREF (100 mV). Per plate, two inverters buffer the bit onto the VREF switch
* gate (GR), and a NOR of the bit and GR drives the AVSS switch gate (GG).
* GG cannot rise before GR has fallen, and on the other edge GG falls one
* gate after the bit while GR needs two gates and a weak pull-up, so VREF is
* never shorted to AVSS.
* We first tried skewed inverters alone (GR an inverter of GG). That fails
* because any inverter flips above the NMOS threshold, so the AVSS switch was
* on while GR was still high.

* BP4
XBP4P DBP4 DP4 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ input buffer, twice the NMOS
XBP4N DBP4 DP4 AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ input buffer, minimum
XRP4P GRP4 DBP4 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u $ weak: GR rises after GG has fallen
XRP4N GRP4 DBP4 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ VREF switch off fast
XGP4P1 GMP4 DP4 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ two-high stack, GG rise in about 1 ns
XGP4P2 GGP4 GRP4 GMP4 VDDA sg13_lv_pmos w=0.3u l=0.13u $ two-high stack, GG rise in about 1 ns
XGP4N1 GGP4 DP4 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ AVSS switch off one gate after the bit
XGP4N2 GGP4 GRP4 AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, holds GG low while GR is high
XSP4R VREF GRP4 BP4 AVSS sg13_lv_nmos w=0.3u l=0.13u $ 16 units: about 2 kOhm, 0.1 % in about 10 ns at ss_cold
XSP4G BP4 GGP4 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ as the VREF switch

* BP3
XBP3P DBP3 DP3 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ input buffer, twice the NMOS
XBP3N DBP3 DP3 AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ input buffer, minimum
XRP3P GRP3 DBP3 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u $ weak: GR rises after GG has fallen
XRP3N GRP3 DBP3 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ VREF switch off fast
XGP3P1 GMP3 DP3 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ two-high stack, GG rise in about 1 ns
XGP3P2 GGP3 GRP3 GMP3 VDDA sg13_lv_pmos w=0.3u l=0.13u $ two-high stack, GG rise in about 1 ns
XGP3N1 GGP3 DP3 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ AVSS switch off one gate after the bit
XGP3N2 GGP3 GRP3 AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, holds GG low while GR is high
XSP3R VREF GRP3 BP3 AVSS sg13_lv_nmos w=0.15u l=0.13u $ 8 units: minimum width settles well inside 30 ns
XSP3G BP3 GGP3 AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ as the VREF switch

* BP2
XBP2P DBP2 DP2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ input buffer, twice the NMOS
XBP2N DBP2 DP2 AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ input buffer, minimum
XRP2P GRP2 DBP2 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u $ weak: GR rises after GG has fallen
XRP2N GRP2 DBP2 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ VREF switch off fast
XGP2P1 GMP2 DP2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ two-high stack, GG rise in about 1 ns
XGP2P2 GGP2 GRP2 GMP2 VDDA sg13_lv_pmos w=0.3u l=0.13u $ two-high stack, GG rise in about 1 ns
XGP2N1 GGP2 DP2 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ AVSS switch off one gate after the bit
XGP2N2 GGP2 GRP2 AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, holds GG low while GR is high
XSP2R VREF GRP2 BP2 AVSS sg13_lv_nmos w=0.15u l=0.13u $ 4 units: minimum width settles well inside 30 ns
XSP2G BP2 GGP2 AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ as the VREF switch

* BP1
XBP1P DBP1 DP1 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ input buffer, twice the NMOS
XBP1N DBP1 DP1 AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ input buffer, minimum
XRP1P GRP1 DBP1 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u $ weak: GR rises after GG has fallen
XRP1N GRP1 DBP1 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ VREF switch off fast
XGP1P1 GMP1 DP1 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ two-high stack, GG rise in about 1 ns
XGP1P2 GGP1 GRP1 GMP1 VDDA sg13_lv_pmos w=0.3u l=0.13u $ two-high stack, GG rise in about 1 ns
XGP1N1 GGP1 DP1 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ AVSS switch off one gate after the bit
XGP1N2 GGP1 GRP1 AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, holds GG low while GR is high
XSP1R VREF GRP1 BP1 AVSS sg13_lv_nmos w=0.15u l=0.13u $ 2 units: minimum width settles well inside 30 ns
XSP1G BP1 GGP1 AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ as the VREF switch

* BP0
XBP0P DBP0 DP0 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ input buffer, twice the NMOS
XBP0N DBP0 DP0 AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ input buffer, minimum
XRP0P GRP0 DBP0 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u $ weak: GR rises after GG has fallen
XRP0N GRP0 DBP0 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ VREF switch off fast
XGP0P1 GMP0 DP0 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ two-high stack, GG rise in about 1 ns
XGP0P2 GGP0 GRP0 GMP0 VDDA sg13_lv_pmos w=0.3u l=0.13u $ two-high stack, GG rise in about 1 ns
XGP0N1 GGP0 DP0 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ AVSS switch off one gate after the bit
XGP0N2 GGP0 GRP0 AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, holds GG low while GR is high
XSP0R VREF GRP0 BP0 AVSS sg13_lv_nmos w=0.15u l=0.13u $ 1 unit: minimum width settles well inside 30 ns
XSP0G BP0 GGP0 AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ as the VREF switch

* BN4
XBN4P DBN4 DN4 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ input buffer, twice the NMOS
XBN4N DBN4 DN4 AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ input buffer, minimum
XRN4P GRN4 DBN4 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u $ weak: GR rises after GG has fallen
XRN4N GRN4 DBN4 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ VREF switch off fast
XGN4P1 GMN4 DN4 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ two-high stack, GG rise in about 1 ns
XGN4P2 GGN4 GRN4 GMN4 VDDA sg13_lv_pmos w=0.3u l=0.13u $ two-high stack, GG rise in about 1 ns
XGN4N1 GGN4 DN4 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ AVSS switch off one gate after the bit
XGN4N2 GGN4 GRN4 AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, holds GG low while GR is high
XSN4R VREF GRN4 BN4 AVSS sg13_lv_nmos w=0.3u l=0.13u $ 16 units: about 2 kOhm, 0.1 % in about 10 ns at ss_cold
XSN4G BN4 GGN4 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ as the VREF switch

* BN3
XBN3P DBN3 DN3 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ input buffer, twice the NMOS
XBN3N DBN3 DN3 AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ input buffer, minimum
XRN3P GRN3 DBN3 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u $ weak: GR rises after GG has fallen
XRN3N GRN3 DBN3 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ VREF switch off fast
XGN3P1 GMN3 DN3 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ two-high stack, GG rise in about 1 ns
XGN3P2 GGN3 GRN3 GMN3 VDDA sg13_lv_pmos w=0.3u l=0.13u $ two-high stack, GG rise in about 1 ns
XGN3N1 GGN3 DN3 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ AVSS switch off one gate after the bit
XGN3N2 GGN3 GRN3 AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, holds GG low while GR is high
XSN3R VREF GRN3 BN3 AVSS sg13_lv_nmos w=0.15u l=0.13u $ 8 units: minimum width settles well inside 30 ns
XSN3G BN3 GGN3 AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ as the VREF switch

* BN2
XBN2P DBN2 DN2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ input buffer, twice the NMOS
XBN2N DBN2 DN2 AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ input buffer, minimum
XRN2P GRN2 DBN2 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u $ weak: GR rises after GG has fallen
XRN2N GRN2 DBN2 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ VREF switch off fast
XGN2P1 GMN2 DN2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ two-high stack, GG rise in about 1 ns
XGN2P2 GGN2 GRN2 GMN2 VDDA sg13_lv_pmos w=0.3u l=0.13u $ two-high stack, GG rise in about 1 ns
XGN2N1 GGN2 DN2 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ AVSS switch off one gate after the bit
XGN2N2 GGN2 GRN2 AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, holds GG low while GR is high
XSN2R VREF GRN2 BN2 AVSS sg13_lv_nmos w=0.15u l=0.13u $ 4 units: minimum width settles well inside 30 ns
XSN2G BN2 GGN2 AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ as the VREF switch

* BN1
XBN1P DBN1 DN1 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ input buffer, twice the NMOS
XBN1N DBN1 DN1 AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ input buffer, minimum
XRN1P GRN1 DBN1 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u $ weak: GR rises after GG has fallen
XRN1N GRN1 DBN1 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ VREF switch off fast
XGN1P1 GMN1 DN1 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ two-high stack, GG rise in about 1 ns
XGN1P2 GGN1 GRN1 GMN1 VDDA sg13_lv_pmos w=0.3u l=0.13u $ two-high stack, GG rise in about 1 ns
XGN1N1 GGN1 DN1 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ AVSS switch off one gate after the bit
XGN1N2 GGN1 GRN1 AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, holds GG low while GR is high
XSN1R VREF GRN1 BN1 AVSS sg13_lv_nmos w=0.15u l=0.13u $ 2 units: minimum width settles well inside 30 ns
XSN1G BN1 GGN1 AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ as the VREF switch

* BN0
XBN0P DBN0 DN0 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ input buffer, twice the NMOS
XBN0N DBN0 DN0 AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ input buffer, minimum
XRN0P GRN0 DBN0 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u $ weak: GR rises after GG has fallen
XRN0N GRN0 DBN0 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ VREF switch off fast
XGN0P1 GMN0 DN0 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ two-high stack, GG rise in about 1 ns
XGN0P2 GGN0 GRN0 GMN0 VDDA sg13_lv_pmos w=0.3u l=0.13u $ two-high stack, GG rise in about 1 ns
XGN0N1 GGN0 DN0 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ AVSS switch off one gate after the bit
XGN0N2 GGN0 GRN0 AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, holds GG low while GR is high
XSN0R VREF GRN0 BN0 AVSS sg13_lv_nmos w=0.15u l=0.13u $ 1 unit: minimum width settles well inside 30 ns
XSN0G BN0 GGN0 AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ as the VREF switch

* TBP
XBTPP DBTP TP VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ input buffer, twice the NMOS
XBTPN DBTP TP AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ input buffer, minimum
XRTPP GRTP DBTP VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u $ weak: GR rises after GG has fallen
XRTPN GRTP DBTP AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ VREF switch off fast
XGTPP1 GMTP TP VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ two-high stack, GG rise in about 1 ns
XGTPP2 GGTP GRTP GMTP VDDA sg13_lv_pmos w=0.3u l=0.13u $ two-high stack, GG rise in about 1 ns
XGTPN1 GGTP TP AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ AVSS switch off one gate after the bit
XGTPN2 GGTP GRTP AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, holds GG low while GR is high
XSTPR VREF GRTP TBP AVSS sg13_lv_nmos w=0.3u l=0.13u $ 16 units: about 2 kOhm, 0.1 % in about 10 ns at ss_cold
XSTPG TBP GGTP AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ as the VREF switch

* TBN
XBTNP DBTN TN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ input buffer, twice the NMOS
XBTNN DBTN TN AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ input buffer, minimum
XRTNP GRTN DBTN VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u $ weak: GR rises after GG has fallen
XRTNN GRTN DBTN AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ VREF switch off fast
XGTNP1 GMTN TN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ two-high stack, GG rise in about 1 ns
XGTNP2 GGTN GRTN GMTN VDDA sg13_lv_pmos w=0.3u l=0.13u $ two-high stack, GG rise in about 1 ns
XGTNN1 GGTN TN AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ AVSS switch off one gate after the bit
XGTNN2 GGTN GRTN AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, holds GG low while GR is high
XSTNR VREF GRTN TBN AVSS sg13_lv_nmos w=0.3u l=0.13u $ 16 units: about 2 kOhm, 0.1 % in about 10 ns at ss_cold
XSTNG TBN GGTN AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ as the VREF switch

.ends dac_driver
