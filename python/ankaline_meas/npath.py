# ============================================================================
# npath.py
# Harmonic-transfer noise analysis of switched-capacitor ladders
# ============================================================================

from dataclasses import dataclass

import numpy as np

from .wrdata import MeasurementError

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0


# ---------------------------------------------------------------- network
class Network:
    """Linear elements and N-path capacitors, solved over clock harmonics.

    The switches are ideal and non-overlapping, each in series with its own
    resistance. Path k conducts during [k T/N, (k+1) T/N). With harmonics = 0
    and no paths the network is an ordinary phasor circuit at one frequency.
    """

    def __init__(self, clock_hz, harmonics=0, paths=4):
        self.clock = clock_hz
        self.harmonics = harmonics
        self.paths = paths
        self.nodes = []
        self.elements = []
        self.switched = []

    def _node(self, name):
        if name is None:
            return None
        if name not in self.nodes:
            self.nodes.append(name)
        return self.nodes.index(name)

    def element(self, name, a, b, admittance, kelvin=None):
        """admittance(omega) -> complex array; kelvin None makes it noiseless."""
        self.elements.append((name, self._node(a), self._node(b), admittance, kelvin))

    def resistor(self, name, a, b, ohms, kelvin=None):
        self.element(name, a, b, lambda omega: np.full(omega.shape, 1.0 / ohms, complex), kelvin)

    def capacitor(self, name, a, b, farads):
        self.element(name, a, b, lambda omega: 1j * omega * farads)

    def inductor(self, name, a, b, henries, series_ohms=0.0, kelvin=None):
        self.element(name, a, b, lambda omega: 1.0 / (series_ohms + 1j * omega * henries), kelvin)

    def switched_capacitor(self, name, nodes, farads, ohms, phase, kelvin=None):
        """One path: a capacitor to ground, switched onto each of nodes."""
        self.switched.append((name, [self._node(n) for n in nodes], farads, ohms, phase, kelvin))

    # ------------------------------------------------------------ solve
    def solve(self, source, source_ohms, output, offset_hz):
        """Transfer and output noise at clock + offset.

        The source is a Norton current 1/source_ohms into node source (an
        open-circuit voltage of 1 V behind source_ohms, which must be an
        element of the network). Returns the voltage gain to output, for
        every noisy element the output noise density in V^2/Hz that each
        harmonic of it contributes, and the index of the fundamental.
        """
        count = 2 * self.harmonics + 1
        fundamental = self.harmonics + 1 if self.harmonics else 0
        shift = np.arange(-self.harmonics, self.harmonics + 1)
        if not self.harmonics:
            shift = np.array([1])
        omega = 2 * np.pi * (offset_hz + shift * self.clock)

        nodes = len(self.nodes)
        size = (nodes + len(self.switched)) * count
        matrix = np.zeros((size, size), complex)

        def rows(index):
            return slice(index * count, (index + 1) * count)

        for _, a, b, admittance, _ in self.elements:
            values = np.diag(admittance(omega))
            matrix[rows(a), rows(a)] += values
            if b is not None:
                matrix[rows(b), rows(b)] += values
                matrix[rows(a), rows(b)] -= values
                matrix[rows(b), rows(a)] -= values

        conversion = [self._conversion(k, count) for k in range(self.paths)]
        for number, (_, connected, farads, ohms, phase, _) in enumerate(self.switched):
            cap = rows(nodes + number)
            matrix[cap, cap] += np.diag(1j * omega * farads)
            gate = conversion[phase] / ohms
            for node in connected:
                matrix[rows(node), rows(node)] += gate
                matrix[rows(node), cap] -= gate
                matrix[cap, cap] += gate
                matrix[cap, rows(node)] -= gate

        # one adjoint solve gives the output's sensitivity to every injection
        probe = np.zeros(size, complex)
        probe[self.nodes.index(output) * count + fundamental] = 1.0
        try:
            adjoint = np.linalg.solve(matrix.T, probe)
        except np.linalg.LinAlgError as error:
            raise MeasurementError(f"harmonic-transfer matrix is singular: {error}") from None

        source_row = self.nodes.index(source) * count + fundamental
        gain = adjoint[source_row] / source_ohms

        noise = {}
        for name, a, b, admittance, kelvin in self.elements:
            if kelvin is None:
                continue
            sensitivity = adjoint[rows(a)] - (adjoint[rows(b)] if b is not None else 0)
            density = 4 * BOLTZMANN * kelvin * admittance(omega).real
            noise[name] = np.abs(sensitivity) ** 2 * density
        for number, (name, connected, _, ohms, phase, kelvin) in enumerate(self.switched):
            if kelvin is None:
                continue
            gate = conversion[phase] / ohms
            total = np.zeros(count)
            for node in connected:
                sensitivity = (adjoint[rows(node)] - adjoint[rows(nodes + number)]) @ gate
                total += np.abs(sensitivity) ** 2 * 4 * BOLTZMANN * kelvin * ohms
            noise[name] = total
        return gain, noise, fundamental

    def _conversion(self, phase, count):
        """Toeplitz matrix of multiplication by the switch's on-window."""
        lag = np.arange(count)[:, None] - np.arange(count)[None, :]
        return (np.sinc(lag / self.paths) / self.paths
                * np.exp(-1j * np.pi * lag * (2 * phase + 1) / self.paths))


