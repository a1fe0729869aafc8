"""Phase-domain model of the Harnix deskew DLL (discrete time, one step an update).

Time runs in updates n (one clk_lgc cycle, U = 8 T). The line's delay at codes
(k, f) is the measured table

    D(k, f) = d_tap(k) + d_fine(f),   d_fine(f) = sum_i b_i(f) w_i         (1)

(taps at fine 0, the fine line's six binary weights w_i at tap 0). The skew of
the spine-end edge m against the reference edge it is locked to is

    s_m = D(k(n), f(n)) - N T + j_m                                       (2)

with j_m the line's random jitter (rx, coarse, fine, outbuf, spine; their PSDs
from model/jitter.py). The sampling detector gives a sign per period; the
logic reads the one from the last edge of update n, decided on

    x(n) = s_m + e(n),  e(n) ~ N(0, sigma_det),   sign(n) = [x mod T < T/2]  (3)

(1 = late; the sign stream rises at the reference's rising edge and falls at
its falling edge, where x mod T = T/2). Fine tracking is bang-bang with zero
whole updates of latency (architecture, "Update timing"):

    f(n+1) = f(n) - 1 if sign(n) else f(n) + 1                            (4)

with carries with hysteresis: fine 63 and up -> tap k+1, fine 63 - C; fine 0
and down -> tap k-1, fine C; C the coarse step in fine codes, measured at
start-up. Around lock the code limit-cycles by one LSB with alternating signs.
Small-signal, the detector has the effective (describing-function) gain

    K_bb = sqrt(2/pi) / sigma_x   [1/s]                                   (5)

for Gaussian spread sigma_x of x (printed); the model does not linearise: it
simulates (3)-(4) with seeded noise, by count of updates. The jitter the DLL
adds, bang-bang dither left out, is

    r_m = j_m + c(n),  q(n) = D(k(n), f(n)) - N T                       (6)

with c(n) the tracking state: q(n) through a dead band of +-1.5 LSB

(see locked_run), its rms over 10 kHz-100 MHz the figure rj.

Start-up (architecture, "Logic" and "Budgets"): bias settle, rising trim (an
8-step successive approximation plus the mode changes), coarse search from tap
0 at fine 32 upward, one tap a step, to the first low -> high sign change
(the rising edge; a high -> low change is the falling edge, passed over), fine
acquisition, and lock: the fine code within +-2 of its mean over 16 updates,
a sign change at least every 3 updates, no coarse change.
"""
import numpy as np
from scipy import signal

from . import jitter

# Sequencer timing in updates. The sequencer's RTL is being written in
# parallel; these are the architecture's ("Budgets", lock time row).
SETTLE_UPDATES = 12        # bias settle after reset release
TRIM_UPDATES = 10          # 8-bit successive approximation + entering/leaving trim
SEARCH_UPDATES_PER_TAP = 2  # load a tap, read its sign (the budget's 64 for 32 taps)
LOCK_WINDOW = 16           # updates of the lock rule
LOCK_SPREAD = 2            # fine codes either side of the window's mean
LOCK_MAX_RUN = 3           # a sign change at least every 3 updates
EDGES_PER_UPDATE = 8       # clk_lgc = fref / 8
RJ_BAND = (10e3, 100e6)    # Hz, specification row rj
RJ_EDGES = 2 ** 19         # record length for rj, by count
SEED = 20261220


class Line:
    """The measured line: tap and fine tables, equation (1)."""

    def __init__(self, meas):
        ln = meas["line"]
        self.T = 1.0 / meas["fref"]
        self.tap = np.array(ln["tap"])
        fine = {int(k): v for k, v in ln["fine"].items()}
        self.w = np.array([fine[1 << i] for i in range(6)])
        self.fine = np.array([sum(self.w[i] for i in range(6) if (c >> i) & 1) for c in range(64)])
        self.fine63 = fine[63]
        steps = np.diff(self.tap)
        self.step = float(np.mean(steps))
        self.lsb = float(self.fine[63] / 63)
        self.C = int(round(self.step / self.lsb))

    def D(self, k, f):
        return self.tap[k] + self.fine[f]


