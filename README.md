# mysenseloop

mysenseloop is one neural recording channel for an implantable
neuromodulation chip on IHP SG13G2. It digitises a ±50 mV differential input
with a converter inside a capacitive feedback loop: a 5-bit charge DAC returns
charge to the Gm input and holds it at a virtual ground, so the gain is a
capacitor ratio and a large stimulation artifact stays in range. The loop runs
at 1 MHz from an 8 MHz clock and gives one 5-bit code a period.

```
 INP ─────┐ input chopper    XP ┌────┐ output chopper ┌──────────┐ LOP ┌───────┐   ┌──────┐
          ├─[CHA/CHB/ISO]─CAC─┬─┤ Gm ├─[OCA/OCB/dump]─┤ cascoded ├──┬──┤  SAR  ├───┤ comp ├──► COMP
 INN ─────┘                   │ │    │                │ integr.  │  │  │ array │   └──────┘
               CT (test) ─────┤ └─┬──┘                └──────────┘  │  └───┬───┘
               CDAC (5 bit) ──┤   │ AZ, SC-CMFB ◄──────── LOP/LON ──┘      │ SBP/SBN
                     ▲        │   │                                         │
               DAC drivers ◄──┴───┴────── sequencer (SystemVerilog) ◄──────┘ CLK 8 MHz
                                          CODE[4:0], CODE_VALID once a period
```

The datasheet is [doc/datasheet.rst](doc/datasheet.rst). The design is
described in [doc/channel.rst](doc/channel.rst), its real-number model in
[doc/model.rst](doc/model.rst), the logic and its OpenROAD flow in
[doc/logic.rst](doc/logic.rst), the review of the plan and of each landing in
[doc/design_review.rst](doc/design_review.rst), and each design failure met
on the way in [doc/failures/](doc/failures/).

Every block is a first cut in transistors (sg13_lv MOS and cap_cmim). The
input array is drawn (`make core`), passes DRC and LVS, and its extracted
netlist is simulated inside the loop; the other blocks are simulated as their
schematics with estimated wire loads. The real-number model takes its
parameters from block simulations at each corner (`make model`) and agrees
with the transistors on the mean-code gain at typical. The logic (the
sequencer and the 1024-code accumulator) is checked around the model and goes
through the stock OpenROAD flow of ihp-sg13g2 (`make logic`, `make flow`).
`signoff/pending` lists what is not met.

## Results

