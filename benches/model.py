#!/usr/bin/env python3
"""Model bench (sign-off command bench): measures the blocks at the corner on
transistors, then runs the phase-domain model (model/dll.py) and prints
`name = number` lines.

  python3 benches/model.py [-corner tt|ss|ff] [-fref MHZ] [-plots] [-agreement [-reuse | -reuse-loop]]

Under signoff it reads $SIGNOFF_HEADER (models, corner, seed),
$SIGNOFF_NETLIST (the leaf cells), works in $SIGNOFF_DIR and gets
SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_FREF_MHZ, SIGNOFF_WIRE. At
design time it writes the header as benches/lib/corners.tcl does, includes
build/sch/*.spice (a drawn cell's extraction from build/extracted) and runs
in build/model/CORNER_FREF.

Four ngspice runs (one thread each, one at a time), then the model:
  line  the line path (rx, coarse, fine, outbuf, spine, with the core's loads)
        with codes from sources: fine codes 0, 1, 2, 4, 8, 16, 32, 63 at tap 0
        (the fine line is binary: its table is d(0) plus the sum of the
        weights of the set bits), then taps 1..31 at fine 0; every block's
        crossing times at tap 0, fine 32
  isf   the same path at tap 0, fine 32, with 35 charge kicks (five nodes,
        seven times across each node's edge): the impulse sensitivity of the
        spine-end edge to charge on each block's output
  det   the detector with rx, fb skewed period by period: the flip points of
        SA1 (vth below mid-rail) and SA2 (vmon above) give K and the zero
  noise `.noise` of each block at its output node's switching bias (input
        at its final level, output held at VDD/2), the noise current of the
        devices driving its output node; the
        detector's hold node in the track state (default solver: KLU breaks
        .noise)

With -agreement (the agreement bench, row model_agreement) the script goes
on to the corner's whole transistor loop: benches/lock.tcl -mode agree (the
loop preset at its lock point, held, then a +40 ps step in the spine delay
that the detector sees, and the resettle), and compares the settling time
of the transistors, from the skew the detector sees at each update, with
the model's (dll.settle_time at the applied step), both by
dll.settle_updates. Prints settle_error_pct, settle_transistors_ns,
settle_model_ns, applied_step_ps, updates, bench_seconds and the rest. At
design time it works in build/model/agree_CORNER_FREF and the loop in
build/lock/agree_CORNER_FREF. -reuse (with -agreement) analyses the last
agreement run again without simulating; -reuse-loop measures the blocks and
runs the model again but reads the transistor loop's last run (its deck does
not depend on the model) and says so (transistor_run_reused = 1).
"""
import json
import math
import os
import re
import subprocess
import sys
import time

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)
REFDRV = os.path.join(ROOT, "spice", "refdrv.sp")

import numpy as np  # noqa: E402

from model import dll, jitter, spicenet  # noqa: E402

CORNERS = {  # specification, section "Corners" (benches/lib/corners.tcl)
    "tt": dict(process="tt", vdd=1.80, temp=27, rescap="res_typical__cap_typical", res="nom", cap="nom", wire=1.00),
    "ss": dict(process="ss", vdd=1.71, temp=110, rescap="res_high__cap_high", res="high", cap="high", wire=1.11),
    "ff": dict(process="ff", vdd=1.89, temp=-40, rescap="res_low__cap_low", res="low", cap="low", wire=0.89),
}
CELLS = ["rx", "coarse_line", "fine_line", "outbuf", "spine", "detector_front", "detector_core", "clkinv_pulse",
         "tspc_dff_pl", "div8", "tspc_dffr", "clkinv"]
DRAWN = ["detector_core"]  # extracted netlists at design time, as in sign-off
# The blocks of the clock path, their output node in the line path deck, and
# the node that drives them.
PATH = [("rx", "ref_rx", "ref_in"), ("coarse", "cout", "ref_rx"), ("fine", "fout", "cout"),
        ("outbuf", "clk_out", "fout"), ("spine", "spine_end", "clk_out")]
FINE_CODES = [0, 1, 2, 4, 8, 16, 32, 63]
KICK_Q = 2e-15          # C, charge of one kick: a few ps of edge shift, linear
KICK_W = 4e-12          # s, base of the triangular kick
LINE_STEPS = 50         # time steps a period, line run
ISF_STEPS = 100         # time steps a period, kick run
KICK_OFFSETS = [-1.0, -0.5, 0.0, 0.5, 1.0, 1.5, 2.0]   # in 10-90 % edge times of the node


class BenchError(Exception):
    pass


