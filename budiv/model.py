from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.linalg import expm

REFERENCE_HZ = 25e6
BAND_HZ = ((250e6, 400e6), (400e6, 800e6))
UNITS = 6
# substep of the event-timed loop, a fifth of an 800 MHz period
SUBSTEP = 0.25e-9
GAUSS_NODES, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(3)


class ModelError(ValueError):
    pass


# DECODE

def unit_count(ratio, band):
    """Filter units in use, as the control logic decodes them from the clamped ratio and the band."""
    return 6 if band else 3


def band_ratios(band, reference_hz=REFERENCE_HZ):
    """Every ratio whose output frequency lies in the band."""
    low, high = BAND_HZ[band]
    return [n for n in range(2, 64) if low <= n * reference_hz <= high]


# PARAMETERS

@dataclass
class Unit:
    """One filter unit. A fixed unit has no switches, so its bottom plates sit at vss. A switched unit's plates
    reach vss through r_switch while in use, and through r_off, the switch's leakage, while unused."""
    r: float
    c1: float
    c2: float
    r_switch1: float = 0.0
    r_switch2: float = 0.0
    c_bottom1: float = 0.0
    c_bottom2: float = 0.0
    r_off1: float = np.inf
    r_off2: float = np.inf


@dataclass
class Filter:
    fixed: Unit
    switched: Unit
    c_vctrl: float
    total: int = UNITS


@dataclass
class Pump:
    control: np.ndarray
    up: np.ndarray
    down: np.ndarray
    idle: float
    net_charge: float
    reset: float

    def __post_init__(self):
        self.control, self.up, self.down = (np.asarray(x, float) for x in (self.control, self.up, self.down))
        if not self.control.shape == self.up.shape == self.down.shape or self.control.size < 2 \
                or np.any(np.diff(self.control) <= 0):
            raise ModelError("pump currents need two or more rising control levels, each with an up and a down current")
        if not all(np.all(np.isfinite(x)) for x in (self.up, self.down, self.idle, self.net_charge, self.reset)) \
                or self.reset < 0:
            raise ModelError("pump figure missing or not finite")

    def currents(self, v):
        return float(np.interp(v, self.control, self.up)), float(np.interp(v, self.control, self.down))

    def mean_current(self, v):
        up, down = self.currents(v)
        return 0.5 * (up + down)


@dataclass
class Vco:
    control: np.ndarray
    frequency: np.ndarray
    start: float = 0.0
    frame_phase: float = 0.0
    curve: object = field(init=False, repr=False)

    def __post_init__(self):
        self.control = np.asarray(self.control, float)
        self.frequency = np.asarray(self.frequency, float)
        order = np.argsort(self.control)
        self.control, self.frequency = self.control[order], self.frequency[order]
        if self.control.size < 3 or not np.all(np.isfinite(self.frequency)) or np.any(np.diff(self.control) <= 0) \
                or self.frequency[-1] <= self.frequency[0] or self.frequency[0] <= 0:
            raise ModelError("the VCO curve needs three or more points of rising frequency")
        # Below its knee the ring runs on its floor current, where a measured point can lie a little under the
        # one before it. The curve is taken flat there, rising by 1 Hz a point so that it stays one to one.
        floor = np.maximum.accumulate(self.frequency)
        self.frequency = floor + np.cumsum(np.r_[0.0, np.diff(floor) <= 0])
        self.curve = PchipInterpolator(self.control, self.frequency, extrapolate=False)
        self.slopes = self.curve.derivative()(self.control[[0, -1]])

    def __call__(self, v):
        """Frequency at control v, straight beyond the measured ends with their slopes, never below a tenth of the lowest point."""
        v = np.asarray(v, float)
        low, high = self.control[0], self.control[-1]
        inside = self.curve(np.clip(v, low, high))
        below = self.frequency[0] + self.slopes[0] * (v - low)
        above = self.frequency[-1] + self.slopes[1] * (v - high)
        value = np.where(v < low, below, np.where(v > high, above, inside))
        return np.maximum(value, 0.1 * self.frequency[0])

    def lock_point(self, target):
        """Control voltage for target and the slope there."""
        if not self.frequency[0] <= target <= self.frequency[-1]:
            raise ModelError(f"{target / 1e6:.1f} MHz lies outside the curve, {self.frequency[0] / 1e6:.1f} "
                             f"to {self.frequency[-1] / 1e6:.1f} MHz")
        low, high = self.control[0], self.control[-1]
        for _ in range(60):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if self.curve(middle) < target else (low, middle)
        vlock = 0.5 * (low + high)
        return float(vlock), float(self.curve.derivative()(vlock))


