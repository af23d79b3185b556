Channel logic
=============

The logic of the channel is ``loop_logic`` (``rtl/loop_logic.sv``): the loop
sequencer (``rtl/sequencer.sv``, described with the loop period in
``channel.rst``) and an accumulator that sums the codes into a slower, wider
word. ``loop_logic`` is the top of the OpenROAD flow. The channel transients
run the sequencer alone through ``d_cosim`` (``rtl/sequencer_ngspice.v``),
because the accumulator acts on nothing analog.

Ports
-----

``loop_logic`` is the digital block that drives the analog macro. Every
control that switches within a loop period leaves it in both polarities, and
the Gm's window and dump decode is made here as well. Each analog block then
needs one inverter per control line, and all the gate signals of an edge move
together because they come from the same state register. The true controls
are described with the period table in ``channel.rst``.

======================  =========  ==========================================
port                    direction  meaning
======================  =========  ==========================================
clk                     in         8 MHz CLK, both edges
rst_n                   in         asynchronous reset, active low
test                    in         test mode, synchronised inside
comp                    in         comparator decision
code[4:0]               out        loop code, new at half cycle 6
code_valid              out        low for the masked codes
iso, cha, chb           out        input isolation and chopper phases
dp[4:0]                 out        DAC bits of side P
dn[4:0]                 out        complement of ``dp``
tp, tn                  out        test capacitors of side P and N
az                      out        auto-zero
oca, ocb                out        Gm windows A and B
smp                     out        SAR top plates on LOP/LON
rst                     out        the sequencer's reset
sbp[3:0], sbn[3:0]      out        SAR bottom plates of side P and N
ckc                     out        comparator clock, every edge fires a
                                   decision
iso_n, cha_n, chb_n     out        complements of ``iso``, ``cha``, ``chb``
tp_n, tn_n              out        complements of ``tp``, ``tn``
az_n, oca_n, ocb_n      out        complements of ``az``, ``oca``, ``ocb``
smp_n, ckc_n            out        complements of ``smp``, ``ckc``
sbp_n[3:0], sbn_n[3:0]  out        complements of ``sbp``, ``sbn``
win                     out        ``oca | ocb``, the Gm drains on the
                                   cascodes
win_n                   out        complement of ``win``
dump_n                  out        ``az | oca | ocb``, low while the drains
                                   are at the dump
sum_word[14:0]          out        accumulator word
sum_strobe              out        high for one CLK cycle when ``sum_word``
                                   is new
======================  =========  ==========================================

RST and the code outputs switch only once a period or in reset, so they have
no complement. A complement is decoded from the same state as its control,
so both change on the same CLK edge.

Accumulator
-----------

The accumulator (``rtl/accumulator.sv``) adds 1024 valid codes into a 15-bit
word, so a new word comes every 1024 loop periods (976.6 S/s at 1 MHz) and
holds 0 to 31744. The mean code of the word is word/1024. For example, +20 mV
gives codes of 21 and 22 in turn and a word of about 22016.

It runs on the rising edge of CLK only. A register of SMP finds the rising
edge of SMP (half cycle 7), and the code is taken at the next rising CLK edge
(half cycle 8), while CODE still holds the decision of half cycle 6. A masked
code (CODE_VALID low) clears the sum and the count, so a word never spans a
reset or a test-pattern change. RST_N and the sequencer's RST clear the word
as well. After RST_N rises, the first word therefore comes about 1.03 ms
later: 4 reset periods, 3 masked codes and 1024 valid ones. In test mode no
word is ever complete, because every 19-period block starts with masked codes.

=============  =========  ===================================================
port           direction  meaning
=============  =========  ===================================================
clk            in         8 MHz CLK, rising edge
rst_n          in         asynchronous clear
rst            in         the sequencer's RST, synchronous clear
smp            in         the sequencer's SMP
code[4:0]      in         the sequencer's CODE
code_valid     in         the sequencer's CODE_VALID
word[14:0]     out        sum of the last 1024 valid codes
strobe         out        high for one CLK cycle when ``word`` is new
=============  =========  ===================================================

