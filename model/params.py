"""Measured block figures for the real-number model: the JSON format, its checks and the simulator file."""

import json
import math
import pathlib

BANDS = 16
RING_POINTS_MAX = 64

# name: (unit, lowest, highest, meaning); every value is in SI units
SCALARS = {
    "vdd_v": ("V", 1.5, 2.1, "supply of the corner"),
    "vref_v": ("V", 0.3, 1.5, "proportional reference, where R_P and C_P return"),
    "vmid_v": ("V", 0.3, 1.5, "integral preset voltage"),
    "vtoi_prop_quiescent_a": ("A", -1e-3, 1e-3, "vtoi_prop output current into isum with vp at vref"),
    "vtoi_prop_gm_a_per_v": ("A/V", 1e-6, 1e-2, "vtoi_prop transconductance g_mp at vref"),
    "cp_prop_up_a_per_lsb": ("A", 1e-7, 1e-4, "proportional pump UP current for each step of ip_code"),
    "cp_prop_dn_a_per_lsb": ("A", 1e-7, 1e-4, "proportional pump DN current for each step of ip_code"),
    "cp_int_up_a_per_lsb": ("A", 1e-7, 1e-4, "integral pump UP current for each step of ii_code, at vmid"),
    "cp_int_dn_a_per_lsb": ("A", 1e-7, 1e-4, "integral pump DN current for each step of ii_code, at vmid"),
    "r_p_ohm": ("Ohm", 1e2, 1e7, "proportional filter resistor R_P"),
    "c_p_f": ("F", 1e-14, 1e-9, "proportional filter capacitor C_P"),
    "c_i_f": ("F", 1e-13, 1e-8, "integral capacitor C_I"),
    "hold_leakage_a": ("A", -1e-6, 1e-6, "current into vint in hold, positive charges it"),
    "pfd_reset_delay_s": ("s", 1e-12, 2e-9, "shortest UP and DN pulse, from the later edge to reset"),
    "divider_delay_s": ("s", 0.0, 5e-9, "ring edge to divider output edge"),
    "guard_s": ("s", 1e-9, 1e-6, "pulse length that trips the guard whenever the PFD is enabled"),
    "guard_armed_s": ("s", 1e-10, 5e-8, "pulse length that trips the guard with guard_en high"),
    "slip_s": ("s", 1e-10, 1e-6, "pulse length above which slip pulses"),
}

# name: (unit, lowest, highest, meaning), one value for each band code
BAND_LISTS = {
    "band_dac_a": ("A", 0.0, 5e-3, "band DAC output current into the ring's isum node"),
    "vtoi_int_quiescent_a": ("A", -2e-3, 2e-3, "vtoi_int output current into isum with vint at vmid"),
    "vtoi_int_gm_a_per_v": ("A/V", 1e-7, 1e-2, "vtoi_int transconductance g_mi at vmid"),
}

# ring frequency against tail current, as a table of equal length, isum rising
RING_LISTS = {
    "ring_isum_a": ("A", 1e-6, 1e-2, "ring tail current I_sum"),
    "ring_frequency_hz": ("Hz", 1e6, 1e10, "ring frequency at that current, ring_scale 1"),
}

# vtoi_prop's large-signal curve, which may be left out of a typed-in set: the tail current's change
# against vp - vref, booked to vtoi_prop on top of its current at vref. Without it vtoi_prop is
# linear at vtoi_prop_gm_a_per_v. The model runs the curve on vtoi_prop's lagged input.
CURVE_LISTS = {
    "vtoi_prop_curve_v": ("V", -1.0, 1.0, "vp - vref, rising, with a point at 0"),
    "vtoi_prop_curve_a": ("A", -1e-3, 1e-3, "change of vtoi_prop's current from its value at vref"),
}
CURVE_POINTS_MAX = 64

# The curve's slope either side of vref must match g_mp within this share.
CURVE_GAIN_TOLERANCE = 0.2