The table is spec/table.md of the whole `signoff run signoff/channel.toml`
that `.ci/run` made on a clean clone of commit dba932c ("Channel notes,
model notes and design review for the cascode pair and the delayed SAR
sample"), with an empty HOME, on the eight cores of this machine. It ended
SIGNOFF PASS, and so did `signoff/input_array.toml` (DRC, LVS, extraction,
the array's CAC to DAC ratio, its wiring couplings and the layout and
schematic faults), and tcltest passed 298 of 298. Both planted faults of the
channel were caught: the sequencer's unequal windows by the logic bench, and
the MSB unit wired to bit 3 by the model's SNDR. The recovery bench now steps
at three phases of the loop period and reads at most 0.94 LSB at every
corner and at 85 °C and 1.08 V. Each remaining error is a settled code of 28
against a final of 28.81 to 28.94, and no code of 30 comes from the third
loop sample on. The
NMOS cascode pairs and the SAR's delayed sample that made that possible also
moved other rows, all inside their limits: the integrator loses 0.19 to
0.29 % a period (was 0.01 to 0.08 %), k reads 0.86 at ss_cold (was 0.91),
the gain error 1.30 % at ss_cold (was 1.04), the model agrees with the
transistors within 0.53 % (was 0 %), and the power is 3.95 µW (was 3.69).
Later commits changed only documents, the pending list and the plots.

Worst is the worst corner's figure, and Least and Greatest span the corners,
the crossed supply and temperature ends of the block rows, and the mismatch
samples. signoff calls every row "on the schematic" because most leaves are
schematics: the benches that hold the input array (function, gain, offset,
recovery, common_mode, charge, dac_settle, noise, model and agreement) simulate it
as extracted from its layout, and the linearity row comes from the model.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| mean code at +20 mV against ideal, typical | at most 0.5 | 0.0625 | LSB | tt | 0.0625 | 0.0625 | met on the schematic |
| mean code at +20 mV against ideal | at most 0.5 | 0.0625 | LSB | tt | 0.03125 | 0.0625 | met on the schematic |
| gain error from the mean codes at +40 mV and -40 mV, array extracted | at most 3 | 1.3021 | % | ss_cold | 0.78125 | 1.3021 | met on the schematic |
| input-referred offset, shorted inputs | at most 1 | 0.20833 | mV | ss_cold | 0 | 0.20833 | met on the schematic |
| input-referred offset over mismatch | at most 1 | 0.20833 | mV | tt sample 1 | 0 | 0.20833 | met on the schematic |
| code error from the third loop sample after a 0 to +45 mV step | at most 1 | 0.9375 | LSB | ff_hot | 0.8125 | 0.9375 | met on the schematic |
| input-referred thermal noise of the unchopped Gm at 1 MHz, with noise gain (.noise estimate) | at most 120 | 74.072 | nV/rtHz | ff_hot | 65.189 | 74.072 | met on the schematic |
| stretch goal for the same noise | at most 80 | 74.072 | nV/rtHz | ff_hot | 65.189 | 74.072 | met on the schematic (stretch) |
| analog supply and reference power | at most 15 | 3.9517 | uW | tt | 3.9517 | 3.9517 | met on the schematic |
| gain from the test charge against external-input gain | at most 3 | 0.92348 | % | ss_cold | 0.6579 | 0.92348 | met on the schematic |
| SNDR in 500 Hz for an 80 mVpp 90 Hz sine, on the model | at least 60 | 62.06 | dB | ff_hot | 62.06 | 62.58 | met on the schematic |
| phase margin of the Gm in its auto-zero connection | at least 45 | 91.99 | deg | ss_cold | 91.99 | 95.42 | met on the schematic |
| phase margin of the common-mode loop | at least 45 | 87.85 | deg | ff_hot | 87.85 | 88.34 | met on the schematic |
| code error from the third valid code after a supply ramp from 0 V and the start-up reset, +20 mV | at most 1 | 0.5 | LSB | tt | 0.5 | 0.5 | met on the schematic |
| mean-code gain of the model against the transistors | at most 1 | 0.52632 | % | tt | 0.52632 | 0.52632 | met on the schematic |
| failed checks of the self-checking sequencer bench | at most 0 | 0 | count | tt | 0 | 0 | met |
| unknown outputs after reset in Icarus | at most 0 | 0 | count | tt | 0 | 0 | met |
| worst setup slack at slow and fast corners, 5% derate | at least 0 | 1.0116 | ns | tt | 1.0116 | 1.0116 | met |
| worst hold slack at slow and fast corners, 5% derate | at least 0 | 0.1269 | ns | tt | 0.1269 | 0.1269 | met |
| detailed-route and antenna violations | at most 0 | 0 | count | tt | 0 | 0 | met |
| smallest VDS less 4 UT over the Gm and cascode stack, LOP at VCM and VCM +- 0.1 V | at least 0 | 21.088 | mV | ss_cold | 21.088 | 35.307 | met on the schematic |
| output resistance at LOP in the window connection | at least 100 | 211.73 | MOhm | ff_hot | 211.73 | 354.44 | met on the schematic |
| differential loss of the integrator per period, hold and windows | at most 0.5 | 0.25233 | % | ff_hot | 0.18508 | 0.25233 | met on the schematic |
| loop gain per period, in SAR LSB for one input LSB | at least 0.8, at most 1.2 | 0.86168 |  | ss_cold | 0.86168 | 1.1261 | met on the schematic |
| LOP/LON common mode against VCM 10 periods after a common-mode kick | at most 20 | 12.998 | mV | ff_hot | 2.9075 | 12.998 | met on the schematic |
| size of that common-mode kick, so that the refresh row has something to pull back | at least 40 | 55.284 | mV | ss_cold | 55.284 | 67.615 | met on the schematic |
| smallest VDS less 4 UT over the Gm and cascode stack, at 0 and 85 C by 1.08 and 1.32 V | at least 0 | 16.56 | mV | ff_hot temp=0 vdd=1.08 | 16.56 | 35.967 | met on the schematic |
| output resistance at LOP, at 0 and 85 C by 1.08 and 1.32 V | at least 100 | 186.36 | MOhm | ss_cold temp=85 vdd=1.32 | 186.36 | 411.34 | met on the schematic |
| differential loss of the integrator per period, at 0 and 85 C by 1.08 and 1.32 V | at most 0.5 | 0.28749 | % | ff_hot temp=85 vdd=1.08 | 0.18508 | 0.28749 | met on the schematic |
| loop gain per period in SAR LSB, at 0 and 85 C by 1.08 and 1.32 V | at least 0.8, at most 1.2 | 0.86168 |  | ss_cold temp=0 vdd=1.08 | 0.86168 | 1.1261 | met on the schematic |
| LOP/LON common mode against VCM after the common-mode kick, at 0 and 85 C by 1.08 and 1.32 V | at most 20 | 12.998 | mV | ff_hot temp=85 vdd=1.32 | 2.9075 | 12.998 | met on the schematic |
| size of the common-mode kick, at 0 and 85 C by 1.08 and 1.32 V | at least 40 | 55.283 | mV | ss_cold temp=85 vdd=1.08 | 55.283 | 67.615 | met on the schematic |
| share of a period's charge on LOP/LON that reaches it after the SAR sample, 10 LSB of error | at most 0.3 | 0.1339 | % | ss_cold | 0.12417 | 0.1339 | met on the schematic |
| share of a period's charge that reaches LOP/LON after the SAR sample, at 0 and 85 C by 1.08 and 1.32 V | at most 0.3 | 0.16096 | % | ff_hot temp=0 vdd=1.32 | 0.07996 | 0.16096 | met on the schematic |
| LOP/LON common mode against VCM in the first window after the start-up reset | at most 20 | 7.0106 | mV | ff_hot | 2.2247 | 7.0106 | met on the schematic |
| mean code at +20 mV against ideal, at +20 mV and at -20 mV input common mode | at most 0.5 | 0.1 | LSB | tt | 0.1 | 0.1 | met on the schematic |
| code error from the third loop sample after 0 to +45 mV steps at three phases of the period, at 85 C and 1.08 V | at most 1 | 0.875 | LSB | ss_cold temp=85 vdd=1.08 | 0.875 | 0.875 | met on the schematic |
| LOP/LON common mode against VCM after 10 periods at each input common mode | at most 100 | 25.134 | mV | ff_hot | 16.871 | 25.134 | met on the schematic |
| CKC edge to a valid OUT for 3 mV of either sign, input common mode 0.40 V and 0.60 V | at most 45 | 37.255 | ns | ss_cold | 11.577 | 37.255 | met on the schematic |
| wrong decisions of the SAR array and comparator over 25 decisions of five known inputs | at most 0 | 0 | count | tt | 0 | 0 | met on the schematic |
| differential charge returned to LOP/LON when the top plates reconnect | at most 1.5 | 0.21236 | fC | ff_hot | 0.09033 | 0.21236 | met on the schematic |
| CAC against the DAC, from the balance codes at +40 mV and -40 mV (input_array and dac_driver) | at most 0.2 | 0.043318 | % | tt | 0.032237 | 0.043318 | met on the schematic |
| input-side switch injection through the source resistance, referred to the input | at most 300 | 6.4663 | uV | ss_cold | 3.8892 | 6.4663 | met on the schematic |
| DAC bottom plates settled to 0.1 % of VREF after a bit change | at most 30 | 22.943 | ns | ss_cold | 14.171 | 22.943 | met on the schematic |
| DAC bottom plates settled to 0.1 % of VREF after a bit change, at 0 and 85 C by 1.08 and 1.32 V | at most 30 | 25.046 | ns | ss_cold temp=85 vdd=1.08 | 12.306 | 25.046 | met on the schematic |

## Simulation cost

The channel transients dominate CI. Each simulates the whole channel from a
supply ramp through the sequencer's reset of four periods, whose first three
codes are masked, and stops after its last code:

| bench | simulated per run | runs in CI | in all |
|---|---|---|---|
| function | 41.1 µs | 3 | 123.3 µs |
| gain (external input and test mode side by side) | 42.6 + 43.6 µs | 3 | 258.6 µs |
| offset | 23.6 µs | 3 + 6 mismatch samples | 212.4 µs |
| recovery (steps at three phases of the period) | 47.6 µs | 3 + 2 at 85 °C and 1.08 V | 238.0 µs |
| common_mode | 30.6 µs | 3 | 91.8 µs |
| agreement (+40 mV and -40 mV side by side) | 2 × 23.6 µs | 1 | 47.2 µs |
| all | | | 971.3 µs |

The function bench at tt took 18.9 CPU-s a simulated µs on commit dba932c
(775 CPU-s for 41.1 µs) against 17.5 for 2b6f1f8 (718 CPU-s), the two run
side by side with nothing else on this machine. The SAR's sample delay and
the cascode pairs cost that 8 %. An earlier pair gave 18.1 for b4fcc78 and
25.6 for the channel as landed (426a2c4), and CPU time here rises by up to a
factor of two with the load (doc/failures/ci-cpu-time.rst). Measured that
way, one CI run's channel transients cost 971.3 µs × 18.9 = 18400 CPU-s. The
aim of 8 is not met (`function_cpu_per_us` in `signoff/pending`). A
clean-clone `.ci/run` of b4fcc78 restricted to two cores (`taskset -c 0,1`)
had finished the function bench at its three corners after 35 minutes and
was stopped; at that rate the channel transients alone need about 130
minutes on two cores, and the recovery bench has since grown by 161 µs
(`two_core_ci`). The whole `.ci/run` on the eight
cores of this machine took 64 min 58 s of wall time and 440 CPU-minutes of
user time (clean clone of dba932c, the run of the table above), against
52 min 33 s and 362 CPU-minutes for b4fcc78.

## Use

    make typ IN=+20mV    # whole channel at typical: mean code of 32 loop samples
    make core            # draws the input array, checks it with netgen and extracts it
    make testmode        # tester sequence at typical: test-mode gain against external-input gain
    make corners         # every corner, crossing and mismatch sample, recorded in doc/corners-DATE.rst
    make crossings       # the block benches at the crossed corners only, recorded the same way
    make test            # builds everything and runs signoff on every configuration in signoff/
    make model           # block simulations and the model's SNDR at every corner, with its parameters
    make model-sim       # the real-number model and the sequencer in Verilator: build/model/model_top
    make logic           # logic bench in Verilator, reset test in Icarus, period table through d_cosim
    make flow            # loop_logic through OpenROAD, slack at the slow and fast corners, route violations

`make typ` prints the mean code over 32 valid loop samples, the ideal code,
that the figure comes from the schematic, and the CPU seconds per simulated
microsecond. IN defaults to +20mV.

`make testmode` runs the gain bench at tt, whose test-mode deck keeps the
inputs isolated and reads the +8 and -8 code blocks of the test charge, and
prints that gain beside the gain from +40 mV and -40 mV.

`make corners` runs `signoff run` on both configurations and then the block
benches (noise, stability, headroom, gm_loop, comparator, sar, charge,
dac_settle) at the crossings that the supply and temperature ranges allow
beside the locked corners (ss at 1.08 V and 85 °C and at 1.32 V and 0 °C, ff
at 1.08 V and 85 °C and at 1.32 V and 0 °C) and with the passives against the
transistors (ff with wcs passives, ss with bcs passives). It writes every
output, failures too, to a dated file under `doc/`.

`make core` writes the layout of the input array to `build/core/`, compares
it with `ip/input_array.sp` and leaves the extracted netlist in
`build/extracted/`. It also renews the picture `doc/input_array.png`.

`make model-sim` builds the model's testbench, which runs the sequencer with
the real-number model of the analog side and writes one code a loop period
(plusargs in doc/model.rst). For example,

    build/model/model_top +params=tests/cases/model_nominal.params +vin=0.02 +samples=32 +codes=build/model/dc.codes

writes 32 valid codes at +20 mV, which read 21 and 22 in turn. `make
model-icarus` builds the same testbench for Icarus.

`make model` runs the `model` bench at tt, ss_cold and ff_hot in turn (about
two and a half minutes each on three cores). At each corner it simulates the
blocks that set the model's parameters (the array's capacitances, nominal and
for ten draws of the kit's cap_cmim mismatch, the loop gain k and the
integrator's loss, the input's window gain, the injection, the comparator's
offset and the noise), writes one parameter file a draw, runs the model on an
80 mVpp 90 Hz sine for 2^16 loop samples and prints the table of parameters
and SNDR, from which the worst draw is the linearity figure.

