import json
import math
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import params  # noqa: E402

CASE = ROOT / "tests/cases/model_first_cut_tt.json"


def square(time, period, delay=0.0, high=1.8):
    return numpy.where(((time - delay) % period) < period / 2, high, 0.0)


def test_ports_and_instance_by_name():
    netlist = ".subckt pfd vdd vss ref div\n+ en up\nm1 a b c d nfet\n.ends\n"
    assert blocks.ports(netlist, "pfd") == ["vdd", "vss", "ref", "div", "en", "up"]
    line = blocks.instance("x1", "pfd", ["vdd", "vss", "ref", "div", "en", "up"],
                           {"up": "u", "en": "e", "div": "d", "ref": "r", "vss": "0", "vdd": "v"})
    assert line == "x1 v 0 r d e u pfd"
    with pytest.raises(blocks.BlockError, match="no connection for port en"):
        blocks.instance("x1", "pfd", ["vdd", "en"], {"vdd": "v"})
    with pytest.raises(blocks.BlockError, match="no subcircuit ring"):
        blocks.ports(netlist, "ring")


def test_read_rows(tmp_path):
    (tmp_path / "op.txt").write_text(" a  i(v1)  v(x)\n 0 2.5e-06 0.85\n")
    table = blocks.read_rows(tmp_path / "op.txt")
    assert table["i(v1)"][0] == pytest.approx(2.5e-6)
    (tmp_path / "bad.txt").write_text(" a b\n 1 nan?\n")
    with pytest.raises(blocks.BlockError, match="not numeric"):
        blocks.read_rows(tmp_path / "bad.txt")
    (tmp_path / "short.txt").write_text(" a b\n 1\n")
    with pytest.raises(blocks.BlockError, match="do not match"):
        blocks.read_rows(tmp_path / "short.txt")
    with pytest.raises(blocks.BlockError, match="wrote no table"):
        blocks.read_rows(tmp_path / "absent.txt")


def test_per_step_through_zero():
    assert blocks.per_step([4, 14, 31], [8e-6, 28e-6, 62e-6]) == pytest.approx(2e-6)
    assert blocks.per_step([31, 4, 14], [62e-6, 8e-6, 28e-6]) == pytest.approx(2e-6)


def test_passives_from_admittance():
    frequency = numpy.geomspace(1e5, 1e8, 31)
    omega = 2 * math.pi * frequency
    figures = blocks.passives(frequency, numpy.full_like(frequency, 1 / 10e3), omega * 1.6e-12, omega * 20e-12)
    assert figures["r_p_ohm"] == pytest.approx(10e3)
    assert figures["c_p_f"] == pytest.approx(1.6e-12)
    assert figures["c_i_f"] == pytest.approx(20e-12)
    with pytest.raises(blocks.BlockError, match="out of sign"):
        blocks.passives(frequency, numpy.full_like(frequency, 1 / 10e3), -omega * 1.6e-12, omega * 20e-12)


@pytest.mark.parametrize("corner", [5e6, 30e6])
def test_pole_of_a_single_pole(corner):
    frequency = numpy.geomspace(1e5, 1e8, 31)
    response = 2.3e-4 / (1 + 1j * frequency / corner)
    assert blocks.pole(frequency, response.real, response.imag) == pytest.approx(corner, rel=1e-2)
    leading = 2.3e-4 * (1 + 1j * frequency / corner)
    with pytest.raises(blocks.BlockError, match="leads"):
        blocks.pole(frequency, leading.real, leading.imag)


