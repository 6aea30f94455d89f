"""Small-signal model of the regulator.

The regulator is linearised at its operating point into one nodal admittance
matrix Y(s) = G + sC over the signal nodes of the error amplifier, the pass
gate, the output, the divider and the bias lines. Rejection, loop gain, output
noise and the output error all come from that matrix. The reference block enters
through its own terminal admittances, and the range logic is held on the rail
that it sits on.

Parameters (conductances, capacitances, currents, noise and mismatch of each
element) come from a JSON file that the model bench writes from operating-point
runs at one corner.
"""

import json
import math
import os
import sys

import numpy as np

from rhorail import loopgain

BOLTZMANN = 1.380649e-23

# elements of the model, terminals as drain gate source bulk (transistors), a b bulk (kit
# resistors), a b (capacitors and ideal resistors), and a block by its ports
CIRCUIT = """
* tail
XPT1 tailm ib_ea vrect vrect
XPT2 tailh ib_ea vrect vrect
XPTS tailm light_h tailh vrect
XPTE taile enb tailm vrect
XRT taile tail vss

* input pair
XPR fr vref tail tail
XPF fl fbin tail tail

* folding sinks
XNSL fl vbns ssl vss
XRSL ssl vss vss
XNSR fr vbns ssr vss
XRSR ssr vss vss
XNHL fl vbns shl vss
XRHL shl whl vss
XNWL whl heavy_h vss vss
XNHR fr vbns shr vss
XRHR shr whr vss
XNWR whr heavy_h vss vss

* folding cascodes
XNCL dl vbnc fl vss
XNCR gate vbnc fr vss

* cascode loads
XRPL vrect psl vss
XPLL pcl dl psl psl
XPCL dl vbp pcl pcl
XRPR vrect psr vss
XPLR pcr dl psr psr
XPCR gate vbp pcr pcr

* compensation and its parked light-range plates
XCC1 vout fr
XCC2 vout fr
XCL1 vout cx
XCL2 vout cx
XCM1 fl vss
XCM2 fl vss
XCN1 cy vss
XCN2 cy vss
XNCX cx light_h fr vss
XNCP cx heavy_h vfx vss
XNCY cy light_h fl vss
XNCQ cy heavy_h vfx vss
XNXC vrect vbnc vfx vss
XNXS vfx vbns sxs vss
XRXS sxs wxs vss
XNXW wxs heavy_h vss vss

* local loop damping
XRD gate gd vss
XCD1 gd vrect
XCD2 gd vrect
XRH gate gh vss
XCH gh nh
XPSW nh light_h vrect vrect

* disable switch and pass device
XPOFF gate en vrect vrect
XPP vout gate vrect vrect

* bias lines and the reference block, whose noise and mismatch are left out
XBIAS vrect vss ib_ea ib_pg bok
XPB ib_ea ib_ea vrect vrect
XPNS vbns ib_ea vrect vrect
XNRS vbns vbns srs vss
XRRS srs vss vss
XPRS vbnc ib_ea vrect vrect
XNRC vbnc vbnc src vss
XRRC src vss vss
XCNC vbnc vss
XPRH vbh ib_ea vrect vrect
XNBM vbh vbh vss vss
XRBP vrect pbr vss
XPBL pbl pbl pbr pbr
XPBP vbp vbp pbl pbl
XNBS vbp vbh vss vss
XNBH vbp vbh wbh vss
XNBW wbh heavy_h vss vss

* divider and bleeder
XRD1 vout d1 vss
XRD2 d1 d2 vss
XRD3 d2 fb vss
XRD4 fb d4 vss
XRD5 d4 vss vss
XWFB fb vss
XCFF vout fb
XRB vout bld vss
XNB bld bleed vss vss

* output capacitor, load and the reference's source resistance
XLOAD vout vss
RLOAD vout vss
RREF vref vss
"""

