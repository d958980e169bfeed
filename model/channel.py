"""Differential RLGC channel: per-unit-length fit, numpy S21 and the ngspice ladder."""

import functools
import math
from dataclasses import dataclass

import numpy as np

LIGHT_SPEED = 299_792_458.0


@dataclass(frozen=True)
class ChannelParameters:
    """One leg of the pair, odd mode, uncoupled. Lengths in metres, per-unit-length values per metre.

    The defaults describe 1 m of 100 um wide, 17.5 um thick (half-ounce) copper stripline in
    FR4-class laminate, with two connectors 5 cm in from each end.
    """

    length: float = 1.0
    impedance: float = 50.0
    permittivity: float = 4.0
    loss_tangent: float = 0.02
    # 1 / (5.8e7 S/m x 100 um x 17.5 um)
    dc_resistance: float = 9.9
    # skin term at reference_frequency. Smooth copper gives Rs/w = 83 ohm/m for a 100 um strip,
    # and we take foil roughness as x1.34, the value that puts the loss at 14 dB at 1 GHz.
    skin_resistance: float = 111.2
    reference_frequency: float = 1e9
    connector_inductance: float = 0.3e-9
    connector_capacitance: float = 0.35e-12
    connector_inset: float = 0.05
    max_segment_delay: float = 20e-12
    # The loss networks repeat every 120 ps, which leaves a notch near 4.2 GHz, far above
    # the band the lane uses. Longer groups bring it down toward 2 GHz.
    segments_per_loss: int = 6
    fit_low: float = 10e6
    fit_high: float = 5e9
    skin_branches: int = 5
    dielectric_branches: int = 5
    # end poles as multiples of fit_low and fit_high, picked from a scan for the least fit error
    skin_pole_span: tuple = (0.4, 0.7)
    dielectric_pole_span: tuple = (0.8, 1.2)
    fit_iterations: int = 30

    @property
    def delay_per_length(self):
        return math.sqrt(self.permittivity) / LIGHT_SPEED

    @property
    def inductance(self):
        return self.impedance * self.delay_per_length

    @property
    def capacitance(self):
        return self.delay_per_length / self.impedance


# The lane's channels: the specification's 1 m and the long-reach run of the same stripline,
# connectors and pads. The long-reach length is the longest that leaves 15 mV at an estimated
# 1e-12 at the worst corner (benches/reach.py).
CHANNEL_LENGTHS_M = {"spec": 1.0, "long": 2.0}


def named_channel(name):
    """ChannelParameters of one of the lane's channels, by name ("spec" or "long")."""
    if name not in CHANNEL_LENGTHS_M:
        raise ValueError(f"no channel named {name!r}; the lane's channels are {', '.join(CHANNEL_LENGTHS_M)}")
    return ChannelParameters(length=CHANNEL_LENGTHS_M[name])


@dataclass(frozen=True)
class SeriesStage:
    resistance: float
    inductance: float
    branches: tuple = ()  # (r, l) pairs, each r parallel to l, all in series

    def impedance(self, omega):
        z = self.resistance + 1j * omega * self.inductance
        for r, l in self.branches:
            jwl = 1j * omega * l
            z = z + r * jwl / (r + jwl)
        return z


@dataclass(frozen=True)
class ShuntStage:
    capacitance: float
    branches: tuple = ()  # (r, c) pairs, each r in series with c, all to ground

    def admittance(self, omega):
        y = 1j * omega * self.capacitance
        for r, c in self.branches:
            jwc = 1j * omega * c
            y = y + jwc / (1 + jwc * r)
        return y


# Foster fits

def _fit_poles(params, count, span):
    return np.geomspace(params.fit_low * span[0], params.fit_high * span[1], count)