def test_pulse_after_and_pfd_figures():
    time = numpy.arange(0, 70e-9, 5e-12)

    def pulse(start, width):
        return numpy.where((time >= start) & (time < start + width), 1.8, 0.0)

    table = {"time": time,
             "v(up)": pulse(5.1e-9, 0.24e-9) + pulse(12.1e-9, 0.76e-9) + pulse(30.1e-9, 29.5e-9),
             "v(dn)": pulse(5.1e-9, 0.22e-9),
             "v(slip)": pulse(35.2e-9, 1e-9)}
    figures = blocks.pfd_figures(table, True, 1.8)
    assert figures["pfd_reset_delay_s"] == pytest.approx(0.23e-9, abs=10e-12)
    assert figures["guard_armed_s"] == pytest.approx(0.76e-9, abs=10e-12)
    assert figures["guard_s"] == pytest.approx(29.5e-9, abs=10e-12)
    assert figures["slip_s"] == pytest.approx(5.1e-9, abs=10e-12)
    # no unarmed guard: UP stays high to the end of the run
    table["v(up)"] = pulse(5.1e-9, 0.24e-9) + pulse(12.1e-9, 0.76e-9) + pulse(30.1e-9, 50e-9)
    assert blocks.pfd_figures(table, False, 1.8)["guard_s"] is None


def test_divider_delay_and_ring_table():
    time = numpy.arange(0, 40e-9, 2e-12)
    clock = square(time, 1.25e-9, 0.1e-9)
    divider = square(time, 20e-9, 0.1e-9 + 0.35e-9)
    assert blocks.divider_figures({"time": time, "v(clk)": clock, "v(div)": divider}, 1.8)["divider_delay_s"] == \
        pytest.approx(0.35e-9, abs=5e-12)

    table = ring_run([(900e6, 400e-6), (600e6, 250e-6), (1200e6, 700e-6)])
    figures = blocks.ring_figures(blocks.ring_points(3, table, 1.8))
    assert figures["ring_isum_a"] == pytest.approx([250e-6, 400e-6, 700e-6])
    assert figures["ring_frequency_hz"] == pytest.approx([600e6, 900e6, 1200e6], rel=1e-3)


def ring_run(points, window=blocks.WINDOW, step=2e-12):
    """A ring run with one (frequency, tail current) a window."""
    time = numpy.arange(0, len(points) * window + step, step)
    clock, current = numpy.zeros_like(time), numpy.zeros_like(time)
    for number, (hertz, amps) in enumerate(points):
        inside = (time >= number * window) & (time < (number + 1) * window)
        clock[inside] = square(time[inside], 1 / hertz, number * window + 0.3e-9)
        current[inside] = amps
    return {"time": time, "v(clk)": clock, "i(v.xchain.vsense)": current}


class RingRunner:
    """Stands in for blocks.Runner: each ring run gives the frequencies that rates holds by step."""

    def __init__(self, rates):
        self.rates, self.calls = rates, []

    def ring(self, steps=None, window=blocks.WINDOW, name="ring"):
        steps = steps or [(0, 0.0), (1, 0.0), (0, -0.3), (15, 0.3)]
        self.calls.append((steps, window, name))
        return steps, ring_run([self.rates[step] for step in steps], window, step=5e-12)


def test_slow_ring_point_is_measured_again_in_a_long_window():
    rates = {(0, 0.0): (300e6, 120e-6), (1, 0.0): (400e6, 180e-6), (0, -0.3): (110e6, 60e-6), (15, 0.3): (1400e6, 900e-6)}
    runner = RingRunner(rates)
    figures, notes = blocks.ring_table(runner, 1.8)
    assert [call[1:] for call in runner.calls] == [(blocks.WINDOW, "ring"), (blocks.SLOW_WINDOW, "ring_slow")]
    assert runner.calls[1][0] == [(0, -0.3)]
    assert figures["ring_isum_a"] == pytest.approx([60e-6, 120e-6, 180e-6, 900e-6])
    assert figures["ring_frequency_hz"] == pytest.approx([110e6, 300e6, 400e6, 1400e6], rel=2e-3)
    assert len(notes) == 1 and "110.0 MHz" in notes[0]


