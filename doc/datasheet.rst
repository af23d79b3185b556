mysenseloop recording channel
=============================

mysenseloop is one neural recording channel for an implantable
neuromodulation chip on IHP SG13G2. It digitises a ±50 mV differential
electrode signal with a 5-bit converter inside a capacitive feedback loop, so a
large stimulation artifact stays in range and the gain is set by a capacitor
ratio. The channel gives one 5-bit code every microsecond, and the logic sums
1024 valid codes into a 15-bit word at 976.6 S/s. The analog part draws about
4 µW at 1.2 V.

The input is chopped onto the AC-coupling capacitors CAC, whose top plates
form the Gm inputs XP and XN. A 5-bit DAC returns charge to the same nodes
from the previous code, so the loop holds X at a virtual ground. A chopped
current-reuse Gm drives a cascoded integrator, a 5-bit SAR samples the
integrator once a period and a StrongARM comparator makes its decisions. The
sequencer runs the loop from an 8 MHz clock on both edges. A reset, at
start-up, on RST_N and on every test-mode entry and exit, stores the Gm offset
on the AC-coupling capacitors. The design is described in ``channel.rst``, the
model in ``model.rst`` and the logic in ``logic.rst``.

::

   INP ─────┐ input chopper    XP ┌────┐ output chopper ┌──────────┐ LOP ┌───────┐   ┌──────┐
            ├─[CHA/CHB/ISO]─CAC─┬─┤ Gm ├─[OCA/OCB/dump]─┤ cascoded ├──┬──┤  SAR  ├───┤ comp ├──► COMP
   INN ─────┘                   │ │    │                │ integr.  │  │  │ array │   └──────┘
                 CT (test) ─────┤ └─┬──┘                └──────────┘  │  └───┬───┘
                 CDAC (5 bit) ──┤   │ AZ, SC-CMFB ◄──────── LOP/LON ──┘      │ SBP/SBN
                       ▲        │   │                                         │
                 DAC drivers ◄──┴───┴────── sequencer ◄─────────────────────┘ CLK 8 MHz
                                            CODE[4:0], CODE_VALID ──► accumulator ──► SUM_WORD[14:0], SUM_STROBE

Transfer function
-----------------

The ideal mean code is

   code = 15.5 + Vd / LSB,   LSB = 2 Cu VREF / CAC = 3.333 mV

with Vd = V(INP) - V(INN), Cu the array unit, CAC = 60 Cu and VREF = 100 mV.
So -40 mV reads 3.5, 0 V reads 15.5, +20 mV reads 21.5 and +40 mV reads 27.5,
and the range is ±51.7 mV. The loop is a first-order noise-shaping loop, so a
DC input between two codes gives a pattern of the two whose mean is the
input. Offset and gain are untrimmed.

Pins
----

The analog channel is the subcircuit ``channel`` in ``ip/channel.sp``. It
holds the sequencer, which runs in ngspice through ``d_cosim``. The
accumulator is in ``loop_logic`` (``rtl/loop_logic.sv``), which holds the
sequencer and the accumulator as one digital block.

============  =========  ==============================================================
pin           direction  function
============  =========  ==============================================================
VDDA, AVSS    supply     analog supply, 1.08 V to 1.32 V
INP, INN      in         electrode input, ±50 mV differential, common mode AVSS ± 20 mV
VREF          in         DAC reference, 100 mV above AVSS
VCM           in         integrator common mode, 0.5 V
IBIAS         in         bias current into the IP, 100 nA at 27 °C, proportional to absolute temperature
CLK           in         8 MHz clock, both edges used
RST_N         in         reset, active low; the reset lasts 4 loop periods after RST_N rises
TEST          in         test mode: inputs isolated, the test capacitor injects ±8 codes
CODE[4:0]     out        loop code, one a period, valid from half cycle 6
CODE_VALID    out        low for the first 3 codes after every reset and test-pattern change
SUM_WORD      out        ``loop_logic``: sum of 1024 valid codes, 15 bits
SUM_STROBE    out        ``loop_logic``: high for one CLK cycle when SUM_WORD is new
============  =========  ==============================================================

Operating conditions
--------------------