def _fit_amplitudes(params, poles, target):
    """Amplitudes a_k of sum a_k x^2/(1+x^2), x = f/pole_k, matching target(f) in band.

    Plain least squares leaves its worst error at the band edges, so we reweight by the
    error a fixed number of times (Lawson) to get close to the minimax fit.
    """
    frequency = np.geomspace(params.fit_low, params.fit_high, 301)
    x = frequency[:, None] / poles[None, :]
    matrix = (x**2 / (1 + x**2)) / target(frequency)[:, None]
    weight = np.ones_like(frequency)
    for _ in range(params.fit_iterations):
        root = np.sqrt(weight)
        amplitudes, *_ = np.linalg.lstsq(matrix * root[:, None], root, rcond=None)
        weight = weight * np.abs(matrix @ amplitudes - 1)
        weight = weight / weight.sum()
    if np.any(amplitudes <= 0):
        raise ValueError("fit gave a non-positive branch; move the poles or the band")
    return amplitudes


@functools.lru_cache(maxsize=None)
def skin_branches(params):
    """(R, L) per metre of each parallel R-L cell, fitted to skin_resistance * sqrt(f/f0)."""
    poles = _fit_poles(params, params.skin_branches, params.skin_pole_span)
    resistance = _fit_amplitudes(
        params, poles, lambda f: params.skin_resistance * np.sqrt(f / params.reference_frequency))
    return tuple((r, r / (2 * math.pi * pole)) for r, pole in zip(resistance, poles))


@functools.lru_cache(maxsize=None)
def dielectric_branches(params):
    """(R in ohm m, C per metre) of each series R-C branch, fitted to G = 2 pi f C tan(delta)."""
    poles = _fit_poles(params, params.dielectric_branches, params.dielectric_pole_span)
    slope = 2 * math.pi * params.capacitance * params.loss_tangent
    conductance = _fit_amplitudes(params, poles, lambda f: slope * f)
    return tuple((1 / g, g / (2 * math.pi * pole)) for g, pole in zip(conductance, poles))


@functools.lru_cache(maxsize=None)
def high_frequency_capacitance(params):
    """Shunt C per metre left beside the branches so that the line's C is nominal at f0.

    The branches hold a little capacitance of their own below their poles, which would
    otherwise pull the impedance below 50 ohm in band.
    """
    omega = 2 * math.pi * params.reference_frequency
    branch = sum(c / (1 + (omega * r * c) ** 2) for r, c in dielectric_branches(params))
    return params.capacitance - branch


@functools.lru_cache(maxsize=None)
def series_inductance(params):
    """Series L per metre beside the skin cells so that the line's L is nominal at f0.

    The line's L holds the skin term's internal inductance, skin_resistance / omega. The cells
    give less of it than that because the fit follows only their resistance and stops at
    fit_high, and the shortfall would make the ladder about 40 ps early over the metre.
    """
    omega = 2 * math.pi * params.reference_frequency
    cells = sum(l / (1 + (omega * l / r) ** 2) for r, l in skin_branches(params))
    return params.inductance + params.skin_resistance / omega - cells


# ladder

def section_lengths(params):
    inner = params.length - 2 * params.connector_inset
    if params.connector_inset <= 0 or inner <= 0:
        raise ValueError("connectors must sit inside the line")
    return (params.connector_inset, inner, params.connector_inset)


def segment_count(params, length):
    """Segments for a section, a whole number of loss groups, each no longer than max_segment_delay.

    A lossy T-section ladder attenuates like the line times 1/sqrt(1 - (pi f td)^2). At 20 ps
    that is 0.8% more loss than the continuous line at 2 GHz and 1.8% at 3 GHz. A segment
    without loss networks is one L and one C, so short segments cost little.
    """
    spacing = params.segments_per_loss
    if spacing < 1:
        raise ValueError("segments_per_loss must be at least 1")
    groups = math.ceil(length * params.delay_per_length / (spacing * params.max_segment_delay))
    return groups * spacing


def _series(params, length, loss_length):
    return SeriesStage(params.dc_resistance * loss_length, series_inductance(params) * length,
                       tuple((r * loss_length, l * loss_length) for r, l in skin_branches(params))
                       if loss_length else ())


