Real-number model
=================

The model (``model/channel_model.sv``, module ``channel_model``) stands in for
the whole analog side of the channel: input array, DAC, Gm, integrator, SAR
array and comparator. It is driven by the real sequencer (``rtl/sequencer.sv``)
and reacts to its controls as events, so the long records that the
transistor benches cannot afford (2^16 loop periods for the linearity row) run
in under a second. The block figures that set it are read from a parameter
file, which the characterisation fills from block simulations at each corner.

Charge at X
-----------

The input is split evenly around ground, V(INP) = +v/2 and V(INN) = -v/2,
with v = vin + offset_v wherever the input reaches a plate. The input plates
follow the chopper: AP is at V(INP) under CHA, at V(INN) under CHB and at 0
under ISO (AN the other way round). With neither on, the plates float and keep
their voltage. The charge at each X is then

.. math::

   Q_P &= g_{in} C_{AC,P} V(AP) + \sum_i C_{DAC,P,i} V_{REF} d_i + C_{T,P} V_{REF} t_P \\
   Q_N &= g_{in} C_{AC,N} V(AN) + \sum_i C_{DAC,N,i} V_{REF} (1 - d_i) + C_{T,N} V_{REF} t_N

where d_i are the DP bits and t_P, t_N the TP and TN controls. The input
charge reaches X through the electrode's 10 kOhm and settles for longer than
the half-cycle blank before each window, while the DAC and CT plates settle
from low-impedance drivers. The integrator sees the window average, so the
input term carries g_in (input_gain), the share of the settled input charge
that the window average holds. Only the
difference Q = Q_P - Q_N matters to the Gm.

Auto-zero stores Q_az = Q when AZ falls. At that point the input side is in
its reference state (ISO, the code-15 pattern of phase A, CT at AVSS), so
Q_az holds the DAC's reference charge and nothing of the input.

Integrator
----------

The integrator state u is LOP - LON in SAR LSB, zero where LOP = LON. In
window A (OCA high) and window B (OCB high) it moves by

.. math::

   \Delta u = \pm \frac{k}{2} \, \frac{T_w}{T_0} \,
              \frac{\bar{Q}_w - Q_{az} + C_{AC} v_n}{2 C_u V_{REF}}

with the plus sign in A and the minus sign in B (the output chopper). Q̄_w is
the charge averaged over the window, T_w the window's length measured from
the controls, and T_0 = 250 ns the nominal window at which k is measured, so
a window of the wrong length integrates the wrong amount as the Gm would.
C_AC is the mean of cac_p and cac_n.

For an ideal array the two windows add up to

.. math::

   u(n+1) = u(n) + k \, (x - (d - 15.5)), \qquad x = \frac{v \, C_{AC}}{2 C_u V_{REF}}

so the mean code is 15.5 + x, and +20 mV reads 21.5 with 60 Cu of CAC and
VREF = 100 mV.

The Gm noise v_n is a Gaussian voltage drawn once a window with
σ = noise_v / sqrt(2 T_w), which is the mean of white noise of density
noise_v over the window. It is placed on CAC at X rather than on the input, so
it is still there in test mode with the input plates isolated. With two
windows of 250 ns the loop then sees √2 noise_v at its input, the factor of
the 50 % integration duty. The generator is a 64-bit xorshift with
Box-Muller, seeded from ``+seed``, so Verilator and Icarus give the same codes.

The integrator loses a fraction ``loss`` of u once a period, at the sample
(u is multiplied by 1 - loss). With the mean code tied to u, that is a gain of
1 / (1 + loss / k), about 0.16 % low at the typical loss. While RST is high, u
is held at 0 (LOP and LON at VCM) and no window counts.

SAR and comparator
------------------

u is sampled when SMP falls. At every edge of CKC the comparator decides 20 ns
later:

.. math::

   \mathrm{COMP} = \left( u_s + \mathrm{comparator\_offset\_lsb}
                   - s(\mathrm{SBP}) + s(\mathrm{SBN}) \right) > 0

where s(SB) is the sum of 2^i over the bits i of SB that are at 0, so the
first step is 8 LSB. The sequencer's monotonic search then gives the code
16 + floor(u_s) within the range 0 to 31. The LSB of u is the one that the
SAR array itself resolves, so its top-plate attenuation sits inside k.

Parameters
----------

The parameter file holds one ``name value`` a line in SI units, and ``#``
starts a comment. Every name below must appear exactly once. A missing file,
a missing, repeated or unknown name, or a value that is no number stops the
model with ``$fatal``.

=========================  ==============  ==========================================================
name                       unit            meaning
=========================  ==============  ==========================================================
vref                       V               DAC reference
cu                         F               unit capacitance of one input LSB charge (2 cu vref), the
                                           mean of the 62 DAC units of the array without mismatch
cac_p, cac_n               F               CAC of side P and side N, from AP (AN) to XP (XN)
cdac_p4 .. cdac_p0         F               each DAC bit of side P, from its bottom plate to XP
cdac_n4 .. cdac_n0         F               each DAC bit of side N, from its bottom plate to XN
ct_p, ct_n                 F               test capacitor, TBP to XP and TBN to XN
k                          SAR LSB per     loop gain per period (gm_loop bench)
                           input LSB