`make plots` redraws the datasheet's plots from the last whole `signoff run`
of the channel (the model with the typical corner's parameters, and the
recovery bench at tt). It needs matplotlib: `make plots
PLOT_PYTHON=/path/to/python`.

`make logic` runs the logic bench of `loop_logic` around the real-number model
in Verilator, its reset test in Icarus and the sequencer in ngspice through
`d_cosim`, and fails when any of them fails (doc/logic.rst). `make flow` runs
`scripts/flow.tcl`, which takes `loop_logic` through the OpenROAD flow with 2
threads into `build/flow/` in about 2 to 3 minutes and prints the worst setup
and hold slack of the slow and fast corners and the route violations.

`make test` builds the sequencer for ngspice and the input array, runs the unit tests of the
measurement scripts and `make logic`, and then `signoff run` on each
configuration in `signoff/`. It fails on SIGNOFF FAIL or ERROR.

## Tools

The project needs these tools, which the machine image provides:

| tool | use |
|---|---|
| `signoff` | the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending` |
| ngspice 45 | every bench, with the sequencer through `d_cosim` |
| Verilator | the sequencer in ngspice (`ngspice vlnggen`), its own bench and the model's testbench |
| Icarus Verilog | the reset test of the logic and the model's testbench in a second simulator |
| OpenROAD-flow-scripts, Yosys and OpenROAD | the flow of the logic, from `$FLOW_HOME` (platform ihp-sg13g2) |
| Tcl 8.6 with tcltest | the measurement scripts and their tests |
| IHP SG13G2 PDK | in `$PDK_ROOT/ihp-sg13g2` |
| Magic and netgen | the input array's layout, its extraction and its LVS (`make core`) |
| KLayout's Python module | the layout picture, through `$PYTHON_EXE` |
| Python with matplotlib and NumPy | the datasheet's plots (`make plots` only, not in CI) |

`.ci/run` installs the Debian packages that it uses and calls `make test`.

## Files

| folder | contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a leaf, and `channel.sp`, which wires them |
| `rtl/` | the sequencer, its ngspice wrapper, the accumulator and `loop_logic`, which holds both |
| `flow/` | the OpenROAD flow's configuration and constraints of `loop_logic`, and its timing session |
| `model/` | the real-number model of the analog side and its testbench top |
| `benches/` | ngspice benches, and `codes.tcl`, which turns loop codes into figures |
| `scripts/` | Tcl measurement code (`spectrum.tcl` gives the SNDR of a code record, `coupling.tcl` the extracted array's wiring capacitances), the deck runner of the gain bench, the check that no leaf names an inner node like one of its ports (`netnames.tcl`), and the scripts of `make typ`, `make testmode`, `make corners`, `make flow` and the `d_cosim` check of `make logic` |
| `signoff/` | the configuration, the locked rows (`channel.limits.toml`) and the pending list |
| `tests/` | tcltest files, the logic bench, reset test and `d_cosim` deck (`tests/logic/`), test cases and planted faults |
| `layout/` | the Magic script that draws the input array, its LVS extraction and the picture script |
| `doc/` | design notes, the design review and notes on design failures |