def design_header(corner, seed=1):
    c = CORNERS[corner]
    kit = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined")
    p = c["process"]
    h = "* design-time header, corner %s\n" % corner
    for l in ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1"]:
        h += ".param %s\n" % l
    for f in ["parameters_fet_" + p, "parameters_res_" + c["res"], "parameters_cap_" + c["cap"], "models_global",
              "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]:
        h += ".include %s/continuous/%s.spice\n" % (kit, f)
    h += ".include %s/corners/%s.spice\n.include %s/corners/%s/specialized_cells.spice\n" % (kit, p, kit, p)
    h += ".include %s/rescap/%s.spice\n.include %s/rescap/%s__lin.spice\n" % (kit, c["rescap"], kit, c["rescap"])
    h += ".option seed=%d\n.temp %g\n.param vdd=%.2f\n.param wire=%.2f\n" % (seed, c["temp"], c["vdd"], c["wire"])
    return h


def setup(argv, agreement=False):
    """Corner, frequency, folder, header and cell text, for sign-off or design time."""
    env = os.environ
    if env.get("SIGNOFF_DIR"):
        corner = env["SIGNOFF_CORNER"]
        fref = float(env["SIGNOFF_FREF_MHZ"]) * 1e6
        d = env["SIGNOFF_DIR"]
        header = ".include %s\n.param vdd=%s\n.param wire=%s\n" % (env["SIGNOFF_HEADER"], env["SIGNOFF_VDD"],
                                                                   env.get("SIGNOFF_WIRE", "1"))
        netfiles = [env["SIGNOFF_NETLIST"]]
        vdd = float(env["SIGNOFF_VDD"])
        temp = float(env.get("SIGNOFF_TEMP", "27"))
        plots = False
    else:
        corner, fmhz, plots = "tt", 500.0, False
        i = 0
        while i < len(argv):
            if argv[i] == "-corner":
                corner = argv[i + 1]; i += 1
            elif argv[i] == "-fref":
                fmhz = float(argv[i + 1]); i += 1
            elif argv[i] == "-plots":
                plots = True
            else:
                raise BenchError("unknown argument %s" % argv[i])
            i += 1
        fref = fmhz * 1e6
        d = os.path.join(ROOT, "build/model/%s%s_%d" % ("agree_" if agreement else "", corner, round(fmhz)))
        header = design_header(corner)
        netfiles = [os.path.join(ROOT, "build/%s/%s.spice" % ("extracted" if c in DRAWN else "sch", c))
                    for c in CELLS]
        for f in netfiles:
            if not os.path.exists(f):
                raise BenchError("missing %s: make %s" % (f, os.path.relpath(f, ROOT)))
        vdd = CORNERS[corner]["vdd"]
        temp = CORNERS[corner]["temp"]
        env.setdefault("SPICE_USERINIT_DIR", os.path.join(ROOT, "spice/init"))
    os.makedirs(d, exist_ok=True)
    cells = "".join(".include %s\n" % os.path.abspath(f) for f in netfiles)
    cells += ".include %s\n" % os.path.join(ROOT, "spice/detector.sp")
    return dict(corner=corner, fref=fref, T=1.0 / fref, dir=d, header=header, cells=cells, netfiles=netfiles,
                vdd=vdd, temp=temp, plots=plots, signoff=bool(env.get("SIGNOFF_DIR")))


def ngspice(cfg, name, deck):
    """Runs one deck, one thread, in the run folder; fails as benches/lib/ngrun.tcl does."""
    d = cfg["dir"]
    with open(os.path.join(d, name + ".sp"), "w") as fh:
        fh.write(deck)
    r = subprocess.run(["ngspice", "-b", name + ".sp", "-o", name + ".log"], cwd=d,
                       stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    log = open(os.path.join(d, name + ".log"), errors="replace").read()
    for line in log.splitlines():
        if re.search(r"error|cannot open shared library|simulation interrupted|timestep too small", line, re.I) \
                and not re.search(r"warning", line, re.I):
            raise BenchError("%s: %s (see %s/%s.log)" % (name, line.strip(), d, name))
    if r.returncode != 0:
        raise BenchError("%s: ngspice exited %d (see %s/%s.log)" % (name, r.returncode, d, name))
    return log


def read_wrdata(path):
    """wrdata with wr_singlescale and wr_vecnames: a header line, then columns."""
    if not os.path.exists(path):
        raise BenchError("no waveform written: %s" % path)
    with open(path) as fh:
        names = fh.readline().split()
        data = np.loadtxt(fh)
    return {n: data[:, i] for i, n in enumerate(names)}


def crossings(t, v, level, direction=0):
    """Interpolated times where v crosses level (direction +1 rise, -1 fall, 0 both)."""
    s = v - level
    i = np.nonzero((s[:-1] < 0) != (s[1:] < 0))[0]
    if direction > 0:
        i = i[s[i] < 0]
    elif direction < 0:
        i = i[s[i] >= 0]
    return t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])


# ---------------------------------------------------------------- line path
def bus(name, hi, lo):
    return " ".join("%s%d" % (name, i) for i in range(hi, lo - 1, -1))


