#!/usr/bin/env python3
# ------------------------------------------------------------------------
# plots.py                 datasheet curves from a sign-off run
# ------------------------------------------------------------------------
"""Draws the datasheet curves from the run folders of one
`signoff run signoff/arbquad.toml` (default build/signoff/arbquad).

    python3 doc/plots/plots.py [RUN] [OUT]"""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure import MeasureError, read_wrdata, tian_return_ratio  # noqa: E402

# ------------------------------------------------------------------------
# Runs drawn
# ------------------------------------------------------------------------

LOOP_RUNS  = ["tt_vin_1.0", "slow_cold_vin_1.2", "fast_hot_vin_1.0"]
STEP_RUNS  = ["tt", "slow_cold", "fast_hot"]
TRIM_RUN   = "tt_sample_1"
WAKE_RUNS  = ["tt", "slow_hot", "fast_hot"]
CHOP_RUN   = "tt_sample_1"
SIZE       = (6.0, 4.0)
DPI        = 100


def loop_plot(spec, out):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 5.0))
    for run in LOOP_RUNS:
        freq, (vx, vy, ix) = read_wrdata(os.path.join(spec, "loop", run, "follower.txt"), 3,
                                         complex_values=True)
        ratio = tian_return_ratio(vx, vy, ix)
        keep = freq >= 1.0
        gain_axis.semilogx(freq[keep], 20 * np.log10(np.abs(ratio[keep])), label=run.replace("_vin_", ", vin "))
        phase = np.degrees(np.unwrap(np.angle(ratio)))
        phase_axis.semilogx(freq[keep], phase[keep] - 360 * np.round(phase[0] / 360))
    gain_axis.axhline(0, color="grey", linewidth=0.5)
    gain_axis.set_ylabel("loop gain (dB)")
    gain_axis.legend(fontsize=8)
    gain_axis.grid(True, which="both", linewidth=0.3)
    phase_axis.axhline(-180, color="grey", linewidth=0.5)
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "loop.png"), dpi=DPI)
    plt.close(figure)


def step_plot(spec, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for run in STEP_RUNS:
        time, (source, vout, _) = read_wrdata(os.path.join(spec, "step", run, "step.txt"), 3)
        rising = np.nonzero(np.diff(source) > 0)[0]
        if len(rising) == 0:
            raise MeasureError(f"{run}: the step bench source never rises")
        start = time[rising[0]]
        window = (time >= start - 0.2e-6) & (time <= start + 2e-6)
        axis.plot((time[window] - start) * 1e6, vout[window], label=run)
    axis.set_xlabel("time from the input edge (us)")
    axis.set_ylabel("vout (V)")
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "step.png"), dpi=DPI)
    plt.close(figure)


def trim_plot(spec, out):
    time, columns = read_wrdata(os.path.join(spec, "trim", TRIM_RUN, "trim.txt"), 9)
    vin, vout, trim_en, _ = columns[:4]
    supply = float(np.max(trim_en))
    code = np.zeros(len(time))
    for bit in columns[4:]:
        code = 2 * code + (bit > supply / 2)
    figure, (code_axis, offset_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 5.0))
    code_axis.step(time * 1e6, code, where="post")
    code_axis.plot(time * 1e6, 31 * (trim_en > supply / 2), color="grey", linewidth=0.5, label="trim_en")
    code_axis.set_ylabel("code")
    code_axis.legend(fontsize=8)
    code_axis.grid(True, linewidth=0.3)
    driven = trim_en < supply / 2
    offset = np.where(driven, (vout - vin) * 1e3, np.nan)
    offset_axis.plot(time * 1e6, offset)
    offset_axis.set_ylim(-6, 6)
    offset_axis.set_ylabel("vout - vin (mV)")
    offset_axis.set_xlabel("time (us)")
    offset_axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "trim.png"), dpi=DPI)
    plt.close(figure)


def wake_plot(spec, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for run in WAKE_RUNS:
        time, (ena, vout, _, _) = read_wrdata(os.path.join(spec, "wakeup", run, "wakeup.txt"), 4)
        rising = np.nonzero(np.diff(ena) > 0)[0]
        if rising.size == 0:
            raise MeasureError(f"the wake-up run {run} has no rising ena")
        start = time[rising[0]]
        keep = (time >= start - 2e-6) & (time <= start + 10e-6)
        axis.plot((time[keep] - start) * 1e6, vout[keep], label=run)
    axis.set_xlabel("time after ena rises (us)")
    axis.set_ylabel("bus (V)")
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "wake.png"), dpi=DPI)
    plt.close(figure)


def chop_plot(spec, out):
    time, (vin, vout, clock, _) = read_wrdata(os.path.join(spec, "chop", CHOP_RUN, "chop_room.txt"), 4)
    stepped = np.nonzero(np.abs(vin - vin[0]) > 1e-4)[0]
    end = time[stepped[0]] if stepped.size else time[-1]
    start = end - 40e-6
    keep = (time >= start) & (time < end)
    figure, (bus_axis, clock_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 5.0),
                                                  gridspec_kw={"height_ratios": [3, 1]})
    bus_axis.plot((time[keep] - start) * 1e6, (vout[keep] - vin[keep]) * 1e3)
    bus_axis.set_ylabel("bus less vin (mV)")
    bus_axis.grid(True, linewidth=0.3)
    clock_axis.plot((time[keep] - start) * 1e6, clock[keep])
    clock_axis.set_ylabel("chop_clk (V)")
    clock_axis.set_xlabel("time (us)")
    clock_axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "chop.png"), dpi=DPI)
    plt.close(figure)


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "signoff", "arbquad")
    out = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc", "plots")
    spec = os.path.join(run, "spec")
    os.makedirs(out, exist_ok=True)
    try:
        loop_plot(spec, out)
        step_plot(spec, out)
        trim_plot(spec, out)
        wake_plot(spec, out)
        chop_plot(spec, out)
    except MeasureError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    print(f"plots.py: curves of {run} written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