@dataclass
class Noise:
    """Spectra from .noise: the converter's input-referred noise at vctrl and the pump's output noise
    current with both switches on, which flows only for `duty` of each reference cycle."""
    frequency: np.ndarray
    vco_input: np.ndarray
    pump_output: np.ndarray
    pump_duty: float


@dataclass
class Parameters:
    pump: Pump
    vco: Vco
    filter: Filter
    preset: float
    noise: Noise = None


# FILTER NETWORK

@dataclass
class Network:
    """Nodal capacitance and conductance matrices of the filter with u units in use. Node 0 is vctrl."""
    capacitance: np.ndarray
    conductance: np.ndarray
    tops: list
    bottoms: list

    def impedance(self, s):
        """Impedance seen by the pump at vctrl."""
        s = np.atleast_1d(np.asarray(s, complex))
        unit = np.zeros(self.capacitance.shape[0])
        unit[0] = 1.0
        return np.array([np.linalg.solve(x * self.capacitance + self.conductance, unit)[0] for x in s])


def network(filter, units):
    """The filter as a linear network: every unit has R from vctrl to its own vz, C1 from vz to its bottom
    plate and C2 from vctrl to its bottom plate. A fixed unit's plates are vss. A switched unit's plates
    reach vss through their switches, in use or off, and through their capacitance to the substrate. A plate
    with no leakage floats, so its capacitor acts in series with the plate's capacitance."""
    if not 2 <= units <= filter.total:
        raise ModelError(f"{units} units in use, outside 2 to {filter.total}")
    capacitors, resistors, tops, bottoms = [(0, None, filter.c_vctrl)], [], [], []
    nodes = 1
    for k in range(filter.total):
        unit = filter.fixed if k < 2 else filter.switched
        vz = nodes
        nodes += 1
        tops.append(vz)
        resistors.append((0, vz, unit.r))
        plates = ((vz, unit.c1, unit.r_switch1, unit.c_bottom1, unit.r_off1),
                  (0, unit.c2, unit.r_switch2, unit.c_bottom2, unit.r_off2))
        for top, c, r_switch, c_bottom, r_off in plates:
            r_plate = r_switch if k < units else r_off
            if k < 2:
                capacitors.append((top, None, c))
            elif not c_bottom > 0:
                raise ModelError("a switched unit needs its plates' capacitance to the substrate")
            elif np.isinf(r_plate):
                capacitors.append((top, None, c * c_bottom / (c + c_bottom)))
            else:
                bottom = nodes
                nodes += 1
                bottoms.append(bottom)
                capacitors += [(top, bottom, c), (bottom, None, c_bottom)]
                resistors.append((bottom, None, r_plate))

    capacitance, conductance = np.zeros((nodes, nodes)), np.zeros((nodes, nodes))
    for matrix, branches in ((capacitance, capacitors), (conductance, [(a, b, 1.0 / r) for a, b, r in resistors])):
        for a, b, value in branches:
            if not value > 0 or not np.isfinite(value):
                raise ModelError(f"filter element of value {value:g}")
            matrix[a, a] += value
            if b is not None:
                matrix[b, b] += value
                matrix[a, b] -= value
                matrix[b, a] -= value
    return Network(capacitance, conductance, tops, bottoms)


