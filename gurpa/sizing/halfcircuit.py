"""The amplifying phase as a linear half circuit: step response by residues, slewing, loop gain and noise."""

from __future__ import annotations

import numpy as np

# states, node voltages of one side (deviations): the NMOS cascode source a, X, the node z between Rz and Cc, the
# output, the bottom plates b1 (through s_fb to the output) and b2 (through s_ref to the reference), the summing
# node vs, the next stage's bottom plate nb and top plate nt
STATES = ("a", "x", "z", "out", "b1", "b2", "vs", "nb", "nt")
A, X, Z, OUT, B1, B2, VS, NB, NT = range(len(STATES))
N_STATES = len(STATES)

# units inside: pF, mS, ns, V, mA
C_UNIT, G_UNIT = 1e12, 1e3
G_LEAK_S = 1e-9          # the summing node's DC path, as the benches' 1 Gohm
R_MIN_OHM = 1.0
HOLD_S = 200e-9          # the held twin's PHI2

PARAMS = ("gm1", "gm_nc", "c_a", "g_x", "c_x", "rz", "cc", "gm2", "g_o", "c_o", "c_sense", "c1", "c2", "c_sum",
          "r_fb", "r_ref", "c_next", "cp_next", "r_bot", "r_top", "c_fb", "c_ref")


def _arr(p: dict, shape) -> dict:
    return {k: np.broadcast_to(np.asarray(p[k], dtype=float), shape) for k in PARAMS}


def shape_of(p: dict) -> tuple:
    return np.broadcast_shapes(*(np.shape(p[k]) for k in PARAMS))


def matrices(p: dict, gm1_in_loop: bool = True, split: bool = False):
    """Capacitance and conductance matrices (..., 9, 9) in pF and mS. With gm1_in_loop False the input pair's
    transconductance is left out of G (the loop is cut there). With split the output is cut in two, as the loop
    bench's probes cut it: the opamp's side stays OUT, the load's side (the output CMFB's capacitor, s_fb and the
    next stage) moves to a tenth node LD."""
    shape = shape_of(p)
    q = _arr(p, shape)
    c = {k: q[k] * C_UNIT for k in ("c_a", "c_x", "cc", "c_o", "c_sense", "c1", "c2", "c_sum", "c_next", "cp_next",
                                    "c_fb", "c_ref")}
    g = {k: q[k] * G_UNIT for k in ("gm1", "gm_nc", "g_x", "gm2", "g_o")}
    for r in ("rz", "r_fb", "r_ref", "r_bot", "r_top"):
        g[r] = G_UNIT / np.maximum(q[r], R_MIN_OHM)
    n = N_STATES + (1 if split else 0)
    ld = N_STATES if split else OUT
    cm = np.zeros(shape + (n, n))
    gm = np.zeros(shape + (n, n))

    def cap(i, j, v):
        cm[..., i, i] += v
        if j is not None:
            cm[..., j, j] += v
            cm[..., i, j] -= v
            cm[..., j, i] -= v

    def res(i, j, v):
        gm[..., i, i] += v
        if j is not None:
            gm[..., j, j] += v
            gm[..., i, j] -= v
            gm[..., j, i] -= v

    cap(A, None, c["c_a"])
    cap(X, None, c["c_x"])
    cap(Z, OUT, c["cc"])
    cap(OUT, None, c["c_o"])
    cap(ld, None, c["c_sense"] + c["c_fb"])
    # the PHI2 gates' junction and overlap capacitance, to their rails, on each terminal
    cap(B1, None, c["c_fb"])
    cap(B2, None, c["c_ref"])
    cap(B1, VS, c["c1"])
    cap(B2, VS, c["c2"])
    cap(VS, None, c["c_sum"])
    cap(NB, NT, c["c_next"])
    cap(NT, None, c["cp_next"])
    res(X, None, g["g_x"])
    res(X, Z, g["rz"])
    res(OUT, None, g["g_o"])
    res(ld, B1, g["r_fb"])
    res(B2, None, g["r_ref"])
    res(ld, NB, g["r_bot"])
    res(NT, None, g["r_top"])
    res(VS, None, np.full(shape, G_LEAK_S * G_UNIT))
    # the cascode passes the pair's current to X; the second stage inverts
    gm[..., A, A] += g["gm_nc"]
    gm[..., X, A] -= g["gm_nc"]
    if gm1_in_loop:
        gm[..., A, VS] -= g["gm1"]
    gm[..., OUT, X] += g["gm2"]
    return cm, gm, g


