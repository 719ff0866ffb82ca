#!/usr/bin/env python3
"""Phase noise by source and random jitter of the loop, estimated from block noise at one corner.

ngspice has no periodic noise analysis, so every figure here is an estimate built from simulated
impulse sensitivities and device noise (benches/noise_blocks.py), shaped by the loop's linear model.
"""

import argparse
import dataclasses
import json
import math
import pathlib
import sys

import control
import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import params  # noqa: E402

REFERENCE_HZ = 50e6
BAND_LOW_HZ = 10e3
BAND_HIGH_HZ = 25e6
ESTIMATE = "estimate from simulated impulse sensitivities and device noise, not a periodic noise analysis"

# design point of the register block
DESIGN_KP_HZ = 1.4e6
DESIGN_ZETA = 1.3
CODE_RANGE = (1, 31)

# how each kind of source reaches the ring's phase
KINDS = ("ring_frequency", "isum_current", "prop_node_current", "int_node_current", "input_timing")


class NoiseError(Exception):
    pass


# input files

def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise NoiseError(f"{name}: {value!r} is not a finite number")
    return float(value)


def read_json(path, what):
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"no {what} at {path}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise NoiseError(f"{what} {path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise NoiseError(f"{what} {path} is not a JSON object")
    return data


def parameters_from(raw):
    """Checked model parameters, by the model's own rules."""
    try:
        return params.validate(raw)
    except params.ParameterError as error:
        raise NoiseError(f"parameters: {error}") from None


def read_parameters(path):
    try:
        return params.load(path)
    except params.ParameterError as error:
        raise NoiseError(f"parameter file {error}") from None


# noise figures

def figures_from(raw):
    """Checked noise figures: a common offset grid and one white and one flicker spectrum per source."""
    if not isinstance(raw, dict) or "sources" not in raw or "offset_hz" not in raw:
        raise NoiseError("noise figures need offset_hz and sources")
    offsets = numpy.array([_number("offset_hz", value) for value in raw["offset_hz"]])
    if len(offsets) < 2 or numpy.any(offsets <= 0) or numpy.any(numpy.diff(offsets) <= 0):
        raise NoiseError("offset_hz must be positive and rising")
    if offsets[0] > BAND_LOW_HZ or offsets[-1] < BAND_HIGH_HZ:
        raise NoiseError(f"offset_hz must span {BAND_LOW_HZ:g} to {BAND_HIGH_HZ:g} Hz")
    sources = []
    for entry in raw["sources"]:
        if not isinstance(entry, dict) or not {"name", "group", "kind"} <= set(entry):
            raise NoiseError(f"a noise source needs a name, group and kind: {entry!r}")
        if entry["kind"] not in KINDS:
            raise NoiseError(f"noise source {entry['name']} has an unknown kind {entry['kind']!r}")
        spectra = {}
        for part in ("white", "flicker"):
            values = entry.get(part, [0.0] * len(offsets))
            if not isinstance(values, (list, numpy.ndarray)) or len(values) != len(offsets):
                raise NoiseError(f"noise source {entry['name']}: {part} needs one value per offset")
            spectra[part] = numpy.array([_number(f"{entry['name']}.{part}", value) for value in values])
            if numpy.any(spectra[part] < 0):
                raise NoiseError(f"noise source {entry['name']}: negative {part} density")
        gated = entry.get("gated", False)
        if not isinstance(gated, bool):
            raise NoiseError(f"noise source {entry['name']}: gated must be true or false")
        sources.append({"name": str(entry["name"]), "group": str(entry["group"]), "kind": entry["kind"],
                        "gated": gated, **spectra})
    if not sources:
        raise NoiseError("noise figures hold no source")
    if len({source["name"] for source in sources}) != len(sources):
        raise NoiseError("two noise sources share a name")
    return {"offset_hz": offsets, "sources": sources, "run": raw.get("run", "unnamed run")}


def read_figures(path):
    return figures_from(read_json(path, "noise figures"))


# loop

@dataclasses.dataclass
class Loop:
    k_i_hz_per_a: float
    i_p: float
    i_i: float
    g_mp: float
    g_mi: float
    r_p: float
    c_p: float
    c_i: float
    n_div: int
    delay_s: float
    reference_hz: float = REFERENCE_HZ
    pole_prop_hz: float = params.NO_POLE_HZ
    zero_int_hz: float = params.NO_POLE_HZ
    resonance_int_hz: float = params.FAR_POLE_HZ
    q_int: float = 0.5

    @classmethod
    def from_design(cls, kp_hz, zeta, n_div=16, pole_hz=10e6, delay_s=0.5 / REFERENCE_HZ):
        """A loop of given K_P/2pi and zeta, built from unit-free block values."""
        r_p, g_mp, k_i = 10e3, 1e-4, 1e12
        i_p = 2 * math.pi * kp_hz * n_div / (k_i * g_mp * r_p)
        omega_z = 2 * math.pi * kp_hz / (4 * zeta ** 2)
        c_i = 20e-12
        g_mi = 1e-4
        i_i = omega_z * c_i * i_p * g_mp * r_p / g_mi
        return cls(k_i, i_p, i_i, g_mp, g_mi, r_p, 1 / (2 * math.pi * pole_hz * r_p), c_i, n_div, delay_s)

    @property
    def kp(self):
        """Proportional gain in rad/s."""
        return self.k_i_hz_per_a * self.i_p * self.g_mp * self.r_p / self.n_div

    @property
    def omega_z(self):
        return self.i_i * self.g_mi / (self.c_i * self.i_p * self.g_mp * self.r_p)

    @property
    def zeta(self):
        return 0.5 * math.sqrt(self.kp / self.omega_z)

    def filter_impedance(self):
        """R_P with C_P, as a transfer function in ohms."""
        return control.tf([self.r_p], [self.r_p * self.c_p, 1])

    def converter(self, path):
        """A converter's dynamics from its input voltage to its output current, unit gain at DC.

        vtoi_prop has one real pole. vtoi_int has a zero and a resonant pair,
        (1 + s/w_z) / (1 + s/(Q w_n) + s^2/w_n^2)."""
        if path == "prop":
            return control.tf([1], [1 / (2 * math.pi * self.pole_prop_hz), 1])
        zero = 2 * math.pi * self.zero_int_hz
        natural = 2 * math.pi * self.resonance_int_hz
        return control.tf([1 / zero, 1], [1 / natural ** 2, 1 / (self.q_int * natural), 1])

    def forward(self):
        """Pump current to ring frequency in Hz, both paths, without the delay."""
        proportional = self.i_p * self.g_mp * self.filter_impedance() * self.converter("prop")
        integral = control.tf([self.i_i * self.g_mi], [self.c_i, 0]) * self.converter("int")
        return self.k_i_hz_per_a * (proportional + integral)

    def open_loop(self, offset_hz):
        s = 2j * math.pi * numpy.asarray(offset_hz, dtype=float)
        rational = self.forward() / self.n_div * control.tf([1], [1, 0])
        return rational(s) * numpy.exp(-s * self.delay_s)

    def closed_loop(self, offset_hz):
        """Reference phase to divided phase, L/(1 + L)."""
        gain = self.open_loop(offset_hz)
        return gain / (1 + gain)

    def error(self, offset_hz):
        """What the loop leaves of a disturbance at the ring, 1/(1 + L)."""
        return 1 / (1 + self.open_loop(offset_hz))

    def dynamics(self):
        """Closed-loop -3 dB bandwidth in Hz and peaking in dB."""
        offsets = numpy.logspace(3, 9, 60001)
        magnitude = 20 * numpy.log10(numpy.abs(self.closed_loop(offsets)))
        above = numpy.nonzero(magnitude >= -3)[0]
        if len(above) == 0 or above[-1] == len(offsets) - 1:
            raise NoiseError("the closed loop has no -3 dB point below 1 GHz")
        last = above[-1]
        fraction = (magnitude[last] + 3) / (magnitude[last] - magnitude[last + 1])
        bandwidth = offsets[last] * (offsets[last + 1] / offsets[last]) ** fraction
        return float(bandwidth), float(max(magnitude.max(), 0.0))

    def transfer(self, kind, offset_hz):
        """Ring output phase in rad for one unit of a source, |T|^2 at each offset."""
        offsets = numpy.asarray(offset_hz, dtype=float)
        s = 2j * math.pi * offsets
        ring = 1 / (1j * offsets) * self.error(offsets)
        if kind == "ring_frequency":
            gain = ring
        elif kind == "isum_current":
            gain = self.k_i_hz_per_a * ring
        elif kind == "prop_node_current":
            gain = (self.filter_impedance() * self.converter("prop"))(s) * self.g_mp * self.k_i_hz_per_a * ring
        elif kind == "int_node_current":
            gain = self.converter("int")(s) * self.g_mi / (s * self.c_i) * self.k_i_hz_per_a * ring
        elif kind == "input_timing":
            gain = 2 * math.pi * self.reference_hz * self.n_div * self.closed_loop(offsets)
        else:
            raise NoiseError(f"unknown source kind {kind!r}")
        return numpy.abs(gain) ** 2


def operating_point(parameters, n_div):
    """Tail current and oscillator gain at N times the reference, from the ring curve."""
    current = numpy.array(parameters["ring_isum_a"])
    hertz = numpy.array(parameters["ring_frequency_hz"])
    target = n_div * REFERENCE_HZ
    if not hertz[0] <= target <= hertz[-1]:
        raise NoiseError(f"the ring curve ({hertz[0] / 1e6:.0f} to {hertz[-1] / 1e6:.0f} MHz) does not reach {target / 1e6:.0f} MHz")
    segment = min(int(numpy.searchsorted(hertz, target)) - 1, len(hertz) - 2)
    segment = max(segment, 0)
    slope = (hertz[segment + 1] - hertz[segment]) / (current[segment + 1] - current[segment])
    return float(current[segment] + (target - hertz[segment]) / slope), float(slope)


def nearest_band(parameters, isum):
    """The band whose tail current at vmid lies nearest the current needed."""
    at_vmid = [parameters["band_dac_a"][band] + parameters["vtoi_int_quiescent_a"][band] + parameters["vtoi_prop_quiescent_a"]
               for band in range(params.BANDS)]
    return int(numpy.argmin(numpy.abs(numpy.array(at_vmid) - isum)))


def clamp_code(value):
    return int(min(max(round(value), CODE_RANGE[0]), CODE_RANGE[1]))


def loop_from_parameters(parameters, n_div, band=None, ip_code=None, ii_code=None):
    """The linear loop at N; band and codes default to the design point that the register block aims at."""
    isum, k_i = operating_point(parameters, n_div)
    band = nearest_band(parameters, isum) if band is None else int(band)
    g_mp, g_mi, r_p = parameters["vtoi_prop_gm_a_per_v"], parameters["vtoi_int_gm_a_per_v"][band], parameters["r_p_ohm"]
    if g_mi <= 0:
        raise NoiseError(f"vtoi_int_gm_a_per_v[{band}] must be positive")
    lsb_p = 0.5 * (parameters["cp_prop_up_a_per_lsb"] + parameters["cp_prop_dn_a_per_lsb"])
    lsb_i = 0.5 * (parameters["cp_int_up_a_per_lsb"] + parameters["cp_int_dn_a_per_lsb"])
    if ip_code is None:
        ip_code = clamp_code(2 * math.pi * DESIGN_KP_HZ * n_div / (k_i * g_mp * r_p) / lsb_p)
    i_p = lsb_p * ip_code
    if ii_code is None:
        omega_z = 2 * math.pi * DESIGN_KP_HZ / (4 * DESIGN_ZETA ** 2)
        ii_code = clamp_code(omega_z * parameters["c_i_f"] * i_p * g_mp * r_p / g_mi / lsb_i)
    zero_hz, resonance_hz, q = params.vtoi_int_dynamics(parameters)
    loop = Loop(k_i, i_p, lsb_i * ii_code, g_mp, g_mi, r_p, parameters["c_p_f"], parameters["c_i_f"], n_div,
                0.5 / REFERENCE_HZ + parameters["divider_delay_s"],
                pole_prop_hz=parameters.get("vtoi_prop_pole_hz", params.NO_POLE_HZ),
                zero_int_hz=zero_hz, resonance_int_hz=resonance_hz, q_int=q)
    return loop, {"band": band, "ip_code": int(ip_code), "ii_code": int(ii_code), "isum_a": isum}


# phase noise and jitter

def integrated_jitter(offset_hz, phase_psd, carrier_hz, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """rms jitter in s from a one-sided phase-noise density in rad^2/Hz, integrated from low to high."""
    offsets = numpy.asarray(offset_hz, dtype=float)
    density = numpy.asarray(phase_psd, dtype=float)
    if offsets.shape != density.shape or offsets[0] > low * (1 + 1e-9) or offsets[-1] < high * (1 - 1e-9):
        raise NoiseError("the phase-noise density does not cover the integration band")
    if numpy.any(~numpy.isfinite(density)) or numpy.any(density < 0):
        raise NoiseError("the phase-noise density must be finite and not negative")
    grid = numpy.geomspace(low, high, 4001)
    values = numpy.exp(numpy.interp(numpy.log(grid), numpy.log(offsets), numpy.log(numpy.maximum(density, 1e-300))))
    variance = numpy.trapezoid(values, grid)
    return math.sqrt(variance) / (2 * math.pi * carrier_hz)


def source_density(source, offsets, grid, duty):
    """A source's density on the integration grid, with a pump's on-time applied."""
    white, flicker = source["white"], source["flicker"]
    if source["gated"]:
        white, flicker = duty * white, duty ** 2 * flicker
    total = white + flicker
    return numpy.exp(numpy.interp(numpy.log(grid), numpy.log(offsets), numpy.log(numpy.maximum(total, 1e-300))))


def phase_noise(loop, figures, duty, grid=None):
    """{source name: ring output phase density in rad^2/Hz} on the grid."""
    if grid is None:
        grid = numpy.geomspace(BAND_LOW_HZ, BAND_HIGH_HZ, 2001)
    return grid, {source["name"]: source_density(source, figures["offset_hz"], grid, duty) * loop.transfer(source["kind"], grid)
                  for source in figures["sources"]}


def jitter(parameters, noise_figures, n_div, band=None, ip_code=None, ii_code=None):
    """Random jitter at the ring output, 10 kHz to 25 MHz, as an estimate.

    jitter(parameters, noise_figures, n_div, band=None, ip_code=None, ii_code=None) -> dict

    parameters is the model's parameter dict (or a path to its JSON file), noise_figures the dict
    that benches/noise_blocks.py writes (or a path to it). The result holds total_ps, by_source_ps
    and by_group_ps (rms in ps), the loop's bandwidth_hz, peaking_db, band and codes, and a note
    that the figure is an estimate.
    """
    if isinstance(parameters, (str, pathlib.Path)):
        parameters = read_parameters(parameters)
    else:
        parameters = parameters_from(parameters)
    if isinstance(noise_figures, (str, pathlib.Path)):
        figures = read_figures(noise_figures)
    else:
        figures = figures_from(noise_figures)
    loop, point = loop_from_parameters(parameters, n_div, band, ip_code, ii_code)
    duty = parameters["pfd_reset_delay_s"] * REFERENCE_HZ
    carrier = n_div * REFERENCE_HZ
    grid, densities = phase_noise(loop, figures, duty)
    by_source = {name: integrated_jitter(grid, density, carrier) * 1e12 for name, density in densities.items()}
    by_group = {}
    for source in figures["sources"]:
        by_group[source["group"]] = math.hypot(by_group.get(source["group"], 0.0), by_source[source["name"]])
    total = integrated_jitter(grid, sum(densities.values()), carrier) * 1e12
    bandwidth, peaking = loop.dynamics()
    return {"total_ps": total, "by_source_ps": by_source, "by_group_ps": by_group, "groups": {
        source["name"]: source["group"] for source in figures["sources"]}, "bandwidth_hz": bandwidth,
        "peaking_db": peaking, "kp_hz": loop.kp / (2 * math.pi), "zeta": loop.zeta, "n_div": n_div,
        "carrier_hz": carrier, "run": figures["run"], "note": ESTIMATE, **point}


def table(result):
    lines = [f"Random jitter at the ring output, {result['carrier_hz'] / 1e6:.0f} MHz, N = {result['n_div']}, "
             f"{BAND_LOW_HZ / 1e3:.0f} kHz to {BAND_HIGH_HZ / 1e6:.0f} MHz",
             f"({result['note']}; noise from {result['run']})",
             f"loop: band {result['band']}, ip_code {result['ip_code']}, ii_code {result['ii_code']}, "
             f"K_P/2pi {result['kp_hz'] / 1e6:.2f} MHz, zeta {result['zeta']:.2f}, "
             f"bandwidth {result['bandwidth_hz'] / 1e6:.2f} MHz, peaking {result['peaking_db']:.2f} dB",
             "", f"{'source':<28}{'group':<28}{'ps rms':>8}"]
    for name, value in sorted(result["by_source_ps"].items(), key=lambda item: -item[1]):
        lines.append(f"{name:<28}{result['groups'][name]:<28}{value:8.2f}")
    lines += ["", f"{'group':<56}{'ps rms':>8}"]
    for name, value in sorted(result["by_group_ps"].items(), key=lambda item: -item[1]):
        lines.append(f"{name:<56}{value:8.2f}")
    lines.append(f"{'total (rss), estimate':<56}{result['total_ps']:8.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("parameters", help="the model's JSON parameter file")
    parser.add_argument("figures", help="noise figures written by benches/noise_blocks.py")
    parser.add_argument("--n", type=int, default=16)
    parser.add_argument("--band", type=int)
    parser.add_argument("--ip-code", type=int)
    parser.add_argument("--ii-code", type=int)
    arguments = parser.parse_args(argv)
    try:
        result = jitter(arguments.parameters, arguments.figures, arguments.n, arguments.band, arguments.ip_code, arguments.ii_code)
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(table(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
