#!/usr/bin/env python3
"""Fits the constants of the coil model ip/fd_coil.spice (its generator; design review DR7).

Run from the project root as `python3 benches/coil_fit.py`. Prints the fitted constants, the
device lines of fd_coil.spice that hold them, and the largest errors of Q and of the effective
inductance over 4.9-18.1 GHz for the coils in use (150, 156.25 and 280 pH).

The coil must look like L = l with Q = 10 from 4.9 to 18.1 GHz at fixed element values (no
`hertz`), so that ngspice need not re-solve the operating point at each .ac/.sp frequency.
Model, between p and n (w = 2 pi f, s = 10/q):

    Zs(f) = j w L0 + Rdc + sum_k (R_k * j w L_k)/(R_k + j w L_k)
    Z(f)  = Zs/(1 + j w C Zs)                 (C across the coil)
    Q = Im Z/Re Z,   L = Im Z/w

    L_k = s a_k l, R_k = s r_k l (r_k = 2 pi fc_k a_k), L0 = l (1 - s (1 - a0)), C = kc/l,
    Rdc = kdc l  (1 mOhm at 150 pH, the smallest coil in use)

Section 1 has its corner fc_1 fixed at 0.2 GHz, well below the band: in the band it is a
series resistance, at DC the coil keeps Rdc alone (its time constant, 0.8 ns, is the longest
of the model; a lower corner fits a little better and settles slower). Sections 2 and 3 have
their corners in and above the band and carry the loss that grows with frequency. Every
impedance scales with l (L and R as l, C as 1/l), so the fit at 156.25 pH holds for every l.

No RL network alone holds both Q and L within 1% over this band: as an RL section's loss
rises with frequency its inductance falls out, and the best RL-only fit (printed, no C) is
about 2.6%. The capacitor across the coil (tens of fF, resonance near 60 GHz, as a coil's
own winding capacitance) brings the inductance back up at the top of the band.

Only Q and Im Z/w are fitted, as the model's requirement states them; d(Im Z)/dw, the
inductance that sets a delay line's group delay, strays further and is printed, not fitted.

The fit is at q = 10. Another q scales the sections by 10/q and sets L0 so that L0 plus
the sections' inductance stays l; it is not fitted there (the errors for q = 8 and 12 are printed).
Minimax over 241 log-spaced frequencies: least squares, then the largest error minimised
(SLSQP on the epigraph), from 12 starts of a fixed seed. Constants are rounded to 4
significant digits before the errors are taken.
"""

import os
import warnings

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")   # one thread, as the benches
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402
from scipy.optimize import least_squares, minimize  # noqa: E402

F_LO, F_HI = 4.9e9, 18.1e9     # band of the requirement, Hz
Q_TARGET = 10.0
L_UNIT = 156.25e-12            # the unit coil, H
KDC = 1e-3 / 150e-12           # Rdc/l, ohm/H: 1 mOhm at 150 pH
FC1 = 0.2e9                    # corner of section 1, Hz
W0 = 2 * np.pi * 10e9          # frequency scale of the fit's unknowns, rad/s
F = np.geomspace(F_LO, F_HI, 241)
SEED = 7
STARTS = 12


def impedance(c: dict, f: np.ndarray, l: float, q: float = Q_TARGET, with_c: bool = True):
    """Z(f) of the model with constants c at inductance l and quality factor q."""
    s = Q_TARGET / q
    jw = 2j * np.pi * f
    zs = jw * l * (1 - s * (1 - c["a0"])) + KDC * l
    for a, r in zip(c["a"], c["r"]):
        lk, rk = s * a * l, s * r * l
        zs = zs + rk * jw * lk / (rk + jw * lk)
    if with_c:
        return zs / (1 + jw * (c["kc"] / l) * zs)
    return zs


def errors(c: dict, l: float = L_UNIT, q: float = Q_TARGET, with_c: bool = True):
    """Relative errors of Q (against q) and of L = Im Z/w (against l) over the band."""
    z = impedance(c, F, l, q, with_c)
    return z.imag / z.real / q - 1, z.imag / (2 * np.pi * F) / l - 1


def unpack(p: np.ndarray, with_c: bool) -> dict:
    """Constants from the fit's unknowns (logs of a0, a1, a2, a3, x2, x3 and C*l*W0^2)."""
    v = np.exp(p)
    a = v[1:4]
    r = np.array([2 * np.pi * FC1 * a[0], v[4] * W0 * a[1], v[5] * W0 * a[2]])
    return {"a0": v[0], "a": a, "r": r, "kc": v[6] / W0**2 if with_c else 0.0}