class Modes:
    """Eigen-decomposition of the closed loop, A = -C^-1 G, in ns."""

    def __init__(self, p: dict):
        cm, gm, g = matrices(p)
        self.cm, self.gm, self.g = cm, gm, g
        a = -np.linalg.solve(cm, gm)
        lam, vec = np.linalg.eig(a)
        self.lam, self.vec = lam, vec
        self.vinv = np.linalg.inv(vec)
        self.shape = lam.shape[:-1]

    def modal(self, v):
        """Modal coordinates of state vectors v (..., 9)."""
        return np.einsum("...ij,...j->...i", self.vinv, v.astype(complex))

    def forced(self, u_ref):
        """C^-1 times the constant input of the reference source u_ref (V) through r_ref."""
        rhs = np.zeros(self.shape + (N_STATES,))
        rhs[..., B2] = self.g["r_ref"] * np.broadcast_to(u_ref, self.shape)
        return np.linalg.solve(self.cm, rhs[..., None])[..., 0]


def _expm1_over(lam, t, e=None):
    """(exp(lam t) - 1) / lam, and t where lam is 0 (the summing node's charge mode); e = exp(lam t) if known."""
    if e is None:
        e = np.exp(lam * t)
    zero = np.abs(lam) < 1e-12
    return np.where(zero, t, (e - 1) / np.where(zero, 1.0, lam))


def initial_state(shape, vin_h, pred_h):
    """State at PHI2's rise: summing node at its reset level, both bottom plates at the sampled input, X, z and the
    output reset, the next stage's bottom plate at its predecessor."""
    x0 = np.zeros(shape + (N_STATES,))
    x0[..., B1] = vin_h
    x0[..., B2] = vin_h
    x0[..., NB] = pred_h
    return x0


class SlewModes(Modes):
    """The loop with the input pair at its current limit: the pair's transconductance left out of A."""

    def __init__(self, p: dict):
        cm, gm, g = matrices(p, gm1_in_loop=False)
        self.cm, self.gm, self.g = cm, gm, g
        lam, vec = np.linalg.eig(-np.linalg.solve(cm, gm))
        self.lam, self.vec = lam, vec
        self.vinv = np.linalg.inv(vec)
        self.shape = lam.shape[:-1]

    def forced_pair(self, u_ref, i_pair_ma):
        rhs = np.zeros(self.shape + (N_STATES,))
        rhs[..., B2] = self.g["r_ref"] * np.broadcast_to(u_ref, self.shape)
        rhs[..., A] = np.broadcast_to(i_pair_ma, self.shape)
        return np.linalg.solve(self.cm, rhs[..., None])[..., 0]


SLOW_MODE_PER_NS = 1e-4
SLEW_SCAN_NS = 0.25      # the slewing segment's end is bracketed on this grid up to SLEW_MAX_NS, then bisected
SLEW_MAX_NS = 10.0
SLEW_BISECT = 9


def _evolve(modes, y0, beta, t):
    """Modal state at times t (..., nt) from modal y0 and forcing beta (..., n)."""
    lt = modes.lam[..., None, :]
    tt = np.asarray(t)[..., None]
    e = np.exp(lt * tt)
    return y0[..., None, :] * e + beta[..., None, :] * _expm1_over(lt, tt, e)


def _terms(modes, y0, beta, node):
    """A node's voltage as sum_k c_k exp(lam_k t) + d + s t (s from modes at lam = 0)."""
    lam = modes.lam
    # the summing node's leak (time constant of milliseconds) counts as a charge held: its forcing as a slope
    zero = np.abs(lam) < SLOW_MODE_PER_NS
    inv = np.where(zero, 0.0, 1.0 / np.where(zero, 1.0, lam))
    v = modes.vec[..., node, :]
    c = v * (y0 + beta * inv)
    d = np.real(-np.sum(v * beta * inv, axis=-1))
    s = np.real(np.sum(np.where(zero, v * beta, 0.0), axis=-1))
    return c, d, s


def _at(c, d, s, lam, t):
    """sum_k c_k exp(lam_k t) + d + s t for t of the shape of d."""
    return np.real(np.sum(c * np.exp(lam * t[..., None]), axis=-1) + d + s * t)


