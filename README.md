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

RESULTS_TABLE

## Use

    make typ IN=+20mV    # whole channel at typical on the schematic: mean code of 32 loop samples
    make test            # builds everything and runs signoff on every configuration in signoff/

`make typ` prints the mean code over 32 valid loop samples, the ideal code,
that the figure comes from the schematic, and the CPU seconds per simulated
microsecond. IN defaults to +20mV.

`make test` builds the sequencer for ngspice, runs the unit tests of the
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

`.ci/run` installs the Debian packages that it uses and calls `make test`.

## Files

| folder | contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a leaf, and `channel.sp`, which wires them |
| `rtl/` | the sequencer and its ngspice wrapper |
| `benches/` | ngspice benches, and `codes.tcl`, which turns loop codes into figures |
| `scripts/` | Tcl measurement code and `make typ` |
| `signoff/` | the configuration, the locked rows (`channel.limits.toml`) and the pending list |
| `tests/` | tcltest files, the sequencer bench, test cases and planted faults |
| `doc/` | design notes, the design review and notes on design failures |