# the power-good block's side of the reference is held
HELD = {"vrect": "rail", "vss": "ground", "ib_pg": "ground", "bok": "rail"}
# range and enable logic sits on one rail or the other
LOGIC = ("light_h", "heavy_h", "en", "enb", "bleed")
OUTPUT = "vout"
REFERENCE = "vref"
FEEDBACK = "fb"
AMPLIFIER_INPUT = "fbin"
FOLDING_MIRROR = "dl"
GATE = "gate"
DIVIDER = ("XRD1", "XRD2", "XRD3", "XRD4", "XRD5")
DIVIDER_LOWER = ("XRD4", "XRD5")


class ModelError(Exception):
    pass


def circuit():
    """(name, terminals) of every element, in the order of CIRCUIT."""
    elements = []
    for line in CIRCUIT.splitlines():
        fields = line.split()
        if fields and not fields[0].startswith("*"):
            elements.append((fields[0], tuple(fields[1:])))
    return elements


# parameter file

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where} is not a number: {value!r}")
    return float(value)


def _matrix(value, size, where):
    if not isinstance(value, list) or len(value) != size:
        raise ModelError(f"{where} is not a {size} by {size} matrix")
    rows = []
    for index, row in enumerate(value):
        if not isinstance(row, list) or len(row) != size:
            raise ModelError(f"{where} is not a {size} by {size} matrix")
        rows.append([_number(item, f"{where}[{index}]") for item in row])
    return np.array(rows)


def _field(record, key, where):
    if not isinstance(record, dict) or key not in record:
        raise ModelError(f"{where}: no {key}")
    return record[key]


class Element:
    """One element at its operating point.

    g and c are its terminal conductance and capacitance matrices (row: current into a
    terminal, column: voltage of a terminal). A transistor's drain row holds gm, gds and
    gmb. noise is the white and flicker density of a current from the first terminal to
    the second (A^2/Hz, flicker at 1 Hz with its exponent); sigma is the standard deviation
    of the same current from mismatch.
    """

    def __init__(self, name, terminals, record, where):
        self.name = name
        self.terminals = terminals
        size = len(terminals)
        self.g = _matrix(_field(record, "g", where), size, f"{where}: g")
        self.c = _matrix(_field(record, "c", where), size, f"{where}: c")
        self.white = _number(_field(record, "white", where), f"{where}: white")
        self.flicker = _number(_field(record, "flicker", where), f"{where}: flicker")
        self.exponent = _number(_field(record, "exponent", where), f"{where}: exponent")
        self.sigma = _number(_field(record, "sigma", where), f"{where}: sigma")
        if self.white < 0 or self.flicker < 0 or self.sigma < 0:
            raise ModelError(f"{where}: noise and mismatch must not be negative")

    def noise(self, frequency):
        return self.white + self.flicker / frequency ** self.exponent


class Case:
    """The regulator at one load and range: its elements and its operating-point levels."""

    def __init__(self, name, record, path):
        where = f"{path}: case {name}"
        self.name = name
        self.levels = {}
        levels = _field(record, "levels", where)
        if not isinstance(levels, dict):
            raise ModelError(f"{where}: levels is not a table")
        for node, value in levels.items():
            self.levels[node] = _number(value, f"{where}: level of {node}")
        self.rail = _number(_field(record, "rail", where), f"{where}: rail")
        self.shunt = _number(_field(record, "shunt", where), f"{where}: shunt")
        elements = _field(record, "elements", where)
        self.elements = []
        for element, terminals in circuit():
            self.elements.append(Element(element, terminals, _field(elements, element, where),
                                         f"{where}: {element}"))
        self.wiring = []
        for index, item in enumerate(_field(record, "wiring", where)):
            if not isinstance(item, list) or len(item) != 3 or not all(isinstance(n, str) for n in item[:2]):
                raise ModelError(f"{where}: wiring[{index}] is not [net, net, farad]")
            self.wiring.append((item[0], item[1], _number(item[2], f"{where}: wiring[{index}]")))
        for node in (OUTPUT, GATE, FOLDING_MIRROR, REFERENCE, FEEDBACK) + LOGIC:
            if node not in self.levels:
                raise ModelError(f"{where}: no level of {node}")

    def element(self, name):
        for element in self.elements:
            if element.name == name:
                return element
        raise ModelError(f"case {self.name}: no element {name}")