def noise_factor(noise, fundamental, source):
    """IEEE noise factor: all output noise over the source's own share.

    The source element must be at the reference temperature.
    """
    reference = noise[source][fundamental]
    total = sum(float(np.sum(density)) for density in noise.values())
    return total / reference


def fold_ratio(paths):
    """Harmonic over fundamental share of an N-step staircase, 1/sinc^2(pi/N) - 1."""
    return 1.0 / np.sinc(1.0 / paths) ** 2 - 1.0


# ---------------------------------------------------------------- Ankaline ladder
@dataclass
class Ladder:
    r0: float
    z0: float
    paths: int
    f0: float
    c1: float
    c2: float
    ct: float
    lt: float
    rcoil: float
    rbias: float
    ron_oneport: float
    ron_twoport: float
    kelvin: float


def ladder_network(ladder, harmonics=None):
    """The filter with N-path sections (harmonics given) or their equivalents."""
    net = Network(ladder.f0, harmonics or 0, ladder.paths)
    hot = ladder.kelvin

    net.resistor("source", "rf_in", None, ladder.r0, REFERENCE_KELVIN)
    net.resistor("load", "rf_out", None, ladder.r0)

    net.capacitor("ct1", "rf_in", "t1", ladder.ct)
    net.inductor("coil1", "t1", None, ladder.lt, ladder.rcoil, hot)
    net.capacitor("ct2", "t1", "a", ladder.ct)
    net.resistor("bias_a", "a", None, ladder.rbias, hot)
    net.resistor("bias_b", "b", None, ladder.rbias, hot)
    net.capacitor("ct3", "b", "t2", ladder.ct)
    net.inductor("coil2", "t2", None, ladder.lt, ladder.rcoil, hot)
    net.capacitor("ct4", "t2", "rf_out", ladder.ct)

    if harmonics:
        for k in range(ladder.paths):
            net.switched_capacitor(f"in{k}", ["rf_in"], ladder.c1, ladder.ron_oneport, k, hot)
            net.switched_capacitor(f"mid{k}", ["a", "b"], ladder.c2, ladder.ron_twoport, k, hot)
            net.switched_capacitor(f"out{k}", ["rf_out"], ladder.c1, ladder.ron_oneport, k, hot)
        return net

    sections = (
        ("in", ["rf_in"], ladder.c1, ladder.ron_oneport, ladder.r0 / 2),
        ("mid", ["a", "b"], ladder.c2, ladder.ron_twoport, ladder.z0 ** 2 / ladder.r0),
        ("out", ["rf_out"], ladder.c1, ladder.ron_oneport, ladder.r0 / 2),
    )
    for name, ports, farads, ohms, termination in sections:
        section_equivalent(net, name, ports, farads, ohms, termination, hot)
    return net


def section_equivalent(net, name, ports, farads, ohms, termination, kelvin):
    """Linear equivalent of an N-path section at the clock frequency.

    Each port reaches a parallel tank of N C / 2 through one switch. The
    capacitor staircase drives its harmonics (kN +- 1) f0 through the
    switches into the terminations, a loop of (termination + switch) over
    the number of ports. That costs 1/sinc^2(pi/N) - 1 of the loop's
    conductance, a shunt that is exact when every port sees the resistive
    termination at every harmonic.
    """
    fold = fold_ratio(net.paths)
    equivalent = net.paths * farads / 2
    centre = f"{name}_tank"
    for port in ports:
        net.resistor(f"{name}_switch_{port}", port, centre, ohms, kelvin)
    net.capacitor(f"{name}_c", centre, None, equivalent)
    net.inductor(f"{name}_l", centre, None, 1 / ((2 * np.pi * net.clock) ** 2 * equivalent))
    loop = (termination + ohms) / len(ports)
    net.resistor(f"{name}_harmonic", centre, None, loop / fold, kelvin)


def ladder_noise(ladder, harmonics=None, offset_hz=1e3):
    """Noise factor and S21 of the ladder at f0 + offset."""
    net = ladder_network(ladder, harmonics)
    gain, noise, fundamental = net.solve("rf_in", ladder.r0, "rf_out", offset_hz)
    noise.pop("load", None)
    return noise_factor(noise, fundamental, "source"), 2 * gain
