#!/usr/bin/env python3
"""Datasheet plots: reruns the benches at tt with their vectors written out, and draws them."""
import os
import pathlib
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "img"
WORK = ROOT / "build" / "plots"

# bench, sweep, folder of the run, vectors to write before the end of the control block
RUNS = {
    "wake": ("iload=1e-3", "tt_iload_0.001", "wrdata wake.txt v(vout) v(pgood) v(en)"),
    "noise": ("iload=1e-3", "tt_iload_0.001", "setplot noise1\nwrdata noise.txt onoise_spectrum"),
    "stability": ("iload=1e-3", "tt_iload_0.001", "wrdata loop.txt gain_db phase"),
    "loadstep": (None, "tt", "wrdata loadstep.txt v(vout) v(pg_cmp)"),
    "psrr": ("iload=1e-3", "tt_iload_0.001", "ac dec 20 10 1meg\nlet rejection_db = -vdb(vout)\nwrdata psrr.txt rejection_db"),
}


def rerun(bench, sweep, folder, lines):
    out = WORK / bench
    command = ["signoff", "sim", "signoff/matlo.toml", bench, "--corner", "tt", "--out", str(out)]
    if sweep:
        command += ["--at", sweep]
    subprocess.run(command, cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    run = out / "spec" / bench / folder
    deck = (run / "run.sp").read_text()
    head, tail = deck.rsplit(".endc", 1)
    (run / "plot.sp").write_text(head + lines + "\n.endc" + tail)
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    (run / ".spiceinit").write_text((kit / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text())
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit))
    subprocess.run(["ngspice", "-b", "plot.sp"], cwd=run, env=env, check=True, stdout=subprocess.DEVNULL)
    return run


def bench_run(bench):
    out = WORK / bench
    command = ["signoff", "sim", "signoff/matlo.toml", bench, "--corner", "tt", "--out", str(out)]
    subprocess.run(command, cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    return out / "spec" / bench / "tt"


def refilt():
    offset, values = columns(bench_run("refilt") / "refilt_charge.txt")
    figure, axis = plt.subplots(figsize=(4.5, 3))
    axis.plot(offset, values[:, 0], marker="o")
    axis.axhline(0, color="grey", linewidth=0.8)
    axis.axvline(0, color="grey", linewidth=0.8)
    axis.set(xlabel="VREFF less VREF (mV)", ylabel="fC", title="charge into VREFF per fs period, tt (bench refilt)")
    axis.title.set_fontsize(9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "refilt_charge_tt.png", dpi=90)


def columns(path):
    data = np.loadtxt(path)
    return data[:, 0], data[:, 1::2]


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    refilt()
    runs = {bench: rerun(bench, *spec) for bench, spec in RUNS.items()}

    time, values = columns(runs["wake"] / "wake.txt")
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(time * 1e6, values[:, 0], label="VOUT")
    axis.plot(time * 1e6, values[:, 1], label="PGOOD")
    axis.plot(time * 1e6, values[:, 2], label="EN", linestyle=":")
    axis.set(xlabel="time (us)", ylabel="V", title="wake-up at 1 mA, tt, extracted core (bench wake)")
    axis.legend(loc="lower right")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "wake_tt.png", dpi=90)

    frequency, values = columns(runs["noise"] / "noise.txt")
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.loglog(frequency, values[:, 0] * 1e9)
    axis.set(xlabel="frequency (Hz)", ylabel="nV/rtHz", title="output noise at 1 mA, tt, extracted core (bench noise)")
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(OUT / "noise_tt.png", dpi=90)

    frequency, values = columns(runs["stability"] / "loop.txt")
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    gain.semilogx(frequency, values[:, 0])
    gain.set(ylabel="dB", title="loop gain at 1 mA, tt, extracted core (bench stability)")
    phase.semilogx(frequency, values[:, 1])
    phase.set(xlabel="frequency (Hz)", ylabel="degrees")
    for axis in (gain, phase):
        axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(OUT / "loop_tt.png", dpi=90)

    time, values = columns(runs["loadstep"] / "loadstep.txt")
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(time * 1e6, values[:, 0], label="VOUT")
    axis.set(xlabel="time (us)", ylabel="V", ylim=(0.85, 1.55),
             title="load steps 0.1-1-0.1 mA and 0-2-0 mA in 1 us, tt, extracted core (bench loadstep)")
    axis.title.set_fontsize(9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "loadstep_tt.png", dpi=90)

    frequency, values = columns(runs["psrr"] / "psrr.txt")
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.semilogx(frequency, values[:, 0])
    axis.set(xlabel="frequency (Hz)", ylabel="dB", title="PSRR from VIN at 1 mA, tt, extracted core (bench psrr)")
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(OUT / "psrr_tt.png", dpi=90)


if __name__ == "__main__":
    # "refilt" alone redraws only the filter's plot, which needs no other bench
    if sys.argv[1:] == ["refilt"]:
        OUT.mkdir(parents=True, exist_ok=True)
        refilt()
    else:
        main()
