"""Draws the datasheet's plots from a finished sign-off run; the PNG files in doc/ are its output."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import converter
from measure.linearity import figures
from measure.sinad import read_record, sinad
from measure.waves import read_table

FCLK = 2e8
LSB = 0.0375
VDD = {"typ": 1.2, "slow": 1.08, "fast": 1.32}


def transfer(spec, out):
    table = read_table(spec / "function" / "typ" / "codes.txt")
    time = table["time"]
    edges = converter.conversion_edges(FCLK, time[-1])
    vdiff = np.interp(np.array(edges) - converter.INPUT_LEAD, time, table["v(vinp_drive)"] - table["v(vinn_drive)"])
    _, codes, _ = converter.read_codes(table, edges, FCLK, VDD["typ"])
    sweep = np.linspace(-0.32, 0.32, 641)
    plt.figure(figsize=(5, 3.4))
    plt.step(sweep * 1e3, [converter.ideal_code(v, LSB) for v in sweep], where="post", color="0.7", label="ideal")
    plt.plot(vdiff * 1e3, codes, "o", color="C0", label="flash4, typ")
    plt.xlabel("VINP - VINN (mV)")
    plt.ylabel("D")
    plt.legend(loc="upper left")
    plt.grid(alpha=0.3)
    plt.tight_layout()
    plt.savefig(out / "transfer.png", dpi=100)
    plt.close()


def linearity(spec, out):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True)
    for corner, colour in (("typ", "C0"), ("slow", "C1"), ("fast", "C2")):
        for sample in sorted((spec / "linearity").glob(f"{corner}_sample_*")):
            levels = np.array(converter.read_levels(sample / "run.log"))
            width = (levels[-1] - levels[0]) / 14
            dnl = np.diff(levels) / width - 1
            inl = (levels - (levels[0] + width * np.arange(15))) / width
            label = corner if sample.name.endswith("_1") else None
            top.plot(range(1, 15), dnl, ".-", color=colour, alpha=0.7, label=label)
            bottom.plot(range(1, 16), inl, ".-", color=colour, alpha=0.7)
            figures(levels, LSB)
    for axis, name in ((top, "DNL (LSB)"), (bottom, "INL (LSB)")):
        axis.axhline(0.5, color="0.5", lw=0.8, ls="--")
        axis.axhline(-0.5, color="0.5", lw=0.8, ls="--")
        axis.set_ylabel(name)
        axis.grid(alpha=0.3)
    top.legend(loc="lower right", fontsize=8, ncol=3)
    bottom.set_xlabel("code (DNL) or transition (INL)")
    fig.tight_layout()
    fig.savefig(out / "linearity.png", dpi=100)
    plt.close(fig)


def wake(spec, out):
    run = spec / "wake" / "typ"
    plt.figure(figsize=(5, 3.2))
    releases = [float(line.split()[2]) for line in (run / "run.log").read_text().splitlines() if line.startswith("release ")]
    for phase, release in enumerate(releases):
        table = read_table(run / f"wake{phase}")
        time = table["time"]
        code = sum(np.where(table[bit] > VDD["typ"] / 2, 1 << (3 - index), 0) for index, bit in enumerate(converter.CODE_BITS))
        plt.step((time - release) * 1e9, code + 0.06 * phase, where="post", label=f"PD falls {0.2 + phase * 1.25:.2f} ns after a CLK edge")
    plt.axvline(20, color="0.5", ls="--", lw=0.8)
    plt.xlim(-2, 30)
    plt.xlabel("time after PD falls (ns)")
    plt.ylabel("D")
    plt.legend(fontsize=7, loc="lower right")
    plt.grid(alpha=0.3)
    plt.tight_layout()
    plt.savefig(out / "wake.png", dpi=100)
    plt.close()


def timing(spec, out):
    run = spec / "wake" / "typ"
    release = next(float(line.split()[2]) for line in (run / "run.log").read_text().splitlines() if line.startswith("release 0 "))
    table = read_table(run / "wake0")
    time = (table["time"] - release) * 1e9
    code = sum(np.where(table[bit] > VDD["typ"] / 2, 1 << (3 - index), 0) for index, bit in enumerate(converter.CODE_BITS))
    window = (time > -6) & (time < 26)
    fig, axes = plt.subplots(3, 1, figsize=(6, 3.6), sharex=True, gridspec_kw={"height_ratios": [1, 1, 1.4]})
    axes[0].plot(time[window], table["v(clk)"][window], color="C0")
    axes[1].plot(time[window], table["v(pd)"][window], color="C3")
    axes[2].step(time[window], code[window], where="post", color="C2")
    for axis, name in zip(axes, ("CLK (V)", "PD (V)", "D")):
        axis.set_ylabel(name)
        axis.grid(alpha=0.3)
    axes[2].set_yticks([0, 5, 10, 15])
    axes[2].set_xlabel("time after PD falls (ns)")
    fig.tight_layout()
    fig.savefig(out / "timing.png", dpi=100)
    plt.close(fig)


def offsets(spec, out):
    plt.figure(figsize=(5, 3.0))
    for corner, colour in (("typ", "C0"), ("slow", "C1"), ("fast", "C2")):
        values = []
        for sample in sorted((spec / "offset").glob(f"{corner}_sample_*")):
            found = [line for line in (sample / "run.log").read_text().splitlines() if line.startswith("offset_mv =")]
            if len(found) != 1:
                raise SystemExit(f"{sample}: no single offset_mv line")
            values.append(float(found[0].split("=")[1]))
        plt.hist(values, bins=np.arange(-8, 8.5, 1.0), histtype="step", color=colour, label=f"{corner}, sigma {np.std(values, ddof=1):.2f} mV")
    plt.xlabel("offset after auto-zero, referred to the input (mV)")
    plt.ylabel("slices")
    plt.legend(fontsize=8)
    plt.grid(alpha=0.3)
    plt.tight_layout()
    plt.savefig(out / "offset.png", dpi=100)
    plt.close()


def spectrum(spec, out, samples=1024, cycles=511):
    codes, _ = read_record(spec / "enob" / "typ" / "model_sine" / "codes.txt", samples)
    result = sinad(codes, cycles)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:(samples + 1) // 2] *= 2
    frequency = np.arange(power.size) * FCLK / samples
    plt.figure(figsize=(5, 3.0))
    plt.plot(frequency[1:] / 1e6, 10 * np.log10(power[1:] / power[cycles]), color="C0", lw=0.8)
    plt.xlabel("frequency (MHz)")
    plt.ylabel("dB relative to the tone")
    plt.title(f"model at typ, {FCLK * cycles / samples / 1e6:.1f} MHz at -0.5 dBFS: "
              f"SINAD {result['sinad_db']:.1f} dB, ENOB {result['enob_bits']:.2f}", fontsize=8)
    plt.grid(alpha=0.3)
    plt.tight_layout()
    plt.savefig(out / "spectrum.png", dpi=100)
    plt.close()


def main():
    spec = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/flash4/spec")
    out = Path(__file__).resolve().parent
    transfer(spec, out)
    linearity(spec, out)
    wake(spec, out)
    timing(spec, out)
    offsets(spec, out)
    spectrum(spec, out)


if __name__ == "__main__":
    main()
