"""Inductance of drawn coils from their geometry.

A coil is a list of straight conductor segments, each a centre line (x, y, z in metres) with
the conductor's width w and thickness t. The loop inductance is the sum of the partial
inductances of every pair of segments (Neumann's formula):

    L = sum_i sum_j M_ij,   M_ij = mu0 / (4 pi) * int_i int_j (dl_i . dl_j) / R_ij

A conductor of finite section is a filament whose distance to itself is the section's
geometric mean distance g: for a rectangle w x t, g = 0.2235 (w + t) (Grover). So every pair,
the segment with itself too, is taken with the kernel 1 / sqrt(R^2 + g^2), g being the larger
of the two segments' (the two are the kit's one layer here). For a straight bar of length l
this gives the textbook partial self-inductance

    L_bar = mu0 l / (2 pi) * (ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l)

to within the kernel's approximation (a few parts in 1e3 for l >> w + t), and for a circular
loop of round wire (radius a, g = a e^(-1/4)) L = mu0 R (ln(8 R / a) - 1.75). The inner
integral along segment j is exact:

    int_0^Lj du / sqrt((u - s)^2 + rho^2) = asinh((Lj - s) / rho) + asinh(s / rho),

s the projection of the point on segment j's axis from its start, rho^2 its squared distance
from that axis plus g^2; the outer one is Gauss-Legendre over segment i.

Cross-check (Mohan, Hershenson, Boyd and Lee, "Simple accurate expressions for planar spiral
inductances", IEEE JSSC 1999, the current-sheet expression with the octagon's coefficients):

    L = mu0 n^2 d_avg c1 / 2 * (ln(c2 / rho) + c3 rho + c4 rho^2),
    d_avg = (d_out + d_in) / 2, rho = (d_out - d_in) / (d_out + d_in),
    octagon: c1 = 1.07, c2 = 2.29, c3 = 0.00, c4 = 0.19.

The coil's resistance and Q are not taken from here: ip/fd_coil.spice holds every coil at the
specification's Q = 10.
"""

from __future__ import annotations

import math
from typing import NamedTuple, Sequence

import numpy as np

MU0 = 4e-7 * math.pi
TOPMETAL2_T = 3.0e-6          # the kit's TopMetal2 thickness (its parasitics ITF file)
GMD_RECT = 0.2235             # geometric mean distance of a rectangle to itself / (w + t)
N_GAUSS = 64                  # Gauss-Legendre points along the outer segment


class Segment(NamedTuple):
    a: np.ndarray             # start of the centre line (m), shape (3,)
    b: np.ndarray             # end (m)
    w: float                  # conductor width (m)
    t: float                  # conductor thickness (m)


def segment(a: Sequence[float], b: Sequence[float], w: float, t: float = TOPMETAL2_T) -> Segment:
    return Segment(np.asarray(a, float), np.asarray(b, float), float(w), float(t))


def gmd(s: Segment) -> float:
    """The geometric mean distance of the segment's rectangular section to itself."""
    return GMD_RECT * (s.w + s.t)


def mutual(si: Segment, sj: Segment, n: int = N_GAUSS) -> float:
    """Partial mutual inductance (H) of two segments, M_ij = mu0/(4 pi) int int dl_i.dl_j / R,
    R regularised by the sections' geometric mean distance (module docstring)."""
    li = float(np.linalg.norm(si.b - si.a))
    lj = float(np.linalg.norm(sj.b - sj.a))
    if li == 0.0 or lj == 0.0:
        return 0.0
    ei, ej = (si.b - si.a) / li, (sj.b - sj.a) / lj
    cos = float(ei @ ej)
    if cos == 0.0:
        return 0.0
    g = max(gmd(si), gmd(sj))
    x, wts = np.polynomial.legendre.leggauss(n)
    u = 0.5 * li * (x + 1.0)                           # points along segment i
    p = si.a[None, :] + u[:, None] * ei[None, :]
    d = p - sj.a[None, :]
    s = d @ ej                                         # projection on segment j's axis
    rho = np.sqrt(np.maximum(np.sum(d * d, axis=1) - s * s, 0.0) + g * g)
    inner = np.arcsinh((lj - s) / rho) + np.arcsinh(s / rho)
    return MU0 / (4 * math.pi) * cos * 0.5 * li * float(wts @ inner)