def settle_cases(closed: Modes, slew: SlewModes, i1, case_rows, times_ns, node: int = OUT):
    """The output at times_ns after PHI2 rises for every case (vin_h, u_ref, pred_h, r) of case_rows: the input pair
    delivers its whole branch current i1 (the sign of the residue) from the reset until gm1 vs falls within i1,
    then the linear loop takes the state over. Returns (voltages (ncase, ..., nt), slewing ends (ncase, ...) in ns,
    held voltages (ncase, ...))."""
    sh = closed.shape
    q = np.asarray(case_rows, dtype=float)
    nc = q.shape[0]
    ex = lambda a: a.reshape((nc,) + (1,) * len(sh))  # noqa: E731
    vin, u, pred, r = (ex(q[:, k]) for k in range(4))
    sign = -np.sign(r)
    gm1 = np.broadcast_to(closed.g["gm1"], sh)
    i1m = np.broadcast_to(np.asarray(i1, dtype=float), sh) * 1e3

    # unit drives in modal coordinates
    def unit(m, node_i):
        v = np.zeros(sh + (N_STATES,))
        if isinstance(node_i, tuple):
            for n_ in node_i:
                v[..., n_] = 1.0
        else:
            v[..., node_i] = 1.0
        return m.modal(v)
    y_in_s, y_pred_s = unit(slew, (B1, B2)), unit(slew, NB)
    b_ref_s = slew.modal(slew.forced_pair(1.0, 0.0))
    b_pair_s = slew.modal(slew.forced_pair(0.0, 1.0))
    y0s = vin[..., None] * y_in_s + pred[..., None] * y_pred_s
    bs = u[..., None] * b_ref_s + (sign * i1m)[..., None] * b_pair_s
    cs, ds, ss = _terms(slew, y0s, bs, VS)
    lam_s = np.broadcast_to(slew.lam, (nc,) + slew.lam.shape)

    # bracket the end of the slewing segment, then bisect
    t_end = min(float(np.max(times_ns)), SLEW_MAX_NS)
    n_scan = int(round(t_end / SLEW_SCAN_NS)) + 1
    step = np.exp(lam_s * SLEW_SCAN_NS)
    e = np.ones_like(step)
    sat = np.empty((nc,) + sh + (n_scan,), dtype=bool)
    for j in range(n_scan):
        vs = np.real(np.sum(cs * e, axis=-1)) + ds + ss * (j * SLEW_SCAN_NS)
        sat[..., j] = sign * vs * gm1 >= i1m
        e = e * step
    any_sat = sat.any(axis=-1)
    last = np.where(any_sat, n_scan - 1 - np.argmax(sat[..., ::-1], axis=-1), 0)
    lo = last * SLEW_SCAN_NS
    hi = np.minimum(lo + SLEW_SCAN_NS, t_end)
    for _ in range(SLEW_BISECT):
        mid = (lo + hi) / 2
        still = sign * _at(cs, ds, ss, lam_s, mid) * gm1 >= i1m
        lo, hi = np.where(still, mid, lo), np.where(still, hi, mid)
    ts = np.where(any_sat, hi, 0.0)

    # hand the state over at ts
    es = np.exp(lam_s * ts[..., None])
    ys = y0s * es + bs * _expm1_over(lam_s, ts[..., None], es)
    xs = np.real(np.einsum("...ik,...k->...i", slew.vec, ys))
    yl0 = closed.modal(xs)
    bl = u[..., None] * closed.modal(closed.forced(1.0))
    cl, dl, sl = _terms(closed, yl0, bl, node)
    lam_l = np.broadcast_to(closed.lam, (nc,) + closed.lam.shape)
    t = np.asarray(times_ns, dtype=float)
    tl = np.maximum(t - ts[..., None], 0.0)
    out = np.real(np.sum(cl[..., None, :] * np.exp(lam_l[..., None, :] * tl[..., None]), axis=-1)) + \
        (dl[..., None] + sl[..., None] * tl)
    if np.any(t[None] < ts[..., None]):
        c_o, d_o, s_o = _terms(slew, y0s, bs, node)
        early = np.minimum(np.broadcast_to(t, ts.shape + t.shape), ts[..., None])
        v_early = np.real(np.sum(c_o[..., None, :] * np.exp(lam_s[..., None, :] * early[..., None]), axis=-1)) + \
            (d_o[..., None] + s_o[..., None] * early)
        out = np.where(t < ts[..., None], v_early, out)
    t_hold = HOLD_S * 1e9 - ts
    v_held = _at(cl, dl, sl, lam_l, t_hold)
    return out, ts, v_held


class Loop:
    """The loop cut at the input pair's transconductance, as poles and residues: L(s) = sum r_k / (s - p_k)."""

    def __init__(self, p: dict):
        cm, gm, g = matrices(p, gm1_in_loop=False)
        sh = cm.shape[:-2]
        a = -np.linalg.solve(cm, gm)
        rhs = np.zeros(sh + (N_STATES,))
        rhs[..., A] = np.broadcast_to(g["gm1"], sh)
        b = np.linalg.solve(cm, rhs[..., None])[..., 0]
        lam, vec = np.linalg.eig(a)
        vinv = np.linalg.inv(vec)
        self.poles = lam
        # the pair's drive gm1 v_t returns as gm1 vs with the sign of negative feedback
        self.res = -vec[..., VS, :] * np.einsum("...ij,...j->...i", vinv, b.astype(complex))

    def at(self, freqs_hz):
        s = 2j * np.pi * np.asarray(freqs_hz, dtype=float) * 1e-9
        return np.sum(self.res[..., None, :] / (s[:, None] - self.poles[..., None, :]), axis=-1)


