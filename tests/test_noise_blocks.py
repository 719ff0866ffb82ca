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
    ring = noise_blocks.ring_names(EXTRACTED_RING)
    assert ring.nets["tailp"] == "xchain.xring.x1_tailp" and ring.nets["outp"] == "xchain.xring.stage1p"
    assert [device[:5] for device in ring.devices] == [
        ("x1", "tailp", "bias", "vss", "vss"), ("x3", "outp", "inp", "tailp", "vss"), ("x6", "vdd", "outp", "outn", "vdd")]
    assert ring.isum == ("x2", "x5")
    assert ring.resistors == []


SCHEMATIC_RING = """.subckt ring vdd vss isum outp outn
XM1 isum isum vss vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=2
XM2 isum isum vss vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=2
x1 vdd vss isum outp outn stage1p stage1n ring_stage
.ends
.subckt ring_stage vdd vss bias inp inn outp outn
XM9 tailp bias vss vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=2
.ends
"""


def test_schematic_ring_keeps_its_stage_subcircuit():
    ring = noise_blocks.ring_names(SCHEMATIC_RING)
    assert ring.nets["tailp"] == "xchain.xring.x1.tailp"
    assert ring.devices == [("xm9", "tailp", "bias", "vss", "vss", "sky130_fd_pr__nfet_01v8", "L=1 W=16 nf=2")]
    assert ring.isum == ("xm1", "xm2")
    with pytest.raises(NoiseBenchError):
        noise_blocks.ring_names(SCHEMATIC_RING.replace("XM9 tailp bias vss", "XM9 tailp bias other"))


# degenerated rings

def test_degenerated_schematic_ring_books_each_resistor():
    ring = noise_blocks.ring_names((CASES / "ring_degenerated.spice").read_text())
    assert ring.isum == ("xm1", "xm2", "xm3", "xr1", "xr2", "xr3")
    tails = {device[0]: device[1:5] for device in ring.devices if device[2] == "bias"}
    assert tails == {"xm9": ("tailp", "bias", "free_tsource9", "vss"), "xm10": ("tailp", "bias", "free_tsource10", "vss"),
                     "xm11": ("tailn", "bias", "free_tsource11", "vss"), "xm12": ("tailn", "bias", "free_tsource12", "vss")}
    resistors = {resistor["instance"]: resistor for resistor in ring.resistors}
    assert sorted(resistors) == ["xr10", "xr11", "xr12", "xr9"]
    assert resistors["xr9"]["nets"] == ("free_tsource9", "vss", "vss")
    assert [resistors[name]["drain"] for name in ("xr9", "xr10", "xr11", "xr12")] == ["tailp", "tailp", "tailn", "tailn"]
    assert all(resistor["tail"] for resistor in ring.resistors)
    assert resistors["xr9"]["model"] == "sky130_fd_pr__res_high_po"


def test_degenerated_flat_ring_finds_resistors_by_their_nets():
    ring = noise_blocks.ring_names((CASES / "ring_degenerated_flat.spice").read_text())
    # six diode fingers, each with its own resistor
    assert ring.isum == ("x4", "x8", "x16", "x45", "x49", "x67", "x102", "x105", "x108", "x118", "x119", "x128")
    tails = [device for device in ring.devices if device[2] == "bias"]
    assert len(tails) == 8 and len(ring.resistors) == 8
    by_net = {net: resistor for resistor in ring.resistors for net in resistor["nets"] if net.startswith("free_")}
    for instance, drain, gate, source, *_ in tails:
        free = drain if drain.startswith("free_") else source
        held = source if free == drain else drain
        assert by_net[free]["drain"] == held and held in ("tailp", "tailn")
    assert by_net["free_a_240_n100_"]["instance"] == "x120"


FLAT = """.subckt ring vdd vss isum outp outn
X1 x1_tailp isum a_1_1# vss sky130_fd_pr__nfet_01v8 w=8 l=1
X2 isum isum a_2_2# vss sky130_fd_pr__nfet_01v8 w=8 l=1
X3 stage1p outp x1_tailp vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.3
X4 a_1_1# vss vss sky130_fd_pr__res_high_po_0p35 l=3.3
X5 a_2_2# vss vss sky130_fd_pr__res_high_po_0p35 l=3.3
.ends
"""


