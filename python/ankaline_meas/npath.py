# ============================================================================
# npath.py
# Periodic time-domain transfer and noise of switched ladders
# ============================================================================

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .wrdata import MeasurementError, read_wrdata

BOLTZMANN        = 1.380649e-23
REFERENCE_KELVIN = 290.0
QUADRATURE       = 32

# Pade 13 coefficients of the matrix exponential (Higham, 2005)
PADE = (64764752532480000.0, 32382376266240000.0, 7771770303897600.0,
        1187353796428800.0, 129060195264000.0, 10559470521600.0, 670442572800.0,
        33522128640.0, 1323241920.0, 40840800.0, 960960.0, 16380.0, 182.0, 1.0)
PADE_THETA = 5.371920351148152


def expm(matrices):
    """Matrix exponential of a stack of square matrices, scaling and squaring."""
    matrices = np.asarray(matrices, complex)
    norm = np.max(np.sum(np.abs(matrices), axis=-2))
    squarings = max(0, int(np.ceil(np.log2(norm / PADE_THETA)))) if norm > 0 else 0
    scaled = matrices / 2.0 ** squarings

    b = PADE
    identity = np.broadcast_to(np.eye(matrices.shape[-1]), matrices.shape)
    a2 = scaled @ scaled
    a4 = a2 @ a2
    a6 = a4 @ a2
    odd = scaled @ (a6 @ (b[13] * a6 + b[11] * a4 + b[9] * a2)
                    + b[7] * a6 + b[5] * a4 + b[3] * a2 + b[1] * identity)
    even = (a6 @ (b[12] * a6 + b[10] * a4 + b[8] * a2)
            + b[6] * a6 + b[4] * a4 + b[2] * a2 + b[0] * identity)
    result = np.linalg.solve(even - odd, even + odd)
    for _ in range(squarings):
        result = result @ result
    return result


# ---------------------------------------------------------------- transient tones
def tone_phasor(time, signal, hertz, start, stop):
    """Complex amplitude of one tone, exact for the piecewise-linear waveform.

    The waveform is taken as straight between the simulator's own points and
    is cut at start and stop by interpolation, so no resampling grid aliases
    the switching products onto the tone.
    """
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise MeasurementError("time and signal must be equal one-dimensional arrays")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time points go backwards")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(
            f"window {start:.4g} to {stop:.4g} s is not inside the run, "
            f"{time[0]:.4g} to {time[-1]:.4g} s")

    inside = (time > start) & (time < stop)
    points = np.r_[start, time[inside], stop]
    values = np.r_[np.interp(start, time, signal), signal[inside], np.interp(stop, time, signal)]

    # repeated instants (breakpoints at the printed precision) are steps of no length
    step = np.diff(points)
    keep = step > 0
    early, late = points[:-1][keep], points[1:][keep]
    first, last = values[:-1][keep], values[1:][keep]
    step = step[keep]

    omega = 2 * np.pi * hertz
    turn_early = np.exp(-1j * omega * early)
    turn_late = np.exp(-1j * omega * late)
    # exp(-j w (t + h)) - exp(-j w t), without cancellation for small h
    change = turn_early * (-2j) * np.sin(omega * step / 2) * np.exp(-1j * omega * step / 2)
    slope = (last - first) / step
    integral = np.sum(1j * (last * turn_late - first * turn_early) / omega
                      + slope * change / omega ** 2)
    return 2 * integral / (stop - start)


# ---------------------------------------------------------------- network
@dataclass
class Solution:
    gain: complex              # output voltage over the source's open-circuit voltage
    output_impedance: complex  # at the output node, load included
    noise: dict                # output noise density in V^2/Hz of each noisy element
    direct: dict               # the part of it from the element's noise at the signal frequency