def margin(p: dict, f_lo: float = 1e5, f_hi: float = 2e10, per_decade: int = 12):
    """Crossover (Hz) and phase margin (deg) of the loop gain; nan where |L| never falls through 1. The crossover
    is interpolated in log |L| against log f, then refined by two secant steps on the exact |L|."""
    loop = Loop(p)
    f = np.geomspace(f_lo, f_hi, int(round(per_decade * np.log10(f_hi / f_lo))) + 1)
    lg = loop.at(f)
    mag = np.log(np.abs(lg))
    ph = np.unwrap(np.angle(lg), axis=-1)
    below = mag < 0
    idx = np.argmax(below, axis=-1)
    ok = below.any(axis=-1) & (idx > 0)
    i0 = np.clip(idx - 1, 0, len(f) - 2)
    m0 = np.take_along_axis(mag, i0[..., None], -1)[..., 0]
    m1 = np.take_along_axis(mag, (i0 + 1)[..., None], -1)[..., 0]
    w = m0 / (m0 - m1)
    lf0, lf1 = np.log(f[i0]), np.log(f[i0 + 1])
    lf = lf0 + w * (lf1 - lf0)
    p0 = np.take_along_axis(ph, i0[..., None], -1)[..., 0]
    for _ in range(2):
        mid = _mag_at(loop, np.exp(lf))
        lo = mid > 0
        lf0, m0 = np.where(lo, lf, lf0), np.where(lo, mid, m0)
        lf1, m1 = np.where(lo, lf1, lf), np.where(lo, m1, mid)
        lf = lf0 + m0 / (m0 - m1) * (lf1 - lf0)
    fc = np.exp(lf)
    lc = _diag_at(loop, fc)
    # the phase at fc, unwrapped from the grid point below it
    phase = p0 + np.angle(lc * np.exp(-1j * p0))
    pm = 180.0 + np.degrees(phase)
    return np.where(ok, fc, np.nan), np.where(ok, pm, np.nan)


def _diag_at(loop: Loop, f):
    s = 2j * np.pi * np.asarray(f) * 1e-9
    return np.sum(loop.res / (s[..., None] - loop.poles), axis=-1)


def _mag_at(loop: Loop, f):
    return np.log(np.abs(_diag_at(loop, f)))


def loop_tian(p: dict, freqs_hz):
    """The loop gain at the output as the loop bench measures it: a voltage and a current injected between the
    opamp's output and its load (matrices(split=True)), combined by Tian's formula. (..., nf), positive at low
    frequency."""
    cm, gm, g = matrices(p, split=True)
    sh = cm.shape[:-2]
    n = cm.shape[-1]
    ld = n - 1
    f = np.asarray(freqs_hz, dtype=float)
    s = 2j * np.pi * f * 1e-9
    y = np.zeros(sh + (f.size, n + 1, n + 1), dtype=complex)
    y[..., :n, :n] = cm[..., None, :, :] * s[:, None, None] + gm[..., None, :, :]
    # the probe's branch: its current j leaves OUT and enters LD; v(OUT) - v(LD) is the injected voltage
    y[..., OUT, n] = 1.0
    y[..., ld, n] = -1.0
    y[..., n, OUT] = 1.0
    y[..., n, ld] = -1.0
    rhs = np.zeros(sh + (f.size, n + 1, 2), dtype=complex)
    rhs[..., n, 0] = 1.0           # voltage run: 1 V in the probe
    rhs[..., ld, 1] = 1.0e3        # current run: 1 A into the load's side (mA units)
    x = np.linalg.solve(y, rhs)
    v1, i1 = x[..., ld, 0], x[..., n, 0] * 1e-3
    v2, i2 = x[..., ld, 1], x[..., n, 1] * 1e-3
    k = 2.0 * (i1 * v2 - v1 * i2) - v1 - i2
    return k / (1.0 - k)


