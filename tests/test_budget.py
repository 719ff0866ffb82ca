import math
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import budget  # noqa: E402

BLOCKS = ["bias", "band_dac", "vtoi_prop", "vtoi_int", "ring", "d2c", "pfd", "cp_prop", "cp_int", "divider", "gate", "spine"]


def test_every_block_of_the_top_gets_its_own_meter():
    text, meters = budget.metered_top((ROOT / "top/catwalk_top.spice").read_text(), (ROOT / "top/catwalk_chain.spice").read_text())
    assert meters == BLOCKS
    for block in BLOCKS:
        assert f"\nvmeter_{block} vdd vdd_{block} 0\n" in text
        if block != "gate":
            assert f"\nx{block} vdd_{block} vss " in text
    assert text.count("vmeter_gate ") == 1
    assert "\nxgate_latch clk enable_ring vss vss vdd_gate vdd_gate gclk sky130_fd_sc_hd__dlclkp_4\n" in text
    for flop in ("xgate_sync div clk_en", "xgate_retime clk enable_div"):
        assert f"\n{flop} vss vss vdd_gate vdd_gate " in text
    assert "\nvsense isum isum_ring 0\n" in text
    assert "catwalk_chain" not in text
    assert text.startswith(".subckt catwalk_top_metered vdd vss ref bias_en") and "tap3\n" in text.splitlines()[0] + "\n"


CHAIN = ".subckt catwalk_chain vdd vss a\nxone vdd vss a one\n.ends catwalk_chain\n"


def test_the_chain_is_opened_with_its_ports_renamed():
    top = ".subckt catwalk_top vdd vss b\nxchain vdd vss b catwalk_chain\n.ends catwalk_top\n"
    text, meters = budget.metered_top(top, CHAIN)
    assert meters == ["one"]
    assert "\nxone vdd_one vss b one\n" in text


def test_a_top_the_meters_do_not_cover_fails():
    top = ".subckt catwalk_top vdd vss a\nxchain vdd vss a catwalk_chain\nxtwo vss vdd a two\n.ends catwalk_top\n"
    with pytest.raises(budget.BudgetError, match="xtwo"):
        budget.metered_top(top, CHAIN)
    short = ".subckt catwalk_top vdd vss a\nxchain vdd vss catwalk_chain\n.ends catwalk_top\n"
    with pytest.raises(budget.BudgetError, match="ports"):
        budget.metered_top(short, CHAIN)
    chain_net = ".subckt catwalk_chain vdd vss a\nxone vdd vss a inner one\n.ends catwalk_chain\n"
    clash = ".subckt catwalk_top vdd vss a\nxchain vdd vss a catwalk_chain\nxtwo vdd vss inner two\n.ends catwalk_top\n"
    with pytest.raises(budget.BudgetError, match="inner"):
        budget.metered_top(clash, chain_net)
    with pytest.raises(budget.BudgetError, match="catwalk_top"):
        budget.metered_top(CHAIN, CHAIN)
    resistor = ".subckt catwalk_top vdd vss a\nxchain vdd vss a catwalk_chain\nrleak vdd a 1k\n.ends catwalk_top\n"
    with pytest.raises(budget.BudgetError, match="rleak"):
        budget.metered_top(resistor, CHAIN)


def test_kit_cells_are_metered_by_the_block_their_name_gives():
    top = (".subckt catwalk_top vdd vss a b\nxchain vdd vss a catwalk_chain\n"
           "xkeep_one a b vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1\nxkeep_two q vss vss vdd vdd b sky130_fd_sc_hd__inv_1\n"
           ".ends catwalk_top\n")
    text, meters = budget.metered_top(top, CHAIN)
    assert meters == ["one", "keep"]
    assert "\nxkeep_one a b vss vss vdd_keep vdd_keep q sky130_fd_sc_hd__dfxtp_1\n" in text
    assert "\nxkeep_two q vss vss vdd_keep vdd_keep b sky130_fd_sc_hd__inv_1\n" in text
    unnamed = top.replace("xkeep_two", "xkeep")
    with pytest.raises(budget.BudgetError, match="xkeep"):
        budget.metered_top(unnamed, CHAIN)
    unpowered = top.replace("vss vss vdd vdd b", "vss vss vss vss b")
    with pytest.raises(budget.BudgetError, match="no vdd"):
        budget.metered_top(unpowered, CHAIN)
    clash = top.replace("xkeep_one", "xone_flop").replace("xkeep_two", "xone_inv")
    with pytest.raises(budget.BudgetError, match="one"):
        budget.metered_top(clash, CHAIN)


