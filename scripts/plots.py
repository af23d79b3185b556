#!/usr/bin/env python3
"""Datasheet plots: code transfer and output spectrum of the model, recovery on transistors."""

import argparse
import os
import subprocess
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LSB = 2.0 * 0.1 / 60.0
RATE = 1e6


def run_model(binary, params, folder, name, *plusargs):
    codes = os.path.join(folder, name + ".dat")
    command = [binary, "+params=" + params, "+codes=" + codes, *plusargs]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit("plots: %s failed:\n%s%s" % (" ".join(command), result.stdout, result.stderr))
    return read_records(codes)


def read_records(path):
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["time", "code", "valid", "vdiff", "test"]:
            sys.exit("plots: %s has the header %s" % (path, header))
        rows = [line.split() for line in handle if line.strip()]
    return np.array(rows, dtype=float).reshape(-1, 5)


def valid_codes(records):
    return records[records[:, 2] > 0.5, 1]


# ngspice wrdata table of a channel bench: one record where SMP falls
def spice_records(path, vdd):
    with open(path) as handle:
        names = [name.replace("v(", "").replace(")", "") for name in handle.readline().split()]
        table = np.loadtxt(handle)
    column = {name: table[:, index] for index, name in enumerate(names)}
    for needed in ("time", "code4", "code0", "code_valid", "smp", "vdiff"):
        if needed not in column:
            sys.exit("plots: %s lacks the column %s" % (path, needed))
    high = column["smp"] > vdd / 2
    falls = np.nonzero(high[:-1] & ~high[1:])[0] + 1
    code = np.zeros(len(falls))
    for bit in ("code4", "code3", "code2", "code1", "code0"):
        code = 2 * code + (column[bit][falls] > vdd / 2)
    return column["time"][falls], code, column["code_valid"][falls] > vdd / 2, column["vdiff"][falls]


def transfer(binary, params, folder, output):
    levels = np.arange(-50.0, 50.01, 2.5) * 1e-3
    means = []
    for index, level in enumerate(levels):
        records = run_model(binary, params, folder, "transfer%02d" % index, "+vin=%g" % level, "+samples=32")
        means.append(valid_codes(records)[:32].mean())
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    axes.plot(levels * 1e3, np.clip(15.5 + levels / LSB, 0, 31), color="0.6", linewidth=1, label="ideal")
    axes.plot(levels * 1e3, means, "o", markersize=3, label="model, mean of 32 codes")
    axes.set_xlabel("differential input (mV)")
    axes.set_ylabel("mean code")
    axes.set_ylim(-1, 32)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def spectrum(binary, params, folder, output):
    records = run_model(binary, params, folder, "sine", "+sine_amplitude=0.04", "+sine_frequency=90",
                        "+samples=65536")
    codes = valid_codes(records)[:65536]
    if len(codes) != 65536:
        sys.exit("plots: the sine run gave %d valid codes" % len(codes))
    count = len(codes)
    phase = 2 * np.pi * np.arange(count) / count
    window = 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)
    spectrum = np.abs(np.fft.rfft((codes - codes.mean()) * window)) ** 2
    full_scale = (32.0 / 2 * window.sum() / 2) ** 2
    frequency = np.arange(len(spectrum)) * RATE / count
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    axes.semilogx(frequency[1:], 10 * np.log10(spectrum[1:] / full_scale + 1e-30), linewidth=0.6)
    axes.axvline(500, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(-160, 5)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def recovery(codes_path, vdd, output):
    times, code, valid, vdiff = spice_records(codes_path, vdd)
    steps_path = os.path.join(os.path.dirname(codes_path), "steps.dat")
    if not os.path.exists(steps_path):
        sys.exit("plots: no file %s" % steps_path)
    steps = np.loadtxt(steps_path, skiprows=1, ndmin=2)
    high = vdiff > 0.02
    firsts = np.nonzero(high[1:] & ~high[:-1])[0] + 1
    if len(firsts) != len(steps):
        sys.exit("plots: %d steps in %s, %d in %s" % (len(firsts), codes_path, len(steps), steps_path))

    # a record's code belongs to the sample one period earlier, so loop sample
    # 1 is the record after the first one with the new input, and the hold's
    # last sample comes with the record after its last one at the step level
    holds = []
    settled = []
    for first, (step, sample) in zip(firsts, steps):
        last = first
        while last + 1 < len(high) and high[last + 1]:
            last += 1
        hold = slice(first + 1, last + 2)
        if not valid[hold].all():
            sys.exit("plots: a masked code in the hold after the step at %g s" % step)
        holds.append(((step - sample) / 62.5e-9, code[hold]))
        settled.extend(code[hold][4:])
    if len(settled) < 16:
        sys.exit("plots: %d settled codes, 16 needed" % len(settled))
    final = np.mean(settled)

    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    axes.axhspan(final - 1, final + 1, color="0.85", label="final (%.3f) +- 1 LSB" % final)
    for phase, codes in holds:
        samples = np.arange(1, len(codes) + 1)
        axes.step(samples, codes, where="post", marker=".", label="step at h = %.1f" % (round(2 * phase) / 2))
    axes.axvline(3, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xlabel("loop sample after the step")
    axes.set_ylabel("code")
    axes.set_ylim(-1, 32)
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", required=True, help="model testbench binary")
    parser.add_argument("--params", required=True, help="model parameter file")
    parser.add_argument("--recovery", required=True,
                        help="codes.dat of the recovery bench, with its steps.dat beside it")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    for path in (arguments.model, arguments.params, arguments.recovery):
        if not os.path.exists(path):
            sys.exit("plots: no file %s" % path)
    with tempfile.TemporaryDirectory() as folder:
        transfer(arguments.model, arguments.params, folder, os.path.join(arguments.out, "transfer.png"))
        spectrum(arguments.model, arguments.params, folder, os.path.join(arguments.out, "spectrum.png"))
    recovery(arguments.recovery, arguments.vdd, os.path.join(arguments.out, "recovery.png"))


if __name__ == "__main__":
    main()