# Converter dynamics may be left out of a typed-in set. A missing pole makes vtoi_prop
# instantaneous, and vtoi_int without its resonance follows vint at once through its zero alone.
# vtoi_int may have one real pole instead (vtoi_int_pole_hz), which is run as a pair with its second
# pole at FAR_POLE_HZ. blocks.py writes whichever form fits the measured transfer: a zero with the
# resonance, the resonance alone, or one pole.
CONVERTER_DYNAMICS = {
    "vtoi_prop_pole_hz": ("Hz", 1e5, 1e11, "vtoi_prop pole, vp to tail current, as one real pole"),
    "vtoi_int_pole_hz": ("Hz", 1e3, 1e11, "vtoi_int pole, vint to tail current, as one real pole"),
    "vtoi_int_zero_hz": ("Hz", 1e3, 1e11, "vtoi_int zero, the direct path from vint to tail current"),
    "vtoi_int_resonance_hz": ("Hz", 1e5, 1e11, "vtoi_int resonance w_n/2pi, vint to tail current"),
    "vtoi_int_q": ("", 0.05, 20.0, "Q of the vtoi_int resonance"),
}
NO_POLE_HZ = 1e11

# The far pole of a vtoi_int that is given one real pole or none. At 1e11 Hz its lag alone moved a
# pumped divider edge by 2 fs, so it sits higher.
FAR_POLE_HZ = 1e13

TEXTS = {
    "corner": "corner the figures were measured at",
    "source": "run that measured them",
}


class ParameterError(ValueError):
    """A parameter file that is missing, unreadable or out of range."""


def _number(name, value, low, high, unit):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name}: {value!r} is not a number")
    if not math.isfinite(value):
        raise ParameterError(f"{name}: {value!r} is not finite")
    if not low <= value <= high:
        raise ParameterError(f"{name}: {value:g} {unit} lies outside {low:g} to {high:g} {unit}")
    return float(value)


def _numbers(name, values, length, low, high, unit):
    if not isinstance(values, list):
        raise ParameterError(f"{name}: expected a list of numbers")
    if length is not None and len(values) != length:
        raise ParameterError(f"{name}: {len(values)} values, {length} expected")
    return [_number(f"{name}[{index}]", value, low, high, unit) for index, value in enumerate(values)]


def validate(raw):
    """The checked parameter set as a new dict; raises ParameterError naming the first fault."""
    if not isinstance(raw, dict):
        raise ParameterError("the parameter file must hold one JSON object")
    known = set(SCALARS) | set(CONVERTER_DYNAMICS) | set(BAND_LISTS) | set(RING_LISTS) | set(CURVE_LISTS) | set(TEXTS)
    unknown = sorted(set(raw) - known)
    if unknown:
        raise ParameterError(f"unknown parameter {unknown[0]}")
    missing = sorted((set(SCALARS) | set(BAND_LISTS) | set(RING_LISTS)) - set(raw))
    if missing:
        raise ParameterError(f"missing parameter {missing[0]}")
    checked = {}
    for name, (unit, low, high, _) in SCALARS.items():
        checked[name] = _number(name, raw[name], low, high, unit)
    for name, (unit, low, high, _) in CONVERTER_DYNAMICS.items():
        if name in raw:
            checked[name] = _number(name, raw[name], low, high, unit)
    for name, (unit, low, high, _) in BAND_LISTS.items():
        checked[name] = _numbers(name, raw[name], BANDS, low, high, unit)
    for name, (unit, low, high, _) in RING_LISTS.items():
        checked[name] = _numbers(name, raw[name], None, low, high, unit)
    for name in TEXTS:
        if name in raw:
            if not isinstance(raw[name], str):
                raise ParameterError(f"{name}: expected text")
            checked[name] = raw[name]

    isum, hertz = checked["ring_isum_a"], checked["ring_frequency_hz"]
    if len(isum) != len(hertz):
        raise ParameterError(f"ring_isum_a has {len(isum)} values and ring_frequency_hz {len(hertz)}")
    if not 2 <= len(isum) <= RING_POINTS_MAX:
        raise ParameterError(f"the ring table needs 2 to {RING_POINTS_MAX} points, not {len(isum)}")
    if any(later <= earlier for earlier, later in zip(isum, isum[1:])):
        raise ParameterError("ring_isum_a must rise from point to point")
    if any(later <= earlier for earlier, later in zip(hertz, hertz[1:])):
        raise ParameterError("ring_frequency_hz must rise with ring_isum_a")
    if any(name in raw for name in CURVE_LISTS):
        checked.update(checked_curve(raw, checked["vtoi_prop_gm_a_per_v"]))
    if ("vtoi_int_resonance_hz" in checked) != ("vtoi_int_q" in checked):
        raise ParameterError("vtoi_int_resonance_hz and vtoi_int_q go together")
    if "vtoi_int_resonance_hz" in checked and "vtoi_int_pole_hz" in checked:
        raise ParameterError("vtoi_int takes either vtoi_int_pole_hz or a resonance, not both")
    if checked["guard_armed_s"] >= checked["guard_s"]:
        raise ParameterError("guard_armed_s must be shorter than guard_s")
    return checked