loss                       fraction        integrator loss per period (gm_loop droop / 100)
offset_v                   V               residual input-referred offset (charge bench injection)
comparator_offset_lsb      SAR LSB         comparator offset
noise_v                    V/rtHz          input-referred noise density (noise bench, .noise
                                           estimate)
input_gain                 fraction        share of the input charge that the integrator sees in a
                                           window (charge bench, window averages of X)
=========================  ==============  ==========================================================

``tests/cases/model_nominal.params`` is an ideal array of the kit's 3.5 µm
cap_cmim unit at typical (18.935 fF, of which 0.56 fF is sidewall), with k = 1,
a loss of 0.35 %, no offsets, 75 nV/rtHz and an input gain of 1. ``model_slip.params`` moves one
unit of bit 4 to bit 3 on both sides (15 and 9 units).

What is left out
----------------

The SAR array's own mismatch is not modelled. The quantiser sits inside the
loop, so its errors are shaped like quantisation noise, while the DAC's errors
appear at the input unshaped and are in the model. The Gm offset and the
auto-zero residue are left out as well, because they cancel between windows of
equal length. Not modelled either are the settling of X and of the DAC plates
(both are blanked by the period table), the common mode and its CMFB, the
charge that the SAR returns to LOP/LON, the comparator's noise and
metastability, and noise on VREF.

Testbench
---------

``make model-sim`` builds ``build/model/model_top`` with Verilator, and
``make model-icarus`` builds the same top for Icarus (``vvp -n
build/model/model_top.vvp``). The top runs the sequencer and the model on the
benches' clock (8 MHz, first rising edge at 31.25 ns) and releases RST_N at
500 ns. The input is held between clock edges at its value in the middle of
each half cycle. The model reads the true controls only, so the top leaves
the sequencer's complements and its WIN, WIN_N and DUMP_N open. The logic
bench checks them (``logic.rst``).

=========================  ==========================================================
plusarg                    meaning
=========================  ==========================================================
+params=PATH               parameter file (required)
+seed=N                    noise seed, default 1
+vin=V                     DC differential input, default 0
+sine_amplitude=V          sine added to the input, with +sine_frequency=HZ
+step_ns=T, +step_vin=V    the DC level becomes V at time T
+test_ns=T                 TEST rises at time T
+samples=N                 stop after N valid codes
+stop_ns=T                 stop at time T
+codes=PATH                output file (required)
=========================  ==========================================================

One of +samples and +stop_ns must be given. A run that waits for valid codes
fails after 64 samples without one. The output has the header ``time code
valid vdiff test`` and one line for every sample instant (SMP falling): the
time in seconds, the code then on CODE[4:0], CODE_VALID, the input and TEST.

SNDR
----

``spectrum::sndr`` in ``scripts/spectrum.tcl`` takes the window-weighted mean
out of the codes, applies a 7-term Blackman-Harris window and computes the
bins from the first above DC to the band edge. The signal is every bin within
seven bins of the sine (the window's main lobe), and the rest of the band is
noise and distortion. We do not use the 4-term window: its -92 dB sidelobes
hold a pure 90 Hz sine over 2^16 samples at 1 MHz, which is not coherent, to
96 dB, while the 7-term window gives 185 dB. ``spectrum::bins`` returns the
whole spectrum for a plot.

Results
-------

The checks in ``tests/model.test`` run the Verilator binary with the test
parameter files (not with characterised corner parameters):

================================================================================  ===============
check                                                                             model
================================================================================  ===============
mean of 32 valid codes at +20 mV                                                  21.5
mean of 32 valid codes at -40 mV                                                  3.531
gain from 1024 codes at +-40 mV, loss 0.35 %                                      0.99654
same, loss 1 %                                                                    0.99015
test-mode blocks                                                                  23.5 and 7.5
shift of 256 codes at +20 mV, 0.5 LSB input offset and 0.4 LSB comparator offset  +0.496
SNDR, 80 mVpp 90 Hz, 2^16 codes, 500 Hz, seed 1                                   80.3 dB
same, seeds 2 to 6                                                                82.0 to 88.5 dB
same, the slip file                                                               24.0 dB
================================================================================  ===============

With noise_v at 75 nV/rtHz the SNDR is set by noise. A least-squares sine fit
of the same six records, run once with numpy and not part of the checks, gave
81.3 to 83.4 dB over the whole band. The wider spread of the windowed figure
comes from the few noise bins (20) that a 500 Hz band holds.

Simulator notes
---------------

Icarus 13 lacks the string method ``getc`` and reads ``"\r"`` as the letter
r, so characters are compared by code. A declaration inside a loop body of an
automatic function crashed ``vvp``, so every local variable is declared at the
top of its function. Verilator 5 rounds ``$realtime`` to whole
nanoseconds inside a product, so the time is copied to a variable first.