def test_ring_point_too_slow_for_the_long_window_is_left_out():
    rates = {(0, 0.0): (20e6, 40e-6), (1, 0.0): (400e6, 180e-6), (0, -0.3): (110e6, 60e-6), (15, 0.3): (1400e6, 900e-6)}
    runner = RingRunner(rates)
    figures, notes = blocks.ring_table(runner, 1.8)
    assert runner.calls[1][0] == [(0, 0.0), (0, -0.3)]
    assert figures["ring_isum_a"] == pytest.approx([60e-6, 180e-6, 900e-6])
    assert any("left out" in note and "band 0, vp +0.0" in note for note in notes)


def test_fast_ring_needs_no_second_run():
    rates = {(0, 0.0): (300e6, 120e-6), (1, 0.0): (400e6, 180e-6), (0, -0.3): (260e6, 100e-6), (15, 0.3): (1400e6, 900e-6)}
    runner = RingRunner(rates)
    figures, notes = blocks.ring_table(runner, 1.8)
    assert len(runner.calls) == 1 and notes == []
    assert figures["ring_frequency_hz"] == pytest.approx([260e6, 300e6, 400e6, 1400e6], rel=2e-3)


def test_ring_table_refuses_a_short_run_or_too_few_points():
    table = ring_run([(900e6, 400e-6), (600e6, 250e-6)])
    with pytest.raises(blocks.BlockError):
        blocks.ring_points(3, table, 1.8)
    with pytest.raises(blocks.BlockError):
        blocks.ring_figures([(400e-6, 900e6), 1, 0])


def resonant_response(frequency, gain=2.0e-4, zero_hz=2.7e6, resonance_hz=8.7e6, q=0.88):
    s = 1j * numpy.asarray(frequency) / resonance_hz
    return gain * (1 + 1j * numpy.asarray(frequency) / zero_hz) / (1 + s / q + s * s)


SWEEP = numpy.geomspace(1e5, 1e8, 31)


@pytest.mark.parametrize("zero_hz, resonance_hz, q", [(2.7e6, 8.7e6, 0.88), (2.05e6, 7.0e6, 0.96),
                                                      (3.6e6, 11.1e6, 0.85), (1.0e6, 3.0e6, 0.4), (5e6, 4e6, 2.5)])
def test_resonant_fit_recovers_a_known_response(zero_hz, resonance_hz, q):
    response = resonant_response(SWEEP, 1.68e-4, zero_hz, resonance_hz, q)
    fit = blocks.converter_fit(SWEEP, response.real, response.imag)
    assert fit["gain_a_per_v"] == pytest.approx(1.68e-4, rel=0.01)
    assert fit["zero_hz"] == pytest.approx(zero_hz, rel=0.01)
    assert fit["resonance_hz"] == pytest.approx(resonance_hz, rel=0.01)
    assert fit["q"] == pytest.approx(q, rel=0.01)
    assert fit["miss"] < 1e-6


def test_resonant_fit_ignores_points_above_its_top():
    # an extra pole at 60 MHz bends the sweep above the fitted band only
    response = resonant_response(SWEEP) / (1 + 1j * SWEEP / 60e6)
    fit = blocks.converter_fit(SWEEP, response.real, response.imag)
    assert fit["resonance_hz"] == pytest.approx(8.7e6, rel=0.1)
    assert fit["miss"] < blocks.FIT_TOLERANCE
    tight = SWEEP <= blocks.FIT_TOP_HZ * 1.0001
    assert fit["miss"] == pytest.approx(numpy.max(numpy.abs(
        resonant_response(SWEEP[tight], fit["gain_a_per_v"], fit["zero_hz"], fit["resonance_hz"], fit["q"])
        - response[tight]) / numpy.abs(response[tight])), rel=1e-6)


def test_resonant_fit_catches_a_swapped_sign_or_order():
    response = resonant_response(SWEEP)
    with pytest.raises(blocks.BlockError):
        blocks.converter_fit(SWEEP, response.imag, response.real)
    with pytest.raises(blocks.BlockError):
        blocks.converter_fit(SWEEP, -response.real, -response.imag)

    # a right-half-plane zero or a growing pair have the same magnitude and must not fit
    s = 1j * SWEEP / 8.7e6
    flipped = 2e-4 * (1 - 1j * SWEEP / 2.7e6) / (1 + s / 0.88 + s * s)
    with pytest.raises(blocks.BlockError):
        blocks.converter_fit(SWEEP, flipped.real, flipped.imag)
    growing = 2e-4 * (1 + 1j * SWEEP / 2.7e6) / (1 - s / 0.88 + s * s)
    with pytest.raises(blocks.BlockError, match="not physical|does not fit|misses"):
        blocks.converter_fit(SWEEP, growing.real, growing.imag)