class Loop:
    """Equations (2)-(4) with carries; state (k, f)."""

    def __init__(self, line, sigma_det=0.0, N=1):
        self.line, self.sd, self.N = line, sigma_det, N

    def sign(self, skew):
        """Equation (3): 1 = late (x mod T in [0, T/2))."""
        T = self.line.T
        return (skew % T) < T / 2

    def step(self, k, f, s):
        """Equation (4) with the carries; returns the new (k, f) and whether the tap moved."""
        C = self.line.C
        if s:                       # late: less delay
            if f == 0:
                return (k - 1, C, True) if k > 0 else (k, 0, False)
            return k, f - 1, False
        if f == 63:
            return (k + 1, 63 - C, True) if k < 31 else (k, 63, False)
        return k, f + 1, False


def start_up(meas, sigma_det=0.0, seed=SEED, max_updates=400):
    """Reset release to `lock`, every update logged. Returns a dict with the
    lock update (None if not within max_updates) and the trace per update:
    phase, tap, fine, skew, sign."""
    line = Line(meas)
    T = line.T
    rng = np.random.default_rng(seed)
    trace = []
    n = 0
    # bias settle and rising trim: codes at the preset (tap 1, fine 32), no tracking
    k, f = 1, 32
    for ph, cnt in (("settle", SETTLE_UPDATES), ("trim", TRIM_UPDATES)):
        for _ in range(cnt):
            trace.append((n, ph, k, f, line.D(k, f) - T, -1)); n += 1
    # coarse search: tap 0 upward at fine 32 to the first low -> high change
    loop = Loop(line, sigma_det)
    f = 32
    prev = None
    k = 0
    found = None
    while k < 32:
        for j in range(SEARCH_UPDATES_PER_TAP):
            x = line.D(k, f) - T + rng.normal(0, sigma_det) if sigma_det else line.D(k, f) - T
            s = int(loop.sign(x))
            trace.append((n, "search", k, f, line.D(k, f) - T, s)); n += 1
        if prev == 0 and s == 1:
            found = k
            break
        prev = s
        k += 1
    if found is None:
        return dict(lock=None, trace=trace, reason="search found no rising edge")
    # N: the period multiple of the edge found (N = 2 is the underflow case)
    N = int(np.floor(line.D(k, f) / T + 0.5))
    # fine acquisition and lock detection
    hist_f, hist_s, hist_k = [], [], []
    lock = None
    for _ in range(max_updates):
        skew = line.D(k, f) - N * T
        x = skew + (rng.normal(0, sigma_det) if sigma_det else 0.0)
        s = int(loop.sign(x))
        trace.append((n, "track", k, f, skew, s))
        hist_f.append(f); hist_s.append(s); hist_k.append(k)
        n += 1
        if len(hist_f) >= LOCK_WINDOW:
            wf = np.array(hist_f[-LOCK_WINDOW:])
            ws = hist_s[-LOCK_WINDOW:]
            run, longest = 1, 1
            for a, b in zip(ws[:-1], ws[1:]):
                run = run + 1 if a == b else 1
                longest = max(longest, run)
            if (np.all(np.abs(wf - wf.mean()) <= LOCK_SPREAD) and longest <= LOCK_MAX_RUN
                    and len(set(hist_k[-LOCK_WINDOW:])) == 1):
                lock = n
                break
        k, f, _ = loop.step(k, f, s)
    return dict(lock=lock, N=N, trace=trace, tap=k, fine=f, updates=n)


def lock_time(meas, sigma_det=0.0):
    r = start_up(meas, sigma_det)
    U = EDGES_PER_UPDATE / meas["fref"]
    return (r["lock"] * U if r["lock"] is not None else float("nan")), r


def lock_codes(meas):
    """Codes at lock: from the start-up sequence, noiseless."""
    r = start_up(meas)
    return r["tap"], r["fine"], r.get("N", 1)


def settle_time(meas, step_s=40e-12, max_updates=400):
    """Settling after a step of step_s in spine delay, from lock (noiseless):
    the time from the step to the first update after which the skew stays
    within 1.5 mean fine LSB of zero (the limit cycle's +-1 LSB, and half an
    LSB for uneven steps).
    Callable by the agreement bench with its own measured tables."""
    line = Line(meas)
    T = line.T
    k, f, N = lock_codes(meas)
    loop = Loop(line)
    sk = []
    for n in range(max_updates):
        skew = line.D(k, f) + step_s - N * T
        sk.append(skew)
        k, f, _ = loop.step(k, f, int(loop.sign(skew)))
    sk = np.array(sk)
    n_settle = settle_updates(sk, line.lsb)
    U = EDGES_PER_UPDATE * T
    return n_settle * U, sk