def test_flat_ring_with_one_resistor_per_device():
    ring = noise_blocks.ring_names(FLAT)
    assert ring.isum == ("x2", "x5")
    assert [device[:5] for device in ring.devices] == [("x1", "tailp", "bias", "free_a_1_1_", "vss"), ("x3", "outp", "inp", "tailp", "vss")]
    assert ring.resistors == [{"instance": "x4", "nets": ("free_a_1_1_", "vss", "vss"), "model": "sky130_fd_pr__res_high_po_0p35",
                               "parameters": "l=3.3", "drain": "tailp", "tail": True}]


@pytest.mark.parametrize("old,new", [
    ("X4 a_1_1# vss vss", "X4 a_1_1# x1_tailp vss"),                          # resistor back onto a stage net
    ("X4 a_1_1# vss vss", "X4 a_1_1# a_3_3# vss"),                            # never reaches vss
    ("X5 a_2_2# vss vss", "X5 a_2_2# stage1p vss"),                           # diode resistor onto the stage
    ("X3 stage1p outp x1_tailp vss", "X3 stage1p a_1_1# x1_tailp vss"),       # a gate on the free net
    ("X4 a_1_1# vss vss", "X4 a_1_1# vss vss\nX6 x1_tailn isum a_1_1# vss sky130_fd_pr__nfet_01v8 w=8 l=1"),  # shared by both tails
    ("X4 a_1_1# vss vss sky130_fd_pr__res_high_po_0p35 l=3.3", "R4 a_1_1# vss 4k"),                # a plain resistor
])
def test_flat_ring_refuses_resistors_that_are_no_degeneration(old, new):
    assert old in FLAT
    with pytest.raises(NoiseBenchError):
        noise_blocks.ring_names(FLAT.replace(old, new))


def test_device_deck_leaves_degenerated_sources_free():
    samples = {net: numpy.full(noise_blocks.PHASES, 0.1 * number) for number, net in enumerate(("vdd", "vss", "bias", "tailp"))}
    devices = [("xm9", "tailp", "bias", "free_s", "vss", "nch", "w=1"), ("xm8", "free_t", "bias", "tailp", "vss", "nch", "w=1")]
    resistors = [{"instance": "xr9", "nets": ("free_s", "vss", "vss"), "model": "res", "parameters": "l=1", "drain": "tailp", "tail": True},
                 {"instance": "xr8", "nets": ("vss", "free_t", "vss"), "model": "res", "parameters": "l=1", "drain": "tailp", "tail": True}]
    lines = noise_blocks.device_deck_lines(devices, samples, 1.8, resistors)
    assert "xxm9_0 d_xm9_0 nbias_0 nfree_s_0 0 nch w=1" in lines
    assert "xxm8_0 nfree_t_0 nbias_0 d_xm8_0 0 nch w=1" in lines
    assert "vsense_xm8_0 d_xm8_0 0 0.300000" in lines
    assert "xxr9_3 nfree_s_3 0 0 res l=1" in lines
    assert not [line for line in lines if line.startswith("vfree")]
    with pytest.raises(NoiseBenchError):
        noise_blocks.device_deck_lines([("xm7", "free_s", "bias", "free_t", "vss", "nch", "")], samples, 1.8, resistors)
    with pytest.raises(NoiseBenchError):
        noise_blocks.device_deck_lines(devices, samples, 1.8, resistors[:1])


RESISTOR_RAW = """Title: * resistor case
Date: none
Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz
Flags: real
No. Variables: 6
No. Points: 1
Variables:
	0	frequency	frequency grid=3
	1	onoise_r.xxr9_0.rbody	voltage^2-density
	2	onoise_r.xxr9_0.rbody_thermal	voltage^2-density
	3	onoise_r.xxr9_0.rbody_1overf	voltage^2-density
	4	onoise_r.xxr9_0.rhead_thermal	voltage^2-density
	5	onoise_r.xxr90_0.rbody_thermal	voltage^2-density
Values:
 0	1.000000e+03
	5.000000e-23
	3.000000e-23
	1.000000e-24
	1.000000e-23
	7.000000e-23
"""