def path_text(cfg, name):
    """The line path with the core's loads, as the lock bench's probe has them
    (benches/lib/linepath.tcl with coreloads): the fine register's pulse
    generator and its six latches on the fine line's output, the detector itself
    on the receiver and the spine end, the alive divider on clk_out. (Lumped
    loads put the model's path off the loop's: 15 fF on the receiver and 5 fF on
    the spine end read tau0 30-43 ps short; 14 fF for the pulse generator, a
    gate-area estimate, reads it slow: model notes, "Agreement bench", and the
    probe notes, failure 3.)"""
    vdd, T = cfg["vdd"], cfg["T"]
    return ("Xrx ref_in ref_rx vdd 0 rx\n"
            "* the core's other loads on the receiver: div8, the sign retiming's clock\n"
            "* inverter (15 fF) and the code register's clocks (6.6 fF)\nCrx ref_rx 0 22f\n"
            "Xcl ref_rx %s cout vdd 0 coarse_line\n"
            "Xfl cout %s fout vdd 0 fine_line\n"
            "* the fine register's pulse generator and its six latches on the fine line's\n"
            "* output, as in the core (harnix_codereg), the latches' data held low\n"
            "Xfp fout fp fpb vdd 0 clkinv_pulse\n%s"
            "Xob fout clk_out vdd 0 outbuf\n* the converter's spine driver input\nCconv clk_out 0 '50e-15*wire'\n"
            "Xsp clk_out spine_end vdd 0 spine\n"
            "* the core's detector (lock mode, thresholds at VDD/2) on ref_rx and the spine end\n"
            % (bus("sel", 31, 0), bus("f", 5, 0),
               "".join("Xfq%d 0 fp fpb fq%d vdd 0 tspc_dff_pl\n" % (i, i) for i in range(6)))
            + det_inputs(vdd / 2, vdd / 2)
            + "Xdet ref_rx ref_in spine_end trim pol vth vmon sign mon_sign vdd 0 detector\n"
            "* the alive divider on clk_out (harnix_path), out of reset after 2.3 periods\n"
            "Vrst rst 0 pwl(0 %g %g %g %g 0)\n" % (vdd, 2.3 * T, vdd, 2.3 * T + 50e-12)
            + "Xad clk_out rst a8 a8p vdd 0 div8\nXat an a8 rst alive vdd 0 tspc_dffr\nXai alive an vdd 0 clkinv\n")


def det_inputs(vth, vmon):
    """The detector's static inputs in lock mode: the logic's trim and pol at 0
    through 1 k (a gate's drive), the thresholds vth and vmon through 100 k (a
    dac8 output). An ideal source on any of them stopped runs with "timestep too
    small" on its branch current: trim and pol in the detector deck at ss and
    tt, 500 MHz (CI test run of commit 58a3730), vmon in the line deck at tt,
    800 MHz (agreement run of 2026-12-21 23:09; model notes, design failure 11)."""
    return ("Vtr trim_s 0 0\nRtr trim_s trim 1k\nVpo pol_s 0 0\nRpo pol_s pol 1k\n"
            "Vvt vth_s 0 %g\nRvt vth_s vth 100k\nVvm vmon_s 0 %g\nRvm vmon_s vmon 100k\n" % (vth, vmon))


WARM = 4    # periods of the first segment: the first edges after the operating point are off
# The coarse line is entry-selected: a new tap applies to the edges that enter
# after the change, and an edge already in the line leaves at the old tap's
# delay. A segment at tap k therefore lasts until an edge that entered after
# the change has reached the output: its read window opens SETTLE(k) after
# the change, with up to COARSE_MAX_STEP a tap (design failure 7 in
# doc/notes/model.md).
COARSE_MAX_STEP = 0.2e-9
SETTLE0 = 0.6e-9
CLEAR = 0.5e-9


def settle(seg):
    return SETTLE0 + COARSE_MAX_STEP * seg[0]


def seg_lengths(segs, T):
    """Periods of each segment: WARM for the first, else enough for one read
    window of a period after settle()."""
    return [WARM if s == 0 else int(math.ceil((settle(seg) + CLEAR) / T)) + 1 for s, seg in enumerate(segs)]


def seg_start(s, T, lens):
    return sum(lens[:s]) * T


def code_pwl(segs, T, vdd, bit, lens):
    pts, prev = [], None
    for s, seg in enumerate(segs):
        v = vdd if bit(seg) else 0.0
        t0 = seg_start(s, T, lens) + 0.25 * T
        if prev is None:
            pts += [0.0, v]
        elif v != prev:
            pts += [t0, prev, t0 + 20e-12, v]
        prev = v
    return "pwl(%s)" % " ".join("%.6e" % x for x in pts)


