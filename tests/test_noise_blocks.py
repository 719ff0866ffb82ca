import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import noise_blocks  # noqa: E402
from noise_blocks import NoiseBenchError  # noqa: E402

CASES = ROOT / "tests/cases"
PERIOD = 1.25e-9


def kicked_edges(kicks, shifts, count=200, wobble=0.0):
    """Rising edges of a ring with steps after each kick and some disturbance just after it."""
    edges = 3e-9 + PERIOD * numpy.arange(count)
    for kick, shift in zip(kicks, shifts):
        edges[edges > kick] += shift
        near = (edges > kick) & (edges < kick + 2 * PERIOD)
        edges[near] += wobble
    return edges


# kicks

@pytest.mark.parametrize("shifts", [[2e-12, -1e-12, 0.5e-12], [-1e-12, 2e-12, -0.5e-12]])
def test_kick_shifts_recover_known_steps_and_phases(shifts):
    kicks = [3e-9 + 20.25 * PERIOD, 3e-9 + 60.5 * PERIOD, 3e-9 + 100.75 * PERIOD]
    edges = kicked_edges(kicks, shifts, wobble=3e-12)
    phases, found, period = noise_blocks.kick_shifts(edges, kicks)
    assert found == pytest.approx(shifts, abs=1e-16)
    # phases are taken against the ring as the earlier kicks left it
    expected = [0.25, 0.5 - shifts[0] / PERIOD, 0.75 - (shifts[0] + shifts[1]) / PERIOD]
    assert phases == pytest.approx(expected, abs=1e-9)
    assert period == pytest.approx(PERIOD, rel=1e-9)


def test_kick_shifts_refuse_a_kick_without_clean_edges():
    edges = kicked_edges([], [])
    with pytest.raises(NoiseBenchError):
        noise_blocks.kick_shifts(edges, [edges[-1] - 0.5 * PERIOD])
    with pytest.raises(NoiseBenchError):
        noise_blocks.kick_shifts(edges[:3], [edges[1]])
    with pytest.raises(NoiseBenchError):
        noise_blocks.kick_shifts(edges, [edges[50], edges[20]])


def test_kick_schedule_spreads_each_node_over_the_cycle():
    schedule = noise_blocks.kick_schedule(PERIOD, 4)
    assert [node for node, _ in schedule] == ["outp", "tailp"] * 4
    outp = sorted(((at - noise_blocks.START) / PERIOD) % 1 for node, at in schedule if node == "outp")
    assert outp == pytest.approx([0, 0.25, 0.5, 0.75], abs=noise_blocks.STEP / PERIOD)
    assert numpy.all(numpy.diff([at for _, at in schedule]) > 3 * PERIOD)


def test_kicks_start_on_the_time_step():
    for _, at in noise_blocks.kick_schedule(1.2345e-9, 6):
        start = (at - noise_blocks.KICK_WIDTH / 2) / noise_blocks.STEP
        assert start == pytest.approx(round(start), abs=1e-6)


def test_periodic_interpolation_wraps():
    phases, values = [0.1, 0.6], [1.0, 3.0]
    assert noise_blocks.periodic(phases, values, [0.35, 0.85, 0.0, 1.1]) == pytest.approx([2.0, 2.0, 1.4, 1.0])


# combining sensitivity and device noise

def device(drain, source, white, flicker):
    phases = noise_blocks.PHASES
    return {"drain": drain, "source": source, "gate": "inp",
            "white": numpy.full(phases, white), "flicker": numpy.full((phases, 2), flicker)}


def test_white_noise_adds_as_mean_square_and_flicker_as_mean():
    grid = numpy.arange(noise_blocks.PHASES) / noise_blocks.PHASES
    alternating = numpy.where(grid < 0.5, 2e12, -2e12)
    sensitivity = {"outp": (grid, alternating)}
    white, flicker = noise_blocks.ring_frequency_noise(sensitivity, {"m": device("outp", "vdd", 1e-23, 1e-20)}, 800e6, [1e4, 1e6])
    assert white == pytest.approx(3 * 800e6 ** 2 * 4e24 * 1e-23, rel=1e-9)
    assert flicker == pytest.approx([0, 0], abs=1e-9)
    steady = {"outp": (grid, numpy.full(noise_blocks.PHASES, 2e12))}
    white, flicker = noise_blocks.ring_frequency_noise(steady, {"m": device("outp", "vdd", 1e-23, 1e-20)}, 800e6, [1e4, 1e6])
    assert flicker == pytest.approx(3 * 800e6 ** 2 * 4e24 * 1e-20, rel=1e-9)


