"""Edge jitter of the line path's blocks, from `.noise` and the impulse
sensitivity (ISF) measured on transistors.

A block's output node o carries the noise current i_o(t) of the devices that
drive it. The spine-end edge moves by

    dt = integral of Gamma_o(tau) i_o(tau) dtau                         (1)

where Gamma_o(tau) [s/C] is the edge shift per unit charge put on o at time
tau from o's own crossing (charge kicks in one transient). With i_o taken as
stationary at the switching bias of o (the block's input at its final level,
o held at VDD/2: the driving device fully on in saturation, its noisiest
state in the edge), the edges, one a period T, form a sequence
whose one-sided PSD over 0..1/(2T) is the aliased sum

    S_t(f) = n_eff * sum_k  S_i(|f + k/T|) |G(f + k/T)|^2            (2)

with G(f) the Fourier transform of Gamma_o and S_i the one-sided noise
current PSD of the devices on o (thermal and flicker, from .noise). For white
noise (2) integrates to the familiar (S_i/2) * integral of Gamma^2 per edge;
at low frequency it is G(0)^2 S_i(f): flicker moves every edge alike.

The nodes inside a block cannot be kicked from outside it; each is taken to be
like its output node, and the block counts as n_eff such nodes in series,
n_eff = (block delay) / (half the output node's 10-90 % edge time), at least
one: a stage's delay is about half its edge. This is an estimate (stated in
the model's notes), conservative for blocks whose internal nodes are faster
than their loaded output.
"""
import numpy as np


def node_current_noise(raw, own):
    """Noise current PSD [A^2/Hz] of the devices `own` (hierarchical names,
    e.g. xb.xmp2) at the node where `.noise` put its current source `iinj`:
    each device's output noise density, referred back through the node's own
    transimpedance inoise/onoise. Also the flicker part alone."""
    f = raw["frequency"]
    zinv2 = (raw["inoise_spectrum"] / raw["onoise_spectrum"]) ** 2     # 1/|Z|^2
    tot = np.zeros_like(f)
    fl = np.zeros_like(f)
    found = []
    comps = (".1overf", ".id", ".igb", ".igd", ".igs", ".rbdb", ".rbpb", ".rbpd", ".rbps", ".rbsb",
             ".rd", ".rg", ".rs", ".thermal", ".flicker", "_1overf", "_thermal")
    for dev in own:
        # a device's vectors: onoise.<kind>.<path>[.<model or element>][.<part>]
        for n in raw:
            nl = n.lower()
            if not nl.startswith(("onoise.", "onoise_")) or (".%s." % dev) not in nl + ".":
                continue
            if nl.endswith(comps):
                if nl.endswith((".1overf", "_1overf")):
                    fl += raw[n] ** 2
            else:
                tot += raw[n] ** 2
                found.append(n)
    if not found:
        raise ValueError("no noise vectors for the devices %s" % own)
    return {"f": f, "si": tot * zinv2, "si_flicker": fl * zinv2, "si_all": raw["inoise_spectrum"] ** 2,
            "devices": found}


def isf_grid(points, edge):
    """Gamma(tau) on a fine grid from the kicks: (offset, gamma) pairs,
    piecewise linear, zero 1.5 edge times beyond the outer kicks."""
    pts = sorted(points)
    tau = [pts[0][0] - 0.5 * edge] + [p[0] for p in pts] + [pts[-1][0] + 0.5 * edge]
    g = [0.0] + [p[1] for p in pts] + [0.0]
    grid = np.linspace(tau[0], tau[-1], 201)
    return grid, np.interp(grid, tau, g)


def isf_transform(grid, gam, f):
    """G(f) = integral of Gamma(tau) exp(-j 2 pi f tau) dtau."""
    dt = grid[1] - grid[0]
    ph = np.exp(-2j * np.pi * np.outer(f, grid))
    return ph @ gam * dt


def edge_psd(f, fref, si_f, si, grid, gam, n_eff=1.0, fmax=None):
    """Equation (2): the one-sided PSD [s^2/Hz] of a block's edge sequence at
    frequencies f (0 < f <= fref/2)."""
    fmax = fmax or si_f[-1]
    kmax = int(fmax / fref) + 1
    out = np.zeros_like(f)
    lf, ls = np.log(si_f), np.log(si)
    # |G|^2 once on a fine log grid, then interpolated (G is smooth)
    fg = np.logspace(np.log10(min(f[0], si_f[0])) - 1, np.log10(fmax), 3000)
    lg2 = np.log(np.abs(isf_transform(grid, gam, fg)) ** 2 + 1e-300)
    for k in range(-kmax, kmax + 1):
        fk = np.abs(f + k * fref)
        ok = (fk > 0) & (fk <= fmax)
        if not ok.any():
            continue
        # log-log interpolation; below the first point the flicker slope holds
        s = np.exp(np.interp(np.log(fk[ok]), lf, ls, left=np.nan))
        low = np.isnan(s)
        if low.any():
            s[low] = si[0] * si_f[0] / fk[ok][low]
        out[ok] += s * np.exp(np.interp(np.log(fk[ok]), np.log(fg), lg2))
    return n_eff * out


def edge_sigma_white(si_white, grid, gam, n_eff=1.0):
    """Per-edge rms jitter [s] for white noise current: (S_i/2) int Gamma^2."""
    dt = grid[1] - grid[0]
    return float(np.sqrt(n_eff * si_white / 2 * np.sum(gam ** 2) * dt))


def shaped_noise(psd_fn, n, fs, rng):
    """A sequence of n samples at rate fs whose one-sided PSD is psd_fn(f)
    [units^2/Hz]: seeded white noise shaped in the frequency domain."""
    w = rng.standard_normal(n)
    f = np.fft.rfftfreq(n, 1 / fs)
    h = np.zeros_like(f)
    h[1:] = np.sqrt(psd_fn(f[1:]) * fs / 2)
    return np.fft.irfft(np.fft.rfft(w) * h, n)
