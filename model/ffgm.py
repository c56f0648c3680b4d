# ==========================================================
# ffgm.py  Feedforward transconductor from its pairs' sweeps
# ==========================================================
import numpy as np

from model.pair import FitError, PowerSeries, odd_part


class FeedforwardStage:
    """i = G1(v) + G3(v - vR) + D(v), vR = R G2(v) behind the pole of the
    Rref nodes, with every term of each series kept.

    v is the differential input, vR the differential Rref voltage, and i
    the differential current that the stage sinks from the array. G1 and G3
    come from sweeps with the error pairs' input forced, where the Rref
    nodes sit at vcm. D(v) is what the stage with free Rref nodes adds to
    that: the Rref common mode moves with G2's tail as v^2, and the two
    error pairs, at common modes of +v/2 and -v/2, have unequal gm, so the
    product is a cubic current that neither pair's sweep shows."""

    def __init__(self, main, reference, error, common, tau):
        self.main = main
        self.reference = reference
        self.error = error
        self.common = common
        self.tau = tau

    @classmethod
    def from_sweeps(cls, natural, main, error, response, limit, order=9):
        """natural: vid, i, vR with Rref free; main: vid, i with the error
        pairs' input forced to zero; error: x, i at vid = 0 with x forced;
        response: frequency, complex vR / vid of the undrawn stage."""
        v, vr = odd_part(natural[:, 0], natural[:, 2])
        reference = PowerSeries(v, vr, order, limit)
        v, current = odd_part(main[:, 0], main[:, 1])
        g1 = PowerSeries(v, current, order, limit)
        x, current = odd_part(error[:, 0], error[:, 1])
        g3 = PowerSeries(x, current, min(order, len(x) // 2 - 1))

        # the free stage against the forced pairs along the static residue
        v, current = odd_part(natural[:, 0], natural[:, 1])
        residue = v - reference(v)
        if np.max(np.abs(residue[np.abs(v) <= limit])) > g3.limit:
            raise FitError("the static residue leaves the range of the error pairs' sweep")
        common = PowerSeries(v, current - g1(v) - g3(residue), order, limit)

        # Rref pole from the phase of vR against vid at 1 MHz, well below it
        frequency, transfer = response
        at = np.argmin(np.abs(frequency - 1e6))
        tau = -np.tan(np.angle(transfer[at])) / (2 * np.pi * frequency[at])
        if not tau > 0:
            raise FitError(f"Rref node time constant {tau:.3g} s is not positive")
        return cls(g1, reference, g3, common, tau)

    def current(self, v, vr):
        x = v - vr
        return self.main(v) + self.error(x) + self.common(v)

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