def test_resonant_fit_fails_a_band_off_by_two():
    response = resonant_response(SWEEP)
    for band in ((1e5, 3e5), (1.5e6, 3.5e6), (6e6, 10e6)):
        off = response.copy()
        inside = (SWEEP >= band[0]) & (SWEEP <= band[1])
        off[inside] *= 2
        with pytest.raises(blocks.BlockError, match="misses"):
            blocks.converter_fit(SWEEP, off.real, off.imag)

    # the same above the fitted band changes nothing
    off = response.copy()
    off[SWEEP > 1.5 * blocks.FIT_TOP_HZ] *= 2
    assert blocks.converter_fit(SWEEP, off.real, off.imag)["q"] == pytest.approx(0.88, rel=1e-3)


def test_resonant_fit_refuses_garbled_sweeps():
    response = resonant_response(SWEEP)
    noisy = response * (1 + 0.4 * numpy.cos(numpy.arange(31)))
    with pytest.raises(blocks.BlockError, match="misses|does not fit|not physical"):
        blocks.converter_fit(SWEEP, noisy.real, noisy.imag)

    broken = response.copy()
    broken[7] = numpy.nan
    with pytest.raises(blocks.BlockError, match="non-finite"):
        blocks.converter_fit(SWEEP, broken.real, broken.imag)
    broken[7] = 0
    with pytest.raises(blocks.BlockError, match="non-finite"):
        blocks.converter_fit(SWEEP, broken.real, broken.imag)
    with pytest.raises(blocks.BlockError, match="points"):
        blocks.converter_fit(SWEEP[:5], response.real[:5], response.imag[:5])
    with pytest.raises(blocks.BlockError, match="points"):
        blocks.converter_fit(SWEEP[12:], response.real[12:], response.imag[12:])
    with pytest.raises(blocks.BlockError, match="points"):
        blocks.converter_fit(SWEEP, response.real[:30], response.imag[:30])
    with pytest.raises(blocks.BlockError, match="points"):
        blocks.converter_fit(SWEEP[25:], response.real[25:], response.imag[25:])


def lowpass_response(frequency, gain=2.0e-4, resonance_hz=42e6, q=0.6, zero_hz=None):
    s = 1j * numpy.asarray(frequency) / resonance_hz
    zero = 1 if zero_hz is None else 1 + 1j * numpy.asarray(frequency) / zero_hz
    return gain * zero / (1 + s / q + s * s)


@pytest.mark.parametrize("resonance_hz, q", [(42e6, 0.59), (35e6, 0.68), (52e6, 0.53), (44.6e6, 0.46)])
def test_flat_lowpass_fits_as_a_pair_beyond_the_band(resonance_hz, q):
    response = lowpass_response(SWEEP, 1.99e-4, resonance_hz, q)
    fit = blocks.converter_fit(SWEEP, response.real, response.imag)
    assert fit["form"] == "pair" and "zero_hz" not in fit and "pole_hz" not in fit
    assert fit["gain_a_per_v"] == pytest.approx(1.99e-4, rel=1e-3)
    assert fit["resonance_hz"] == pytest.approx(resonance_hz, rel=0.02)
    assert fit["q"] == pytest.approx(q, rel=0.02)
    assert fit["miss"] < 1e-3


