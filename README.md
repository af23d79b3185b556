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

The design is described in [doc/channel.rst](doc/channel.rst), the review of
its plan in [doc/design_review.rst](doc/design_review.rst), and each design
failure met on the way in [doc/failures/](doc/failures/).

Every block is a first cut in transistors (sg13_lv MOS and cap_cmim) and
nothing is drawn yet. The real-number model, the drawn input array, the
accumulator and the OpenROAD flow of the logic come later; `signoff/pending`
lists them with every figure that is not met yet.

## Results

The table is spec/table.md of the whole `signoff run signoff/channel.toml` that `.ci/run` made on a clean clone of commit fe1f8f4 ("Trapezoidal integration for the channel transients"), on the schematic of every block: nothing is drawn or extracted yet. Worst is the worst corner's figure, and Least and Greatest span the corners and mismatch samples. That run ended SIGNOFF FAIL, and the rows that it could not measure are open in `signoff/pending` with their reasons.

Most rows that read "not measured" are runs that ngspice stopped with "timestep too small" as the comparator began a decision (see doc/failures/timestep-collapse.rst). The model, the agreement with it and the OpenROAD flow have no bench yet. Three changes came after that run and were not run whole again: the stability, noise and headroom benches went back to gear integration (run alone at ff_hot on the schematic, they give 92.2 and 90.4 degrees, 81.3 nV/rtHz and 28.6 mV), and the common-mode bench was made long enough for 10 valid codes a level (run alone, it read 0.1 LSB and 20.1 mV at ss_cold, 0 LSB and 22.8 mV at ff_hot, and stopped at tt).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| mean code at +20 mV against ideal, typical | at most 0.5 | 0.03125 | LSB | tt | 0.03125 | 0.03125 | met on the schematic |
| mean code at +20 mV against ideal | at most 0.5 | 0.03125 | LSB | tt | 0.03125 | 0.03125 | met on the schematic |
| gain error from the mean codes at +40 mV and -40 mV, array extracted | at most 3 |  | % |  |  |  | not measured |
| input-referred offset, shorted inputs | at most 1 |  | mV |  |  |  | not measured |
| input-referred offset over mismatch | at most 1 |  | mV |  |  |  | not measured |
| code error from the third loop sample after a 0 to +45 mV step | at most 1 |  | LSB |  |  |  | not measured |
| input-referred thermal noise of the unchopped Gm at 1 MHz, with noise gain (.noise estimate) | at most 120 | 81.277 | nV/rtHz | ff_hot | 74.051 | 81.277 | met on the schematic |
| stretch goal for the same noise | at most 80 | 81.277 | nV/rtHz | ff_hot | 74.051 | 81.277 | missed on the schematic (stretch) |
| analog supply and reference power | at most 15 | 2.9405 | uW | tt | 2.9405 | 2.9405 | met on the schematic |
| gain from the test charge against external-input gain | at most 3 |  | % |  |  |  | not measured |
| SNDR in 500 Hz for an 80 mVpp 90 Hz sine, on the model | at least 60 |  | dB |  |  |  | not measured |
| phase margin of the Gm in its auto-zero connection | at least 45 |  | deg |  |  |  | not measured |
| phase margin of the common-mode loop | at least 45 |  | deg |  |  |  | not measured |
| code error from the third valid code after a supply ramp from 0 V and the start-up reset, +20 mV | at most 1 | 0.5 | LSB | tt | 0.5 | 0.5 | met on the schematic |
| mean-code gain of the model against the transistors | at most 1 |  | % |  |  |  | not measured |
| failed checks of the self-checking sequencer bench | at most 0 | 0 | count | tt | 0 | 0 | met |
| unknown outputs after reset in Icarus | at most 0 | 0 | count | tt | 0 | 0 | met |
| worst setup slack at slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| detailed-route and antenna violations | at most 0 |  | count |  |  |  | not measured |
| smallest VDS less 4 UT over the Gm and cascode stack, LOP at VCM and VCM +- 0.1 V | at least 0 | 28.601 | mV | ff_hot | 28.601 | 68.262 | met on the schematic |
| output resistance at LOP in the window connection | at least 100 | 124.7 | MOhm | ff_hot | 124.7 | 174.19 | met on the schematic |
| differential loss of the integrator per period, hold and windows | at most 0.5 | 0.40322 | % | ff_hot | 0.30724 | 0.40322 | met on the schematic |
| loop gain per period, in SAR LSB for one input LSB | at least 0.8, at most 1.2 | 1.1085 |  | ff_hot | 0.9258 | 1.1085 | met on the schematic |
| LOP/LON common mode against VCM 10 periods after a common-mode kick | at most 20 | 9.5362 | mV | ff_hot | 6.081 | 9.5362 | met on the schematic |
| size of that common-mode kick, so that the refresh row has something to pull back | at least 40 | 45.806 | mV | ss_cold | 45.806 | 55.541 | met on the schematic |
| LOP/LON common mode against VCM in the first window after the start-up reset | at most 20 | 2.8347 | mV | ff_hot | 1.524 | 2.8347 | met on the schematic |
| mean code at +20 mV against ideal, at +20 mV and at -20 mV input common mode | at most 0.5 |  | LSB |  |  |  | not measured |
| LOP/LON common mode against VCM after 10 periods at each input common mode | at most 100 |  | mV |  |  |  | not measured |
| CKC edge to a valid OUT for 3 mV of either sign, input common mode 0.40 V and 0.60 V | at most 45 | 37.148 | ns | ss_cold | 16.933 | 37.148 | met on the schematic |
| wrong decisions of the SAR array and comparator over 25 decisions of five known inputs | at most 0 | 0 | count | tt | 0 | 0 | met on the schematic |
| differential charge returned to LOP/LON when the top plates reconnect | at most 1.5 | 0.17763 | fC | ff_hot | 0.08183 | 0.17763 | met on the schematic |
| CAC against the DAC, from the balance codes at +40 mV and -40 mV (input_array and dac_driver) | at most 0.2 | 0.01588 | % | ff_hot | 1.4692e-06 | 0.01588 | met on the schematic |
| input-side switch injection through the source resistance, referred to the input | at most 300 | 2.7252 | uV | ss_cold | 1.4517 | 2.7252 | met on the schematic |
| DAC bottom plates settled to 0.1 % of VREF after a bit change | at most 30 | 17.178 | ns | ss_cold | 9.9845 | 17.178 | met on the schematic |