def load(path):
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such parameter file")
    try:
        with open(path) as handle:
            record = json.load(handle)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: not a parameter file ({error})") from None
    cases = _field(record, "cases", path)
    if not isinstance(cases, dict) or not cases:
        raise ModelError(f"{path}: no cases")
    return {name: Case(name, value, path) for name, value in cases.items()}


# the nodal matrix

class Network:
    """Nodal matrix of one case. Held nodes are inputs: the rail, ground, or a test drive."""

    def __init__(self, case, open_loop=False):
        self.case = case
        self.inputs = {}
        for node, kind in HELD.items():
            self.inputs[node] = kind
        for node in LOGIC:
            if node in case.levels:
                self.inputs[node] = "rail" if case.levels[node] > case.rail / 2 else "ground"
        if open_loop:
            self.inputs[AMPLIFIER_INPUT] = "drive"
        self.alias = {} if open_loop else {AMPLIFIER_INPUT: FEEDBACK}

        names = []
        for element in case.elements:
            for node in element.terminals:
                node = self.alias.get(node, node)
                if node not in self.inputs and node not in names:
                    names.append(node)
        self.nodes = names
        self.index = {node: position for position, node in enumerate(names)}
        size = len(names)
        self.g = np.zeros((size, size))
        self.c = np.zeros((size, size))
        self.g_in = {}
        self.c_in = {}

        for element in case.elements:
            self._stamp(element.terminals, element.g, element.c)
        for a, b, farad in case.wiring:
            self._stamp((a, b), np.zeros((2, 2)), farad * np.array([[1.0, -1.0], [-1.0, 1.0]]))
        self.g += case.shunt * np.eye(size)

    def _column(self, node):
        """Where a terminal voltage enters: a matrix column, or an input."""
        node = self.alias.get(node, node)
        if node in self.index:
            return ("node", self.index[node])
        # the extracted core's nets that the model leaves out, mostly the joints inside its
        # drawn resistors, are taken as ground
        return ("input", self.inputs.get(node, "ground"))

    def _stamp(self, terminals, g, c):
        columns = [self._column(node) for node in terminals]
        for row, (row_kind, row_at) in enumerate(columns):
            if row_kind != "node":
                continue
            for column, (kind, at) in enumerate(columns):
                if kind == "node":
                    self.g[row_at, at] += g[row, column]
                    self.c[row_at, at] += c[row, column]
                else:
                    self.g_in.setdefault(at, np.zeros(len(self.nodes)))
                    self.c_in.setdefault(at, np.zeros(len(self.nodes)))
                    self.g_in[at][row_at] += g[row, column]
                    self.c_in[at][row_at] += c[row, column]

    def matrix(self, frequency):
        return self.g + 2j * math.pi * frequency * self.c

    def response(self, frequency, source):
        """Node voltages for a unit voltage on every input of one kind (rail or drive)."""
        if source not in self.g_in:
            return np.zeros(len(self.nodes), dtype=complex)
        drive = self.g_in[source] + 2j * math.pi * frequency * self.c_in[source]
        return np.linalg.solve(self.matrix(frequency), -drive)

    def transimpedance(self, frequency, node):
        """Voltage at node for a unit current into each node (the adjoint solve)."""
        unit = np.zeros(len(self.nodes))
        unit[self.index[node]] = 1.0
        return np.linalg.solve(self.matrix(frequency).T, unit)

    def voltage(self, values, node):
        node = self.alias.get(node, node)
        return values[self.index[node]] if node in self.index else 0.0


# figures

def rejection_db(case, frequencies):
    """Rail to output rejection, 20 log |v(rail) / v(out)|."""
    network = Network(case)
    out = network.index[OUTPUT]
    return np.array([-20 * math.log10(abs(network.response(f, "rail")[out])) for f in frequencies])


def loop_gain(case, frequencies):
    """T = -v(fb) / v(fbin) with the amplifier's input driven and the divider left free."""
    network = Network(case, open_loop=True)
    return np.array([-network.voltage(network.response(f, "drive"), FEEDBACK) for f in frequencies])


