# ==========================================================
# ladder.py  The filter's ladder in state space
# ==========================================================
import re

import numpy as np
from scipy.integrate import solve_ivp

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"not a value: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def stem(node):
    """Differential node of a single-ended one: n1p -> (n1, +1), outn -> (out, -1)."""
    if node in ("vss", "0"):
        return None, 0
    if node.endswith("p"):
        return node[:-1], +1
    if node.endswith("n"):
        return node[:-1], -1
    raise NetlistError(f"node {node} is neither side of a differential pair")


class Ota:
    def __init__(self, name, inputs, outputs, k):
        self.name = name
        self.input, self.input_sign = stem(inputs[0])
        other, sign = stem(inputs[1])
        if other != self.input or sign != -self.input_sign:
            raise NetlistError(f"{name}: inputs {inputs} are not one differential pair")
        self.output, self.output_sign = stem(outputs[0])
        other, sign = stem(outputs[1])
        if other != self.output or sign != -self.output_sign:
            raise NetlistError(f"{name}: outputs {outputs} are not one differential pair")
        self.k = k


def read_filter(path, subckt="filter_body"):
    """OTA units, MIM capacitors (w, l) and wire capacitors of the filter body."""
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    body = re.search(rf"^\.subckt\s+{subckt}\b.*?$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise NetlistError(f"{path}: no subckt {subckt}")
    otas, mims, wires, cores = [], [], [], {}
    for line in body.group(1).splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        name = fields[0].lower()
        parameters = dict(field.split("=", 1) for field in fields if "=" in field)
        ports = [field for field in fields[1:] if "=" not in field]
        if name.startswith("x"):
            cell, ports = ports[-1], ports[:-1]
            if cell == "ota":
                otas.append((name, ports[2:4], ports[4:6], float(parameters.get("k", 1))))
            elif cell == "ota_out":
                otas.append((name, ("ia", ports[2], ports[3]), ports[4:6], float(parameters.get("k", 1))))
            elif cell == "core":
                cores[(ports[4], ports[5])] = ports[2:4]
            elif cell == "cap_cmim":
                mims.append((ports[0], ports[1], value(parameters["w"]), value(parameters["l"])))
        elif name.startswith("c"):
            wires.append((ports[0], ports[1], value(ports[2])))

    # an array fed by the drawn core takes the core's inputs
    units = []
    for name, inputs, outputs, k in otas:
        if inputs[0] == "ia":
            drains = tuple(inputs[1:])
            if drains not in cores:
                raise NetlistError(f"{name}: no stage drives {drains}")
            inputs = cores[drains]
        units.append(Ota(name, inputs, outputs, k))
    if not units:
        raise NetlistError(f"{path}: no OTA unit in {subckt}")
    return units, mims, wires


class Ladder:
    """M dv/dt = sum of the units' output currents, on differential nodes.

    M is T' C T of the single-ended capacitance matrix with v(Xp) = v_X / 2
    and v(Xn) = -v_X / 2. Every unit adds its input and output capacitance
    to the nodes that it sees, and each unit carries two states of its own:
    the Rref voltage vR and its output current ip."""

    def __init__(self, units, capacitors, stage, arrays, input_capacitance, source="in"):
        self.units = units
        self.stage = stage
        self.arrays = arrays
        self.source = source
        self.nodes = sorted({unit.output for unit in units} | {unit.input for unit in units} - {source})
        index = {node: number for number, node in enumerate(self.nodes)}
        self.index = index

        size = len(self.nodes)
        matrix = np.zeros((size, size))
        for a, b, capacitance in capacitors:
            ends = []
            for node in (a, b):
                name, sign = stem(node)
                if name == source:
                    raise NetlistError(f"capacitor {a} {b} on the input is not modelled")
                ends.append((index[name], sign / 2) if name else None)
            vector = np.zeros(size)
            for end, polarity in zip(ends, (1, -1)):
                if end:
                    vector[end[0]] += polarity * end[1]
            matrix += capacitance * np.outer(vector, vector)
        for unit in units:
            if unit.input != source:
                matrix[index[unit.input], index[unit.input]] += input_capacitance
            matrix[index[unit.output], index[unit.output]] += arrays[unit.k].capacitance
        self.capacitance = matrix
        self.inverse = np.linalg.inv(matrix)
        self.output = index["out"]

    def add_load(self, node, capacitance):
        """A differential capacitance on a node, as the next stage's."""
        self.capacitance[self.index[node], self.index[node]] += capacitance
        self.inverse = np.linalg.inv(self.capacitance)

    # ------------------------------------------------------
    # small signal
    # ------------------------------------------------------
    def unit_gm(self, unit, frequency):
        array = self.arrays[unit.k]
        return (array.transfer.derivative(0.0) * self.stage.linear(frequency)
                / (1 + 2j * np.pi * frequency * array.tau))

    def system(self, frequency):
        """(jw M - G) and the input's column, so that v = solve(...) vin."""
        size = len(self.nodes)
        matrix = 2j * np.pi * frequency * self.capacitance.astype(complex)
        column = np.zeros(size, dtype=complex)
        for unit in self.units:
            out = self.index[unit.output]
            gm = self.unit_gm(unit, frequency) * unit.input_sign * unit.output_sign
            matrix[out, out] -= self.arrays[unit.k].output.derivative(0.0)
            if unit.input == self.source:
                column[out] += gm
            else:
                matrix[out, self.index[unit.input]] -= gm
        return matrix, column

    def response(self, frequencies):
        """Complex transfer from the differential input to the output."""
        result = []
        for frequency in np.atleast_1d(frequencies):
            matrix, column = self.system(frequency)
            result.append(np.linalg.solve(matrix, column)[self.output])
        return np.array(result)

    def noise_gains(self, frequencies):
        """|v_out / v_n|^2 for each unit's input-referred noise voltage."""
        gains = np.zeros((len(self.units), len(frequencies)))
        for column, frequency in enumerate(frequencies):
            matrix, _ = self.system(frequency)
            inverse_row = np.linalg.solve(matrix.T, np.eye(len(self.nodes))[self.output])
            for row, unit in enumerate(self.units):
                gain = self.unit_gm(unit, frequency) * inverse_row[self.index[unit.output]]
                gains[row, column] = abs(gain) ** 2
        return gains

    def cutoff(self, low=1e3, high=1e8, points=4000):
        """The -3 dB frequency against the gain at `low`, which must lie below
        the passband ripple at every code."""
        frequencies = np.geomspace(low, high, points)
        gain = 20 * np.log10(np.abs(self.response(frequencies)))
        below = np.nonzero(gain < gain[0] - 3)[0]
        if not len(below):
            raise NetlistError("the response never falls 3 dB")
        at = below[0]
        f0, f1 = np.log10(frequencies[at - 1]), np.log10(frequencies[at])
        g0, g1 = gain[at - 1] - gain[0] + 3, gain[at] - gain[0] + 3
        return 10 ** (f0 + (f1 - f0) * g0 / (g0 - g1))

    # ------------------------------------------------------
    # large signal
    # ------------------------------------------------------
    def derivative(self, time, state, source):
        size, count = len(self.nodes), len(self.units)
        voltages = state[:size]
        rref = state[size:size + count]
        currents = state[size + count:]
        into = np.zeros(size)
        slopes = np.empty(2 * count)
        for number, unit in enumerate(self.units):
            array = self.arrays[unit.k]
            vin = source(time) if unit.input == self.source else voltages[self.index[unit.input]]
            vin = unit.input_sign * vin
            vout = unit.output_sign * voltages[self.index[unit.output]]
            stage_current = self.stage.current(vin, rref[number])
            slopes[number] = (self.stage.reference(vin) - rref[number]) / self.stage.tau
            slopes[count + number] = (array.transfer(stage_current) - currents[number]) / array.tau
            into[self.index[unit.output]] += unit.output_sign * (currents[number] + array.output(vout))
        return np.concatenate([self.inverse @ into, slopes])

    def tone(self, amplitude, frequency, cycles=6, points_per_cycle=512, tolerance=1e-10):
        """Output over the last whole cycle of a sine of `amplitude` (peak,
        differential) after `cycles` - 1 cycles from rest."""
        def source(time):
            return amplitude * np.sin(2 * np.pi * frequency * time)

        size = len(self.nodes) + 2 * len(self.units)
        period = 1 / frequency
        end = cycles * period
        solution = solve_ivp(self.derivative, (0, end), np.zeros(size), method="Radau", args=(source,),
                             rtol=tolerance, atol=tolerance * 1e-3, dense_output=True)
        if not solution.success:
            raise NetlistError(f"the transient failed: {solution.message}")
        times = end - period + np.arange(points_per_cycle) * period / points_per_cycle
        return solution.sol(times)[self.output]