def mutual_matrix(coil_a: Sequence[Segment], coil_b: Sequence[Segment], n: int = N_GAUSS) -> np.ndarray:
    """M_ij (H) of every segment i of coil_a with every segment j of coil_b, as mutual() gives
    it, computed all at once."""
    a0 = np.array([s.a for s in coil_a]); a1 = np.array([s.b for s in coil_a])
    b0 = np.array([s.a for s in coil_b]); b1 = np.array([s.b for s in coil_b])
    ga = np.array([gmd(s) for s in coil_a]); gb = np.array([gmd(s) for s in coil_b])
    li = np.linalg.norm(a1 - a0, axis=1); lj = np.linalg.norm(b1 - b0, axis=1)
    ei = (a1 - a0) / li[:, None]; ej = (b1 - b0) / lj[:, None]
    cos = ei @ ej.T                                            # (i, j)
    g = np.maximum(ga[:, None], gb[None, :])
    x, wts = np.polynomial.legendre.leggauss(n)
    out = np.zeros((len(coil_a), len(coil_b)))
    for q in range(n):                                         # one Gauss point of every i at a time
        p = a0 + (0.5 * li * (x[q] + 1.0))[:, None] * ei       # (i, 3)
        d = p[:, None, :] - b0[None, :, :]                     # (i, j, 3)
        sp = np.einsum("ijk,jk->ij", d, ej)
        rho = np.sqrt(np.maximum(np.einsum("ijk,ijk->ij", d, d) - sp * sp, 0.0) + g * g)
        out += wts[q] * (np.arcsinh((lj[None, :] - sp) / rho) + np.arcsinh(sp / rho))
    return MU0 / (4 * math.pi) * cos * 0.5 * li[:, None] * out


def inductance(segments: Sequence[Segment], n: int = N_GAUSS) -> float:
    """Loop inductance (H) of a coil given as its segments in the current's order."""
    return float(np.sum(mutual_matrix(segments, segments, n)))


def mutual_between(coil_a: Sequence[Segment], coil_b: Sequence[Segment], n: int = N_GAUSS) -> float:
    """Mutual inductance (H) between two coils, each in its current's order."""
    return float(np.sum(mutual_matrix(coil_a, coil_b, n)))


def bar_inductance(l: float, w: float, t: float) -> float:
    """The textbook partial self-inductance of a straight rectangular bar (module docstring)."""
    return MU0 * l / (2 * math.pi) * (math.log(2 * l / (w + t)) + 0.5 + GMD_RECT * (w + t) / l)


def loop_inductance(radius: float, wire_radius: float) -> float:
    """The textbook inductance of a circular loop of round wire, uniform current."""
    return MU0 * radius * (math.log(8 * radius / wire_radius) - 1.75)


def octagon(d: float, w: float, turns: int = 1, spacing: float = 0.0, t: float = TOPMETAL2_T,
            centre: Sequence[float] = (0.0, 0.0, 0.0)) -> list[Segment]:
    """A regular octagonal coil of outer diameter d (across flats, at the conductor's outer
    edge), width w, n turns at the given spacing, as its centre-line segments, outer turn
    first; each turn is a closed octagon (the turns' joins and the feed lines are left to the
    caller)."""
    c = np.asarray(centre, float)
    segs = []
    for k in range(turns):
        r_flat = d / 2 - w / 2 - k * (w + spacing)     # centre line, across flats / 2
        r = r_flat / math.cos(math.pi / 8)             # to the vertices
        pts = [c + r * np.array([math.cos(math.pi / 8 + q * math.pi / 4),
                                 math.sin(math.pi / 8 + q * math.pi / 4), 0.0]) for q in range(9)]
        segs += [Segment(pts[q], pts[q + 1], w, t) for q in range(8)]
    return segs


def mohan_octagon(turns: int, d_out: float, d_in: float) -> float:
    """Mohan et al.'s current-sheet inductance of an octagonal spiral (module docstring)."""
    c1, c2, c3, c4 = 1.07, 2.29, 0.00, 0.19
    d_avg = (d_out + d_in) / 2
    rho = (d_out - d_in) / (d_out + d_in)
    return MU0 * turns ** 2 * d_avg * c1 / 2 * (math.log(c2 / rho) + c3 * rho + c4 * rho ** 2)