=====================  ==========================================  =======================
quantity               value                                       in the benches
=====================  ==========================================  =======================
supply VDDA            1.08 V to 1.32 V, 1.2 V typical             from 0 V at start-up
temperature            0 °C to 85 °C, 27 °C typical
input                  ±50 mV differential                         through 10 kOhm and 1 pF a pin
VREF                   100 mV                                      through 500 Ohm
VCM                    0.5 V                                       through 1 kOhm
IBIAS                  100 nA at 27 °C, PTAT
CLK                    8 MHz, 1 ns edges                           through 1 kOhm
=====================  ==========================================  =======================

The corners of the sign-off are tt (1.2 V, 27 °C), ss_cold (1.08 V, 0 °C,
resistors, capacitors and HBTs at wcs) and ff_hot (1.32 V, 85 °C, bcs). The
block rows are held at the crossed ends of supply and temperature as well.

Test mode
---------

A production tester reads the gain without a low-noise source. TEST high
starts a reset of 4 periods, and the input switches stay isolated (ISO on)
for as long as TEST is high, so whatever sits on INP and INN does not enter.
The test capacitor CT (16 units a side) is then driven like a DAC bit and
chopped with the input, and it injects the charge of +8 codes and of -8
codes in alternate blocks of 19 periods. Each block starts with 3 masked
codes (CODE_VALID low) and then gives 16 valid ones, which read 23.5 and 7.5
on average for a gain of 1.

The procedure is:

1. Raise TEST and wait for CODE_VALID to rise.
2. Average the 16 valid codes of a +8 block and of the following -8 block.
3. The test gain is the difference of the two means over 16. It matches the
   gain from an external input within the limit of the table below.
4. Lower TEST. The channel resets again and converts the input 4 periods
   later, with 3 more masked codes.

The accumulator completes no word in test mode, because every block starts
with masked codes, so the tester reads CODE directly. ``make testmode`` runs
this sequence on transistors at tt and prints the test gain beside the gain
from +40 mV and -40 mV.

Electrical characteristics
--------------------------

The figures are those of the whole ``signoff run signoff/channel.toml`` that
``.ci/run`` made on a clean clone of commit dba932c, with an empty HOME
(SIGNOFF PASS). "Transistors" means the schematics of every leaf with
estimated wire loads and the input array as extracted from its layout, with
the sequencer in ngspice through ``d_cosim``. "Model" means the real-number
model with its parameters from block simulations at the same corner.
"Schematic" means a block bench of schematics, with the extracted array
where it says so. The corners are
defined under operating conditions, and the last column gives the
specification's limit.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 12 24

   * - parameter
     - tt
     - ss_cold
     - ff_hot
     - limit
     - from
   * - mean code at +20 mV against 21.5, 32 codes (LSB)
     - 0.063
     - 0.063
     - 0.031
     - at most 0.5
     - transistors, ``function``
   * - gain error, mean codes at +40 mV and -40 mV (%)
     - 1.04
     - 1.30
     - 0.78
     - at most 3
     - transistors, ``gain``
   * - input-referred offset, shorted inputs (mV)
     - 0.00
     - 0.21
     - 0.00
     - at most 1
     - transistors, ``offset``
   * - offset over 6 mismatch samples, worst (mV)
     - 0.21
     -
     -
     - at most 1
     - transistors, ``offset``
   * - code error from the third sample after 0 to +45 mV steps at h = 1.0, 9.5 and 15.5 of the period (LSB)
     - 0.875
     - 0.813
     - 0.938
     - at most 1
     - transistors, ``recovery``
   * - the same at 85 °C and 1.08 V (LSB)
     -
     - 0.875
     - 0.875
     - at most 1
     - transistors, ``recovery``
   * - share of a period's charge that reaches LOP/LON after the SAR sample, 10 LSB of error (%)
     - 0.124
     - 0.134
     - 0.132
     - at most 0.3
     - schematic, ``late_charge``
   * - input-referred noise of the unchopped Gm at 1 MHz (nV/rtHz)
     - 67.3
     - 65.2
     - 74.1
     - at most 120 (stretch 80)
     - schematic with the extracted array, ``noise`` (.noise estimate)
   * - analog supply and reference power (µW)
     - 3.95
     -
     -
     - at most 15
     - transistors, ``function``
   * - test-mode gain against external-input gain (%)
     - 0.66
     - 0.92
     - 0.79
     - at most 3
     - transistors, ``gain``
   * - SNDR, 80 mVpp at 90 Hz, 500 Hz band, worst of 10 array draws (dB)
     - 62.3
     - 62.6
     - 62.1
     - at least 60
     - model, ``model``
   * - model gain against transistor gain at ±40 mV (%)
     - 0.53
     -
     -
     - at most 1
     - model and transistors, ``agreement``
   * - code error from the third code after power-up, +20 mV (LSB)
     - 0.5
     - 0.5
     - 0.5
     - at most 1
     - transistors, ``function``
   * - mean code error at ±20 mV input common mode (LSB)
     - 0.10
     - 0.10
     - 0.10
     - at most 0.5
     - transistors, ``common_mode``
   * - phase margin, Gm in auto-zero (deg)
     - 94.5
     - 92.0
     - 95.4
     - at least 45
     - schematic, ``stability``
   * - phase margin, common-mode loop (deg)
     - 88.1
     - 88.3
     - 87.9
     - at least 45
     - schematic, ``stability``
   * - loop gain k a period (SAR LSB per input LSB)
     - 0.996
     - 0.862
     - 1.126
     - 0.8 to 1.2
     - schematic, ``gm_loop``
   * - integrator loss a period (%)
     - 0.203
     - 0.185
     - 0.252
     - at most 0.5
     - schematic, ``gm_loop``
   * - comparator decision, 3 mV (ns)
     - 16.1
     - 37.3
     - 11.6
     - at most 45
     - schematic, ``comparator``
   * - CAC against the DAC (%)
     - 0.043
     - 0.040
     - 0.032
     - at most 0.2
     - extracted array with its drivers, ``charge``