class Modes:
    """The network in its decay modes. With y = C^(1/2) x the nodal equation C x' = -G x + e0 i becomes
    y' = -M y + C^(-1/2) e0 i with M symmetric, so every mode relaxes on its own, exactly."""

    def __init__(self, net):
        root = np.linalg.cholesky(net.capacitance)
        inverse = np.linalg.inv(root)
        rates, vectors = np.linalg.eigh(inverse @ net.conductance @ inverse.T)
        rates[np.abs(rates) < 1e-9 * np.abs(rates).max()] = 0.0
        self.rates = rates
        self.to_nodes = inverse.T @ vectors
        self.from_nodes = vectors.T @ root.T
        self.injection = self.from_nodes @ np.linalg.solve(net.capacitance, np.eye(net.capacitance.shape[0])[0])
        self.vctrl = self.to_nodes[0]

    def step(self, modes, current, h):
        """Modal state after h with a constant current into vctrl."""
        decay = np.exp(-self.rates * h)
        gain = np.where(self.rates > 0, -np.expm1(-self.rates * h) / np.where(self.rates > 0, self.rates, 1.0), h)
        return decay * modes + gain * self.injection * current

    def voltages(self, modes):
        return self.to_nodes @ modes

    def state(self, voltages):
        return self.from_nodes @ np.asarray(voltages, float)


# DISCRETE-TIME LOOP

class DiscreteLoop:
    """The sampled loop of Hein and Scott (IEEE Transactions on Circuits and Systems, 1988). A pump charge
    Icp e at a reference edge moves the frame phase through the filter and the VCO, and the loop gain is
    that response sampled at every later reference edge:

        h(t) = Icp Kvco Tref / N * integral of z(t) from 0 to t,   L(z) = sum over k >= 1 of h(k Tref) z^-k

    where z(t) is the filter's impulse response at vctrl. The state-space form below is exact."""

    def __init__(self, net, icp, kvco, ratio, reference_hz=REFERENCE_HZ):
        self.net, self.icp, self.kvco, self.ratio = net, icp, kvco, ratio
        self.period = 1.0 / reference_hz
        n = net.capacitance.shape[0]
        system = np.zeros((n + 1, n + 1))
        system[:n, :n] = -np.linalg.solve(net.capacitance, net.conductance)
        system[n, 0] = 1.0
        self.transition = expm(system * self.period)
        kick = np.zeros(n + 1)
        kick[:n] = np.linalg.solve(net.capacitance, np.eye(n)[0])
        self.input = self.transition @ kick
        self.output = np.zeros(n + 1)
        self.output[n] = 1.0
        self.gain = icp * kvco * self.period / ratio

    def __call__(self, z):
        """L(z), the frame edge's advance over the error that made it."""
        z = np.atleast_1d(np.asarray(z, complex))
        eye = np.eye(self.transition.shape[0])
        return np.array([self.gain * self.output @ np.linalg.solve(x * eye - self.transition, self.input) for x in z])

    def response(self, frequency):
        return self(np.exp(2j * np.pi * np.asarray(frequency, float) * self.period))

    def half_rate_gain(self):
        """|L(-1)|, the gain at half the reference frequency."""
        return float(abs(self(-1.0)[0]))

    def poles(self):
        """Closed-loop poles, from x[k+1] = (Phi - gain B C) x[k]."""
        closed = self.transition - self.gain * np.outer(self.input, self.output)
        return np.linalg.eigvals(closed)

    def margin(self, points=4000):
        """Phase margin in degrees and crossover in Hz. With no crossover below half the reference frequency
        the margin is zero or less, read where the phase is exactly -180 degrees."""
        nyquist = 0.5 / self.period
        frequency = np.logspace(np.log10(nyquist) - 6, np.log10(nyquist), points)
        gain = self.response(frequency)
        phase = np.unwrap(np.angle(gain))
        phase -= 2 * np.pi * np.round((phase[0] + np.pi) / (2 * np.pi))
        magnitude = np.abs(gain)
        if magnitude[0] < 1:
            raise ModelError("loop gain under 1 at the lowest frequency")
        # a type-2 loop starts at -180 degrees, and a pump of the wrong sign at 0
        if gain[0].real > 0:
            raise ModelError("the loop's feedback is positive")
        above = np.nonzero(magnitude < 1)[0]
        if above.size == 0:
            return 180.0 + float(np.degrees(phase[-1])), nyquist
        k = above[0]
        crossover = _refine(lambda f: abs(self.response([f])[0]) - 1, frequency[k - 1], frequency[k])
        angle = np.angle(self.response([crossover])[0])
        angle -= 2 * np.pi * np.round((angle - phase[k]) / (2 * np.pi))
        return 180.0 + float(np.degrees(angle)), crossover


