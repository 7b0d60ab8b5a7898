# ============================================================================
# match.py                     Finite-Q L-match of the rectifier input
# ============================================================================

import cmath
import math
from dataclasses import dataclass, field

import numpy as np
import skrf
from scipy.optimize import minimize


class MatchError(ValueError):
    pass


# Element bounds of the search. Chip inductors much over 100 nH resonate on
# their own capacitance below the carrier, so none is offered.
L_BOUNDS_H = (0.1e-9, 100e-9)
C_BOUNDS_F = (10e-15, 100e-12)

# Starting points, as fractions of each element's log range. Nelder-Mead is
# used because the optimum lies on a narrow ridge, along which L-BFGS-B
# stopped 0.06 dB short for the extracted block.
START_FRACTIONS = (0.2, 0.5, 0.8)
SEARCH_OPTIONS  = {"xatol": 1e-6, "fatol": 1e-9, "maxiter": 800}

# Largest |dB| / G_tot at the die pins (design review finding R9)
DETUNE_LIMIT = 0.2

# Elements from the port toward the bond wires, as (key, part, place). A
# series element is placed in each leg, a shunt element across the pair.
# The last is the form of the Batteryless RF transceiver dissertation,
# section 2.1.4.
TOPOLOGIES = {
    "shunt_c_series_l": (("c_f", "c", "shunt"), ("l_h", "l", "series")),
    "series_l_shunt_c": (("l_h", "l", "series"), ("c_f", "c", "shunt")),
    "series_c_shunt_l": (("c_f", "c", "series"), ("l_h", "l", "shunt")),
    "shunt_l_series_c": (("l_h", "l", "shunt"), ("c_f", "c", "series")),
    "series_l_shunt_l": (("l_series_h", "l", "series"), ("l_shunt_h", "l", "shunt")),
}
ALL = tuple(TOPOLOGIES)


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class MatchParams:
    frequency_hz: float
    source_ohm:   float
    inductor_q:   float
    capacitor_q:  float
    bond_l_h:     float = 0.0
    bond_q:       float = math.inf
    bond_at_hz:   float = 1e9
    pad_c_f:      float = 0.0

    def __post_init__(self):
        for name in ("frequency_hz", "source_ohm", "bond_at_hz"):
            _positive(name, getattr(self, name))
        for name in ("inductor_q", "capacitor_q", "bond_q"):
            _positive(name, getattr(self, name), infinite=True)
        for name in ("bond_l_h", "pad_c_f"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and 0 <= value < math.inf):
                raise MatchError(f"{name} must be 0 or above, got {value!r}")

    @classmethod
    def from_spec(cls, spec):
        wire = spec.package.bond_wire
        return cls(frequency_hz=spec.carrier.frequency_hz,
                   source_ohm=spec.source.impedance_ohm,
                   inductor_q=spec.match.inductor_q,
                   capacitor_q=spec.match.capacitor_q,
                   bond_l_h=wire.inductance_h,
                   bond_q=wire.q,
                   bond_at_hz=wire.at_hz,
                   pad_c_f=spec.package.pad_capacitance_f)

    @property
    def omega(self):
        return 2 * math.pi * self.frequency_hz

    @property
    def bond_r_ohm(self):
        return 2 * math.pi * self.bond_at_hz * self.bond_l_h / self.bond_q


def _positive(name, value, infinite=False):
    # An infinite Q stands for a lossless element
    valid = isinstance(value, (int, float)) and value > 0 and (infinite or value < math.inf)
    if not valid:
        raise MatchError(f"{name} must be above 0, got {value!r}")


def _params(spec_or_params):
    if isinstance(spec_or_params, MatchParams):
        return spec_or_params
    return MatchParams.from_spec(spec_or_params)


def _elements(topology):
    if topology not in TOPOLOGIES:
        raise MatchError(f"unknown match topology {topology!r} (known: {', '.join(ALL)})")
    return TOPOLOGIES[topology]