def line_run(cfg):
    T, vdd = cfg["T"], cfg["vdd"]
    # fine codes first, at tap 0 (no edge of another tap in flight), then the
    # taps upward
    segs = [(0, f) for f in FINE_CODES] + [(k, 0) for k in range(1, 32)]
    segs = [segs[0]] + segs
    lens = seg_lengths(segs, T)
    d = "* model bench: line path with stepped codes\n" + cfg["header"] + cfg["cells"]
    d += ".option num_threads=1\nVdd vdd 0 %g\n" % vdd
    d += ".include %s\nXref ref_in refdrv period=%g vsup=%g cross=%g\n" % (REFDRV, T, vdd, T / 2 + 37.5e-12)
    for i in range(32):
        d += "Vs%d sel%d 0 %s\n" % (i, i, code_pwl(segs, T, vdd, lambda s, i=i: s[0] == i, lens))
    for i in range(6):
        d += "Vf%d f%d 0 %s\n" % (i, i, code_pwl(segs, T, vdd, lambda s, i=i: (s[1] >> i) & 1, lens))
    d += path_text(cfg, "line")
    d += ".save v(ref_in) v(ref_rx) v(cout) v(fout) v(clk_out) v(spine_end)\n"
    # T/50 with trtol=1 (the line bench's tap sweep): about 0.4 ps of timing
    # noise per edge against 90 ps taps and 3 ps fine steps (doc/notes/benches.md)
    steps = LINE_STEPS
    tstop = seg_start(len(segs), T, lens) + 2 * T
    d += ".option method=trap trtol=1\n.tran %g %g 0 %g\n" % (T / steps, tstop, T / steps)
    d += (".control\nrun\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
          "wrdata line.dat v(ref_in) v(ref_rx) v(cout) v(fout) v(clk_out) v(spine_end)\n.endc\n.end\n")
    ngspice(cfg, "line", d)
    w = read_wrdata(os.path.join(cfg["dir"], "line.dat"))
    t = w["time"]
    lvl = vdd / 2
    tr = crossings(t, w["v(ref_in)"], lvl, +1)
    ts = crossings(t, w["v(spine_end)"], lvl, +1)
    tc = crossings(t, w["v(cout)"], lvl, +1)
    if len(tr) == 0 or len(ts) == 0 or len(tc) == 0:
        raise BenchError("line: no edges in the line path run")
    # Each segment's delay: the spine edge made by the last coarse-output edge
    # that left at least settle() after the code change and CLEAR before the
    # next (linepath.tcl). The delay is known modulo T; the first spine edge
    # after the first ref edge fixes the first one, later ones are unwrapped
    # to the nearest prediction (taps ~100 ps apart, fine codes ~3 ps).
    first = ts[ts > tr[0]][0] - tr[0]
    out, known = [], {}
    for s, (k, f) in enumerate(segs):
        ta = seg_start(s, T, lens) + 0.25 * T + settle((k, f))
        tb = seg_start(s + 1, T, lens) + 0.25 * T - CLEAR
        c = tc[(tc >= ta) & (tc < tb)]
        if len(c) == 0:
            raise BenchError("line: no settled coarse-output edge in segment %d (%d, %d)" % (s, k, f))
        e = ts[ts > c[-1]]
        if len(e) == 0:
            raise BenchError("line: no spine edge after segment %d" % s)
        rprev = tr[tr < e[0]][-1]
        dmod = e[0] - rprev
        if s == 0:
            pred = first
        elif (k - 1, 0) in known and f == 0 and k > 0:
            pred = known[(k - 1, 0)] + 100e-12
        elif (k, 0) in known:
            pred = known[(k, 0)] + f * 3e-12
        else:
            pred = known[segs[s - 1]]
        d_ = dmod + round((pred - dmod) / T) * T
        known[(k, f)] = d_
        out.append(d_)
    tap = np.array([known[(k, 0)] for k in range(32)])
    fine = {f: known[(0, f)] - known[(0, 0)] for f in FINE_CODES}
    # Block delays and edge times at tap 0, fine 32 (the segment the ISF run
    # holds): for each node the crossing that carries the edge, node by node.
    s32 = 1 + FINE_CODES.index(32)          # segment (0, 32)
    ta = seg_start(s32, T, lens) + 0.25 * T + settle((0, 32))
    r0 = tr[tr > ta][0]
    chain, tprev = {}, r0
    for b, node, _ in PATH:
        v = w["v(%s)" % node]
        cr = crossings(t, v, lvl, 0)
        x = cr[cr > tprev][0]
        # 10-90 % edge time of that crossing
        lo, hi = 0.1 * vdd, 0.9 * vdd
        i = np.searchsorted(t, x)
        rising = v[min(i + 1, len(v) - 1)] > v[max(i - 1, 0)]
        a = crossings(t, v, lo, +1 if rising else -1)
        z = crossings(t, v, hi, +1 if rising else -1)
        a = a[np.abs(a - x) < T / 2]
        z = z[np.abs(z - x) < T / 2]
        tr_ = abs(z[np.argmin(np.abs(z - x))] - a[np.argmin(np.abs(a - x))]) if len(a) and len(z) else 50e-12
        chain[b] = dict(node=node, t=float(x - r0), delay=float(x - tprev), edge=float(tr_), rising=bool(rising))
        tprev = x
    return dict(tap=tap.tolist(), fine=fine, chain=chain)


