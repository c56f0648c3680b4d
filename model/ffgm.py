# ==========================================================
# ffgm.py  Feedforward transconductor from its pairs' sweeps
# ==========================================================
import numpy as np

from model.pair import FitError, PowerSeries, odd_part


class CrossTerms:
    """The error pairs' dependence on their common mode, which follows the
    input: i(v, x) - G1(v) - G3(x) on the forced grid, as sum c_mn v^m x^n
    with m, n >= 1."""

    def __init__(self, v, x, current, order=7):
        self.powers = [(m, n) for m in range(1, order) for n in range(1, order) if m + n <= order]
        basis = np.column_stack([v**m * x**n for m, n in self.powers])
        self.coefficients, *_ = np.linalg.lstsq(basis, current, rcond=None)
        self.residual = float(np.max(np.abs(basis @ self.coefficients - current)))

    def __call__(self, v, x):
        total = np.zeros(np.broadcast(v, x).shape)
        for (m, n), value in zip(self.powers, self.coefficients):
            total = total + value * v**m * x**n
        return total


class FeedforwardStage:
    """i = G1(v) + G3(v - vR) + cross(v, v - vR), vR = R G2(v) behind the
    pole of the Rref nodes, with every term of each series kept.

    v is the differential input, vR the differential Rref voltage, and i
    the differential current that the stage sinks from the array."""

    def __init__(self, main, reference, error, cross, tau):
        self.main = main
        self.reference = reference
        self.error = error
        self.cross = cross
        self.tau = tau

    @classmethod
    def from_sweeps(cls, natural, main, grid, response, limit, order=9):
        """natural: vid, i, vR with Rref free; main: vid, i with the error
        pairs' input forced to zero; grid: vid, x, i with x forced;
        response: frequency, complex vR / vid of the undrawn stage."""
        v, vr = odd_part(natural[:, 0], natural[:, 2])
        reference = PowerSeries(v, vr, order, limit)
        v, current = odd_part(main[:, 0], main[:, 1])
        g1 = PowerSeries(v, current, order, limit)

        # error pairs alone at vid = 0, then what the input's common mode adds
        v, x, current = grid[:, 0], grid[:, 1], grid[:, 2]
        centre = np.abs(v) < 1e-9
        if np.count_nonzero(centre) < 5:
            raise FitError("the forced grid has no sweep of x at vid = 0")
        xs, error_current = odd_part(x[centre], current[centre])
        g3 = PowerSeries(xs, error_current, min(order, len(xs) // 2 - 1))
        inside = np.abs(v) <= limit * (1 + 1e-9)
        rest = current - g1(v) - g3(x)
        cross = CrossTerms(v[inside], x[inside], rest[inside])

        # Rref pole from the phase of vR at 1 MHz, well below it
        frequency, transfer = response
        at = np.argmin(np.abs(frequency - 1e6))
        tau = -np.tan(np.angle(transfer[at])) / (2 * np.pi * frequency[at])
        if not tau > 0:
            raise FitError(f"Rref node time constant {tau:.3g} s is not positive")
        return cls(g1, reference, g3, cross, tau)

    def current(self, v, vr):
        x = v - vr
        return self.main(v) + self.error(x) + self.cross(v, x)

    def static(self, v):
        return self.current(v, self.reference(v))

    def linear(self, frequency):
        """Small-signal di/dv of the stage with the Rref pole."""
        g1 = self.main.derivative(0.0)
        g3 = self.error.derivative(0.0)
        r1 = self.reference.derivative(0.0)
        return g1 + g3 * (1 - r1 / (1 + 2j * np.pi * frequency * self.tau))

    @property
    def gm_r(self):
        """G3's gm times the effective Rref that G2 works into, over G1's gm:
        1 where the linear cancellation is exact."""
        return self.error.derivative(0.0) * self.reference.derivative(0.0) / self.main.derivative(0.0)

    @property
    def cubic_cancellation(self):
        """G3's gm times vR's cubic coefficient over G1's cubic coefficient:
        1 where the third-order cancellation is exact."""
        return self.error.coefficients[1] * self.reference.coefficients[3] / self.main.coefficients[3]
