"""Datasheet plots from the benches' run folders of signoff sim."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from malsen.waves import read  # noqa: E402

CORNERS = ("tt", "ss", "ff")
BUILD = Path("build/signoff")


def _run(bench, corner):
    return BUILD / f"malsen.sim.{bench}" / "spec" / bench / corner


def _both_ranges(out, file_name, x_label, y_label, error):
    """VOUT error over each range at each corner, error(source, vout, ratio) in V."""
    fig, axes = plt.subplots(1, 2, figsize=(7, 2.8), sharey=True)
    for axis, (name, title, ratio) in zip(axes, (("r0", "RANGE=0", 0.5), ("r1", "RANGE=1", 0.25))):
        for corner in CORNERS:
            waves = read(_run("lin", corner) / f"lin_{name}.dat")
            source, vout = waves["v-sweep"], waves["v(vout)"]
            axis.plot(source, error(source, vout, ratio) * 1e3, label=corner)
        axis.set_title(title)
        axis.set_xlabel(x_label)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel(y_label)
    axes[1].legend()
    fig.tight_layout()
    fig.savefig(out / file_name, dpi=80)


def linearity(out):
    _both_ranges(out, "linearity.png", "VSENSE (V)", "VOUT off best-fit line (mV)",
                 lambda source, vout, ratio: vout - np.polyval(np.polyfit(source, vout, 1), source))


def step(out):
    fig, axis = plt.subplots(figsize=(5, 2.8))
    for name, label, style in (("r0_low", "0.5 to 0.6 V", "-"), ("r0_high", "1.1 to 1.2 V", "--")):
        for color, corner in zip(("C0", "C1", "C2"), CORNERS):
            waves = read(_run("step", corner) / f"step_{name}.dat")
            t, vout = waves["time"], waves["v(vout)"]
            inside = (t > 0.2e-6) & (t < 1.0e-6)
            final = np.interp(1.8e-6, t, vout)
            axis.plot((t[inside] - 0.3e-6) * 1e9, (vout[inside] - final) * 1e3, style, color=color,
                      label=f"{corner}, {label}")
    axis.axhspan(-1, 1, color="0.85")
    axis.set_ylim(-10, 3)
    axis.set_xlabel("time after the VSENSE step (ns)")
    axis.set_ylabel("VOUT error (mV)")
    axis.set_title("100 mV VSENSE steps up, RANGE=0")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "step.png", dpi=80)


def brownout(out):
    fig, axis = plt.subplots(figsize=(5, 2.8))
    for corner in CORNERS:
        waves = read(_run("bod", corner) / "bod_sweep.dat")
        slow = waves["time"] > 40e-6
        axis.plot(waves["v(xdut.div)"][slow], waves["v(bod)"][slow], label=corner)
    axis.set_xlabel("DIV (V)")
    axis.set_ylabel("BOD (V)")
    axis.set_title("BOD over a slow DIV ramp down and up")
    axis.legend()
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "brownout.png", dpi=80)


def whole_circuit(out):
    waves = read(_run("top", "tt") / "top.dat")
    t = waves["time"] * 1e6
    fig, axes = plt.subplots(3, 1, figsize=(7, 4.5), sharex=True)
    for name in ("avdd", "en", "range"):
        axes[0].plot(t, waves[f"v({name})"], label=name.upper())
    axes[1].plot(t, waves["v(xdut.div)"], label="DIV")
    axes[1].plot(t, waves["v(vout)"], label="VOUT", linestyle="--")
    axes[2].plot(t, waves["v(bod)"], label="BOD")
    for axis, unit in zip(axes, ("V", "V", "V")):
        axis.legend(loc="upper right", fontsize=7)
        axis.set_ylabel(unit)
        axis.grid(alpha=0.3)
    axes[2].set_xlabel("time (us)")
    axes[0].set_title("whole circuit at tt")
    fig.tight_layout()
    fig.savefig(out / "whole_circuit.png", dpi=80)


def power_up(out):
    waves = read(_run("por", "tt") / "por_ramp_100u_en_tied.dat")
    t = waves["time"] * 1e6
    fig, axes = plt.subplots(3, 1, figsize=(7, 4.5), sharex=True)
    axes[0].plot(t, waves["v(avdd)"], label="AVDD = EN")
    axes[0].plot(t, waves["v(por_n)"], label="POR_N", linestyle="--")
    axes[1].plot(t, waves["v(vout)"], label="VOUT")
    axes[2].plot(t, waves["v(bod)"], label="BOD")
    axes[2].set_ylim(-0.1, 2.0)
    for axis in axes:
        axis.legend(loc="upper left", fontsize=7)
        axis.set_ylabel("V")
        axis.grid(alpha=0.3)
    axes[2].set_xlabel("time (us)")
    axes[0].set_title("100 us AVDD ramp with EN tied to AVDD, VSENSE 1.0 V, RANGE=0, tt")
    fig.tight_layout()
    fig.savefig(out / "power_up.png", dpi=80)


def transfer(out):
    _both_ranges(out, "transfer.png", "VSENSE source (V)", "VOUT - ideal division (mV)",
                 lambda source, vout, ratio: vout - ratio * source)


def _pins_run(folder, bench, corner):
    return Path(folder) / "spec" / bench / corner


def output_impedance(out, pins):
    fig, axis = plt.subplots(figsize=(5, 2.8))
    for corner in CORNERS:
        waves = read(_pins_run(pins, "pins", corner) / "pins_zout.dat")
        axis.loglog(waves["frequency"], waves["zout_ohm"], label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Zout| (Ohm)")
    axis.set_title("VOUT closed-loop output impedance, no load")
    axis.legend()
    axis.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(out / "output_impedance.png", dpi=80)


def bod_delay(out, pins):
    fig, axes = plt.subplots(2, 2, figsize=(7, 4), sharex="col")
    steps = ((70e-6, "DIV 0.43 to 0.37 V"), (80e-6, "DIV 0.37 to 0.43 V"))
    for column, (at, title) in enumerate(steps):
        for corner in CORNERS:
            waves = read(_pins_run(pins, "timing", corner) / "timing_bod.dat")
            t = waves["time"]
            inside = (t > at - 50e-9) & (t < at + 600e-9)
            shifted = (t[inside] - at) * 1e9
            axes[0, column].plot(shifted, waves["v(xdut.div)"][inside], label=corner)
            axes[1, column].plot(shifted, waves["v(bod)"][inside], label=corner)
        axes[0, column].set_title(title)
        axes[1, column].set_xlabel("time after the VSENSE step (ns)")
    axes[0, 0].set_ylabel("DIV (V)")
    axes[1, 0].set_ylabel("BOD (V)")
    axes[0, 1].legend(fontsize=7)
    for axis in axes.flat:
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "bod_delay.png", dpi=80)


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else Path("doc/plots")
    pins = Path(argv[2]) if len(argv) > 2 else BUILD / "pins"
    out.mkdir(parents=True, exist_ok=True)
    for plot in (linearity, step, brownout, whole_circuit, power_up, transfer):
        plot(out)
    for plot in (output_impedance, bod_delay):
        plot(out, pins)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