def checked_curve(raw, g_mp):
    """vtoi_prop's curve, checked: both lists, offsets rising through a point at 0 where the change
    is 0, currents rising, and a slope either side of 0 within CURVE_GAIN_TOLERANCE of g_mp."""
    missing = [name for name in CURVE_LISTS if name not in raw]
    if missing:
        raise ParameterError(f"{missing[0]} is missing, and the curve needs both lists")
    curve = {name: _numbers(name, raw[name], None, low, high, unit) for name, (unit, low, high, _) in CURVE_LISTS.items()}
    offsets, currents = curve["vtoi_prop_curve_v"], curve["vtoi_prop_curve_a"]
    if len(offsets) != len(currents):
        raise ParameterError(f"vtoi_prop_curve_v has {len(offsets)} values and vtoi_prop_curve_a {len(currents)}")
    if not 3 <= len(offsets) <= CURVE_POINTS_MAX:
        raise ParameterError(f"vtoi_prop's curve needs 3 to {CURVE_POINTS_MAX} points, not {len(offsets)}")
    if any(later <= earlier for earlier, later in zip(offsets, offsets[1:])):
        raise ParameterError("vtoi_prop_curve_v must rise from point to point")
    if any(later <= earlier for earlier, later in zip(currents, currents[1:])):
        raise ParameterError("vtoi_prop_curve_a must rise with vtoi_prop_curve_v")
    if 0.0 not in offsets or currents[offsets.index(0.0)] != 0.0:
        raise ParameterError("vtoi_prop's curve must pass through 0 A at 0 V")
    middle = offsets.index(0.0)
    if middle in (0, len(offsets) - 1):
        raise ParameterError("vtoi_prop's curve must run both sides of vref")
    for side in (middle - 1, middle + 1):
        slope = currents[side] / offsets[side]
        if abs(slope / g_mp - 1) > CURVE_GAIN_TOLERANCE:
            raise ParameterError(f"vtoi_prop's curve has a slope of {slope * 1e6:.1f} uA/V at {offsets[side]:+g} V, "
                                 f"against g_mp {g_mp * 1e6:.1f} uA/V")
    return curve