@pytest.mark.parametrize("pole_hz", [20e6, 47e6])
def test_single_pole_fits_as_a_pole(pole_hz):
    response = 2.3e-4 / (1 + 1j * SWEEP / pole_hz)
    fit = blocks.converter_fit(SWEEP, response.real, response.imag)
    assert fit["form"] == "pole" and "resonance_hz" not in fit
    assert fit["pole_hz"] == pytest.approx(pole_hz, rel=1e-3)
    assert fit["gain_a_per_v"] == pytest.approx(2.3e-4, rel=1e-3)


def test_zero_and_pair_still_take_the_richest_form():
    response = resonant_response(SWEEP)
    assert blocks.converter_fit(SWEEP, response.real, response.imag)["form"] == "zero and pair"


def test_flat_lowpass_with_a_wrong_sign_or_a_right_half_plane_zero_is_refused():
    response = lowpass_response(SWEEP)
    with pytest.raises(blocks.BlockError, match="fits no form"):
        blocks.converter_fit(SWEEP, -response.real, -response.imag)
    with pytest.raises(blocks.BlockError, match="fits no form"):
        blocks.converter_fit(SWEEP, response.real, -response.imag)
    flipped = lowpass_response(SWEEP, zero_hz=-5e6)
    with pytest.raises(blocks.BlockError, match="misses"):
        blocks.converter_fit(SWEEP, flipped.real, flipped.imag)
    # a lowpass that halves inside the band is no flat converter with a far pair
    off = response.copy()
    off[(SWEEP > 2e6) & (SWEEP < 5e6)] *= 0.5
    with pytest.raises(blocks.BlockError, match="misses"):
        blocks.converter_fit(SWEEP, off.real, off.imag)


def test_sensed_chain_puts_a_source_on_each_converter():
    chain = (ROOT / "top/catwalk_chain.spice").read_text()
    sensed = blocks.sensed_chain(chain)
    lines = {line.split()[0].lower(): line.split() for line in sensed.splitlines() if line.strip() and not line.startswith(("*", "+", "."))}
    assert lines["vsense_ip"][1:] == ["isum_ip", "isum", "0"]
    assert lines["vsense_ii"][1:] == ["isum_ii", "isum", "0"]
    assert "isum_ip" in lines["xvtoi_prop"] and "isum" not in lines["xvtoi_prop"]
    assert "isum_ii" in lines["xvtoi_int"] and "isum" not in lines["xvtoi_int"]
    assert "isum" in lines["xband_dac"] and lines["vsense"][1] == "isum"
    assert sensed.lower().rstrip().endswith(".ends catwalk_chain")


def test_sensed_chain_refuses_a_chain_it_cannot_sense():
    chain = (ROOT / "top/catwalk_chain.spice").read_text()
    with pytest.raises(blocks.BlockError, match="no subcircuit"):
        blocks.sensed_chain(chain.replace("catwalk_chain", "other_chain"))
    with pytest.raises(blocks.BlockError, match="no vtoi_int"):
        blocks.sensed_chain("\n".join(line for line in chain.splitlines() if not line.startswith("xvtoi_int")))
    with pytest.raises(blocks.BlockError, match="exactly once"):
        blocks.sensed_chain(chain.replace("iq_vtp isum vtoi_prop", "isum isum vtoi_prop"))


def shares_sweep(tail, prop, integral):
    columns = blocks.SHARES.split()
    return {"v-sweep": numpy.array([-0.04, 0.0, 0.04]), columns[0]: numpy.array(tail),
            columns[1]: numpy.array(prop), columns[2]: numpy.array(integral)}


def vp_sweep(tail=lambda x: 400e-6 + 45e-6 * numpy.tanh(x / 0.2), prop=lambda x: 0.2e-6 + 45e-6 * numpy.tanh(x / 0.2)):
    offsets = numpy.arange(-blocks.CURVE_SPAN, blocks.CURVE_SPAN + blocks.CURVE_STEP / 100, blocks.CURVE_STEP)
    columns = blocks.SHARES.split()
    return {"v-sweep": offsets, columns[0]: tail(offsets), columns[1]: prop(offsets), columns[2]: numpy.full_like(offsets, 3.9e-6)}


