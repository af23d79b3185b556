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
runs in ngspice through ``d_cosim``. The input array is drawn (``make core``,
described in ``input_array.rst``), and the channel benches simulate its
extracted netlist. Every other leaf is simulated as its schematic.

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
VREF. The array delays SMP by 17 ns (tt, 11 to 32 ns over the corners and
crossings) with two weak inverters on cmim units, so that its top plates
still track LOP/LON while the cascodes deliver the last of window B's
charge, and hold well before the MSB decision 62.5 ns later. The MSB is the
sign of TOPP - TOPN, and each later decision switches the next binary
capacitor (8, 4, 2, 1 units of 16) of the higher side to AVSS. The
differential range at the top plates is ±VREF and the LSB is VREF/16, less the
attenuation of the top-plate parasitics. The loop gain k is the change of
LOP - LON over one period, in SAR LSBs, for one input LSB of error at X. It is
set near 1 by the Gm bias and the integrator capacitance.

Gm, integrator and common mode
------------------------------

Each side of the Gm is a current-reuse pair: a 9/4 µm NMOS with its gate on X
and a 30/1 µm PMOS whose gate is coupled from X through 1.6 pF (20 Cgg) and
takes VBP in every auto-zero. The large coupling capacitor halves the noise
that the floating gate picks up. The tail is twelve units of the bias replica
and carries about 1.3 µA at tt (630 nA a side). With the SAR array and the
CMFB capacitors, LOP/LON hold about 5 pF a side (Cint 4.2 pF). That puts k
between 0.86 and 1.13 over the corners and the crossed supply and temperature
ends (gm_loop, schematic). k is counted in the LSB that the SAR array itself
resolves, 5.99 mV, which is 4.1 % below VREF/16 because of the top-plate
parasitics (gm_loop, every corner, schematic).

The PMOS half of the stack (tail, Gm PMOS, output chopper and PMOS cascode)
shares VDDA - LOP. The bias diodes set the split: the tail gets VDDA - VBP
less the Gm VSG, the Gm PMOS gets VBP - VCP, and the cascode gets the rest.
Both differences scale with absolute temperature. At 1.08 V and 85 °C with
LOP at VCM + 0.1 V, the three get 156, 161 and 159 mV, against the 123 mV
(4 UT) that each needs (operating point of the headroom bench at tt,
schematic). Each NMOS cascode is a stacked pair on one gate, a 7.5/1.5 µm
device under a 15/1 µm device. The upper one has three times the W/L, so
the lower one runs at 40 to 60 mV and the pair has the output resistance of
a much longer device with the channel charge of a short one. That matters
because the Gm parks on the edge where SMP falls: charge that a cascode
still passes after the park reaches the next sample (failure note "Recovery
overshoot from charge that arrived after the sample"). VCN comes from 300 nA
through a replica of the pair at a third of its width, standing on a long
device whose gate is VCN too. That device holds the cascode sources a few
UT above AVSS at every corner, so the Gm NMOS gets 26 to 70 mV over its
4 UT in the windows and the rest of LOP's room goes to the pair. With LOP
at VCM - 0.1 V the upper device keeps at least 27.7 mV over 4 UT (ss at
85 °C and 1.32 V). The output resistance at LOP is at least 186 MOhm at VCM
and 149 MOhm at VCM ± 0.1 V (headroom, ss at 85 °C and 1.32 V, schematic).
The block rows are held at 0 and 85 °C by 1.08 and 1.32 V at every corner,
as well as at the locked corners.

Note that ngspice does not distinguish case in node names, so no inner node
of a leaf may be named like one of its ports.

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
0          SMP falls, and the SAR top plates hold about 17 ns later (tt).
           OCA/OCB low (Gm parked). ISO on, CHA/CHB off, DAC at the
           code-15 pattern, TP/TN low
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
never drives a switch gate directly. Every control that switches within a
period also comes as its complement (suffix _N, and DN for DP), and the
sequencer decodes the Gm's window and dump itself, so each gate signal in a
block is exactly one inverter from its line. The SAR's sample switches are
the exception, since they take SMP through the array's delay line. All the
other gate signals of one clock edge switch within about 0.1 ns of each
other, where the earlier chains of two to four gates spread them over half a
nanosecond (runs of the function deck at tt with every node saved, schematic
leaves and extracted array, before and after). Every gate that switches on
its own is an edge that the transient must follow with
steps of tens of picoseconds, so this, with fewer devices, cut the CPU time
of the channel transient (doc/failures/ci-cpu-time.rst).

==============  ============  =================================================
signal          block         high means
==============  ============  =================================================
ISO_N           input_driver  CAC input plates not at AVSS (ISO itself is
                              checked at its bridge but drives nothing)
CHA_N, CHB_N    input_driver  input chopper not in phase A (INP to side P), B
DP[4:0]         dac_driver    side P DAC bit at VREF (else AVSS), side N bit
                              at AVSS (else VREF)
DN[4:0]         dac_driver    complement of DP
TP, TN          dac_driver    test capacitor of side P, N at VREF
TP_N, TN_N      dac_driver    complements of TP, TN
AZ, AZ_N        gm            auto-zero, and CMFB refresh capacitors
                              precharged
OCA, OCB        gm            Gm drains to the cascodes, straight (A) or
                              crossed (B). Both low: drains at the dump (or
                              at X in AZ)
OCA_N, OCB_N    gm            complements of OCA, OCB
WIN, WIN_N      gm            OCA or OCB: the CMFB tail in place of the
                              replica, drains not joined
DUMP_N          gm            AZ or OCA or OCB: drains off the dump
SMP, SMP_N      sar_array,    SAR top plates on LOP/LON, through the
                gm            array's own delay of about 17 ns (SMP_N is
                              not used there). Also the connect phase of
                              the CMFB refresh capacitors