def _refine(function, low, high):
    """Root by bisection in log frequency."""
    f_low = function(low)
    for _ in range(60):
        middle = np.sqrt(low * high)
        f_middle = function(middle)
        if np.sign(f_middle) == np.sign(f_low):
            low, f_low = middle, f_middle
        else:
            high = middle
    return float(np.sqrt(low * high))


def continuous_margin(net, icp, kvco, ratio, reference_hz=REFERENCE_HZ, delay=True, points=4000):
    """Phase margin of L(s) = Icp Kvco Z(s) / (N s), with e^(-s Tref/2) when delay is set, and its crossover."""
    period = 1.0 / reference_hz

    def loop(f):
        s = 2j * np.pi * np.asarray(f, float)
        value = icp * kvco * net.impedance(s) / (ratio * s)
        return value * np.exp(-s * period / 2) if delay else value

    frequency = np.logspace(np.log10(reference_hz) - 7, np.log10(reference_hz), points)
    magnitude = np.abs(loop(frequency))
    above = np.nonzero(magnitude < 1)[0]
    if magnitude[0] < 1 or above.size == 0:
        raise ModelError("no crossover of the continuous loop below the reference frequency")
    k = above[0]
    crossover = _refine(lambda f: abs(loop([f])[0]) - 1, frequency[k - 1], frequency[k])
    phase = np.unwrap(np.angle(loop(np.append(frequency[:k], crossover))))
    phase -= 2 * np.pi * np.round((phase[0] + np.pi) / (2 * np.pi))
    return 180.0 + float(np.degrees(phase[-1])), crossover


# EVENT-TIMED LOOP

@dataclass
class Start:
    """Start state: first reference and frame rising edges, and node voltages (a scalar puts it on vctrl and on
    every capacitor's top plate, with the bottom plates at vss)."""
    first_reference: float
    first_frame: float
    voltage: object