def settle_updates(sk, lsb):
    """The settling definition, shared by the model and the agreement
    bench's transistor run: sk[n] is the skew read at the n-th update after
    the step (sk[0] the first that sees it), from the lock point; the count
    of updates until the skew stays within 1.5 mean fine LSB (the limit
    cycle's +-1 LSB, and half an LSB for uneven steps), i.e. one past the
    last update outside that band."""
    band = 1.5 * lsb
    out = np.nonzero(np.abs(np.asarray(sk)) > band)[0]
    return 0 if len(out) == 0 else int(out[-1]) + 1


def source_psds(meas):
    """PSD functions [s^2/Hz] of each line block's edge jitter at the lock
    codes (equation (2) of model/jitter.py), and the detector's sigma [s]."""
    line = Line(meas)
    fref = meas["fref"]
    k, f, N = lock_codes(meas)
    ch = meas["line"]["chain"]
    gam = meas["isf"]["gamma"]
    nz = meas["noise"]
    fgrid = np.logspace(np.log10(1e3), np.log10(fref / 2), 160)
    out = {}
    for b in ["rx", "coarse", "fine", "outbuf", "spine"]:
        delay = ch[b]["delay"]
        if b == "coarse":
            delay += line.tap[k] - line.tap[0]
        n_eff = max(1.0, delay / (0.5 * ch[b]["edge"]))
        grid, g = jitter.isf_grid(gam[b], ch[b]["edge"])
        si_f, si = np.asarray(nz[b]["f"]), np.asarray(nz[b]["si"])
        psd = jitter.edge_psd(fgrid, fref, si_f, si, grid, g, n_eff)
        white = float(np.median(si[(si_f > 1e9) & (si_f < 1e10)]))
        out[b] = dict(f=fgrid, psd=psd, n_eff=n_eff,
                      sigma_white=jitter.edge_sigma_white(white, grid, g, n_eff))
    sd = meas["noise"]["detector_hold_vrms"] / meas["det"]["k_v_per_s"]
    return out, sd


def _psd_fn(src):
    lf, lp = np.log(src["f"]), np.log(src["psd"])

    def fn(f):
        p = np.exp(np.interp(np.log(f), lf, lp))
        low = f < src["f"][0]
        p[low] = src["psd"][0] * src["f"][0] / f[low]      # flicker slope below the grid
        return p
    return fn


