"""Draws the datasheet's curves (doc/response.png, doc/step.png) from a model run and a step run.

    python3 doc/plots.py MODEL_RUN STEP_RUN

MODEL_RUN: the model bench's run folder (build/signoff/cunsc/spec/model), with one folder per corner holding
model_impulse.txt. STEP_RUN: a step bench's corner folder (build/signoff/cunsc/spec/step/fast),
with step_with.dat, step_without.dat and model_step.txt. The transistor tone points are typed in below with
the run that made them.
"""
import os
import sys

import numpy as np

FCLK = 256e3
TCLK = 1.0 / FCLK
IMPULSE = 0.01          # V, the model bench's impulse
T_STEP = 18.25 * TCLK   # the step bench's launch time
GUARD = 5e-9

# whole filter on transistors, drawn core extracted (tone bench): corner -> (gain_1k_db, atten_4k2_db)
TONE_POINTS = {"tt": (-0.0855, 45.939), "slow": (-0.0769, 45.508), "fast": (-0.0885, 45.931)}
TONE_RUN = "signoff run of signoff/cunsc.toml, clean-clone CI run of ed851cb"

COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}


def read_model(path):
    rows = [line.split() for line in open(path) if line.strip() and not line.startswith("#")]
    if not rows or any(len(r) != 3 for r in rows):
        raise SystemExit(f"plots.py: {path} is not 'n vin vout' lines")
    return np.array([float(r[2]) for r in rows])


def response_db(h, freqs):
    n = np.arange(len(h))
    return 20 * np.log10(np.abs(np.exp(-2j * np.pi * np.outer(freqs, n) / FCLK) @ h) / IMPULSE)


def read_wrdata(path):
    with open(path) as f:
        names = f.readline().split()
        data = np.loadtxt(f)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SystemExit(f"plots.py: {path} is not a wrdata table")
    return {name: data[:, i] for i, name in enumerate(names)}


def step_samples(path, n):
    d = read_wrdata(path)
    t, ph = d["time"], d["v(xdut.p2e)"]
    high = ph > ph.max() / 2
    falls = t[1:][high[:-1] & ~high[1:]]
    edges = falls[falls > T_STEP][:n]
    if len(edges) < n:
        raise SystemExit(f"plots.py: {path} has {len(edges)} edges after the step, {n} needed")
    ts = edges - GUARD
    return np.interp(ts, t, d["v(OUT)"] - d["v(AGND)"])


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def plot_response(model_run, out):
    plt = pyplot()
    fig, (ax, az) = plt.subplots(1, 2, figsize=(9, 3.6))
    f = np.concatenate([np.linspace(10, 4000, 800), np.geomspace(4000, FCLK / 2, 800)])
    for corner in ("tt", "slow", "fast"):
        path = os.path.join(model_run, corner, "model_impulse.txt")
        g = response_db(read_model(path), f)
        ax.semilogx(f, g, color=COLOURS[corner], lw=1, label=f"model, {corner}")
        az.plot(f / 1e3, g, color=COLOURS[corner], lw=1)
        g1k, att = TONE_POINTS[corner]
        for a in (ax, az):
            a.plot([1000 if a is ax else 1.0], [g1k], "o", color=COLOURS[corner], ms=4)
            a.plot([4200 if a is ax else 4.2], [g1k - att], "s", color=COLOURS[corner], ms=4)
    ax.plot([], [], "ko", ms=4, label="transistors, 1 kHz")
    ax.plot([], [], "ks", ms=4, label="transistors, 4.2 kHz")
    ax.axhline(-34, color="grey", ls=":", lw=0.8)
    ax.set(xlim=(100, FCLK / 2), ylim=(-80, 5), xlabel="frequency (Hz)", ylabel="gain (dB)")
    az.set(xlim=(0, 4.4), ylim=(-0.4, 0.3), xlabel="frequency (kHz)", ylabel="gain (dB)", title="passband")
    az.axhspan(-0.3, 0.3, color="grey", alpha=0.1)
    ax.legend(fontsize=7, loc="lower left")
    for a in (ax, az):
        a.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=110)


def plot_step(step_run, out, n=100):
    plt = pyplot()
    with_step = step_samples(os.path.join(step_run, "step_with.dat"), n)
    without = step_samples(os.path.join(step_run, "step_without.dat"), n)
    model = np.array([float(x) for x in open(os.path.join(step_run, "model_step.txt")) if not x.startswith("#")])[:n]
    k = np.arange(n)
    d = with_step - without
    fig, (ax, ae) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    ax.plot(k, d * 1e3, "o", ms=2.5, label="transistors (difference of two runs)")
    ax.plot(k, model * 1e3, "-", lw=1, label="timed model")
    ax.set(ylabel="OUT - AGND (mV)", title="0.5 V input step, fast corner")
    ax.legend(fontsize=7)
    ae.plot(k, (d - model) * 1e3, "-", lw=1, color="tab:red")
    ae.axhline(5, color="grey", ls=":", lw=0.8)
    ae.axhline(-5, color="grey", ls=":", lw=0.8)
    ae.set(xlabel="sample (clock period)", ylabel="error (mV)")
    for a in (ax, ae):
        a.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=110)


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    here = os.path.dirname(os.path.abspath(__file__))
    plot_response(argv[1], os.path.join(here, "response.png"))
    plot_step(argv[2], os.path.join(here, "step.png"))


if __name__ == "__main__":
    main(sys.argv)