def _checked_values(topology, values):
    keys = [key for key, _, _ in _elements(topology)]
    if sorted(values) != sorted(keys):
        raise MatchError(f"{topology} takes the values {', '.join(keys)}, "
                         f"got {', '.join(values) or 'none'}")
    for key in keys:
        value = values[key]
        if not (isinstance(value, (int, float)) and 0 < value < math.inf):
            raise MatchError(f"{topology}: {key} must be a finite value above 0, got {value!r}")
    return {key: float(values[key]) for key in keys}


def _checked_load(load_z, name="load impedance"):
    try:
        load = complex(load_z)
    except (TypeError, ValueError):
        raise MatchError(f"{name} must be a complex number, got {load_z!r}") from None
    if not cmath.isfinite(load):
        raise MatchError(f"{name} must be finite, got {load_z!r}")
    if load.real <= 0:
        raise MatchError(f"{name} must have a real part above 0, got {load_z!r}")
    return load


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# GA, T and Sigma_M as in the Batteryless RF transceiver dissertation, section
# 2.1.3 (eqs. 2.8 to 2.10), with the source matched to its own impedance.

def db(ratio):
    return 10 * math.log10(ratio)


def reflection(load_z, reference_ohm):
    return (load_z - reference_ohm) / (load_z + reference_ohm)


def sigma_m(ga, t):
    return ga * t


def mismatch(gamma_out, gamma_load):
    """T between the match output and the load."""
    return ((1 - abs(gamma_out) ** 2) * (1 - abs(gamma_load) ** 2)
            / abs(1 - gamma_out * gamma_load) ** 2)


@dataclass(frozen=True)
class Match:
    topology:  str
    values:    dict = field(hash=False)
    ga:        float
    t:         float
    sigma_m:   float
    gamma_out: complex
    z_out:     complex

    @property
    def ga_db(self):
        return db(self.ga)

    @property
    def t_db(self):
        return db(self.t)

    @property
    def sigma_m_db(self):
        return db(self.sigma_m)


# ----------------------------------------------------------------------------
# Networks
# ----------------------------------------------------------------------------

def _loss_ohm(part, value, params):
    if part == "l":
        return params.omega * value / params.inductor_q
    return 1 / (params.omega * value * params.capacitor_q)


def _impedance(part, value, loss_ohm, omega):
    if part == "l":
        return loss_ohm + 1j * omega * value
    return loss_ohm + 1 / (1j * omega * value)