## Use

    make typ IN=+20mV    # whole channel at typical: mean code of 32 loop samples
    make core            # draws the input array, checks it with netgen and extracts it
    make testmode        # tester sequence at typical: test-mode gain against external-input gain
    make corners         # every corner, crossing and mismatch sample, recorded in doc/corners-DATE.rst
    make crossings       # the block benches at the crossed corners only, recorded the same way
    make test            # builds everything and runs signoff on every configuration in signoff/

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

`make test` builds the sequencer for ngspice and the input array, runs the unit tests of the
measurement scripts and the sequencer bench, and then `signoff run` on each
configuration in `signoff/`. It fails on SIGNOFF FAIL or ERROR.

## Tools

The project needs these tools, which the machine image provides:

| tool | use |
|---|---|
| `signoff` | the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending` |
| ngspice 45 | every bench, with the sequencer through `d_cosim` |
| Verilator | the sequencer in ngspice (`ngspice vlnggen`) and its own bench |
| Tcl 8.6 with tcltest | the measurement scripts and their tests |
| IHP SG13G2 PDK | in `$PDK_ROOT/ihp-sg13g2` |
| Magic and netgen | the input array's layout, its extraction and its LVS (`make core`) |
| KLayout's Python module | the layout picture, through `$PYTHON_EXE` |

`.ci/run` installs the Debian packages that it uses and calls `make test`.

## Files

| folder | contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a leaf, and `channel.sp`, which wires them |
| `rtl/` | the sequencer and its ngspice wrapper |
| `benches/` | ngspice benches, and `codes.tcl`, which turns loop codes into figures |
| `scripts/` | Tcl measurement code, the deck runner of the gain bench, and the scripts of `make typ`, `make testmode` and `make corners` |
| `signoff/` | the configuration, the locked rows (`channel.limits.toml`) and the pending list |
| `tests/` | tcltest files, the sequencer bench, test cases and planted faults |
| `layout/` | the Magic script that draws the input array, its LVS extraction and the picture script |
| `doc/` | design notes, the design review and notes on design failures |
