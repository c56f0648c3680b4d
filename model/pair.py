# ==========================================================
# pair.py  Power series of a swept pair transfer
# ==========================================================
import numpy as np
from numpy.polynomial import Polynomial


class FitError(Exception):
    pass


class PowerSeries:
    """y = sum_n g_n x^n, least-squares fitted to a DC sweep within +-limit.

    The fit is made on the scaled domain and evaluated there, which keeps
    high orders well conditioned; `coefficients` gives g_0 .. g_order in
    the plain power basis for printing and for the equations."""

    def __init__(self, x, y, order, limit=None):
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
        if x.shape != y.shape or x.ndim != 1:
            raise FitError("sweep and response differ in shape")
        if limit is not None:
            inside = np.abs(x) <= limit * (1 + 1e-9)
            x, y = x[inside], y[inside]
        if len(x) < 2 * (order + 1):
            raise FitError(f"{len(x)} points for a fit of order {order}")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise FitError("sweep holds a value that is not finite")
        self.limit = float(np.max(np.abs(x)))
        self.polynomial = Polynomial.fit(x, y, order)
        self.residual = float(np.max(np.abs(self.polynomial(x) - y)))

    def __call__(self, x):
        return self.polynomial(x)

    @property
    def coefficients(self):
        return self.polynomial.convert().coef

    def derivative(self, x):
        return self.polynomial.deriv()(x)


def odd_part(x, y):
    """The odd part of a sweep symmetric about zero, (y(x) - y(-x)) / 2.
    A differential circuit's even part is offset or mismatch, which the
    differential filter model leaves out."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    order = np.argsort(x)
    x, y = x[order], y[order]
    if not np.allclose(x, -x[::-1], atol=1e-9):
        raise FitError("sweep is not symmetric about zero")
    return x, (y - y[::-1]) / 2
