* dac_driver: VREF/AVSS bottom-plate drivers for CDAC and CT

* Both plate switches are NMOS because the plate only moves between AVSS and
* VREF (100 mV). An inverter of the complement BIT_N drives the VREF switch
* gate (GR), and a NOR of the bit and GR drives the AVSS switch gate (GG). GG
* cannot rise before GR has fallen, and on the other edge GG falls one gate
* after the bit while GR needs a gate and a weak pull-up, so VREF is never
* shorted to AVSS. The sequencer supplies both polarities of every bit, so no
* input buffer stands in front of either gate.
* We first tried skewed inverters alone (GR an inverter of GG). That fails
* because any inverter flips above the NMOS threshold, so the AVSS switch was
* on while GR was still high.

.subckt plate_driver BIT BIT_N PLATE VREF VDDA AVSS wsw=0.15u
XRP GR BIT_N VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u $ weak: GR rises after GG has fallen
XRN GR BIT_N AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ VREF switch off fast
XGP1 GM BIT VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ two-high stack, GG rise in about 1 ns
XGP2 GG GR GM VDDA sg13_lv_pmos w=0.3u l=0.13u $ two-high stack, GG rise in about 1 ns
XGN1 GG BIT AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ AVSS switch off one gate after the bit
XGN2 GG GR AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, holds GG low while GR is high
XSR VREF GR PLATE AVSS sg13_lv_nmos w=wsw l=0.13u $ width set by the plate's units
XSG PLATE GG AVSS AVSS sg13_lv_nmos w=wsw l=0.13u $ as the VREF switch
.ends plate_driver

* The N plate of a DAC bit is always the complement of its P plate, so one
* gate pair serves both: GR puts the P plate at VREF and the N plate at AVSS,
* GG the other way round. Break-before-make holds on each plate as above.
.subckt bit_driver BIT BIT_N PLATEP PLATEN VREF VDDA AVSS wsw=0.15u
XRP GR BIT_N VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u $ weak: GR rises after GG has fallen
XRN GR BIT_N AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ two switches off fast
XGP1 GM BIT VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ two-high stack, GG rise in about 1 ns
XGP2 GG GR GM VDDA sg13_lv_pmos w=0.3u l=0.13u $ two-high stack, GG rise in about 1 ns
XGN1 GG BIT AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ AVSS switch off one gate after the bit
XGN2 GG GR AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, holds GG low while GR is high
XSRP VREF GR PLATEP AVSS sg13_lv_nmos w=wsw l=0.13u $ width set by the plate's units
XSGN PLATEN GR AVSS AVSS sg13_lv_nmos w=wsw l=0.13u $ as XSRP
XSGP PLATEP GG AVSS AVSS sg13_lv_nmos w=wsw l=0.13u $ as XSRP
XSRN VREF GG PLATEN AVSS sg13_lv_nmos w=wsw l=0.13u $ as XSRP
.ends bit_driver

.subckt dac_driver DP4 DP3 DP2 DP1 DP0 DN4 DN3 DN2 DN1 DN0 TP TN TP_N TN_N
+ BP4 BP3 BP2 BP1 BP0 BN4 BN3 BN2 BN1 BN0 TBP TBN VREF VDDA AVSS

* 16-unit plates: 0.3 um switches, about 2 kOhm, 0.1 % in about 10 ns at ss_cold
X4 DP4 DN4 BP4 BN4 VREF VDDA AVSS bit_driver wsw=0.3u
XTP TP TP_N TBP VREF VDDA AVSS plate_driver wsw=0.3u
XTN TN TN_N TBN VREF VDDA AVSS plate_driver wsw=0.3u

* 8 units and less: minimum switches settle well inside 30 ns
X3 DP3 DN3 BP3 BN3 VREF VDDA AVSS bit_driver wsw=0.15u
X2 DP2 DN2 BP2 BN2 VREF VDDA AVSS bit_driver wsw=0.15u
X1 DP1 DN1 BP1 BN1 VREF VDDA AVSS bit_driver wsw=0.15u
X0 DP0 DN0 BP0 BN0 VREF VDDA AVSS bit_driver wsw=0.15u

.ends dac_driver