# ---------------------------------------------------------------- ISF
def isf_run(cfg, line):
    """35 charge kicks, one a period, on the five block outputs at tap 0, fine 32."""
    T, vdd = cfg["T"], cfg["vdd"]
    chain = line["chain"]
    n0, nclean = 3, 3                      # warm-up periods, clean periods before the kicks
    kicks = []                             # (period, block, offset in edge times)
    p = n0 + nclean
    for b, _, _ in PATH:
        for o in KICK_OFFSETS:
            kicks.append((p, b, o)); p += 1
    nper = p + 2                           # two clean periods after
    d = "* model bench: impulse sensitivity of the line path by charge kicks\n" + cfg["header"] + cfg["cells"]
    d += ".option num_threads=1\nVdd vdd 0 %g\n" % vdd
    d += ".include %s\nXref ref_in refdrv period=%g vsup=%g cross=%g\n" % (REFDRV, T, vdd, T / 2 + 37.5e-12)
    for i in range(32):
        d += "Vs%d sel%d 0 %g\n" % (i, i, vdd if i == 0 else 0)
    for i in range(6):
        d += "Vf%d f%d 0 %g\n" % (i, i, vdd if (32 >> i) & 1 else 0)
    d += path_text(cfg, "isf")
    ipk = 2 * KICK_Q / KICK_W
    d += ".save v(ref_in) v(spine_end)\n"
    times = {}
    for b, node, _ in PATH:
        pts = [0.0, 0.0]
        for (per, bb, o) in kicks:
            if bb != b:
                continue
            # the ref edge of period per is at T/2 + per*T; the node's edge follows by chain[b].t
            tc = T / 2 + per * T + chain[b]["t"] + o * chain[b]["edge"]
            times[(per, b)] = tc
            pts += [tc - KICK_W / 2, 0.0, tc, ipk, tc + KICK_W / 2, 0.0]
        # current into the node (raises it)
        d += "Ik_%s 0 %s pwl(%s)\n" % (b, node, " ".join("%.6e" % x for x in pts))
    steps = ISF_STEPS
    d += ".option method=trap trtol=1\n.tran %g %g 0 %g\n" % (T / steps, (nper + 1) * T, T / steps)
    d += (".control\nrun\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
          "wrdata isf.dat v(ref_in) v(spine_end)\n.endc\n.end\n")
    ngspice(cfg, "isf", d)
    w = read_wrdata(os.path.join(cfg["dir"], "isf.dat"))
    tr = crossings(w["time"], w["v(ref_in)"], vdd / 2, +1)
    ts = crossings(w["time"], w["v(spine_end)"], vdd / 2, +1)
    tot = chain["spine"]["t"]              # ref edge to spine edge at these codes
    def delay(per):
        r = T / 2 + per * T
        r = tr[np.argmin(np.abs(tr - r))]
        e = ts[np.argmin(np.abs(ts - (r + tot)))]
        return e - r
    clean = [delay(q) for q in list(range(n0, n0 + nclean)) + list(range(nper - 2, nper))]
    d0, dn = float(np.mean(clean)), float(np.std(clean))
    gam = {b: [] for b, _, _ in PATH}
    for (per, b, o) in kicks:
        gam[b].append((o * chain[b]["edge"], (delay(per) - d0) / KICK_Q))
    return dict(d0=d0, clean_sd=dn, gamma=gam)


