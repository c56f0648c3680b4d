# ==========================================================
# array.py  Output mirror array of one k
# ==========================================================
import numpy as np

from model.pair import FitError, PowerSeries, odd_part


class OutputArray:
    """ip = A(i) + Y(vo), reached through one lag tau.

    ip is the current sourced into the positive output per differential
    input current i, so A(i) is close to k i at code 31. Y(vo) is the
    output's own conductance against the differential output voltage.
    The lag stands for the mirror pole and the stage's Cc together, and
    is set so that the unit's small-signal Gm has its simulated phase."""

    def __init__(self, k, transfer, output, capacitance, tau=0.0):
        self.k = k
        self.transfer = transfer
        self.output = output
        self.capacitance = capacitance
        self.tau = tau

    @classmethod
    def from_sweeps(cls, k, drive, current, voltage, output_current, admittance, order=7):
        """drive, current: the transfer sweep; voltage, output_current: the
        output sweep at zero drive; admittance: frequency, complex Y."""
        transfer = PowerSeries(*odd_part(drive, current), order)
        output = PowerSeries(*odd_part(voltage, output_current), min(order, 5))
        frequency, value = admittance
        at = np.argmin(np.abs(frequency - 1e6))
        capacitance = value[at].imag / (2 * np.pi * frequency[at])
        if not capacitance > 0:
            raise FitError(f"output capacitance {capacitance:.3g} F at k = {k} is not positive")
        return cls(k, transfer, output, capacitance)

    def match_phase(self, stage, frequency, gm):
        """Set the lag so that A1 times the stage's small-signal transfer has
        the phase of the unit's simulated Gm at `frequency`."""
        model = self.transfer.derivative(0.0) * stage.linear(frequency)
        excess = np.angle(model) - np.angle(gm)
        self.tau = np.tan(excess) / (2 * np.pi * frequency)
        if not self.tau > 0:
            raise FitError(f"array lag {self.tau:.3g} s at k = {self.k} is not positive")
        return self.tau
