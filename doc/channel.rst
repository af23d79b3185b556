Channel design
==============

The channel is a capacitive feedback loop with the converter inside it. The
input is chopped onto the AC-coupling capacitors CAC, whose top plates form
the Gm inputs XP and XN. A 5-bit DAC returns charge to the same nodes, so the
loop holds X at a virtual ground and the gain is CAC/(2 Cu VREF). The Gm drives
a cascoded current-input integrator (LOP/LON), a 5-bit SAR samples the
integrator once a period, and the code drives the DAC in the next integration
windows. The architecture follows the recording front end of "An Implantable
700µW 64-Channel Neuromodulation IC for Simultaneous Recording and Stimulation
with Rapid Artifact Recovery" (Johnson et al., Symposium on VLSI Circuits 2017,
section "System Description and Measurements").

Every leaf is one hand-written subcircuit in ``ip/``. ``ip/channel.sp`` wires
them with the kit's ``cparasitic`` wire loads and holds the sequencer, which
runs in ngspice through ``d_cosim``.

Conversion
----------

Per side the array holds CAC = 60 Cu, a binary DAC of 16+8+4+2+1 Cu and a test
capacitor CT = 16 Cu, all made of one ``cap_cmim`` unit Cu (3.5 µm square,
about 18 fF). With VREF = 100 mV the input LSB is 2 Cu VREF/CAC = 3.333 mV and
the ideal mean code is 15.5 + Vd/LSB, so +20 mV reads 21.5, +40 mV reads 27.5
and -40 mV reads 3.5.

In phase A the input chopper puts INP on side P, and the DAC puts 31 - d units
of side P and d units of side N at VREF. Phase B swaps both. In the reference
state (ISO on) the CAC input plates sit at AVSS and the DAC holds the code-15
pattern of phase A (16 units of side P and 15 of side N at VREF). X then
balances at d = 15 + CAC Vd/(2 Cu VREF) in window A and at d = 16 + CAC
Vd/(2 Cu VREF) in window B. The output chopper turns window B around, so the
two windows together balance at 15.5 + Vd/LSB.

A positive X_P - X_N makes LOP - LON rise in window A, and the output chopper
crosses in window B. A larger LOP - LON gives a larger code, which opposes the
input through the DAC.

The SAR switches monotonically. Both arrays sample with every bottom plate at
VREF. The MSB is the sign of TOPP - TOPN, and each later decision switches the
next binary capacitor (8, 4, 2, 1 units of 16) of the higher side to AVSS. The
differential range at the top plates is ±VREF and the LSB is VREF/16, less the
attenuation of the top-plate parasitics. The loop gain k is the change of
LOP - LON over one period, in SAR LSBs, for one input LSB of error at X. It is
set near 1 by the Gm bias and the integrator capacitance.

Gm, integrator and common mode
------------------------------

Each side of the Gm is a current-reuse pair: a 6/4 µm NMOS with its gate on X
and a 30/1 µm PMOS whose gate is coupled from X through 0.8 pF and takes VBP in
every auto-zero. The stack of tail, PMOS, output chopper, cascodes and NMOS then
gets the whole supply less the tail. The tail carries 900 nA at 27 °C from the
PTAT bias (450 nA a side), and the integrator holds 3.6 pF a side at LOP/LON
with the SAR array connected, which puts the loop gain k near 1.

The tail is two devices with fixed gates, steered at their drains. In
auto-zero and while parked it is the replica device (gate at VTREP), so the
auto-zero always matches the NMOS devices to the same current. Only in the
windows does the CMFB device carry the tail. An input common mode of ±20 mV
moves X by about ±10.7 mV in the windows, and the CMFB corrects the tail there
without the auto-zero following it.

The CMFB senses LOP/LON through two 0.3 pF capacitors to the control node. Two
refresh capacitors of 6.3 fF are precharged to VCM and VTREP in every
auto-zero and placed across the sense capacitors while SMP is high, so the
common mode stays anchored over a long recording. Each refresh takes 0.17 % of
LOP - LON, within the integrator's loss budget of 0.5 % a period.

Loop period
-----------

CLK is 8 MHz and a period is 16 half cycles, counted from the SAR sample
instant (h = 0). The sequencer uses both edges of CLK. Rising edges fall on even
h.