The logic passes its own bench and its reset test (0 failed checks, 0
unknown outputs), which check every control line and its complement at
every half cycle. Through the OpenROAD flow of ihp-sg13g2, ``loop_logic``
has a worst setup slack of 1.01 ns and a worst hold slack of 0.13 ns
over the slow and fast corners with a 5 % derate, and 0 route and
antenna violations. The drawn input array passes DRC and LVS, and its CAC to
DAC ratio on the extracted layout is off by 0.028 %, and by at most
0.13 % over 6 samples of the kit's mismatch, against a limit of 0.2 %
(``signoff run signoff/input_array.toml`` in the same CI run). Its bit lines
couple by at most 12.1 fF between two DAC or CT nets and 15.3 fF from
the MSB to the CAC plate, and XP and XN differ by 0.003 fF to AVSS.

The noise row is the .noise estimate of the unchopped Gm, with the noise
gain of X (the extracted array and the routed 4 fF of the channel) and with
the electrode's 10 kOhm resistors noiseless, since their noise is the
source's. The integration windows take half of each period, so the
channel's own input noise is √2 above it: 95.2, 92.2 and 104.8 nV/rtHz at
tt, ss_cold and ff_hot (``channel_vn_nv`` of the ``noise`` bench in the run
above), which the model uses. The stretch goal of 80 nV/rtHz is met at every
corner.

Plots
-----

.. image:: transfer.png

Code transfer over ±50 mV: the mean of 32 valid codes of the model at each
level, with the typical corner's parameters from the run above, against the
ideal line 15.5 + Vd/LSB (``make plots``).

.. image:: spectrum.png

Output spectrum of the model for an 80 mVpp, 90 Hz sine over 2^16 loop
samples (typical corner, nominal array, Blackman-Harris window), in dB of a
full-scale sine. The noise rises at 20 dB a decade above the band, as in a
first-order loop. The dashed line marks the 500 Hz band.

.. image:: recovery.png

Recovery after 0 to +45 mV steps on transistors at tt, from the
``recovery`` bench of the run above. The input steps at three phases of the
loop period: 64 ns after SMP falls (h = 1.0), in the middle of window A
(h = 9.5) and 31 ns before SMP falls (h = 15.5), and returns to 0 V between
steps. The grey band is the final code (the mean of the codes from the fifth
sample of every step on) ± 1 LSB, and the dashed line marks the third sample
after the step, from which the specification's limit applies.

.. image:: input_array.png

The drawn input array: 214 cap_cmim units of 3.5 µm in a common-centroid
pattern with a ring of dummies and a column of dummies down the middle, and
the six chopper and isolation switches beside it (``make core``).