def test_device_sensitivity_is_source_minus_drain():
    grid = numpy.arange(noise_blocks.PHASES) / noise_blocks.PHASES
    sensitivity = {"outp": (grid, numpy.full(noise_blocks.PHASES, 3e12)), "tailp": (grid, numpy.full(noise_blocks.PHASES, 1e12))}
    between = noise_blocks.ring_frequency_noise(sensitivity, {"m": device("outp", "tailp", 1e-23, 0)}, 1e9, [1e4, 1e6])[0][0]
    reversed_ = noise_blocks.ring_frequency_noise(sensitivity, {"m": device("tailp", "outp", 1e-23, 0)}, 1e9, [1e4, 1e6])[0][0]
    to_rail = noise_blocks.ring_frequency_noise(sensitivity, {"m": device("outp", "vdd", 1e-23, 0)}, 1e9, [1e4, 1e6])[0][0]
    assert between == pytest.approx(3 * 1e18 * 4e24 * 1e-23, rel=1e-9)
    assert reversed_ == pytest.approx(between, rel=1e-9)
    assert to_rail == pytest.approx(between * 9 / 4, rel=1e-9)


# files and netlists

def test_raw_file_is_read():
    raw = noise_blocks.read_raw(CASES / "noise_small_raw.txt")
    assert raw["frequency"] == pytest.approx([1e3, 1e4])
    assert raw["onoise.m.xxm1_0.msky130_fd_pr__nfet_01v8.1overf"] == pytest.approx([2e-19, 2e-20])
    white, flicker = noise_blocks.split_contributions(raw, "xm1_0")
    assert white == pytest.approx([1e-23, 1e-23])
    assert flicker == pytest.approx([2e-19, 2e-20])
    with pytest.raises(NoiseBenchError):
        noise_blocks.split_contributions(raw, "xm2_0")


def test_missing_or_garbled_raw_file_fails(tmp_path):
    with pytest.raises(NoiseBenchError):
        noise_blocks.read_raw(tmp_path / "none.raw")
    text = (CASES / "noise_small_raw.txt").read_text()
    short = tmp_path / "short.raw"
    short.write_text(text.rsplit("\n", 3)[0])
    with pytest.raises(NoiseBenchError):
        noise_blocks.read_raw(short)
    words = tmp_path / "words.raw"
    words.write_text(text.replace("2.000000e-20", "2.0e-2x"))
    with pytest.raises(NoiseBenchError):
        noise_blocks.read_raw(words)
    plain = tmp_path / "plain.raw"
    plain.write_text("frequency onoise\n1e3 1e-20\n")
    with pytest.raises(NoiseBenchError):
        noise_blocks.read_raw(plain)


def test_printed_value_is_found_or_fails():
    assert noise_blocks.printed("gdiode = 2.886e-03\n", "gdiode") == pytest.approx(2.886e-3)
    with pytest.raises(NoiseBenchError):
        noise_blocks.printed("nothing here\n", "gdiode")


def test_subcircuit_devices_are_parsed():
    cells = ".subckt stage vdd vss inp outp\nXM1 outp inp vdd vdd sky130_fd_pr__pfet_01v8 L=0.2 W=16.5\n+ nf=3\nC1 outp vss 5f\n.ends\n"
    assert noise_blocks.subcircuit_devices(cells, "stage") == [
        ("xm1", "outp", "inp", "vdd", "vdd", "sky130_fd_pr__pfet_01v8", "L=0.2 W=16.5 nf=3")]
    with pytest.raises(NoiseBenchError):
        noise_blocks.subcircuit_devices(cells, "ring_stage")


EXTRACTED_RING = """.subckt ring vdd vss isum outp outn
X0 vdd stage2n outn vdd sky130_fd_pr__pfet_01v8 ad=1.5675 pd=11.57 as=0.77 ps=5.78 w=5.5 l=0.2
X1 x1_tailp isum vss vss sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.28 as=2.28 ps=16.57 w=8 l=1
X2 vss isum isum vss sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.28 as=1.12 ps=8.28 w=8 l=1
X3 stage1p outp x1_tailp vss sky130_fd_pr__nfet_01v8 ad=0.77 pd=5.78 as=0.77 ps=5.78 w=5.5 l=0.3
X4 stage2p stage1p vdd vdd sky130_fd_pr__pfet_01v8 ad=1.5675 pd=11.57 as=0.77 ps=5.78 w=5.5 l=0.2
X5 isum isum vss vss sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.28 as=1.12 ps=8.28 w=8 l=1
X6 vdd stage1p stage1n vdd sky130_fd_pr__pfet_01v8 ad=0.342 pd=2.97 as=0.342 ps=2.97 w=1.2 l=0.2
C0 stage1p vss 2.6f
.ends
"""


def test_extracted_ring_gives_first_stage_and_diodes():
    nets, devices, diodes = noise_blocks.ring_names(EXTRACTED_RING)
    assert nets["tailp"] == "xchain.xring.x1_tailp" and nets["outp"] == "xchain.xring.stage1p"
    assert [device[:5] for device in devices] == [
        ("x1", "tailp", "bias", "vss", "vss"), ("x3", "outp", "inp", "tailp", "vss"), ("x6", "vdd", "outp", "outn", "vdd")]
    assert diodes == ("x2", "x5")


