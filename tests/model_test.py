#!/usr/bin/env python3
# Model bench's own measurements
import importlib.util
import os
import sys
import tempfile

import numpy as np

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
failed = 0


def result(ok, name, detail):
    global failed
    if ok:
        print("  ok    %s" % name)
    else:
        failed += 1
        print("  FAIL  %s: %s" % (name, detail))
    sys.stdout.flush()


def check(name, got, want, tol=0.0):
    try:
        got = float(got)
    except (TypeError, ValueError):
        result(False, name, "got %r, want %g" % (got, want))
        return
    result(abs(got - want) <= tol, name, "got %.9g, want %.9g (tol %g)" % (got, want, tol))


def case(fn):
    # Run one group; an exception fails the group, not the run
    try:
        fn()
    except Exception as e:
        result(False, fn.__name__, "%s: %s" % (type(e).__name__, e))
    return fn


# Load the bench under another name: the package model/ holds the same name
spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
dll = bench.dll

FREF = 800e6
T = 1 / FREF


def ideal_line(tau0, step, lsb):
    """Block measurements of a line with even taps and exact binary fine weights."""
    tap = [tau0 + k * step for k in range(32)]
    fine = {f: f * lsb for f in bench.FINE_CODES}
    return {"fref": FREF, "line": {"tap": tap, "fine": fine}}


@case
def crossings():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 5.0, 6.0])
    a = np.array([0.0, 0.4, 1.2, 1.2, 0.2, 0.0, 0.6, 1.8])
    rise = bench.crossings(t, a, 0.6, +1)
    result(len(rise) == 2, "crossings: two rises", "got %s" % rise)
    check("crossings: rise between 1 and 2 at 1.25", rise[0], 1.25, 1e-12)
    check("crossings: rise onto the level at the repeated 5.0", rise[1], 5.0, 1e-12)
    fall = bench.crossings(t, a, 0.6, -1)
    result(len(fall) == 1, "crossings: one fall", "got %s" % fall)
    check("crossings: fall between 3 and 4 at 3.6", fall[0], 3.6, 1e-12)
    both = bench.crossings(t, a, 0.6, 0)
    result(np.allclose(both, [1.25, 3.6, 5.0]), "crossings: both directions in time order", "got %s" % both)


@case
def read_wrdata():
    with tempfile.TemporaryDirectory() as d:
        path = os.path.join(d, "w.dat")
        with open(path, "w") as fh:
            fh.write("time v(a) i(vdd)\n0 0 -1e-3\n1e-9 1.8 -3e-3\n")
        w = bench.read_wrdata(path)
    result(sorted(w) == ["i(vdd)", "time", "v(a)"], "read_wrdata: columns by name", "got %s" % sorted(w))
    check("read_wrdata: last current", w["i(vdd)"][1], -3e-3, 1e-15)


@case
def segments():
    # Each segment must hold settle, the clear time and one read period
    check("segments: settle at tap 0", bench.settle((0, 5)), 0.6e-9, 1e-18)
    check("segments: settle at tap 31", bench.settle((31, 0)), 6.8e-9, 1e-18)
    lens = bench.seg_lengths([(0, 0), (0, 1), (31, 0)], T)
    result(lens == [4, 2, 7], "segments: periods 4 (warm), 2 (tap 0), 7 (tap 31)", "got %s" % lens)


@case
def line_table():
    line = dll.Line(ideal_line(1.0e-9, 100e-12, 3e-12))
    check("line: lsb from the fine span", line.lsb, 3e-12, 1e-18)
    check("line: mean coarse step", line.step, 100e-12, 1e-18)
    check("line: C = round(100 / 3)", line.C, 33)
    check("line: D(2, 17)", line.D(2, 17), 1.251e-9, 1e-18)


@case
def settle_count():
    # Band 1.5 x 3 ps = 4.5 ps; the last update outside it is the third
    sk = np.array([10.0, -8.0, 5.0, 4.5, -4.4, 1.0]) * 1e-12
    check("settle_updates: one past the last outside the band", dll.settle_updates(sk, 3e-12), 3)
    check("settle_updates: none outside", dll.settle_updates(np.array([1e-12, -2e-12]), 3e-12), 0)


@case
def settle_step():
    # Search from tap 0 at fine 32 (skew 96 - 250 + 100 k ps) finds tap 2 at
    # +46 ps. The fine code then falls one a update, 32 to 16, and dithers
    # 16/17 (skew -2/+1 ps). The first window that passes the lock rule is
    # updates 14 to 29 (codes 18, 17, then 16/17, mean 16.625; three equal
    # signs at most), so the loop locks at fine 17 (+1 ps). A 40 ps step gives
    # 41 - 3 n ps at update n; the last outside 4.5 ps is n = 12 (5 ps), so
    # 13 updates of 8 T = 130 ns.
    meas = ideal_line(1.0e-9, 100e-12, 3e-12)
    k, f, N = dll.lock_codes(meas)
    result((k, f, N) == (2, 17, 1), "settle_time: lock codes tap 2, fine 17, one period",
           "got tap %d fine %d N %d" % (k, f, N))
    t, sk = dll.settle_time(meas, 40e-12)
    check("settle_time: first skew 41 ps", sk[0] * 1e12, 41.0, 1e-6)
    check("settle_time: 13 updates, 130 ns", t * 1e9, 130.0, 1e-6)


@case
def rj_tones():
    # Only the 1 MHz tone is counted: 50 MHz is the limit cycle's line
    # (notched) and 200 MHz is above the band; rms of 2 ps amplitude is sqrt 2
    n = np.arange(2 ** 18)
    sk = 1e-12 * (2.0 * np.sin(2 * np.pi * 1e6 * n * T) + 3.0 * np.sin(2 * np.pi * 50e6 * n * T)
                  + 5.0 * np.sin(2 * np.pi * 200e6 * n * T))
    check("rj: 1 MHz tone in, 50 and 200 MHz out", dll.rj({"fref": FREF}, sk)[0] * 1e12, np.sqrt(2), 0.01)


@case
def rj_white():
    # White noise of 1 ps per edge spreads evenly over 0 to 400 MHz; the band
    # 10 kHz to 100 MHz holds a quarter of it, so rj is 0.5 ps
    sk = 1e-12 * np.random.default_rng(1).standard_normal(2 ** 19)
    check("rj: white 1 ps rms", dll.rj({"fref": FREF}, sk)[0] * 1e12, 0.5, 0.01)


print("model tests done")
sys.exit(1 if failed else 0)