def load(path):
    """Read and check a JSON parameter file."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror}") from None
    try:
        raw = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not valid JSON ({error.msg}, line {error.lineno})") from None
    try:
        return validate(raw)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


def save(parameters, path):
    """Check a parameter set and write it as JSON."""
    checked = validate(parameters)
    pathlib.Path(path).write_text(json.dumps(checked, indent=1) + "\n")
    return checked


def simulator_lines(parameters):
    """The lines of the file that catwalk_rnm_loop reads with +params=FILE, in its order."""
    checked = validate(parameters)
    lines = []

    def put(name, value):
        lines.append(f"{name} {value:.12e}")

    for name in ("vdd_v", "vref_v", "vmid_v"):
        put(name, checked[name])
    for name in BAND_LISTS:
        for band, value in enumerate(checked[name]):
            put(f"{name}[{band}]", value)
    put("vtoi_prop_quiescent_a", checked["vtoi_prop_quiescent_a"])
    put("vtoi_prop_gm_a_per_v", checked["vtoi_prop_gm_a_per_v"])
    put("vtoi_prop_pole_hz", checked.get("vtoi_prop_pole_hz", NO_POLE_HZ))
    zero_hz, resonance_hz, q = vtoi_int_dynamics(checked)
    put("vtoi_int_zero_hz", zero_hz)
    put("vtoi_int_resonance_hz", resonance_hz)
    put("vtoi_int_q", q)
    offsets, currents = proportional_curve(checked)
    put("vtoi_prop_curve_points", len(offsets))
    for index, value in enumerate(offsets):
        put(f"vtoi_prop_curve_v[{index}]", value)
    for index, value in enumerate(currents):
        put(f"vtoi_prop_curve_a[{index}]", value)
    for name in ("cp_prop_up_a_per_lsb", "cp_prop_dn_a_per_lsb",
                 "cp_int_up_a_per_lsb", "cp_int_dn_a_per_lsb", "r_p_ohm", "c_p_f", "c_i_f", "hold_leakage_a",
                 "pfd_reset_delay_s", "divider_delay_s", "guard_s", "guard_armed_s", "slip_s"):
        put(name, checked[name])
    put("ring_points", len(checked["ring_isum_a"]))
    for name in RING_LISTS:
        for index, value in enumerate(checked[name]):
            put(f"{name}[{index}]", value)
    return lines


def proportional_curve(parameters):
    """vtoi_prop's curve, or for a linear set a straight line at g_mp through +- 1 V."""
    if "vtoi_prop_curve_v" in parameters:
        return parameters["vtoi_prop_curve_v"], parameters["vtoi_prop_curve_a"]
    g_mp = parameters["vtoi_prop_gm_a_per_v"]
    return [-1.0, 0.0, 1.0], [-g_mp, 0.0, g_mp]


def interpolate(points, values, at):
    """Linear between table points and along the end segments beyond them."""
    segment = 0
    while segment < len(points) - 2 and at > points[segment + 1]:
        segment += 1
    slope = (values[segment + 1] - values[segment]) / (points[segment + 1] - points[segment])
    return values[segment] + slope * (at - points[segment]), slope


def vtoi_int_dynamics(parameters):
    """Zero, resonance and Q of vtoi_int's g0 (1 + s/w_z) / (1 + s/(Q w_n) + s^2/w_n^2), in Hz.

    One real pole p is taken as the pair p and FAR_POLE_HZ, whose w_n is the geometric mean and whose
    Q is w_n over their sum. Without either the pair sits at FAR_POLE_HZ, critically damped."""
    zero_hz = parameters.get("vtoi_int_zero_hz", NO_POLE_HZ)
    if "vtoi_int_resonance_hz" in parameters:
        return zero_hz, parameters["vtoi_int_resonance_hz"], parameters["vtoi_int_q"]
    if "vtoi_int_pole_hz" in parameters:
        pole_hz = parameters["vtoi_int_pole_hz"]
        resonance_hz = math.sqrt(pole_hz * FAR_POLE_HZ)
        return zero_hz, resonance_hz, resonance_hz / (pole_hz + FAR_POLE_HZ)
    return zero_hz, FAR_POLE_HZ, 0.5


def write_simulator_file(parameters, path):
    pathlib.Path(path).write_text("\n".join(simulator_lines(parameters)) + "\n")


# loop figures from the parameters

def isum(parameters, band, vint, vp_offset=0.0):
    """Tail current at a band, integral node voltage and vp - vref. Both converters push and pull."""
    integral = parameters["vtoi_int_quiescent_a"][band] + parameters["vtoi_int_gm_a_per_v"][band] * (vint - parameters["vmid_v"])
    proportional = parameters["vtoi_prop_quiescent_a"] + interpolate(*proportional_curve(parameters), vp_offset)[0]
    return parameters["band_dac_a"][band] + integral + proportional


def ring_frequency(parameters, current):
    """Ring frequency at a tail current, linear between table points and beyond the ends."""
    hertz, slope = interpolate(parameters["ring_isum_a"], parameters["ring_frequency_hz"], current)
    return max(hertz, 1e6), slope


def vint_for(parameters, band, target_hz, scale=1.0):
    """vint that puts the ring on target_hz at a band, by bisection; None where the band can't."""
    def frequency(vint):
        return scale * ring_frequency(parameters, isum(parameters, band, vint))[0]
    low, high = 0.0, parameters["vdd_v"]
    if not frequency(low) <= target_hz <= frequency(high):
        return None
    for _ in range(60):
        middle = 0.5 * (low + high)
        if frequency(middle) < target_hz:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)