def test_tail_shares_book_each_converter_its_own_current():
    bands = [shares_sweep([150e-6, 160e-6, 171e-6], [0.2e-6] * 3, [-2.5e-6, 2.0e-6, 7.0e-6]),
             shares_sweep([590e-6, 606e-6, 620e-6], [0.2e-6] * 3, [-9e-6, 5.0e-6, 19e-6])]
    figures = blocks.tail_shares(vp_sweep(), bands)
    assert figures["vtoi_prop_gm_a_per_v"] == pytest.approx(45e-6 * numpy.tanh(0.2) / 0.04, rel=1e-9)
    assert figures["vtoi_prop_quiescent_a"] == pytest.approx(0.2e-6)
    assert figures["vtoi_int_quiescent_a"] == pytest.approx([2.0e-6, 5.0e-6])
    assert figures["band_dac_a"] == pytest.approx([157.8e-6, 600.8e-6])
    assert figures["vtoi_int_gm_a_per_v"] == pytest.approx([21e-6 / 0.08, 30e-6 / 0.08])
    for band in range(2):
        total = figures["band_dac_a"][band] + figures["vtoi_int_quiescent_a"][band] + figures["vtoi_prop_quiescent_a"]
        assert total == pytest.approx(bands[band][blocks.SHARES.split()[0]][1])


def test_proportional_curve_is_the_tail_change_over_the_sweep():
    figures = blocks.tail_shares(vp_sweep(), [])
    offsets, currents = figures["vtoi_prop_curve_v"], figures["vtoi_prop_curve_a"]
    assert len(offsets) == 31 and offsets[0] == pytest.approx(-0.3) and offsets[-1] == pytest.approx(0.3)
    assert offsets[15] == 0.0 and currents[15] == 0.0
    assert currents[0] == pytest.approx(-45e-6 * numpy.tanh(1.5)) and currents[-1] == pytest.approx(45e-6 * numpy.tanh(1.5))
    # the tail, not the converter's own output, sets the curve
    own = blocks.tail_shares(vp_sweep(prop=lambda x: 0.2e-6 + 2 * 45e-6 * numpy.tanh(x / 0.2)), [])
    assert own["vtoi_prop_curve_a"] == pytest.approx(currents)
    proportional = {name: value for name, value in figures.items() if name.startswith("vtoi_prop")}
    checked = params.validate({**json.loads(CASE.read_text()), **proportional})
    assert params.isum(checked, 0, checked["vmid_v"], 0.3) - params.isum(checked, 0, checked["vmid_v"]) == \
        pytest.approx(45e-6 * numpy.tanh(1.5))


def test_tail_shares_refuse_a_short_or_missing_column():
    good = shares_sweep([1e-4] * 3, [0.0] * 3, [0.0] * 3)
    short = dict(good)
    short[blocks.SHARES.split()[2]] = numpy.array([0.0, 0.0])
    with pytest.raises(blocks.BlockError, match="2 points"):
        blocks.tail_shares(vp_sweep(), [short])
    missing = dict(good)
    del missing[blocks.SHARES.split()[1]]
    with pytest.raises(blocks.BlockError, match="no column"):
        blocks.tail_shares(vp_sweep(), [missing])
    sweep = vp_sweep()
    del sweep["v-sweep"]
    with pytest.raises(blocks.BlockError, match="no column v-sweep"):
        blocks.tail_shares(sweep, [])


def test_proportional_sweep_refuses_a_wrong_grid():
    sweep = vp_sweep()
    shifted = {name: values[1:] for name, values in sweep.items()}
    with pytest.raises(blocks.BlockError, match="do not run"):
        blocks.tail_shares(shifted, [])
    coarse = {name: values[::2] for name, values in sweep.items()}
    with pytest.raises(blocks.BlockError, match="do not run"):
        blocks.tail_shares(coarse, [])
    moved = dict(sweep)
    moved["v-sweep"] = sweep["v-sweep"] + 0.005
    with pytest.raises(blocks.BlockError, match="do not run"):
        blocks.tail_shares(moved, [])