def parameters(at_vmid_mhz):
    """A ring that runs at 1 MHz a microampere, and band currents that give these frequencies at vmid."""
    return {"ring_isum_a": [0.0, 2e-3], "ring_frequency_hz": [0.0, 2e9], "vmid_v": 0.9,
            "band_dac_a": [megahertz * 1e-6 for megahertz in at_vmid_mhz], "vtoi_int_quiescent_a": [0.0] * 16,
            "vtoi_int_gm_a_per_v": [1e-4] * 16, "vtoi_prop_quiescent_a": 0.0, "vtoi_prop_gm_a_per_v": 1e-4}


def test_search_takes_the_band_nearer_the_target():
    curve = [500 + 30 * band if band < 8 else 850 + 30 * band for band in range(16)]
    curve[8], curve[9] = 790, 830
    assert budget.search_band(parameters(curve), 800e6)[0] == 8
    curve[8], curve[9] = 770, 805
    assert budget.search_band(parameters(curve), 800e6)[0] == 9
    curve[8], curve[9] = 795, 812
    assert budget.search_band(parameters(curve), 800e6)[0] == 8


def test_search_stays_in_the_bands():
    assert budget.search_band(parameters([900 + band for band in range(16)]), 800e6)[0] == 0
    assert budget.search_band(parameters([100 + band for band in range(16)]), 800e6)[0] == 15


def test_power_table_books_blocks_to_rows():
    powers = {block: 0.1 * (index + 1) for index, block in enumerate(BLOCKS)}
    text = budget.power_table(powers, sum(powers.values()), 800e6, 8, {"ip": 23, "ii": 7}, "tt")
    rows = {line[:28].strip(): line[28:].split() for line in text.splitlines()[4:]}
    assert rows["band DAC and converters"][0] == "0.900"
    assert rows["pumps"][0] == "1.700"
    assert rows["ring"][0] == "0.500"
    assert rows["logic"][0] == "none"
    assert rows["sum of the blocks"][0] == f"{sum(powers.values()):.3f}"
    assert "whole IP with the logic" not in rows
    with_logic = budget.power_table(powers, 2.0, 800e6, 8, {"ip": 23, "ii": 7}, "tt", logic_mw=1.25)
    rows = {line[:28].strip(): line[28:].split() for line in with_logic.splitlines()[4:]}
    assert rows["logic"][0] == "1.250"
    assert rows["whole IP with the logic"][0] == "3.250"
    del powers["cp_int"]
    with pytest.raises(budget.BudgetError, match="cp_int"):
        budget.power_table(powers, 1.0, 800e6, 8, {"ip": 23, "ii": 7}, "tt")


def noise_case(strong, weak):
    sys.path.insert(0, str(ROOT / "model"))
    import noise
    parameters = noise.read_parameters(ROOT / "tests/cases/noise_parameters.json")
    offsets = [float(value) for value in numpy.logspace(3, 9, 31)]
    figures = {"run": "test", "offset_hz": offsets, "sources": [
        {"name": "first", "group": "tail path", "kind": "isum_current", "white": [strong] * 31},
        {"name": "second", "group": "tail path", "kind": "isum_current", "white": [weak] * 31}]}
    result = noise.jitter(parameters, figures, 16)
    return budget.phase_noise_table(parameters, figures, result)


def levels(text, name):
    found = [line for line in text.splitlines() if line.startswith(name + " ")]
    assert len(found) == 1
    return [float(word) for word in found[0].split()[-4:]]


@pytest.mark.parametrize("strong,weak", [(4e-22, 1e-22), (1e-22, 4e-22)])
def test_phase_noise_follows_each_source_in_both_orders(strong, weak):
    text = noise_case(strong, weak)
    first, second = levels(text, "first"), levels(text, "second")
    for a, b in zip(first[:3], second[:3]):
        assert a - b == pytest.approx(10 * math.log10(strong / weak), abs=0.11)
    assert first[3] / second[3] == pytest.approx((strong / weak) ** 0.5, rel=0.02)
    louder = "first" if strong > weak else "second"
    rows = [line.split()[0] for line in text.splitlines() if line.startswith(("first ", "second "))]
    assert rows[0] == louder
    total = levels(text, "total (rss), estimate")
    assert total[1] == pytest.approx(max(first[1], second[1]) + 10 * math.log10(1.25), abs=0.11)