RST             gm,           LOP/LON at VCM, CMFB control side at VTREP
                loop_filter
SBP[3:0]        sar_array     side P bottom plate of 8, 4, 2, 1 units at VREF
SBN[3:0]        sar_array     side N bottom plate at VREF
SBP_N, SBN_N    sar_array     complements of SBP, SBN
CKC, CKC_N      comparator    every edge fires one decision about 12 ns later
==============  ============  =================================================

The comparator returns COMP, high when TOPP was above TOPN, and holds it until
its next decision.

The sequencer's outputs follow their CLK edge by 3 ns, the delay of a kit
flip-flop and its line buffers at 1.08 V with margin. The N plate of every DAC
bit is always the complement of its P plate, so one gate pair in the DAC
driver serves both: DP drives the NOR of the AVSS switch gate and DN the
inverter of the VREF switch gate. GA, GB and GI are the non-overlapping gates
of the input chopper and reference switches, made by input_driver next to the
array. RST changes only at a reset, so its blocks still make its second
polarity themselves.

Leaf ports
----------

================  =============================================================
leaf              ports
================  =============================================================
input_array       INP INN XP XN BP4 BP3 BP2 BP1 BP0 BN4 BN3 BN2 BN1 BN0 TBP
                  TBN GA GB GI AVSS
input_driver      CHA_N CHB_N ISO_N GA GB GI VDDA AVSS
dac_driver        DP4 DP3 DP2 DP1 DP0 DN4 DN3 DN2 DN1 DN0 TP TN TP_N TN_N BP4
                  BP3 BP2 BP1 BP0 BN4 BN3 BN2 BN1 BN0 TBP TBN VREF VDDA AVSS
gm                XP XN LOP LON SPP SPN SNP SNN AZ AZ_N OCA OCA_N OCB OCB_N
                  WIN WIN_N DUMP_N SMP SMP_N RST VTREP VBP VDMP VCM VDDA AVSS
loop_filter       SPP SPN SNP SNN LOP LON RST VCP VCN VCM VDDA AVSS
bias              IBIAS VTREP VBP VCP VCN VDMP VDDA AVSS
sar_array         LOP LON TOPP TOPN SMP SMP_N SBP3 SBP2 SBP1 SBP0 SBN3 SBN2
                  SBN1 SBN0 SBP3_N SBP2_N SBP1_N SBP0_N SBN3_N SBN2_N SBN1_N
                  SBN0_N VREF VDDA AVSS
comparator        INP INN CKC CKC_N OUT VDDA AVSS
================  =============================================================

SPP/SPN are the sources of the PMOS cascodes and SNP/SNN those of the NMOS
cascodes of the integrator, on the LOP and LON sides. BPk/BNk and TBP/TBN are
the bottom plates of the DAC and test capacitors. VTREP is the replica gate
voltage of the Gm tail, VBP the PMOS gate bias taken in auto-zero, VCP/VCN the
cascode gates and VDMP the dump voltage.

Mismatch
--------

The mismatch samples of the offset row (six, with fixed seeds, at tt) draw
the kit's local variation for every device on its own: the sg13_lv MOS of
every leaf, every ``cap_cmim`` unit of the SAR array and every one of the
214 units of the extracted input array, so CAC, CT and each DAC bit average
their units as the drawn array does. A multi-finger device (``ng``) takes
one draw. The samples do not vary the wire loads, the extracted wiring, the
corner of the process or the bench sources, and the sequencer is ideal logic
with a fixed output delay. The array's own ratio over the same kind of
samples is the row ``array_ratio_mismatch`` of the input array's
configuration.

Model parameters
----------------