def locked_run(meas, srcs, sd, use, n_edges=RJ_EDGES, seed=SEED):
    """The loop at lock with the noise sources in `use`, by count of edges.
    Returns the skew of every edge [s] (equation (2))."""
    line = Line(meas)
    fref, T = meas["fref"], line.T
    rng = np.random.default_rng(seed)
    j = np.zeros(n_edges)
    for b in ["rx", "coarse", "fine", "outbuf", "spine"]:
        if b in use:
            j += jitter.shaped_noise(_psd_fn(srcs[b]), n_edges, fref, rng)
        else:
            rng.standard_normal(n_edges)         # keep every source's draw the same
    e = rng.standard_normal(n_edges // EDGES_PER_UPDATE) * (sd if "detector" in use else 0.0)
    k, f, N = lock_codes(meas)
    loop = Loop(line)
    E = EDGES_PER_UPDATE
    nu = n_edges // E
    q = np.empty(nu)
    for n in range(nu):
        q[n] = line.D(k, f) - N * T
        x = q[n] + j[(n + 1) * E - 1] + e[n]
        k, f, _ = loop.step(k, f, int(loop.sign(x)))
    # Equation (6): the limit cycle left out. The code's delay q(n) is the
    # loop's tracking state plus its bang-bang dither (one LSB, alternating,
    # or random among two or three codes when the lock point sits within
    # the noise of a code). The tracking state c(n) follows q with a dead
    # band of +-B, B = 1.5 mean LSB (one code and half an LSB for uneven
    # steps):
    #     c(n) = c(n-1)            if |q(n) - c(n-1)| <= B
    #          = q(n) -+ B         otherwise (dragged along)
    #     r_m  = j_m + c(n(m))
    # A dither of a code either side leaves c still; a move of two codes or
    # more (flicker wander, a large detector noise) shows.
    B = 1.5 * line.lsb
    qc = np.empty(nu)
    c = float(np.mean(q[:LOCK_WINDOW]))
    for n in range(nu):
        if q[n] > c + B:
            c = q[n] - B
        elif q[n] < c - B:
            c = q[n] + B
        qc[n] = c
    return j + np.repeat(qc, E)


def rj(meas, sk, notch_bins=4):
    """rms of the added jitter r_m (equation (6)) over RJ_BAND from its PSD.
    The noiseless limit cycle is a square wave of period 2U with lines at odd
    multiples of fref/16; what the window mean leaves of those lines
    (+- notch_bins around each) is removed too."""
    fref = meas["fref"]
    nper = 2 ** 17
    f, p = signal.welch(sk - np.mean(sk), fs=fref, window="hann", nperseg=nper, detrend=False)
    keep = (f >= RJ_BAND[0]) & (f <= RJ_BAND[1])
    df = f[1] - f[0]
    for h in range(1, 2 * EDGES_PER_UPDATE, 2):
        fl = h * fref / (2 * EDGES_PER_UPDATE)
        keep &= np.abs(f - fl) > notch_bins * df
    return float(np.sqrt(np.sum(p[keep]) * df)), f, p


def figures(meas):
    """Every figure the bench prints, and the data behind the plots."""
    line = Line(meas)
    srcs, sd = source_psds(meas)
    t_lock, r = lock_time(meas, sd)
    t_lock0, r0 = lock_time(meas, 0.0)
    t_set, sk_set = settle_time(meas, 40e-12)
    runs = {}
    allsrc = ["rx", "coarse", "fine", "outbuf", "spine", "detector"]
    runs["all"] = locked_run(meas, srcs, sd, allsrc)
    rj_all, f, p_all = rj(meas, runs["all"])
    by = {}
    psd_by = {}
    for s in allsrc:
        sk = locked_run(meas, srcs, sd, [s])
        by[s], _, psd_by[s] = rj(meas, sk)
    sk0 = locked_run(meas, srcs, sd, [])
    rj0, _, p0 = rj(meas, sk0)
    k, fc, N = lock_codes(meas)
    ch = meas["line"]["chain"]
    pr = {
        "rj_ps": rj_all * 1e12,
        "lock_time_us": t_lock * 1e6,
        "lock_time_noiseless_us": t_lock0 * 1e6,
        "settle_40ps_ns": t_set * 1e9,
        "rj_limit_cycle_only_ps": rj0 * 1e12,
        "tau0_ns": line.D(0, 0) * 1e9,
        "coarse_step_ps": line.step * 1e12,
        "coarse_range_ns": (line.tap[31] - line.tap[0]) * 1e9,
        "fine_lsb_ps": line.lsb * 1e12,
        "fine_span_ps": line.fine[63] * 1e12,
        "carry_codes": line.C,
        "lock_tap": k, "lock_fine": fc, "lock_periods": N,
        "det_k_mv_per_ps": meas["det"]["k_v_per_s"] * 1e-9,
        "det_zero_ps": meas["det"]["zero_s"] * 1e12,
        "det_sigma_ps": sd * 1e12,
        "det_hold_uvrms": meas["noise"]["detector_hold_vrms"] * 1e6,
        "bb_gain_per_ps": np.sqrt(2 / np.pi) / np.hypot(sd, np.sqrt(sum(
            v["sigma_white"] ** 2 for v in srcs.values()))) * 1e-12,
    }
    for s in allsrc:
        pr["rj_%s_ps" % s] = by[s] * 1e12
    for b in ["rx", "coarse", "fine", "outbuf", "spine"]:
        pr["edge_sigma_%s_ps" % b] = srcs[b]["sigma_white"] * 1e12
        pr["n_eff_%s" % b] = srcs[b]["n_eff"]
    # the PSDs for the plot, averaged in 300 log-spaced bins (small files)
    edges = np.logspace(np.log10(f[1]), np.log10(f[-1]), 301)
    idx = np.digitize(f, edges)
    use = [i for i in range(1, 301) if np.any(idx == i)]

    def lb(p):
        return np.array([np.mean(p[idx == i]) for i in use])
    fb = np.array([np.mean(f[idx == i]) for i in use])
    return dict(print=pr, welch_f=fb, psd_all=lb(p_all), psd_by={k: lb(v) for k, v in psd_by.items()},
                psd_lc=lb(p0),
                trace=r["trace"], settle=sk_set, tap=line.tap, fine=line.fine,
                fine_meas={int(c): v for c, v in meas["line"]["fine"].items()},
                corner=meas["corner"], fref=meas["fref"])