def _shunt(params, length, loss_length):
    return ShuntStage(high_frequency_capacitance(params) * length,
                      tuple((r / loss_length, c * loss_length) for r, c in dielectric_branches(params))
                      if loss_length else ())


def ladder(params):
    """Stages from input to output of one leg, exactly as the netlist writes them.

    The L-C backbone has a stage every segment, while the skin cells and dielectric branches of
    each group of segments_per_loss segments are lumped into one series and one shunt stage near
    the group's centre. Those networks hold most of the elements, so sharing them is what makes
    the transient cheap. With segments_per_loss = 1 every segment carries its own loss.
    """
    connector = [SeriesStage(0.0, params.connector_inductance),
                 ShuntStage(params.connector_capacitance),
                 SeriesStage(0.0, params.connector_inductance)]
    spacing = params.segments_per_loss
    middle = spacing // 2

    # The series stage at position p sits p segments into the section and the shunt stage after
    # it at p + 1/2, so taking p = middle (mod spacing) puts both loss stages of a group within
    # half a segment of its centre, and never on the half stages at the section ends.
    def series(position, length):
        lossy = position % spacing == middle
        return _series(params, length, length * spacing if lossy else 0.0)

    def shunt(position, length):
        lossy = position % spacing == middle
        return _shunt(params, length, length * spacing if lossy else 0.0)

    stages = []
    for index, length in enumerate(section_lengths(params)):
        if index:
            stages += connector
        count = segment_count(params, length)
        step = length / count
        stages.append(series(0, step / 2))
        for segment in range(count):
            stages.append(shunt(segment, step))
            stages.append(series(segment + 1, step if segment < count - 1 else step / 2))
    return stages


def _abcd_s21(matrices, source, load, log_scale=0.0):
    a, b, c, d = matrices
    denominator = a * load + b + c * source * load + d * source
    return 2 * math.sqrt(source * load) / denominator * np.exp(-log_scale)


def cascade(params, frequency, source=50.0, load=50.0, load_capacitance=0.0):
    """The ladder's ABCD cascade of one leg, as (a, b, c, d) scaled down together, and the log of
    that scale. load_capacitance adds a shunt C at the far end, for the receiver's pads."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    one, zero = np.ones_like(omega, dtype=complex), np.zeros_like(omega, dtype=complex)
    a, b, c, d = one, zero, zero, one
    log_scale = np.zeros_like(omega)
    stages = ladder(params) + ([ShuntStage(load_capacitance)] if load_capacitance else [])
    for stage in stages:
        if isinstance(stage, SeriesStage):
            z = stage.impedance(omega)
            b, d = a * z + b, c * z + d
        else:
            y = stage.admittance(omega)
            a, c = a + b * y, c + d * y

        # Far above the ladder's cutoff the entries grow by orders of magnitude a stage,
        # so we renormalise every stage and carry the scale as a logarithm.
        scale = np.maximum.reduce([abs(a), abs(b) / load, abs(c) * source, abs(d)])
        a, b, c, d = a / scale, b / scale, c / scale, d / scale
        log_scale = log_scale + np.log(scale)
    return (a, b, c, d), log_scale


def s21(params, frequency, source=50.0, load=50.0, load_capacitance=0.0):
    """S21 of one leg (equal to the differential S21 of the pair) from the ladder's ABCD cascade.

    load_capacitance adds a shunt C at the far end, for the receiver's pads.
    """
    matrices, log_scale = cascade(params, frequency, source, load, load_capacitance)
    return _abcd_s21(matrices, source, load, log_scale)


def insertion_loss_db(params, frequency, **options):
    return -20 * np.log10(np.abs(s21(params, frequency, **options)))


# per unit length, ladder and ideal line

def ladder_per_length(params, frequency):
    """(R, L, G, C) per metre of the line segments (connectors left out)."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    z = _series(params, 1.0, 1.0).impedance(omega)
    y = _shunt(params, 1.0, 1.0).admittance(omega)
    return z.real, z.imag / omega, y.real, y.imag / omega