def test_resistor_noise_sums_its_parts(tmp_path):
    (tmp_path / "r.raw").write_text(RESISTOR_RAW)
    raw = noise_blocks.read_raw(tmp_path / "r.raw")
    white, flicker = noise_blocks.resistor_contributions(raw, "xr9_0")
    assert white == pytest.approx([4e-23]) and flicker == pytest.approx([1e-24])
    with pytest.raises(NoiseBenchError):
        noise_blocks.resistor_contributions(raw, "xr8_0")


def test_free_net_weighs_as_the_rail():
    grid = numpy.arange(noise_blocks.PHASES) / noise_blocks.PHASES
    sensitivity = {"tailp": (grid, numpy.full(noise_blocks.PHASES, 1e12))}
    degenerated = noise_blocks.ring_frequency_noise(sensitivity, {"m": device("tailp", "free_s", 1e-23, 0)}, 1e9, [1e4, 1e6])[0][0]
    grounded = noise_blocks.ring_frequency_noise(sensitivity, {"m": device("tailp", "vss", 1e-23, 0)}, 1e9, [1e4, 1e6])[0][0]
    assert degenerated == pytest.approx(grounded, rel=1e-12) and degenerated == pytest.approx(3 * 1e18 * 1e24 * 1e-23)


# the ring's own conductance at isum

def conductance_deck(sense_line="vsense isum ring 0", sense="vsense", degeneration="rdeg deg 0 1k", printing=True):
    """A diode of 2 mS degenerated by 1 kOhm, beside 1 mS from the rest of the node and an AC
    source that must stay silent."""
    measure = noise_blocks.conductance_lines("isum", sense, "iprobe", silenced=("vother",))
    if not printing:
        measure = measure[:-1]
    return "\n".join(["* conductance", sense_line, "gdiode ring deg ring deg 2m", degeneration, "rrest isum 0 1k",
                      "vother other 0 dc 0 ac 1", "rother other isum 10k", "iprobe 0 isum dc 0 ac 0",
                      ".control", "op", *measure, "quit", ".endc", ".end", ""])


def test_conductance_is_the_ring_branch_alone(tmp_path):
    text = noise_blocks.ngspice.run(tmp_path, "degenerated", conductance_deck())
    assert noise_blocks.node_conductance(text) == pytest.approx(2e-3 / (1 + 2e-3 * 1e3), rel=1e-5)
    text = noise_blocks.ngspice.run(tmp_path, "plain", conductance_deck(degeneration="rdeg deg 0 1e-3"))
    assert noise_blocks.node_conductance(text) == pytest.approx(2e-3, rel=1e-4)


def test_conductance_with_the_sense_reversed_or_missing_fails(tmp_path):
    text = noise_blocks.ngspice.run(tmp_path, "reversed", conductance_deck(sense_line="vsense ring isum 0"))
    with pytest.raises(NoiseBenchError):
        noise_blocks.node_conductance(text)
    text = noise_blocks.ngspice.run(tmp_path, "silent", conductance_deck(printing=False))
    with pytest.raises(NoiseBenchError):
        noise_blocks.node_conductance(text)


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
    schematic = ("xm1", "xm2", "xm3", "xr1")
    assert noise_blocks.tail_group("onoise.m.xchain.xband_dac.xm4.msky130_fd_pr__nfet_01v8.id", schematic) == "band DAC"
    assert noise_blocks.tail_group("onoise.m.xchain.xring.xm2.msky130_fd_pr__nfet_01v8", schematic) == "isum diode"
    assert noise_blocks.tail_group("onoise.m.xchain.xring.x1.xm9.msky130_fd_pr__nfet_01v8", schematic) is None
    assert noise_blocks.tail_group("onoise_r.xchain.xbias.xr1.r0_thermal", schematic) == "bias"
    assert noise_blocks.tail_group("onoise_rcpp", schematic) is None
    assert noise_blocks.tail_group("onoise.m.xchain.xring.x5.msky130_fd_pr__nfet_01v8", ("x2", "x5")) == "isum diode"
    assert noise_blocks.tail_group("onoise.m.xchain.xring.x1.msky130_fd_pr__nfet_01v8", ("x2", "x5")) is None