# ---------------------------------------------------------------- detector
def det_run(cfg):
    """fb = ref_in delayed by one period plus a skew that steps each period
    (-150..+150 ps, 2.5 ps a period: the untrimmed zero sat below -60 ps at ss); SA1's threshold 60 mV below mid-rail and
    SA2's 60 mV above: their flip points are 120 mV / K apart."""
    T, vdd = cfg["T"], cfg["vdd"]
    dv = 0.06
    skews = np.arange(-150e-12, 150.1e-12, 2.5e-12)
    n0 = 3
    nper = n0 + len(skews) + 2
    pts = [0.0, 0.0]
    for i in range(nper):
        s = skews[min(max(i - n0, 0), len(skews) - 1)]
        t0 = T / 2 + (i + 1) * T + s      # fb edge for the ref edge of period i
        pts += [t0, 0.0, t0 + 75e-12, vdd, t0 + T / 2, vdd, t0 + T / 2 + 75e-12, 0.0]
    d = "* model bench: detector K and flip point\n" + cfg["header"] + cfg["cells"]
    d += ".option num_threads=1\nVdd vdd 0 %g\n" % vdd
    # Keep the ideal reference here: with spice/refdrv.sp this deck stops on
    # 'Timestep too small' at the fb source's corners at 500 MHz (every corner).
    d += "Vref ref_in 0 pulse(0 %g %g 75p 75p %g %g)\n" % (vdd, T / 2, T / 2 - 75e-12, T)
    d += "Vfb fb 0 pwl(%s)\n" % " ".join("%.6e" % x for x in pts)
    d += "Xrx ref_in ref_rx vdd 0 rx\n* the coarse line's and div8's load on ref_rx\nCref ref_rx 0 10f\n"
    d += det_inputs(vdd / 2 - dv, vdd / 2 + dv)
    d += "Xd ref_rx ref_in fb trim pol vth vmon sign mon_sign vdd 0 detector\n"
    d += ".save v(ref_in) v(sign) v(mon_sign)\n"
    steps = 200
    d += ".option method=trap\n.tran %g %g 0 %g\n" % (T / steps, (nper + 1) * T, T / steps)
    d += (".control\nrun\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
          "wrdata det.dat v(ref_in) v(sign) v(mon_sign)\n.endc\n.end\n")
    ngspice(cfg, "det", d)
    w = read_wrdata(os.path.join(cfg["dir"], "det.dat"))
    t = w["time"]
    # each period's decision, read just before the next period's fb edge
    sg, ms = [], []
    for i in range(n0, n0 + len(skews)):
        tt = T / 2 + (i + 2) * T - 0.1 * T
        j = np.searchsorted(t, tt)
        sg.append(w["v(sign)"][j] > vdd / 2)
        ms.append(w["v(mon_sign)"][j] > vdd / 2)
    sg, ms = np.array(sg), np.array(ms)

    def flip(x):
        # the lock's flip: early (0) -> late (1) as the skew grows; nearest
        # zero if there are more (far early, the sampler can clock before the
        # ramp starts and read the held value: a 1 -> 0 change there)
        ch = np.nonzero((~x[:-1]) & x[1:])[0]
        if len(ch) == 0:
            raise BenchError("det: no early -> late sign change over the skew sweep: %s"
                             % "".join("1" if v else "0" for v in x))
        c = ch[np.argmin(np.abs(skews[ch] + skews[ch + 1]))]
        return 0.5 * (skews[c] + skews[c + 1]), "".join("1" if v else "0" for v in x)
    s1, up1 = flip(sg)
    s2, up2 = flip(ms)
    if s2 == s1:
        raise BenchError("det: both comparators flip at one skew: K not resolved")
    k = 2 * dv / abs(s2 - s1)
    return dict(k_v_per_s=k, zero_s=0.5 * (s1 + s2), sign_stream=up1, mon_sign_stream=up2, s1=s1, s2=s2,
                resolution_s=2.5e-12)


# ---------------------------------------------------------------- .noise
def noise_run(cfg, net, line, only=None):
    """Each block at the switching bias of its output node (input at its
    final level, output held at VDD/2); the noise current of the devices on
    its output node.
    The detector's hold node in the track state: its integrated noise is the
    sampled noise on C_hold."""
    vdd = cfg["vdd"]
    blocks = {
        "rx": ("Xb in out vdd 0 rx\nCl out 0 15f\n", "rx"),
        "coarse": ("Xb in %s out vdd 0 coarse_line\nCl out 0 3f\n" % " ".join(
            ["0"] * 31 + ["vdd"]), "coarse_line"),
        "fine": ("Xb in vdd 0 0 0 0 0 out vdd 0 fine_line\nCl out 0 2f\n", "fine_line"),
        "outbuf": ("Xb in out vdd 0 outbuf\nCl out 0 '50e-15*wire'\nXs out s vdd 0 spine\nCs s 0 5f\n", "outbuf"),
        "spine": ("Xb in out vdd 0 spine\nCl out 0 5f\n", "spine"),
    }
    res = {}
    prev = {"rx": None, "coarse": "rx", "fine": "coarse", "outbuf": "fine", "spine": "outbuf"}
    for b, (inst, cell) in blocks.items():
        if only and b not in only:
            continue
        d = "* model bench: .noise of %s at its switching bias\n" % b + cfg["header"] + cfg["cells"]
        d += ".option num_threads=1\nVdd vdd 0 %g\nVin in 0 %g\n%sIinj 0 out dc 0 ac 1\n" % (vdd, vdd / 2, inst)
        # The switching bias of the output node in an edge: the block's input
        # already at its final level (the edge that makes the spine end rise),
        # the output held at VDD/2 by a 1 MH inductor from a VDD/2 source
        # (a DC short, open at the noise frequencies). A chain's gain is too
        # high to hold its output at VDD/2 from its input (1 uV swings it
        # rail to rail: design failure in doc/notes/model.md).
        rin = line["chain"][prev[b]]["rising"] if prev[b] else True
        d = d.replace("Vin in 0 %g\n" % (vdd / 2), "Vin in 0 %g\n" % (vdd if rin else 0.0))
        d += "Vhalf half 0 %g\nLhold half out 1e6\n" % (vdd / 2)
        d += (".control\nset filetype=ascii\nop\necho vout = $&v(out)\n"
              "noise v(out) iinj dec 10 1e3 1e11 1\nsetplot previous\nwrite noise_%s.raw\n.endc\n.end\n" % b)
        log = ngspice(cfg, "noise_" + b, d)
        m = re.search(r"vout = ([-+0-9.eE]+)", log)
        vout = float(m.group(1)) if m else float("nan")
        raw = spicenet.read_raw(os.path.join(cfg["dir"], "noise_%s.raw" % b))
        own = spicenet.devices_on_port(net, cell, "out", "xb")
        res[b] = jitter.node_current_noise(raw, own)
        res[b]["vout"] = vout
        res[b]["own"] = own
    # detector hold node, track state (ref low, fb low: MN has reset C_hold,
    # the sampler tracks) and ramp state (ref high): the larger is kept
    if only and "detector" not in only:
        return res
    det = []
    for refv in (0.0, vdd):
        d = "* model bench: .noise of the detector's hold node\n" + cfg["header"] + cfg["cells"]
        d += ".option num_threads=1\nVdd vdd 0 %g\nVref ref_src 0 %g\n" % (vdd, refv)
        d += "* the reference driver's series resistor and pad (spice/refdrv.sp)\nRref ref_src ref_in 25\nCpad ref_in 0 0.5p\n"
        d += "Xrx ref_in ref_rx vdd 0 rx\nCref ref_rx 0 10f\n"
        d += "Vfb fb 0 0 ac 1\nVtr trim 0 0\nVpo pol 0 0\nVvt vth 0 %g\nVvm vmon 0 %g\n" % (vdd / 2, vdd / 2)
        d += "Xd ref_rx ref_in fb trim pol vth vmon sign mon_sign vdd 0 detector\n"
        tag = "hold%d" % (refv > 0)
        d += (".control\nset filetype=ascii\nop\nnoise v(xd.xcore.hold) vfb dec 10 1e3 1e11\nsetplot previous\n"
              "write noise_%s.raw frequency onoise_spectrum\n.endc\n.end\n" % tag)
        ngspice(cfg, "noise_" + tag, d)
        raw = spicenet.read_raw(os.path.join(cfg["dir"], "noise_%s.raw" % tag))
        f = raw["frequency"]
        sv = raw["onoise_spectrum"] ** 2
        det.append(float(np.sqrt(np.trapezoid(sv, f))))
    res["detector_hold_vrms"] = max(det)
    return res