class Network:
    """Resistors, capacitors, coils and switched capacitors under one clock.

    A switched path is a capacitor to ground reached from each of its nodes
    through its own switch resistance. It conducts during [start, start +
    width) of every clock period, with ideal edges. The circuit is solved in
    the time domain between switching instants with matrix exponentials, so
    no harmonic series is truncated.
    """

    def __init__(self, clock_hz):
        self.clock = clock_hz
        self.nodes = []
        self.resistors = []
        self.capacitors = []
        self.inductors = []
        self.switched = []

    def _node(self, name):
        if name is None:
            return None
        if name not in self.nodes:
            self.nodes.append(name)
        return self.nodes.index(name)

    def resistor(self, name, a, b, ohms, kelvin=None):
        """kelvin None makes the element noiseless."""
        self.resistors.append((name, self._node(a), self._node(b), ohms, kelvin))

    def capacitor(self, name, a, b, farads):
        self.capacitors.append((name, self._node(a), self._node(b), farads))

    def inductor(self, name, a, b, henries, series_ohms=0.0, kelvin=None):
        self.inductors.append((name, self._node(a), self._node(b), henries, series_ohms, kelvin))

    def switched_capacitor(self, name, nodes, farads, ohms, start, width, kelvin=None):
        """One path: start and width in seconds within the clock period."""
        if not 0 < width <= 1 / self.clock:
            raise MeasurementError(f"{name}: width {width} s is outside one clock period")
        store = self._node(f"{name}.c")
        self.capacitors.append((f"{name}.c", store, None, farads))
        self.switched.append((name, [self._node(n) for n in nodes], store, ohms,
                              start * self.clock % 1.0, width * self.clock, kelvin))

    # ------------------------------------------------------------ structure
    def _intervals(self):
        """Switching instants as fractions of the period, and who conducts between."""
        instants = {0.0, 1.0}
        for _, _, _, _, start, width, _ in self.switched:
            instants.update({start, (start + width) % 1.0})
        instants = sorted(instants)
        spans = []
        for low, high in zip(instants[:-1], instants[1:]):
            if high - low < 1e-12:
                continue
            middle = (low + high) / 2
            on = [(middle - start) % 1.0 < width for _, _, _, _, start, width, _ in self.switched]
            spans.append((low, high, on))
        return spans

    def _matrices(self):
        nodes, coils = len(self.nodes), len(self.inductors)
        size = nodes + coils
        storage = np.zeros((size, size))
        conductance = np.zeros((size, size))

        def stamp(matrix, a, b, value):
            for i, j, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if i is not None and j is not None:
                    matrix[i, j] += sign * value

        for _, a, b, ohms, _ in self.resistors:
            stamp(conductance, a, b, 1.0 / ohms)
        for _, a, b, farads in self.capacitors:
            stamp(storage, a, b, farads)
        for number, (_, a, b, henries, ohms, _) in enumerate(self.inductors):
            row = nodes + number
            storage[row, row] = henries
            conductance[row, row] = ohms
            for node, sign in ((a, 1), (b, -1)):
                if node is not None:
                    conductance[node, row] += sign
                    conductance[row, node] -= sign
        return storage, conductance

    def _vector(self, entries):
        vector = np.zeros(len(self.nodes) + len(self.inductors))
        for index, sign in entries:
            if index is not None:
                vector[index] += sign
        return vector

    # ------------------------------------------------------------ solve
    def solve(self, source, source_ohms, output, offset_hz, nodes_per_interval=QUADRATURE):
        """Transfer, output impedance and output noise at clock + offset.

        The source is a Norton current 1/source_ohms into node source (1 V
        open circuit behind source_ohms, which must be an element of the
        network). Each noisy element's density includes what it folds from
        every harmonic of the clock.
        """
        period = 1.0 / self.clock
        omega = 2 * np.pi * (self.clock + offset_hz) * period
        storage, conductance = self._matrices()
        size = storage.shape[0]
        nodes = len(self.nodes)

        # injections: signal, output probe, then every noise source
        injections = [self._vector([(self.nodes.index(source), 1.0 / source_ohms)]),
                      self._vector([(self.nodes.index(output), 1.0)])]
        owners, densities, windows = [None, None], [0.0, 0.0], [None, None]
        for name, a, b, ohms, kelvin in self.resistors:
            if kelvin is not None:
                injections.append(self._vector([(a, 1.0), (b, -1.0)]))
                owners.append(name)
                densities.append(4 * BOLTZMANN * kelvin / ohms)
                windows.append(None)
        for number, (name, _, _, _, ohms, kelvin) in enumerate(self.inductors):
            if kelvin is not None and ohms > 0:
                injections.append(self._vector([(nodes + number, 1.0)]))
                owners.append(name)
                densities.append(4 * BOLTZMANN * kelvin * ohms)
                windows.append(None)
        for number, (name, connected, store, ohms, _, _, kelvin) in enumerate(self.switched):
            if kelvin is None:
                continue
            for node in connected:
                injections.append(self._vector([(node, 1.0), (store, -1.0)]))
                owners.append(name)
                densities.append(4 * BOLTZMANN * kelvin / ohms)
                windows.append(number)
        injections = np.array(injections).T

        # split into stored and algebraic coordinates; the coils always store
        values, basis = np.linalg.eigh(storage[:nodes, :nodes])
        keep = values > 1e-9 * max(values.max(), 1e-30)
        basis = np.block([[basis[:, keep], basis[:, ~keep], np.zeros((nodes, size - nodes))],
                          [np.zeros((size - nodes, nodes)), np.eye(size - nodes)]])
        order = np.r_[np.arange(keep.sum()), nodes + np.arange(size - nodes),
                      keep.sum() + np.arange((~keep).sum())]
        basis = basis[:, order]
        stored = keep.sum() + size - nodes
        held = np.diag(basis.T @ storage @ basis)[:stored]
        probe = basis.T[:, self.nodes.index(output)]

        # one reduced state-space system for each interval, in units of the period
        spans = []
        for low, high, on in self._intervals():
            matrix = conductance.copy()
            for active, (_, connected, store, ohms, _, _, _) in zip(on, self.switched):
                if active:
                    for node in connected:
                        for i, j, sign in ((node, node, 1), (store, store, 1),
                                           (node, store, -1), (store, node, -1)):
                            matrix[i, j] += sign / ohms
            k = basis.T @ matrix @ basis
            kdd, kda = k[:stored, :stored], k[:stored, stored:]
            kad, kaa = k[stored:, :stored], k[stored:, stored:]
            mapped = basis.T @ injections
            try:
                solve_a = np.linalg.solve(kaa, np.hstack([kad, mapped[stored:]]))
            except np.linalg.LinAlgError:
                raise MeasurementError("a node without storage has no resistive path") from None
            state = -(kdd - kda @ solve_a[:, :stored]) / held[:, None] * period
            drive = (mapped[:stored] - kda @ solve_a[:, stored:]) / held[:, None]
            read = probe[:stored] - probe[stored:] @ solve_a[:, :stored]
            direct = probe[stored:] @ solve_a[:, stored:]
            spans.append((low, high, on, state, drive, read, direct))

        # periodic adjoint, backwards across the intervals
        augmented = []
        for low, high, on, state, drive, read, direct in spans:
            block = np.zeros((stored + 1, stored + 1), complex)
            block[:stored, :stored] = state.T - 1j * omega * np.eye(stored)
            block[:stored, stored] = read
            augmented.append(block)
        steps = [expm(block * (high - low)) for block, (low, high, *_) in zip(augmented, spans)]
        sweep, offset = np.eye(stored, dtype=complex), np.zeros(stored, complex)
        for step in reversed(steps):
            sweep, offset = step[:stored, :stored] @ sweep, step[:stored, :stored] @ offset + step[:stored, stored]
        try:
            adjoint = np.linalg.solve(np.eye(stored) - sweep, offset)
        except np.linalg.LinAlgError:
            raise MeasurementError("the periodic steady state is singular") from None

        # each injection's sensitivity, integrated over the period by Gauss-Legendre
        abscissae, weights = np.polynomial.legendre.leggauss(nodes_per_interval)
        mean = np.zeros(injections.shape[1], complex)
        power = np.zeros(injections.shape[1])
        ends = [adjoint]
        for step in reversed(steps[1:]):
            ends.append(step[:stored, :stored] @ ends[-1] + step[:stored, stored])
        ends = ends[::-1]
        for (low, high, on, state, drive, read, direct), block, end in zip(spans, augmented, ends):
            span = high - low
            back = (abscissae + 1) / 2 * span
            flows = expm(block[None] * back[:, None, None])
            values = flows[:, :stored, :stored] @ end + flows[:, :stored, stored]
            sensitivity = direct[None, :] + period * values @ drive
            active = np.array([window is None or on[window] for window in windows])
            sensitivity = sensitivity * active
            scale = weights * span / 2
            mean += scale @ sensitivity
            power += scale @ np.abs(sensitivity) ** 2

        noise, direct = {}, {}
        for owner, density, value, average in zip(owners, densities, power, mean):
            if owner is not None:
                noise[owner] = noise.get(owner, 0.0) + density * value
                direct[owner] = direct.get(owner, 0.0) + density * abs(average) ** 2
        return Solution(gain=mean[0], output_impedance=mean[1], noise=noise, direct=direct)