def test_degeneration_resistors_map_to_their_groups():
    schematic = ("xm1", "xm2", "xm3", "xr1", "xr2", "xr3")
    assert noise_blocks.tail_group("onoise_r.xchain.xring.xr1.rbody_thermal", schematic) == "isum diode"
    assert noise_blocks.tail_group("onoise_r.xchain.xring.x1.xr9.rbody_thermal", schematic) is None
    flat = ("x4", "x102")
    assert noise_blocks.tail_group("onoise_r.xchain.xring.x102.x0.rhead_thermal", flat) == "isum diode"
    assert noise_blocks.tail_group("onoise_r.xchain.xring.x104.x0.rbody_thermal", flat) is None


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


def isum_sources(densities=None):
    """The five budgeted isum sources on a 1e5, 1e6, 1e7 Hz grid, each flat unless given."""
    densities = densities or {}
    return [{"name": name, "kind": "isum_current", "white": densities.get(name, [1e-22] * 3), "flicker": [0.0] * 3}
            for name in noise_blocks.ISUM_SOURCES]


def test_summary_prints_each_source_with_its_unit():
    figures = {"offset_hz": [1e5, 1e6, 1e7],
               "sources": [{"name": "ring stages", "kind": "ring_frequency", "white": [1.0, 2.0, 3.0], "flicker": [0.5, 0.5, 0.5]},
                           {"name": "PFD and divider edges", "kind": "input_timing", "white": [4e-34] * 3}, *isum_sources()],
               "ring": {"frequency_hz": 8e8, "isf": {"outp": {"seconds_per_coulomb": [2e3, -2e3]}}},
               "edges": {"timing_rms_s": 1e-13}}
    lines = noise_blocks.summary(figures)
    assert "noise_ring_stages_hz2_per_hz = 2.5" in lines
    assert "noise_pfd_and_divider_edges_s2_per_hz = 4e-34" in lines
    assert "edge_timing_fs = 100" in lines
    assert "isf_outp_rms_ps_per_fc = 2" in lines
    assert "isum_vtoi_int_pa_1mhz = 10" in lines


def test_isum_current_noise_at_three_offsets():
    falling = [4e-22, 1e-22, 2.5e-23]
    sources = isum_sources({"vtoi_int": falling, "isum diode": [1e-24, 6.4e-23, 1e-24]})
    sources[1]["flicker"] = [0.0, 3e-22, 0.0]
    figures = {"offset_hz": [1e5, 1e6, 1e7], "sources": sources}
    lines = noise_blocks.isum_current_lines(figures)
    assert lines[:3] == ["isum_vtoi_int_pa_100khz = 20", "isum_vtoi_int_pa_1mhz = 10", "isum_vtoi_int_pa_10mhz = 5"]
    assert "isum_vtoi_prop_pa_1mhz = 20" in lines
    assert "isum_diode_pa_1mhz = 8" in lines and "isum_diode_pa_100khz = 1" in lines
    assert "isum_band_dac_pa_1mhz = 10" in lines and "isum_bias_pa_10mhz = 10" in lines
    assert len(lines) == 15


def test_isum_current_noise_between_grid_points():
    figures = {"offset_hz": [1e4, 1e8], "sources": isum_sources({"bias": [0.0, 4e-22]})}
    figures["sources"] = [{**source, "white": source["white"][:2], "flicker": [0.0, 0.0]} for source in figures["sources"]]
    lines = noise_blocks.isum_current_lines(figures)
    assert "isum_bias_pa_1mhz = 14.14" in lines


@pytest.mark.parametrize("change", ["missing", "negative", "nan", "short", "grid"])
def test_isum_current_noise_refuses_bad_figures(change):
    figures = {"offset_hz": [1e5, 1e6, 1e7], "sources": isum_sources()}
    if change == "missing":
        figures["sources"] = figures["sources"][1:]
    elif change == "negative":
        figures["sources"][0]["white"] = [1e-22, -1e-22, 1e-22]
    elif change == "nan":
        figures["sources"][2]["white"] = [1e-22, float("nan"), 1e-22]
    elif change == "short":
        figures["sources"][3]["white"] = [1e-22, 1e-22]
    else:
        figures["offset_hz"] = [1e6, 2e6, 5e6]
    with pytest.raises(NoiseBenchError):
        noise_blocks.isum_current_lines(figures)
