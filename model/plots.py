"""The model's plots (small PNGs) from the model bench's run folders:

  model_tuning.png       tap and fine delay tables, every corner run
  model_lock.png         start-up to lock, every edge (model), one run
  model_phase_noise.png  phase noise of the added jitter by source, one run

  python3 model/plots.py [build/model] [doc/plots]
"""
import glob
import json
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

COLORS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}


def _runs(root):
    out = []
    for d in sorted(glob.glob(os.path.join(root, "*_*"))):
        if os.path.exists(os.path.join(d, "figures.json")):
            with open(os.path.join(d, "figures.json")) as fh:
                out.append((os.path.basename(d), json.load(fh)))
    return out


def tuning(runs, path):
    fig, ax = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    for name, r in runs:
        c = COLORS.get(r["corner"], "k")
        ls = "-" if r["fref"] > 600e6 else "--"
        ax[0].plot(range(32), np.array(r["tap"]) * 1e9, ls, color=c, label=name)
        ax[1].plot(range(64), np.array(r["fine"]) * 1e12, ls, color=c, label=name)
        if "fine_meas" in r:
            fm = {int(k): v for k, v in r["fine_meas"].items()}
            ax[1].plot(list(fm), np.array(list(fm.values())) * 1e12, "o", ms=3, color=c)
    ax[0].set_xlabel("tap (fine 0)"); ax[0].set_ylabel("delay ref_in to spine end (ns)")
    ax[1].set_xlabel("fine code (tap 0); dots measured")
    ax[1].set_ylabel("fine delay over code 0 (ps)")
    for a in ax:
        a.grid(alpha=0.3); a.legend(fontsize=7)
    fig.suptitle("Line path tuning (schematic, model bench)", fontsize=9)
    fig.tight_layout(); fig.savefig(path); plt.close(fig)


def lock(name, r, path):
    tr = r["trace"]
    E = 8
    U = E / r["fref"]
    t, sk, k, f = [], [], [], []
    for (n, ph, kk, ff, s, sg) in tr:
        for e in range(E):            # every edge of the update (codes hold for the update)
            t.append((n * E + e) / r["fref"] * 1e6)
            sk.append(s * 1e12)
        k.append(kk); f.append(ff)
    fig, ax = plt.subplots(2, 1, figsize=(7, 4.2), dpi=90, sharex=True)
    ax[0].plot(t, np.clip(sk, -400, 400), ".", ms=1.5)
    ax[0].set_ylabel("skew at each edge (ps)\n(clipped +-400)")
    tu = np.arange(len(k)) * U * 1e6
    ax[1].step(tu, f, where="post", label="fine code")
    ax2 = ax[1].twinx()
    ax2.step(tu, k, where="post", color="tab:orange", label="tap")
    ax[1].set_ylabel("fine"); ax2.set_ylabel("tap", color="tab:orange")
    ax[1].set_xlabel("time from reset release (us)")
    lock_us = r["print"]["lock_time_us"]
    for a in ax:
        a.axvline(lock_us, color="k", lw=0.8, ls=":")
        a.grid(alpha=0.3)
    ax[0].set_title("Start-up to lock, model, %s (lock at %.2f us)" % (name, lock_us), fontsize=9)
    fig.tight_layout(); fig.savefig(path); plt.close(fig)


def phase_noise(name, r, path):
    f = np.array(r["welch_f"])
    fref = r["fref"]
    ok = (f >= 1e4) & (f <= fref / 2)

    def L(p):   # SSB phase noise of the edge-time PSD at the carrier fref
        return 10 * np.log10((2 * np.pi * fref) ** 2 * np.maximum(np.array(p), 1e-60) / 2)
    fig, ax = plt.subplots(figsize=(7, 3.6), dpi=90)
    for s, p in r["psd_by"].items():
        ax.semilogx(f[ok], L(p)[ok], lw=0.8, label="%s (%.2f ps)" % (s, r["print"]["rj_%s_ps" % s]))
    ax.semilogx(f[ok], L(r["psd_all"])[ok], "k", lw=1.0, label="all (%.2f ps)" % r["print"]["rj_ps"])
    ax.axvspan(1e4, 1e8, color="0.9", zorder=0)
    top = np.max(L(r["psd_all"])[ok])
    ax.set_ylim(top - 80, top + 10)
    ax.set_xlabel("offset (Hz)"); ax.set_ylabel("L(f) of added jitter (dBc/Hz)")
    ax.set_title("Added phase noise by source, model, %s (rms 10 kHz-100 MHz)" % name, fontsize=9)
    ax.grid(alpha=0.3, which="both"); ax.legend(fontsize=7, ncol=2)
    fig.tight_layout(); fig.savefig(path); plt.close(fig)


def all(root, out):
    runs = _runs(root)
    if not runs:
        return
    os.makedirs(out, exist_ok=True)
    tuning(runs, os.path.join(out, "model_tuning.png"))
    pick = dict(runs)
    lname = "tt_500" if "tt_500" in pick else runs[0][0]
    lock(lname, pick[lname], os.path.join(out, "model_lock.png"))
    pname = "ss_800" if "ss_800" in pick else runs[0][0]
    phase_noise(pname, pick[pname], os.path.join(out, "model_phase_noise.png"))


if __name__ == "__main__":
    all(sys.argv[1] if len(sys.argv) > 1 else "build/model", sys.argv[2] if len(sys.argv) > 2 else "doc/plots")