def ideal_per_length(params, frequency):
    """(R, L, G, C) per metre of the continuous line: true sqrt(f) skin term with its internal
    inductance, and G proportional to f at constant C."""
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * math.pi * frequency
    skin = params.skin_resistance * np.sqrt(frequency / params.reference_frequency)
    resistance = params.dc_resistance + skin
    inductance = params.inductance + skin / omega
    conductance = omega * params.capacitance * params.loss_tangent
    capacitance = np.full_like(frequency, params.capacitance)
    return resistance, inductance, conductance, capacitance


def ideal_s21(params, frequency, source=50.0, load=50.0):
    """S21 of the continuous line with the same lumped connectors."""
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * math.pi * frequency
    resistance, inductance, conductance, capacitance = ideal_per_length(params, frequency)
    z = resistance + 1j * omega * inductance
    y = conductance + 1j * omega * capacitance
    gamma = np.sqrt(z * y)
    characteristic = np.sqrt(z / y)

    def line(length):
        cosh, sinh = np.cosh(gamma * length), np.sinh(gamma * length)
        return cosh, characteristic * sinh, sinh / characteristic, cosh

    def series(impedance):
        one, zero = np.ones_like(omega, dtype=complex), np.zeros_like(omega, dtype=complex)
        return one, impedance, zero, one

    def shunt(admittance):
        one, zero = np.ones_like(omega, dtype=complex), np.zeros_like(omega, dtype=complex)
        return one, zero, admittance, one

    def cascade(first, second):
        a1, b1, c1, d1 = first
        a2, b2, c2, d2 = second
        return a1 * a2 + b1 * c2, a1 * b2 + b1 * d2, c1 * a2 + d1 * c2, c1 * b2 + d1 * d2

    jwl = 1j * omega * params.connector_inductance
    connector = cascade(cascade(series(jwl), shunt(1j * omega * params.connector_capacitance)),
                        series(jwl))
    inset, inner, _ = section_lengths(params)
    total = cascade(cascade(cascade(cascade(line(inset), connector), line(inner)), connector),
                    line(inset))
    return _abcd_s21(total, source, load)


# netlist

def _value(number):
    return f"{number:.7g}"


def subcircuit(params):
    """ngspice text of `.subckt channel inp inn outp outn gnd`, R, L and C elements only."""
    stages = ladder(params)
    last_series = max(i for i, stage in enumerate(stages) if isinstance(stage, SeriesStage))
    lines = ["* channel ladder written by lane/make_channel.py, do not edit"]
    lines += [f"* {name} = {getattr(params, name)}" for name in params.__dataclass_fields__]
    lines += [f"* {len(stages)} stages a leg", ".subckt channel inp inn outp outn gnd"]

    for leg, start, end in (("p", "inp", "outp"), ("n", "inn", "outn")):
        lines.append(f"* leg {leg}")
        node = start
        for index, stage in enumerate(stages):
            tag = f"{leg}{index}"
            if isinstance(stage, ShuntStage):
                lines.append(f"c{tag} {node} gnd {_value(stage.capacitance)}")
                for k, (r, c) in enumerate(stage.branches):
                    lines.append(f"r{tag}d{k} {node} {tag}d{k} {_value(r)}")
                    lines.append(f"c{tag}d{k} {tag}d{k} gnd {_value(c)}")
                continue

            after = end if index == last_series else f"{tag}o"
            parts = [("r", stage.resistance)] if stage.resistance else []
            parts.append(("l", stage.inductance))
            parts += [("rl", branch) for branch in stage.branches]
            here = node
            for k, (kind, value) in enumerate(parts):
                there = after if k == len(parts) - 1 else f"{tag}s{k}"
                if kind == "rl":
                    lines.append(f"r{tag}s{k} {here} {there} {_value(value[0])}")
                    lines.append(f"l{tag}s{k} {here} {there} {_value(value[1])}")
                else:
                    lines.append(f"{kind}{tag}s{k} {here} {there} {_value(value)}")
                here = there
            node = after

    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


def write_subcircuit(params, path):
    with open(path, "w") as handle:
        handle.write(subcircuit(params))
