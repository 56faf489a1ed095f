"""Neumann integral over straight filament segments (lengths in um, inductance in H)."""
import numpy as np

MU0_4PI = 1e-7 * 1e-6  # mu0/4pi in H/um

_GAUSS_ORDER = 48
_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(_GAUSS_ORDER)


class Filaments:
    """Straight segments from start[i] to end[i]; all carry the same current."""

    def __init__(self, start, end, gmd):
        self.start = np.asarray(start, dtype=float).reshape(-1, 3)
        self.end = np.asarray(end, dtype=float).reshape(-1, 3)
        self.gmd = float(gmd)
        if self.start.shape != self.end.shape:
            raise ValueError("segment start and end arrays differ in shape")
        if not self.gmd > 0:
            raise ValueError("filament GMD must be positive")
        length = np.linalg.norm(self.end - self.start, axis=1)
        if np.any(length <= 0):
            raise ValueError("zero-length segment")

    @classmethod
    def polygon(cls, vertices, gmd):
        vertices = np.asarray(vertices, dtype=float)
        return cls(vertices, np.roll(vertices, -1, axis=0), gmd)

    def __len__(self):
        return len(self.start)


def _parallel_kernel(u, d):
    return u * np.arcsinh(u / d) - np.sqrt(u * u + d * d)


def _parallel(a0, a1, b0, b1, sign, d):
    """Closed form of the double integral for parallel segments.

    a0 < a1 and b0 < b1 are coordinates along the common axis, d the distance
    between the two lines; sign is +1 for aligned and -1 for opposed segments.
    """
    value = (_parallel_kernel(a1 - b0, d) + _parallel_kernel(a0 - b1, d)
             - _parallel_kernel(a1 - b1, d) - _parallel_kernel(a0 - b0, d))
    return sign * value


def _general(pa, qa, pb, qb):
    """Gauss-Legendre along segment a, analytic integral along segment b."""
    ua = qa - pa
    la = np.linalg.norm(ua, axis=1)
    ub = qb - pb
    lb = np.linalg.norm(ub, axis=1)
    ub_unit = ub / lb[:, None]
    cosine = np.einsum("ij,ij->i", ua / la[:, None], ub_unit)

    t = 0.5 * (_NODES + 1.0)
    points = pa[:, None, :] + t[None, :, None] * ua[:, None, :]
    to_start = pb[:, None, :] - points
    to_end = qb[:, None, :] - points
    s0 = np.einsum("ijk,ik->ij", to_start, ub_unit)
    s1 = np.einsum("ijk,ik->ij", to_end, ub_unit)
    rho2 = np.einsum("ijk,ijk->ij", to_start, to_start) - s0 * s0
    rho = np.sqrt(np.maximum(rho2, 1e-24))
    inner = np.arcsinh(s1 / rho) - np.arcsinh(s0 / rho)
    return cosine * 0.5 * la * (inner @ _WEIGHTS)


def mutual(a, b):
    """Mutual inductance between two filament sets (H)."""
    na, nb = len(a), len(b)
    ia, ib = np.meshgrid(np.arange(na), np.arange(nb), indexing="ij")
    ia, ib = ia.ravel(), ib.ravel()
    pa, qa = a.start[ia], a.end[ia]
    pb, qb = b.start[ib], b.end[ib]

    da = qa - pa
    la = np.linalg.norm(da, axis=1)
    ea = da / la[:, None]
    db = qb - pb
    lb = np.linalg.norm(db, axis=1)
    eb = db / lb[:, None]
    cosine = np.einsum("ij,ij->i", ea, eb)

    total = np.zeros(len(ia))
    parallel = np.abs(np.abs(cosine) - 1.0) < 1e-12
    scale = max(np.max(la), np.max(lb))

    # parallel pairs, including each segment with itself
    if np.any(parallel):
        e = ea[parallel]
        origin = pa[parallel]
        offset = pb[parallel] - origin
        along = np.einsum("ij,ij->i", offset, e)
        d = np.linalg.norm(offset - along[:, None] * e, axis=1)
        d = np.maximum(d, 1e-9 * scale)
        b_start = along
        b_end = along + np.einsum("ij,ij->i", qb[parallel] - pb[parallel], e)
        sign = np.sign(cosine[parallel])
        lo = np.minimum(b_start, b_end)
        hi = np.maximum(b_start, b_end)
        total[parallel] = _parallel(0.0, la[parallel], lo, hi, sign, d)

    # oblique pairs; perpendicular ones contribute nothing
    oblique = ~parallel & (np.abs(cosine) > 1e-12)
    if np.any(oblique):
        total[oblique] = _general(pa[oblique], qa[oblique], pb[oblique], qb[oblique])

    return MU0_4PI * total.sum()


def self_inductance(a, normal=(0.0, 0.0, 1.0)):
    """Inductance of one filament loop: its mutual with a copy moved by the GMD.

    The copy is moved along the loop's normal, so every pair keeps a finite
    distance and no segment meets its own image.
    """
    shift = a.gmd * np.asarray(normal, dtype=float) / np.linalg.norm(normal)
    image = Filaments(a.start + shift, a.end + shift, a.gmd)
    return mutual(a, image)


def circle(radius, z=0.0, sides=128, gmd=1.0, centre=(0.0, 0.0)):
    """Regular polygon filament with its vertices on a circle."""
    angle = np.linspace(0.0, 2 * np.pi, sides, endpoint=False)
    vertices = np.column_stack([centre[0] + radius * np.cos(angle),
                                centre[1] + radius * np.sin(angle),
                                np.full(sides, z)])
    return Filaments.polygon(vertices, gmd)