def noise_v2(p: dict, kelvin, gamma1, gamma2, gamma_nc=0.0, node_pair=(NB, NT)):
    """Variance (V2) of one side's voltage between node_pair in the amplifying phase, stationary, from the white
    thermal noise of the input pair and loads (gamma1 gm1 at X), the NMOS cascode (gamma_nc gm_nc from X to its
    source), the second stage (gamma2 gm2 at the output), Rz and the PHI2 gates; the next stage's switches are
    its own noise and are left out."""
    cm, gm, g = matrices(p)
    sh = cm.shape[:-2]
    k4t = 4 * 1.380649e-23 * np.broadcast_to(np.asarray(kelvin, dtype=float), sh)
    gv = lambda key: np.broadcast_to(g[key], sh) / G_UNIT  # noqa: E731
    # current sources: (node i, node j or None, one-sided PSD in A2/Hz)
    srcs = [(X, None, k4t * np.broadcast_to(gamma1, sh) * gv("gm1")),
            (X, A, k4t * np.broadcast_to(gamma_nc, sh) * gv("gm_nc")),
            (OUT, None, k4t * np.broadcast_to(gamma2, sh) * gv("gm2")),
            (X, Z, k4t * gv("rz")), (OUT, B1, k4t * gv("r_fb")), (B2, None, k4t * gv("r_ref"))]
    e = np.zeros(sh + (N_STATES, len(srcs)))
    q = np.zeros(sh + (len(srcs),))
    for k, (i, j, psd) in enumerate(srcs):
        e[..., i, k] = 1.0
        if j is not None:
            e[..., j, k] = -1.0
        # two-sided density; currents in mA, time in ns: A2 s -> mA2 ns
        q[..., k] = psd / 2 * 1e6 * 1e9
    a = -np.linalg.solve(cm, gm)
    b = np.linalg.solve(cm, e)
    lam, vec = np.linalg.eig(a)
    vinv = np.linalg.inv(vec)
    bt = vinv @ b.astype(complex)
    f = np.einsum("...ik,...k,...jk->...ij", bt, q, bt.conj())
    den = lam[..., :, None] + lam.conj()[..., None, :]
    pt = -f / den
    pm = vec @ pt @ np.conj(np.swapaxes(vec, -1, -2))
    i, j = node_pair
    c = np.zeros(N_STATES)
    c[i] = 1.0
    if j is not None:
        c[j] = -1.0
    return np.real(np.einsum("i,...ij,j->...", c, pm, c))


def stepped(p: dict, i1, i2, vin_h, u_ref, pred_h, t_end_ns: float, step_ns: float = 0.002):
    """The half circuit stepped in time with the input pair's current clipped at i1 and the second stage's at i2
    (i2 = inf leaves it linear): exact for the linear network over each step, the clip held over the step.
    Returns (times, output, states at the end)."""
    cm, gm, g = matrices(p)
    sh = cm.shape[:-2]
    a = -np.linalg.solve(cm, gm)
    lam, vec = np.linalg.eig(a)
    vinv = np.linalg.inv(vec)
    h = step_ns
    phi = np.real(vec @ (np.exp(lam * h)[..., :, None] * vinv))
    # the clip enters as a correction current at a (pair) and at the output (second stage)
    e = np.zeros(sh + (N_STATES, 2))
    e[..., A, 0] = 1.0
    e[..., OUT, 1] = -1.0
    gam = np.real(vec @ (_expm1_over(lam, h)[..., :, None] * (vinv @ np.linalg.solve(cm, e).astype(complex))))
    rhs = np.zeros(sh + (N_STATES,))
    rhs[..., B2] = g["r_ref"] * np.broadcast_to(u_ref, sh)
    forced = np.linalg.solve(cm, rhs[..., None])[..., 0]
    gamf = np.real(vec @ (_expm1_over(lam, h)[..., :, None] * (vinv @ forced[..., None].astype(complex))))[..., 0]
    x = initial_state(sh, vin_h, pred_h)
    gm1 = np.broadcast_to(g["gm1"], sh)
    gm2 = np.broadcast_to(g["gm2"], sh)
    lim1 = np.broadcast_to(np.asarray(i1, dtype=float), sh) * 1e3
    lim2 = np.broadcast_to(np.asarray(i2, dtype=float), sh) * 1e3
    n = int(round(t_end_ns / h))
    out = np.empty(sh + (n + 1,))
    out[..., 0] = x[..., OUT]
    for k in range(n):
        lin1 = gm1 * x[..., VS]
        lin2 = gm2 * x[..., X]
        corr = np.stack([np.clip(lin1, -lim1, lim1) - lin1, np.clip(lin2, -lim2, lim2) - lin2], axis=-1)
        x = np.einsum("...ij,...j->...i", phi, x) + np.einsum("...ij,...j->...i", gam, corr) + gamf
        out[..., k + 1] = x[..., OUT]
    return np.arange(n + 1) * h, out, x