def _two_port(frequency, reference_ohm, series_z=None, shunt_y=None):
    abcd = np.zeros((len(frequency), 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    if series_z is not None:
        abcd[:, 0, 1] = series_z
    if shunt_y is not None:
        abcd[:, 1, 0] = shunt_y
    return skrf.Network(frequency=frequency, a=abcd, z0=reference_ohm)


def _element(frequency, params, part, place, value):
    # Both legs add in series, so a series pair is 2 L or C / 2 with 2 R
    loss_ohm = _loss_ohm(part, value, params)
    if place == "series":
        pair = 2 * value if part == "l" else value / 2
        series_z = _impedance(part, pair, 2 * loss_ohm, frequency.w)
        return _two_port(frequency, params.source_ohm, series_z=series_z)
    return _two_port(frequency, params.source_ohm,
                     shunt_y=1 / _impedance(part, value, loss_ohm, frequency.w))


def _package(frequency, params):
    bond_z = 2 * (params.bond_r_ohm + 1j * frequency.w * params.bond_l_h)
    pads_y = 1j * frequency.w * params.pad_c_f / 2
    return (_two_port(frequency, params.source_ohm, series_z=bond_z)
            ** _two_port(frequency, params.source_ohm, shunt_y=pads_y))


def _frequency(frequency_hz):
    points = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
    if not np.all(points > 0):
        raise MatchError(f"frequency must be above 0 Hz, got {frequency_hz!r}")
    return skrf.Frequency.from_f(points, unit="Hz")


def _network(frequency, package, topology, values, params):
    first, second = (_element(frequency, params, part, place, values[key])
                     for key, part, place in TOPOLOGIES[topology])
    return first ** second ** package


def network(topology, values, spec_or_params, frequency_hz=None):
    """Differential 2-port of the board match, bond wires and pads, from the
    port to the die pins, in the source impedance at both ports. Element
    losses keep their carrier values at every frequency."""
    params = _params(spec_or_params)
    values = _checked_values(topology, values)
    frequency = _frequency(params.frequency_hz if frequency_hz is None else frequency_hz)
    return _network(frequency, _package(frequency, params), topology, values, params)


def _figures(two_port, topology, values, load_z, reference_ohm):
    s = two_port.s[0]
    gamma_out = complex(s[1, 1])
    gamma_load = reflection(load_z, reference_ohm)
    ga = abs(s[1, 0]) ** 2 / (1 - abs(gamma_out) ** 2)
    t = mismatch(gamma_out, gamma_load)
    return Match(topology=topology, values=dict(values), ga=float(ga), t=float(t),
                 sigma_m=float(sigma_m(ga, t)), gamma_out=gamma_out,
                 z_out=reference_ohm * (1 + gamma_out) / (1 - gamma_out))


def figures(topology, values, load_z, spec_or_params):
    params = _params(spec_or_params)
    load = _checked_load(load_z)
    values = _checked_values(topology, values)
    return _figures(network(topology, values, params), topology, values, load, params.source_ohm)


def summary(found):
    """Topology, values and figures of a match as sizing.json keeps them."""
    return {
        "topology": found.topology,
        "values": {key: float(f"{value:.4g}") for key, value in found.values.items()},
        "ga_db": round(found.ga_db, 3),
        "t_db": round(found.t_db, 3),
        "sigma_m_db": round(found.sigma_m_db, 3),
        "gamma_out": [round(found.gamma_out.real, 4), round(found.gamma_out.imag, 4)],
    }


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def optimum(topology, load_z, spec_or_params):
    """Element values of one topology that give the greatest Sigma_M."""
    params = _params(spec_or_params)
    elements = _elements(topology)
    load = _checked_load(load_z)
    frequency = _frequency(params.frequency_hz)
    package = _package(frequency, params)
    bounds = [np.log(L_BOUNDS_H if part == "l" else C_BOUNDS_F) for _, part, _ in elements]

    def values_at(point):
        return {key: float(np.exp(x)) for (key, _, _), x in zip(elements, point)}

    def match_at(point):
        values = values_at(point)
        two_port = _network(frequency, package, topology, values, params)
        return _figures(two_port, topology, values, load, params.source_ohm)

    def loss_db(point):
        return -db(max(match_at(point).sigma_m, 1e-300))

    results = []
    for first in START_FRACTIONS:
        for second in START_FRACTIONS:
            start = [low + fraction * (high - low)
                     for (low, high), fraction in zip(bounds, (first, second))]
            results.append(minimize(loss_db, start, method="Nelder-Mead", bounds=bounds,
                                    options=SEARCH_OPTIONS))
    return match_at(min(results, key=lambda result: result.fun).x)


def greatest(matches):
    """Match of the greatest Sigma_M. The first wins a tie."""
    if not matches:
        raise MatchError("no matches to pick from")
    return max(matches, key=lambda match: match.sigma_m)


def best(load_z, spec_or_params, topologies=ALL):
    params = _params(spec_or_params)
    _checked_load(load_z)
    for topology in topologies:
        _elements(topology)
    return greatest([optimum(topology, load_z, params) for topology in topologies])


# ----------------------------------------------------------------------------
# Detuning at the die pins
# ----------------------------------------------------------------------------

def detuning(load_y, match, spec_or_params):
    """|dB| / G_tot at the pins, for the admittance of the source side (source,
    match, bond wires and pads) against that of the load."""
    params = _params(spec_or_params)
    load = _checked_load(load_y, "load admittance")
    s = network(match.topology, match.values, params).s[0]
    gamma_out = complex(s[1, 1])
    y_source = (1 - gamma_out) / (params.source_ohm * (1 + gamma_out))
    susceptance = y_source.imag + load.imag
    conductance = y_source.real + load.real
    return abs(susceptance) / conductance


def check_detuning(load_y, match, spec_or_params):
    value = detuning(load_y, match, spec_or_params)
    if value >= DETUNE_LIMIT:
        raise MatchError(f"{match.topology} match is detuned at the die pins: "
                         f"|dB| / G_tot = {value:.4f}, limit {DETUNE_LIMIT}")
    return value


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

# Element lines of each topology as (name, node, node, key, value or loss).
# Names and nodes of shunt_c_series_l are those of the harness.
NETLISTS = {
    "shunt_c_series_l": [
        ("Cmat",  "port_p", "cmat",   "c_f", "value"),
        ("Rmat",  "cmat",   "port_n", "c_f", "loss"),
        ("Lmatp", "port_p", "lmat_p", "l_h", "value"),
        ("Rmatp", "lmat_p", "brd_p",  "l_h", "loss"),
        ("Lmatn", "port_n", "lmat_n", "l_h", "value"),
        ("Rmatn", "lmat_n", "brd_n",  "l_h", "loss"),
    ],
    "series_l_shunt_c": [
        ("Lmatp", "port_p", "lmat_p", "l_h", "value"),
        ("Rmatp", "lmat_p", "brd_p",  "l_h", "loss"),
        ("Lmatn", "port_n", "lmat_n", "l_h", "value"),
        ("Rmatn", "lmat_n", "brd_n",  "l_h", "loss"),
        ("Cmat",  "brd_p",  "cmat",   "c_f", "value"),
        ("Rmat",  "cmat",   "brd_n",  "c_f", "loss"),
    ],
    "series_c_shunt_l": [
        ("Cmatp", "port_p", "cmat_p", "c_f", "value"),
        ("Rmatp", "cmat_p", "brd_p",  "c_f", "loss"),
        ("Cmatn", "port_n", "cmat_n", "c_f", "value"),
        ("Rmatn", "cmat_n", "brd_n",  "c_f", "loss"),
        ("Lmat",  "brd_p",  "lmat",   "l_h", "value"),
        ("Rmat",  "lmat",   "brd_n",  "l_h", "loss"),
    ],
    "shunt_l_series_c": [
        ("Lmat",  "port_p", "lmat",   "l_h", "value"),
        ("Rmat",  "lmat",   "port_n", "l_h", "loss"),
        ("Cmatp", "port_p", "cmat_p", "c_f", "value"),
        ("Rmatp", "cmat_p", "brd_p",  "c_f", "loss"),
        ("Cmatn", "port_n", "cmat_n", "c_f", "value"),
        ("Rmatn", "cmat_n", "brd_n",  "c_f", "loss"),
    ],
    "series_l_shunt_l": [
        ("Lmatp", "port_p", "lmat_p", "l_series_h", "value"),
        ("Rmatp", "lmat_p", "brd_p",  "l_series_h", "loss"),
        ("Lmatn", "port_n", "lmat_n", "l_series_h", "value"),
        ("Rmatn", "lmat_n", "brd_n",  "l_series_h", "loss"),
        ("Lsh",   "brd_p",  "lsh",    "l_shunt_h",  "value"),
        ("Rsh",   "lsh",    "brd_n",  "l_shunt_h",  "loss"),
    ],
}

HEADER = "* Generated by pumpsizer from sizing.json, must not be edited"


def include_text(match, spec_or_params):
    """Board match between port_p/port_n and brd_p/brd_n, with each element's
    loss as a resistor of its own."""
    params = _params(spec_or_params)
    values = _checked_values(match.topology, match.values)
    parts = {key: part for key, part, _ in TOPOLOGIES[match.topology]}
    rows = []
    for name, first, second, key, kind in NETLISTS[match.topology]:
        value = values[key]
        if kind == "loss":
            value = _loss_ohm(parts[key], value, params)
        rows.append((name, first, second, f"{value:.6g}"))
    widths = [max(len(row[column]) for row in rows) for column in range(3)]
    lines = ["* " + "=" * 76,
             "* match.sp                     Board match of the harness",
             "* " + "=" * 76,
             HEADER,
             f"* {match.topology}: GA {match.ga_db:.3f} dB, T {match.t_db:.3f} dB, "
             f"Sigma_M {match.sigma_m_db:.3f} dB into the load it was sized for"]
    for row in rows:
        lines.append(" ".join(text.ljust(width) for text, width in zip(row, widths)) + " " + row[3])
    return "\n".join(lines) + "\n"