def test_schematic_ring_keeps_its_stage_subcircuit():
    cells = """.subckt ring_stage vdd vss bias inp inn outp outn
XM9 tailp bias vss vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=2
.ends
"""
    nets, devices, diodes = noise_blocks.ring_names(cells)
    assert nets["tailp"] == "xchain.xring.x1.tailp"
    assert devices == [("xm9", "tailp", "bias", "vss", "vss", "sky130_fd_pr__nfet_01v8", "L=1 W=16 nf=2")]
    assert diodes == ("xm1", "xm2", "xm3")


def test_ring_view_tells_schematic_from_extracted():
    assert noise_blocks.ring_view(EXTRACTED_RING) == "extracted ring"
    assert noise_blocks.ring_view(".subckt ring_stage a b\n.ends\n" + EXTRACTED_RING) == "schematic ring"
    with pytest.raises(NoiseBenchError):
        noise_blocks.ring_view(".subckt bias vdd vss\n.ends\n")


def test_extracted_ring_with_a_stray_net_or_no_stage_fails():
    stray = EXTRACTED_RING.replace("X3 stage1p outp x1_tailp vss", "X3 stage1p stage2p x1_tailp vss")
    with pytest.raises(NoiseBenchError):
        noise_blocks.ring_names(stray)
    without = "\n".join(line for line in EXTRACTED_RING.splitlines() if "x1_tailp" not in line and "stage1" not in line)
    with pytest.raises(NoiseBenchError):
        noise_blocks.ring_names(without)
    with pytest.raises(NoiseBenchError):
        noise_blocks.ring_names(".subckt bias vdd vss\n.ends\n")


def test_tail_vectors_map_to_their_groups():
    assert noise_blocks.tail_group("onoise.m.xchain.xband_dac.xm4.msky130_fd_pr__nfet_01v8.id") == "band DAC"
    assert noise_blocks.tail_group("onoise.m.xchain.xring.xm2.msky130_fd_pr__nfet_01v8") == "isum diode"
    assert noise_blocks.tail_group("onoise.m.xchain.xring.x1.xm9.msky130_fd_pr__nfet_01v8") is None
    assert noise_blocks.tail_group("onoise_r.xchain.xbias.xr1.r0_thermal") == "bias"
    assert noise_blocks.tail_group("onoise_rcpp") is None
    assert noise_blocks.tail_group("onoise.m.xchain.xring.x5.msky130_fd_pr__nfet_01v8", ("x2", "x5")) == "isum diode"
    assert noise_blocks.tail_group("onoise.m.xchain.xring.x1.msky130_fd_pr__nfet_01v8", ("x2", "x5")) is None


def test_noise_vectors_split_into_white_flicker_and_totals():
    assert noise_blocks.noise_part("onoise.m.xchain.xbias.xm3.msky130_fd_pr__nfet_01v8.1overf") == "flicker"
    assert noise_blocks.noise_part("onoise.m.xchain.xbias.xm3.msky130_fd_pr__nfet_01v8.id") == "white"
    assert noise_blocks.noise_part("onoise.m.xchain.xbias.xm3.msky130_fd_pr__nfet_01v8") is None
    assert noise_blocks.noise_part("onoise_r.xchain.xbias.xr1.rbody") is None
    assert noise_blocks.noise_part("onoise_r.xchain.xbias.xr1.rbody_thermal") == "white"
    assert noise_blocks.noise_part("onoise_r.xchain.xbias.xr1.rbody_1overf") == "flicker"


def test_instances_are_wired_by_port_name():
    cells = ".subckt pfd vdd vss ref div\n+ up slip\nXM1 up ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1\n.ends\n"
    assert noise_blocks.instance(cells, "pfd", "p", {"vdd": "vdd", "vss": "0", "ref": "ref", "div": "div", "up": "up"}) == \
        "xp vdd 0 ref div up p_slip pfd"


def test_summary_prints_each_source_with_its_unit():
    figures = {"offset_hz": [1e5, 1e6, 1e7],
               "sources": [{"name": "ring stages", "kind": "ring_frequency", "white": [1.0, 2.0, 3.0], "flicker": [0.5, 0.5, 0.5]},
                           {"name": "PFD and divider edges", "kind": "input_timing", "white": [4e-34] * 3}],
               "ring": {"frequency_hz": 8e8, "isf": {"outp": {"seconds_per_coulomb": [2e3, -2e3]}}},
               "edges": {"timing_rms_s": 1e-13}}
    lines = noise_blocks.summary(figures)
    assert "noise_ring_stages_hz2_per_hz = 2.5" in lines
    assert "noise_pfd_and_divider_edges_s2_per_hz = 4e-34" in lines
    assert "edge_timing_fs = 100" in lines
    assert "isf_outp_rms_ps_per_fc = 2" in lines