class EventLoop:
    """Tri-state detector on ref and frame rising edges, the pump's measured currents into the filter
    network, and the VCO's curve. Both detector outputs are cleared `reset` after the second of them rises,
    edges that arrive during the reset are lost, and each reset adds the charge the aligned-edge run shows
    beyond the overlap's mismatch. Between pulses the idle current flows onto vctrl."""

    def __init__(self, parameters, ratio, units, reference_hz=REFERENCE_HZ, substep=SUBSTEP):
        self.p, self.ratio = parameters, ratio
        self.net = network(parameters.filter, units)
        self.modes = Modes(self.net)
        self.period = 1.0 / reference_hz
        self.substep = substep
        self.nodes = self.net.capacitance.shape[0]

    def initial(self, voltage):
        if np.ndim(voltage) == 0:
            voltages = np.zeros(self.nodes)
            voltages[0] = voltage
            voltages[self.net.tops] = voltage
        else:
            voltages = np.asarray(voltage, float)
            if voltages.shape != (self.nodes,):
                raise ModelError(f"{voltages.size} start voltages for {self.nodes} nodes")
        return self.modes.state(voltages)

    def pump_current(self, up, down, v):
        i_up, i_down = self.p.pump.currents(v)
        if up and down:
            return i_up - i_down
        if up:
            return i_up
        if down:
            return -i_down
        return self.p.pump.idle

    def run(self, start, stop, vco_start=None, frame_phase=None):
        """Reference and VCO rising-edge times up to stop. By default the VCO runs from the first frame edge,
        which falls where its phase is a whole number of frame periods. From enable, the VCO starts at
        vco_start and the first frame edge falls frame_phase VCO periods later."""
        pump, vco, modes = self.p.pump, self.p.vco, self.modes
        state = self.initial(start.voltage)
        self.trace = []
        count = int(np.floor((stop - start.first_reference) / self.period)) + 1
        references = start.first_reference + self.period * np.arange(max(count, 0))
        if vco_start is None:
            vco_start, next_frame = start.first_frame, 0.0
        else:
            next_frame = frame_phase
        t = min(start.first_reference, vco_start)
        phase, k_ref = 0.0, 0
        up = down = False
        reset_end = None
        vco_edges = []

        while True:
            # EVENTS DUE NOW
            if reset_end is not None and t >= reset_end:
                i_up, i_down = pump.currents(modes.vctrl @ state)
                extra = pump.net_charge - (i_up - i_down) * pump.reset - pump.idle * (self.period - pump.reset)
                state = state + modes.injection * extra
                self.trace.append((t, modes.vctrl @ state))
                up = down = False
                reset_end = None
            if k_ref < references.size and t >= references[k_ref]:
                k_ref += 1
                if reset_end is None:
                    up = True
                    if down:
                        reset_end = t + pump.reset
            if t >= vco_start and phase >= next_frame:
                # a frame edge that meets the detector in reset or with dn already high is lost
                next_frame += self.ratio
                if reset_end is None and not down:
                    down = True
                    if up:
                        reset_end = t + pump.reset
            if t >= stop:
                break

            # ADVANCE TO THE NEXT EVENT
            event = min(references[k_ref] if k_ref < references.size else np.inf,
                        reset_end if reset_end is not None else np.inf, stop)
            if t < vco_start:
                event = min(event, vco_start)
            while t < event:
                h = min(self.substep, event - t)
                v0 = modes.vctrl @ state
                current = self.pump_current(up, down, v0)
                ends = modes.step(state, current, h)
                if t < vco_start:
                    state, t = ends, t + h
                    continue
                f0, f1 = float(vco(v0)), float(vco(modes.vctrl @ ends))
                inner = np.array([modes.vctrl @ modes.step(state, current, 0.5 * h * (1 + x)) for x in GAUSS_NODES])
                advance = 0.5 * h * float(np.dot(GAUSS_WEIGHTS, vco(inner)))
                cubic = _hermite(phase, phase + advance, f0 * h, f1 * h)
                if phase + advance >= next_frame:
                    fraction = _cubic_root(cubic, next_frame)
                    vco_edges += [t + h * _cubic_root(cubic, n) for n in _integers(phase, next_frame)]
                    state, t, phase = modes.step(state, current, fraction * h), t + fraction * h, next_frame
                    break
                vco_edges += [t + h * _cubic_root(cubic, n) for n in _integers(phase, phase + advance)]
                state, t, phase = ends, t + h, phase + advance
                self.trace.append((t, modes.vctrl @ state))
        self.state = state
        return references[references <= stop], np.array(vco_edges)

def _integers(low, high):
    """Whole numbers n with low < n <= high."""
    return np.arange(np.floor(low) + 1, np.floor(high) + 1)


def _hermite(p0, p1, d0, d1):
    """Coefficients in x from 0 to 1 of the cubic with values p0, p1 and slopes d0, d1."""
    return np.array([p0, d0, 3 * (p1 - p0) - 2 * d0 - d1, 2 * (p0 - p1) + d0 + d1])


def _cubic_root(coefficients, value):
    """x in [0, 1] where the cubic reaches value, by bisection (the phase never falls)."""
    low, high = 0.0, 1.0
    polynomial = np.polynomial.Polynomial(coefficients)
    for _ in range(50):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if polynomial(middle) < value else (low, middle)
    return 0.5 * (low + high)


# FIGURES

def loop_at(parameters, ratio, band, units=None, reference_hz=REFERENCE_HZ):
    """The discrete loop at the lock point of this ratio, with Icp and Kvco there."""
    units = unit_count(ratio, band) if units is None else units
    vlock, kvco = parameters.vco.lock_point(ratio * reference_hz)
    icp = parameters.pump.mean_current(vlock)
    net = network(parameters.filter, units)
    return DiscreteLoop(net, icp, kvco, ratio, reference_hz), vlock