=========  ================================================================
h          action
=========  ================================================================
0          SMP falls (SAR top plates hold). OCA/OCB low (Gm parked). ISO on,
           CHA/CHB off, DAC at the code-15 pattern, TP/TN low
1          AZ rises. CKC toggles (MSB decision)
2 to 5     each edge: the previous decision goes to SBP/SBN, then CKC toggles
5          AZ falls
6          last decision read, code complete, SBP/SBN all back to 1. ISO off,
           CHA on, DAC to phase A of the new code
7          SMP and OCA rise: window A
11         OCA falls. CHA off, CHB on, DAC to phase B
12         OCB rises: window B
16 (= 0)   OCB falls, SMP falls, next sample
=========  ================================================================

Windows A and B last exactly four half cycles each, so the Gm offset and the
AZ residue cancel between them. The half-cycle blanks after each input-side
transition keep the settling of X out of the integrator.

Reset (start-up, RST_N low, test-mode entry and exit) lasts 4 periods after the
cause ends. It holds RST and AZ high, SMP high, OCA/OCB low, ISO on and the
code register at 15. CODE_VALID stays low for the first 3 codes after every
reset and every test-pattern change.

Test mode keeps ISO on and drives TP/TN as a chopped DAC bit: +8 codes puts TP
at VREF in phase A and TN in phase B, -8 codes the other way round. Blocks of
19 periods alternate, the first 3 codes of each masked.

Control signals
---------------

Every control is a full-swing signal (AVSS to VDDA) from the sequencer. Each
block buffers its own controls with its own inverters, so a sequencer output
never drives a switch gate directly.

==========  ===========  =====================================================
signal      block        high means
==========  ===========  =====================================================
ISO         input_array  CAC input plates at AVSS
CHA, CHB    input_array  input chopper in phase A (INP to side P) or B
DP[4:0]     dac_driver   side P DAC bit at VREF (else AVSS)
DN[4:0]     dac_driver   side N DAC bit at VREF
TP, TN      dac_driver   test capacitor of side P, N at VREF
AZ          gm           auto-zero, and CMFB refresh capacitors precharged
OCA, OCB    gm           Gm drains to the cascodes, straight (A) or crossed
                         (B). Both low: drains at the dump (or at X in AZ)
SMP         sar_array,   SAR top plates on LOP/LON. Also the connect phase of
            gm           the CMFB refresh capacitors
RST         gm,          LOP/LON at VCM, CMFB control side at VTREP
            loop_filter
SBP[3:0]    sar_array    side P bottom plate of 8, 4, 2, 1 units at VREF
SBN[3:0]    sar_array    side N bottom plate at VREF
CKC         comparator   every edge fires one decision about 20 ns later
==========  ===========  =====================================================

The comparator returns COMP, high when TOPP was above TOPN, and holds it until
its next decision.

Leaf ports
----------

================  =============================================================
leaf              ports
================  =============================================================
input_array       INP INN XP XN BP4 BP3 BP2 BP1 BP0 BN4 BN3 BN2 BN1 BN0 TBP
                  TBN CHA CHB ISO VDDA AVSS
dac_driver        DP4 DP3 DP2 DP1 DP0 DN4 DN3 DN2 DN1 DN0 TP TN BP4 BP3 BP2
                  BP1 BP0 BN4 BN3 BN2 BN1 BN0 TBP TBN VREF VDDA AVSS
gm                XP XN LOP LON SPP SPN SNP SNN AZ OCA OCB SMP RST VTREP VBP
                  VDMP VCM VDDA AVSS
loop_filter       SPP SPN SNP SNN LOP LON RST VCP VCN VCM VDDA AVSS
bias              IBIAS VTREP VBP VCP VCN VDMP VDDA AVSS
sar_array         LOP LON TOPP TOPN SMP SBP3 SBP2 SBP1 SBP0 SBN3 SBN2 SBN1
                  SBN0 VREF VDDA AVSS
comparator        INP INN CKC OUT VDDA AVSS
================  =============================================================

SPP/SPN are the sources of the PMOS cascodes and SNP/SNN those of the NMOS
cascodes of the integrator, on the LOP and LON sides. BPk/BNk and TBP/TBN are
the bottom plates of the DAC and test capacitors. VTREP is the replica gate
voltage of the Gm tail, VBP the PMOS gate bias taken in auto-zero, VCP/VCN the
cascode gates and VDMP the dump voltage.