In ``loop_logic`` the word and its strobe are the ports ``sum_word`` and
``sum_strobe``.

Reset length
------------

RST_N resets the sequencer's state to half cycle 14 of a reset period. The
first wrap of the period count then falls on a rising CLK edge whichever edge
comes first after RST_N rises, so the reset lasts between 4 and 4.125 periods.
From half cycle 15, as first written, a release just before a falling edge
gave 3.94 periods. The logic bench releases RST_N once before each kind of
edge and requires 4 to 5.5 periods.

Verification
------------

``make logic`` runs three checks and fails when any of them fails.

* The logic bench (``tests/logic/loop_logic_tb.sv``, Verilator) runs
  ``loop_logic`` around ``channel_model`` with
  ``tests/cases/model_nominal.params`` for 7 ms of loop time. It checks every
  CLK edge against the period table (SMP, AZ, OCA, OCB, CKC, the SAR plates,
  the code from the SAR decisions, the DAC and test-capacitor patterns and
  the input chopper), the mask of every code after a reset and in the test
  blocks, and the length of every reset. It steps the input between ten DC
  levels from -45 mV to +45 mV at six phases of the loop period, 90 steps in
  all, and requires every code from the third sample after a step within
  1 LSB of 15.5 + vin/LSB (LSB 3.333 mV) and the mean within 0.25 LSB. Four
  test blocks of 19 periods must give 3 masked and 16 valid codes at +8 and
  -8 codes from mid-scale, with 30 mV at the isolated input. The accumulator
  in the loop must give, at every strobe, the sum of the codes since the last
  masked code, with strobes 1024 µs apart when nothing was masked. A second
  accumulator, driven directly, is checked for full scale (1024 codes of 31),
  for a restart after a masked code and for the clear by RST and by RST_N
  while the codes stay valid. Five nanoseconds after every CLK edge, in
  every half cycle of both modes and all through each reset, every
  complement must be exactly the inverse of its control (DN of DP, SBP_N of
  SBP and so on), WIN and WIN_N must be OCA | OCB and its inverse, and DUMP_N
  must be AZ | OCA | OCB. The bench also fails when some half cycle of either
  mode, or fewer than 256 half cycles of reset, went unchecked. The bench
  prints ``failures = N``.
* The reset test (``tests/logic/reset_tb.sv``, Icarus) runs ``loop_logic``
  around the same model for 71 µs, with a start-up reset, a test-mode entry
  and exit and a second RST_N pulse. From the moment RST_N first falls it
  counts every output that has an unknown bit, 1 ns after every CLK edge and
  after every output change, and prints ``reset_unknowns = N``. Every port
  of ``loop_logic`` is counted, the complements and the decode included.
* The ``d_cosim`` deck (``tests/logic/sequencer_cosim.sp``) runs the
  sequencer for 13.5 µs in ngspice through the wrapper's two output vectors,
  as ``ip/channel.sp`` does, with TEST raised at 6.8 µs so that TP and TN
  switch as well. CLK comes through 1 kΩ with 1 ns edges, and the outputs go
  through the bridge models of the channel (``aseqout`` and ``aseqcomp``)
  onto 10 fF loads. ``scripts/cosim.tcl`` first requires the deck's bridge
  models to equal those of the channel. It then finds the half cycle of
  every edge of SMP, AZ, OCA, OCB, ISO, CHA, CHB and CKC, of their
  complements and of WIN, WIN_N and DUMP_N in the second loop period after
  the reset, from the bridge outputs, and compares them with the table. Every
  edge must follow its CLK edge by at most 10 ns (it is 3.8 ns). Over the
  whole run, 10 ns after every CLK edge and 2 ns before the next, every
  complement and decode output must be at the logic level that its controls
  give, and every one of them must be within 20 % of a rail. The script
  fails when TP or TN never switched.