def worst(rows):
    """Least phase margin and largest |L(-1)| of (ratio, margin, gain) rows, each with its ratio."""
    margin = min(rows, key=lambda row: row[1])
    gain = max(rows, key=lambda row: row[2])
    return margin[1], margin[0], gain[2], gain[0]


def band_rows(parameters, band, reference_hz=REFERENCE_HZ):
    """(ratio, phase margin, |L(-1)|) at every ratio of the band, each with its own unit count and lock point."""
    rows = []
    for ratio in band_ratios(band, reference_hz):
        loop, _ = loop_at(parameters, ratio, band, reference_hz=reference_hz)
        rows.append((ratio, loop.margin()[0], loop.half_rate_gain()))
    return rows


def lock_from_enable(parameters, ratio, band, first_reference, settle, reference_hz=REFERENCE_HZ, cycles=110):
    """Time from enable (t = 0) to the end of the first settled window, vctrl and every top plate at the
    preset. settle is the lock bench's settle_cycles."""
    units = unit_count(ratio, band)
    loop = EventLoop(parameters, ratio, units, reference_hz)
    start = Start(first_reference, np.inf, parameters.preset)
    stop = first_reference + cycles / reference_hz
    references, vco_edges = loop.run(start, stop, vco_start=parameters.vco.start,
                                     frame_phase=parameters.vco.frame_phase)
    settled = settle(references, vco_edges, ratio)
    if settled is None:
        return None, references, vco_edges
    return references[0] + settled / reference_hz, references, vco_edges


def locked_figures(parameters, ratio, band, reference_hz=REFERENCE_HZ, cycles=60, last=16, ripple_cycles=8):
    """From a run started at the lock point: the rms deviation of single VCO periods from their mean over the
    last reference cycles, the deterministic part that the pump's pulses put on vctrl once a cycle, and the
    peak-to-peak ripple on vctrl over the last eight cycles, as the lock bench reads it."""
    units = unit_count(ratio, band)
    loop = EventLoop(parameters, ratio, units, reference_hz)
    vlock, _ = parameters.vco.lock_point(ratio * reference_hz)
    references, vco_edges = loop.run(Start(0.0, 0.0, vlock), cycles / reference_hz)
    periods = np.diff(vco_edges[vco_edges >= references[-1 - last]])
    if periods.size < ratio:
        raise ModelError("too few VCO periods in the locked window")
    time, control = np.array(loop.trace).T
    chosen = (time >= references[-1 - ripple_cycles]) & (time <= references[-1])
    return float(np.std(periods)), float(np.ptp(control[chosen]))


def random_period_jitter(noise, net, icp, kvco, ratio, frequency_hz, reference_hz=REFERENCE_HZ):
    """Rms period jitter from frequency noise S_f = Kvco^2 (S_vin + duty |Z|^2 S_icp) |1 / (1 + L)|^2, both
    sources acting at vctrl, with sigma^2 = integral of S_f(f) 4 sin^2(pi f T0) / (2 pi f f0)^2 df."""
    f = np.asarray(noise.frequency, float)
    if f.size < 2 or np.any(np.diff(f) <= 0) or not np.all(np.isfinite(noise.vco_input)) \
            or not np.all(np.isfinite(noise.pump_output)):
        raise ModelError("noise spectra missing or not finite")
    s = 2j * np.pi * f
    z = net.impedance(s)
    open_loop = icp * kvco * z / (ratio * s) * np.exp(-s / (2 * reference_hz))
    control = noise.vco_input + noise.pump_duty * np.abs(z) ** 2 * noise.pump_output
    frequency_noise = kvco ** 2 * control / np.abs(1 + open_loop) ** 2
    period = 1.0 / frequency_hz
    integrand = frequency_noise * 4 * np.sin(np.pi * f * period) ** 2 / (2 * np.pi * f * frequency_hz) ** 2
    return float(np.sqrt(np.trapezoid(integrand, f)))