def noise_factor(solution, source, load=None):
    """IEEE noise factor: all output noise over the source's share at the signal frequency.

    The source element must be at the reference temperature. The load's own
    noise at the signal frequency belongs to the next stage and is left out,
    but what the switches fold onto the output from its noise at the clock
    harmonics is the filter's. Without that part a passive ladder would show
    less noise than its available loss.
    """
    total = sum(solution.noise.values())
    if load is not None:
        total -= solution.direct[load]
    return total / solution.direct[source]


def available_gain(solution, source_ohms, load_ohms):
    """Available power at the output over the source's available power."""
    output = 1.0 / (1.0 / solution.output_impedance - 1.0 / load_ohms)
    open_circuit = solution.gain * (output + load_ohms) / load_ohms
    return abs(open_circuit) ** 2 / output.real * source_ohms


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
    width: float   # each switch's on-time at half swing (s)
    delay: float   # two-port phases after the shunt phases (s)


@dataclass
class LadderResult:
    factor: float
    s21: complex
    available_gain: float


def ladder_network(ladder, switched=True):
    """The filter with N-path sections or with their linear equivalents."""
    net = Network(ladder.f0)
    hot = ladder.kelvin

    net.resistor("source", "rf_in", None, ladder.r0, REFERENCE_KELVIN)
    net.resistor("load", "rf_out", None, ladder.r0, REFERENCE_KELVIN)

    net.capacitor("ct1", "rf_in", "t1", ladder.ct)
    net.inductor("coil1", "t1", None, ladder.lt, ladder.rcoil, hot)
    net.capacitor("ct2", "t1", "a", ladder.ct)
    net.resistor("bias_a", "a", None, ladder.rbias, hot)
    net.resistor("bias_b", "b", None, ladder.rbias, hot)
    net.capacitor("ct3", "b", "t2", ladder.ct)
    net.inductor("coil2", "t2", None, ladder.lt, ladder.rcoil, hot)
    net.capacitor("ct4", "t2", "rf_out", ladder.ct)

    if switched:
        step = 1.0 / (ladder.f0 * ladder.paths)
        for k in range(ladder.paths):
            net.switched_capacitor(f"in{k}", ["rf_in"], ladder.c1, ladder.ron_oneport,
                                   k * step, ladder.width, hot)
            net.switched_capacitor(f"mid{k}", ["a", "b"], ladder.c2, ladder.ron_twoport,
                                   k * step + ladder.delay, ladder.width, hot)
            net.switched_capacitor(f"out{k}", ["rf_out"], ladder.c1, ladder.ron_oneport,
                                   k * step, ladder.width, hot)
        return net

    sections = (
        ("in", ["rf_in"], ladder.c1, ladder.ron_oneport, ladder.r0 / 2),
        ("mid", ["a", "b"], ladder.c2, ladder.ron_twoport, ladder.z0 ** 2 / ladder.r0),
        ("out", ["rf_out"], ladder.c1, ladder.ron_oneport, ladder.r0 / 2),
    )
    for name, ports, farads, ohms, termination in sections:
        section_equivalent(net, name, ports, farads, ohms, termination, ladder.paths, hot)
    return net