The signoff bench ``logic`` runs the first two (``make -s logic-bench``) and
prints the rows ``logic.failures`` and ``logic.reset_unknowns``. The planted
fault ``tests/faults/unequal_windows.patch`` ends window A one half cycle
early. With it, the logic bench gave ``failures = 6702``, and the ``d_cosim``
check reported OCA, OCA_N, WIN, WIN_N and DUMP_N switching at half cycle 10.
The complements follow the faulty OCA, so the fault is caught by the period
table and not by the complement checks.

OpenROAD flow
-------------

``scripts/flow.tcl`` (also ``make flow`` and the signoff bench ``flow``) takes
``loop_logic`` through the stock OpenROAD-flow-scripts flow of ihp-sg13g2 from
synthesis to detailed routing with 2 threads, and then times the routed
design in two OpenROAD sessions of its own, one for the slow Liberty corner
(1.08 V, 125 °C) and one for the fast one (1.32 V, -40 °C), each with only its
own Liberty loaded. Each session extracts the routed wires with the
platform's OpenRCX rules, applies a derate of 0.95 early and 1.05 late on
cells and wires, and times the clock as built. The script prints the worst
setup and hold slack over both corners and the sum of the detailed router's
violations and the antenna checker's. It fails when the flow stops, when a
report is missing or unreadable, when a corner has no timed path, or when
``check_setup`` finds a missing constraint. Each run starts from an empty
``build/flow``.

The configuration is in ``flow/``: ``config.mk`` (the flow's variables),
``loop_logic.sdc``, the routing tracks and the global-routing layers. The flow
repairs at both corners (``CORNERS = slow fast``) with 0.1 ns of setup and
hold margin. The clock tree keeps to the library's fanout limit of 8, the
tracks lie on the cell grid (0.48 µm by 0.42 µm) to speed up the router, and
the fill cells hold no decap cells.

The constraints are these:

==================  ========================================================
ports               constraint
==================  ========================================================
clk                 125 ns (8 MHz), registers on both edges, so most paths
                    have half a period. Uncertainty 0.2 ns setup, 0.05 ns
                    hold
rst_n, test         0 to 12.5 ns after the rising edge of CLK
comp                10 to 50 ns after either edge of CLK. The comparator
                    decides at most 45 ns after its CKC edge and holds its
                    output until about 12 ns after the next one
every output        59.5 ns before either edge of CLK, so every control and
                    complement settles within 3 ns of its own CLK edge, the
                    delay that the channel benches give ``d_cosim``. 20 fF
                    load
==================  ========================================================

Results
-------

All figures are from the routed layout with extracted wires, by one run of
``make flow`` with the complements and the decode as ports. It took 5 min
12 s of wall time (7 min 43 s of CPU time) on a machine shared with other
jobs. Before the complements, two runs by ``signoff sim signoff/channel.toml
flow --corner tt`` took 2 min 8 s and 2 min 30 s.

=======================  =========  =========================================
figure                   value      where
=======================  =========  =========================================
worst setup slack        1.01 ns    slow corner, CLK to CODE[3] (1.79 ns
                                    from the falling edge against the 3 ns
                                    output budget)
worst hold slack         0.13 ns    fast corner, a sequencer register that
                                    feeds itself through one inverter
route violations         0          detailed router and antenna checker
=======================  =========  =========================================

Synthesis gives 154 registers in 966 cells (15494 µm²). The ten registers
more than before hold DN in both banks, which synthesis removed while DN was
left open. After buffering, the clock tree and the hold repair the design
takes 17611 µm², 47 % of the core. The logic bench and the reset test, by
``make logic``, gave ``failures = 0`` and ``reset_unknowns = 0``, and the
``d_cosim`` check gave no mismatch.

What is not done: both corners use the platform's one set of OpenRCX rules,
so the wires are nominal at both ends (the derate covers them as well as the
cells). The flow places the fill cells after detailed routing, so the router's
count does not include them. The routed layout gets no DRC or LVS of its own
and no gate-level simulation.