def fit(with_c: bool) -> dict:
    """Minimax fit of Q and L at the unit coil."""
    def e(p):
        eq, el = errors(unpack(p, with_c), with_c=with_c)
        return np.concatenate([eq, el])

    rng = np.random.default_rng(SEED)
    best = None
    for _ in range(STARTS):
        p0 = np.log(np.concatenate([
            [0.85], 0.05 * np.exp(rng.normal(0, 1, 3)),
            [1.0, 2.5] * np.exp(rng.normal(0, 0.5, 2)), [0.03 * np.exp(rng.normal(0, 0.5))]]))
        if not with_c:
            p0 = p0[:6]
        ev = (lambda p: e(np.append(p, 0.0))) if not with_c else e
        p = least_squares(ev, p0).x
        t0 = np.max(np.abs(ev(p)))
        cons = [{"type": "ineq", "fun": lambda x: x[-1] - ev(x[:-1])},
                {"type": "ineq", "fun": lambda x: x[-1] + ev(x[:-1])}]
        res = minimize(lambda x: x[-1], np.append(p, t0), constraints=cons, method="SLSQP",
                       options={"maxiter": 500, "ftol": 1e-12})
        p = res.x[:-1]
        m = np.max(np.abs(ev(p)))
        if np.isfinite(m) and (best is None or m < best[0]):
            best = (m, p if with_c else np.append(p, 0.0))
    c = unpack(best[1], with_c)
    order = [0] + sorted([1, 2], key=lambda k: c["r"][k] / c["a"][k])   # 2 and 3 by corner
    c["a"], c["r"] = c["a"][order], c["r"][order]
    return c


def rounded(c: dict) -> dict:
    """The constants as written in fd_coil.spice (4 significant digits)."""
    r4 = lambda x: float(f"{x:.4g}")
    return {"a0": r4(c["a0"]), "a": [r4(x) for x in c["a"]], "r": [r4(x) for x in c["r"]],
            "kc": r4(c["kc"])}


def worst(c: dict, l: float, q: float = Q_TARGET, with_c: bool = True) -> tuple[float, float]:
    eq, el = errors(c, l, q, with_c)
    return 100 * np.max(np.abs(eq)), 100 * np.max(np.abs(el))


def main() -> None:
    warnings.filterwarnings("ignore", category=RuntimeWarning)   # overflow in far starts
    rl = rounded(fit(with_c=False))
    c = rounded(fit(with_c=True))
    print(f"band {F_LO / 1e9:g}-{F_HI / 1e9:g} GHz, Q = {Q_TARGET:g}, fitted at l = 156.25 pH, "
          f"Rdc = {KDC:.4g} ohm/H x l, section 1 corner {FC1 / 1e9:g} GHz")
    print("constants:")
    print(f"  a0 = {c['a0']:.4g}          L0 = a0 l")
    for k in range(3):
        print(f"  a{k + 1} = {c['a'][k]:.4g}   r{k + 1} = {c['r'][k]:.4g} ohm/H   "
              f"corner {c['r'][k] / c['a'][k] / 2 / np.pi / 1e9:.4g} GHz")
    print(f"  kc = {c['kc']:.4g} F*H    C = kc/l = {c['kc'] / L_UNIT * 1e15:.4g} fF at 156.25 pH")
    print("device lines of ip/fd_coil.spice:")
    print(f"L0 p m1 {{l*(1 - 10/q*{1 - c['a0']:.4g})}}")
    print(f"R0 m1 m2 {{{KDC:.4g}*l}}")
    nodes = ["m2", "m3", "m4", "n"]
    for k in range(3):
        print(f"L{k + 1} {nodes[k]} {nodes[k + 1]} {{10/q*{c['a'][k]:.4g}*l}}")
        print(f"R{k + 1} {nodes[k]} {nodes[k + 1]} {{10/q*{c['r'][k]:.4g}*l}}")
    print(f"C1 p n {{{c['kc']:.4g}/l}}")
    print("largest error over the band, Q and L, percent:")
    for l in (150e-12, 156.25e-12, 280e-12):
        eq, el = worst(c, l)
        print(f"  l = {l * 1e12:g} pH: Q {eq:.3f}, L {el:.3f}")
    for q in (8.0, 12.0):
        eq, el = worst(c, L_UNIT, q)
        print(f"  q = {q:g} (not fitted), l = 156.25 pH: Q {eq:.3f}, L {el:.3f}")
    z0 = impedance(c, F, L_UNIT)
    z1 = impedance(c, F * (1 + 1e-6), L_UNIT)
    ld = 100 * ((z1.imag - z0.imag) / (2 * np.pi * F * 1e-6) / L_UNIT - 1)
    print(f"  d(Im Z)/dw against l (sets group delay; not fitted): {ld.min():+.2f} to "
          f"{ld.max():+.2f} ({F[ld.argmin()] / 1e9:.1f} and {F[ld.argmax()] / 1e9:.1f} GHz)")
    eq, el = worst(rl, L_UNIT, with_c=False)
    print(f"  best without C (RL only), l = 156.25 pH: Q {eq:.3f}, L {el:.3f}")
    z = impedance(c, np.array([5e9, 10e9, 18e9]), L_UNIT)
    w = 2 * np.pi * np.array([5e9, 10e9, 18e9])
    print("at 5, 10, 18 GHz, l = 156.25 pH: Q " + ", ".join(f"{x:.4f}" for x in z.imag / z.real)
          + "; L pH " + ", ".join(f"{x:.3f}" for x in z.imag / w * 1e12))


if __name__ == "__main__":
    main()