def section_equivalent(net, name, ports, farads, ohms, termination, paths, kelvin):
    """Linear equivalent of an N-path section with full-width phases at the clock.

    Each port reaches a parallel tank of N C / 2 through one switch. The
    capacitor staircase drives its harmonics (kN +- 1) f0 through the
    switches into the terminations, a loop of (termination + switch) over
    the number of ports. That costs 1/sinc^2(pi/N) - 1 of the loop's
    conductance, a shunt that is exact when every port sees the resistive
    termination at every harmonic. Gaps between phases and a two-port delay
    are not in this equivalent, only in the switched network.
    """
    fold = fold_ratio(paths)
    equivalent = paths * farads / 2
    centre = f"{name}_tank"
    for port in ports:
        net.resistor(f"{name}_switch_{port}", port, centre, ohms, kelvin)
    net.capacitor(f"{name}_c", centre, None, equivalent)
    net.inductor(f"{name}_l", centre, None, 1 / ((2 * np.pi * net.clock) ** 2 * equivalent))
    loop = (termination + ohms) / len(ports)
    net.resistor(f"{name}_harmonic", centre, None, loop / fold, kelvin)


def ladder_noise(ladder, switched=True, offset_hz=1e3, nodes_per_interval=QUADRATURE):
    """Noise factor, S21 and available gain of the ladder at f0 + offset."""
    net = ladder_network(ladder, switched)
    solution = net.solve("rf_in", ladder.r0, "rf_out", offset_hz, nodes_per_interval)
    return LadderResult(factor=noise_factor(solution, "source", "load"),
                        s21=2 * solution.gain,
                        available_gain=available_gain(solution, ladder.r0, ladder.r0))


# ---------------------------------------------------------------- ideal-switch transient
def deck_parameters(text):
    """Numeric .param values of a deck, by name."""
    values = {}
    for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, flags=re.M):
        values[name] = float(value)
    return values


def transient_loss(data_path, deck_path):
    """S21 loss of ladder_ideal.sp's tone over its window, from its wrdata file."""
    values = deck_parameters(Path(deck_path).read_text())
    missing = [name for name in ("ftone", "settle", "window") if name not in values]
    if missing:
        raise MeasurementError(f"{deck_path}: no numeric .param {', '.join(missing)}")
    data = read_wrdata(data_path, ["time", "v(src)", "v(rf_out)"])
    start, stop = values["settle"], values["settle"] + values["window"]
    source = tone_phasor(data["time"], data["v(src)"], values["ftone"], start, stop)
    output = tone_phasor(data["time"], data["v(rf_out)"], values["ftone"], start, stop)
    return -20 * np.log10(abs(2 * output / source))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m ankaline_meas.npath ladder_ideal.txt ladder_ideal.sp", file=sys.stderr)
        return 2
    try:
        loss = transient_loss(*argv)
    except MeasurementError as error:
        print(f"npath: {error}", file=sys.stderr)
        return 1
    print(f"loss_db = {loss:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