def _between(network, weights, a, b):
    """Output voltage per unit current flowing from terminal a to terminal b inside an element."""
    value = 0.0
    for node, sign in ((a, -1.0), (b, 1.0)):
        node = network.alias.get(node, node)
        if node in network.index:
            value = value + sign * weights[network.index[node]]
    return value


def noise_density(case, frequencies):
    """Output noise density (V/rtHz) from every element's own current noise."""
    network = Network(case)
    density = []
    for f in frequencies:
        weights = network.transimpedance(f, OUTPUT)
        power = 0.0
        for element in case.elements:
            a, b = element.terminals[0], element.terminals[-2 if len(element.terminals) == 4 else 1]
            power += abs(_between(network, weights, a, b)) ** 2 * element.noise(f)
        density.append(math.sqrt(power))
    return np.array(density)


def noise_rms(frequencies, density):
    """rms over the sweep, trapezoids on the power density."""
    power = np.asarray(density) ** 2
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequencies))))


def divider_ratio(case):
    def resistance(name):
        conductance = -case.element(name).g[0, 1]
        if conductance <= 0:
            raise ModelError(f"case {case.name}: {name} has no conductance")
        return 1 / conductance
    total = sum(resistance(name) for name in DIVIDER)
    return total / sum(resistance(name) for name in DIVIDER_LOWER)


def amplifier_gain(case):
    """DC gain from the amplifier's input to the pass gate, loop open."""
    network = Network(case, open_loop=True)
    return float(network.voltage(network.response(0.0, "drive"), GATE).real)


def systematic_offset(case):
    """Input offset that holds the gate away from the mirror's input: (v(gate) - v(dl)) / gain."""
    return (case.levels[GATE] - case.levels[FOLDING_MIRROR]) / amplifier_gain(case)


def output_level(case):
    """Output from the reference, the amplifier's systematic offset and the divider."""
    return divider_ratio(case) * (case.levels[REFERENCE] + systematic_offset(case))


def mismatch_sigma(case):
    """Output standard deviation from every element's own mismatch current, closed loop at DC."""
    network = Network(case)
    weights = network.transimpedance(0.0, OUTPUT).real
    variance = 0.0
    for element in case.elements:
        a, b = element.terminals[0], element.terminals[-2 if len(element.terminals) == 4 else 1]
        variance += (_between(network, weights, a, b) * element.sigma) ** 2
    return math.sqrt(variance)


def line_regulation(case):
    """DC output change per volt of rail."""
    network = Network(case)
    return float(network.response(0.0, "rail")[network.index[OUTPUT]].real)


def output_impedance(case):
    """DC output change per ampere drawn from the output."""
    network = Network(case)
    return -float(network.transimpedance(0.0, OUTPUT)[network.index[OUTPUT]].real)


def loop_margins(case):
    """Phase and gain margin of the model's loop gain, swept as the loop bench sweeps."""
    frequencies = decades(1e-2, 1e9, loopgain.POINTS_PER_DECADE)
    return loopgain.margins(frequencies, loop_gain(case, frequencies), case.name)


def decades(start, stop, per_decade):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def main(argv):
    if len(argv) != 2:
        print("usage: python -m rhorail.model PARAMETERS.json", file=sys.stderr)
        return 2
    try:
        cases = load(argv[1])
        for name, case in cases.items():
            frequencies = decades(1e3, 1e7, 50)
            print(f"rejection_100k_db_{name} = {rejection_db(case, [1e5])[0]:.3f}")
            print(f"noise_rms_uv_{name} = {noise_rms(frequencies, noise_density(case, frequencies)) * 1e6:.2f}")
            print(f"output_v_{name} = {output_level(case):.5f}")
            print(f"sigma_mv_{name} = {mismatch_sigma(case) * 1e3:.3f}")
            margins = loop_margins(case)
            print(f"pm_deg_{name} = {margins.pm_deg:.2f}")
            print(f"gm_db_{name} = {margins.gm_db:.2f}")
    except (ModelError, loopgain.LoopError, np.linalg.LinAlgError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