# ---------------------------------------------------------------- agreement
AGREE_ZERO_UPDATES = 4  # pre-step updates whose mean skew is the transistor loop's lock point (two limit cycles)


def agreement(cfg, meas):
    """The corner's whole transistor loop with the spine step (benches/lock.tcl
    -mode agree), and the comparison with the model. Returns the printed figures."""
    fmhz = cfg["fref"] / 1e6
    cmd = ["tclsh", os.path.join("benches", "lock.tcl"), "-corner", cfg["corner"], "-fref", "%g" % fmhz,
           "-mode", "agree"]
    if cfg.get("reuse") or cfg.get("reuse_loop"):
        # re-analysis: the transistor run's output of the last run (-reuse-loop:
        # the model measured again, the transistor loop, which does not depend
        # on it, read from its last run)
        with open(os.path.join(cfg["dir"], "agree_lock.out")) as fh:
            stdout = fh.read()
    else:
        r = subprocess.run(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        stdout = r.stdout
        with open(os.path.join(cfg["dir"], "agree_lock.out"), "w") as fh:
            fh.write(stdout)
        if r.returncode != 0:
            raise BenchError("transistor loop (%s): %s" % (" ".join(cmd), stdout.strip().splitlines()[-1:]))
    lk = {}
    for line in stdout.splitlines():
        m = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            lk[m.group(1)] = float(m.group(2))
    for key in ("lsb_probe_ps", "applied_step_ps", "updates", "hold_updates"):
        if key not in lk:
            raise BenchError("transistor loop: no %s in its output" % key)
    ldir = os.environ["SIGNOFF_DIR"] if cfg["signoff"] else os.path.join(
        ROOT, "build/lock/agree_%s_%s" % (cfg["corner"], "%g" % fmhz))
    with open(os.path.join(ldir, "step_log.csv")) as fh:
        head = fh.readline().strip().split(",")
        rows = [dict(zip(head, l.strip().split(","))) for l in fh if l.strip()]
    seen = np.array([float(x["skew_seen_ps"]) for x in rows]) * 1e-12
    post = np.array([int(x["post_step"]) for x in rows]) == 1
    pre = np.nonzero(~post)[0]
    if len(pre) < 2 or post.sum() < 2:
        raise BenchError("transistor loop: %d updates before the step, %d after" % (len(pre), post.sum()))
    # the loop's lock point: the mean skew over the last updates before the
    # step (the model's is its detector zero, 0)
    zero = float(np.mean(seen[pre[-AGREE_ZERO_UPDATES:]]))
    sk_t = seen[post] - zero
    lsb_t = lk["lsb_probe_ps"] * 1e-12
    n_t = dll.settle_updates(sk_t, lsb_t)
    U = dll.EDGES_PER_UPDATE * cfg["T"]
    step = lk["applied_step_ps"] * 1e-12
    t_m, sk_m = dll.settle_time(meas, step)
    t_t = n_t * U
    # Diagnostic (not the row's figure): the model's loop run from the
    # transistor loop's own codes and limit-cycle phase at the step (the
    # model's line table relative to those codes, its zero at the loop's
    # lock point), so that both cross the same fine codes. The model's own
    # lock codes differ where its line path's absolute delay does.
    line = dll.Line(meas)
    loop = dll.Loop(line)
    rp = [x for x, p in zip(rows, post) if not p]
    k, f = int(rp[-1]["tap"]), int(rp[-1]["fine"])
    x0 = sk_t[0] - step                   # the code in force at the step, from the lock point
    base = line.D(k, f)
    sk_l = []
    for _ in range(4 * len(sk_t)):
        x = line.D(k, f) - base + x0 + step
        sk_l.append(x)
        k, f, _ = loop.step(k, f, int(x >= 0))
    t_l = dll.settle_updates(np.array(sk_l), line.lsb) * U
    out = {
        "settle_error_pct": (t_m - t_t) / t_t * 100.0 if t_t > 0 else float("nan"),
        "settle_transistors_ns": t_t * 1e9,
        "settle_model_ns": t_m * 1e9,
        "settle_transistors_updates": n_t,
        "settle_model_updates": int(round(t_m / U)),
        # the run shows the skew staying settled over its last two updates or more
        "settled": int(len(sk_t) - n_t >= 2),
        "applied_step_ps": lk["applied_step_ps"],
        "lsb_transistors_ps": lk["lsb_probe_ps"],
        "lsb_model_ps": line.lsb * 1e12,
        "lock_point_before_ps": zero * 1e12,
        "limit_cycle_before_pp_ps": float(np.ptp(seen[pre[-AGREE_ZERO_UPDATES:]])) * 1e12,
        "first_skew_after_ps": sk_t[0] * 1e12,
        "settle_model_loop_codes_ns": t_l * 1e9,
        "settle_error_loop_codes_pct": (t_l - t_t) / t_t * 100.0 if t_t > 0 else float("nan"),
        "updates": lk["updates"],
        "hold_updates": lk["hold_updates"],
        "updates_after_step": int(post.sum()),
    }
    for key in ("lock_tap", "preset_fine", "trim_code_before", "trim_code_after", "fb_copy_offset_ps",
                "sim_seconds", "seconds_per_update", "points_accepted", "iterations"):
        if key in lk:
            out["transistor_" + key] = lk[key]
    with open(os.path.join(cfg["dir"], "agreement.json"), "w") as fh:
        json.dump(dict(out, skew_transistors=sk_t.tolist(), skew_model=np.asarray(sk_m[:len(sk_t) + 8]).tolist(),
                       update_s=U), fh, indent=1)
    return out


def main(argv):
    t0 = time.time()
    agree = "-agreement" in argv
    reuse = agree and "-reuse" in argv
    reuse_loop = agree and "-reuse-loop" in argv
    argv = [a for a in argv if a not in ("-agreement", "-reuse", "-reuse-loop")]
    cfg = setup(argv, agree)
    cfg["reuse"] = reuse
    cfg["reuse_loop"] = reuse_loop
    if reuse:
        # re-analysis of the last agreement run: its measured blocks and its
        # transistor run, nothing simulated
        with open(os.path.join(cfg["dir"], "blocks.json")) as fh:
            meas = json.load(fh)
        for k, v in agreement(cfg, meas).items():
            print("%s = %.6g" % (k, v))
        return 0
    net = spicenet.parse(cfg["netfiles"])
    meas = {"corner": cfg["corner"], "fref": cfg["fref"], "vdd": cfg["vdd"], "temp": cfg["temp"]}
    meas["line"] = line_run(cfg)
    meas["det"] = det_run(cfg)
    meas["isf"] = isf_run(cfg, meas["line"])
    meas["noise"] = noise_run(cfg, net, meas["line"])
    with open(os.path.join(cfg["dir"], "blocks.json"), "w") as fh:
        json.dump(meas, fh, indent=1, default=lambda o: o.tolist() if hasattr(o, "tolist") else str(o))
    fig = dll.figures(meas)
    with open(os.path.join(cfg["dir"], "figures.json"), "w") as fh:
        json.dump(fig, fh, indent=1, default=lambda o: o.tolist() if hasattr(o, "tolist") else str(o))
    for k, v in fig["print"].items():
        print("%s = %.6g" % (k, v))
    if agree:
        sys.stdout.flush()
        for k, v in agreement(cfg, meas).items():
            print("%s = %.6g" % (k, v))
        if reuse_loop:
            print("transistor_run_reused = 1")
        print("bench_seconds = %d" % round(time.time() - t0))
    if cfg["plots"]:
        from model import plots
        plots.all(os.path.join(ROOT, "build/model"), os.path.join(ROOT, "doc/plots"))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except BenchError as e:
        print("model bench failed: %s" % e, file=sys.stderr)
        sys.exit(1)