The real-number model (``model/channel_model.sv``) takes every analog figure
from a parameter file, and the ``model`` bench makes those files at each
corner from the blocks themselves. We run the block decks through the
corner's header and cells, as signoff hands them to a command bench, so the
input array is the extracted one and the other leaves are schematics. The
decks run three at a time, and a whole corner takes about two minutes.

==========================  ===================================================
parameter                   source
==========================  ===================================================
cac_p, cac_n                ``model_array``: INP (INN) to XP (XN) through the
                            chopper in phase A
cdac_p4 .. cdac_n0          ``model_array``: each bottom plate to its own X
ct_p, ct_n                  ``model_array``: TBP (TBN) to its own X
cu                          mean of the 62 DAC units of the nominal array
k                           ``gm_loop``: k
loss                        ``gm_loop``: droop_pct / 100
offset_v                    ``charge``: injection_uv
comparator_offset_lsb       ``model_comparator``
noise_v                     ``noise``: vn_nv (a .noise estimate)
input_gain                  ``charge``: span of the window-averaged balances
                            at +40 mV and -40 mV over the settled ones
vref                        the corner parameter
==========================  ===================================================

``model_array`` holds XP and XN with 0 V sources and drives one plate at a
time with 1 V at 10 kHz. The imaginary part of the current into each X is the
capacitance, wiring included. The gates of the chopper sit at VDDA (GA) and
AVSS (GB, GI), as the input driver leaves them in phase A.

``model_comparator`` ramps the comparator input from -3 mV to +3 mV and back
over 96 decisions, about 0.13 mV a decision. The trip points of the two
ramps are averaged, so that hysteresis cancels. The model adds the offset to
TOPP - TOPN, so a comparator that needs INP above INN reads a negative
offset.

The array deck runs once on the nominal array and once for each of ten
mismatch draws. For a draw we copy the corner's header and switch its
cornerCAP.lib section to the kit's mismatch variant (``cap_typ_mismatch``,
``cap_wcs_mismatch`` or ``cap_bcs_mismatch``) with ``.option seed=1`` to
``seed=10``. Every ``cap_cmim`` unit of the extracted array then takes its own
draw of 0.29 %. The other parameters are the same in all eleven files, and cu
is always that of the nominal array, so a draw's DAC bits differ from their
ideal weight by their mismatch.

Every parameter is checked before it is written. Each capacitor must lie
within 1.5 units or 10 % of its drawn count of cu (60, 16, 8, 4, 2, 1 and
16), k within 0.5 to 1.5 and the loss within 0 to 5 %. A DAC bit one unit off
therefore still reaches the model, where it shows in the SNDR, but a missing
bank stops the bench.

The model then runs each file with an 80 mVpp sine at 90 Hz for 65536 valid
codes, with the noise seed of the draw (the nominal file shares seed 1). The
bench prints the SNDR in 500 Hz of the worst draw as ``sndr_db``, and writes
``sndr.txt`` with every run's SNDR and parameters, the block figures and the
largest coupling from a plate to the other side's X.

=======  ===========  ==============  =====  ========  =====================
corner   worst draw   nominal array   k      loss      comparator offset
=======  ===========  ==============  =====  ========  =====================
tt       62.34 dB     71.19 dB        0.996  0.203 %   -0.0009 LSB
ss_cold  62.58 dB     71.94 dB        0.862  0.185 %   -0.0008 LSB
ff_hot   62.06 dB     70.35 dB        1.126  0.252 %   -0.0020 LSB
=======  ===========  ==============  =====  ========  =====================

These are the ``model`` bench of the clean-clone CI run of dba932c at each
corner. Draw 9 is the worst at all three, because the draws are the same
agauss numbers scaled by the corner's capacitance. At tt the ten draws gave
80.11, 66.33, 67.87, 73.23, 74.40, 69.06, 75.76, 63.18, 62.34 and 79.44 dB.

Even the nominal array stays near 71 dB because of its wiring. Each DAC bit
carries its own share of extracted coupling from its bottom-plate route to X,
so the bit weights (P and N sides together) are off by up to 0.1 % of their
ideal ratio. A model run of the ff_hot nominal file with every capacitor set
to its exact count of cu (outside the bench) raised the SNDR from 71.2 to
79.6 dB, which is the noise. With noise_v at 0 as well it reached 112 dB.

Some things are left out. The coupling from INN to XP in phase A (about 2 fF,
0.1 cu, in the extracted wiring) and the matching one from INP to XN are
printed but not modelled. They change the gain by about 0.2 %, not the
linearity. The integrator of the schematic loses 0.19 to 0.25 % a period
at the corners (signed droop), which the model takes as its loss. The injection figure is a magnitude too, so offset_v
has no sign. The comparator offset is that of the schematic at the corner,
with no device mismatch.
