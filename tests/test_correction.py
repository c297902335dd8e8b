# ==============================================================================
# test_correction.py   cell correction, switch data and core values
# ==============================================================================
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from circuits import port_s
from spanstep import correction, model, sizing, wiring
from test_wiring import write_chain_table

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "design" / "core.sp"
BENCH = ROOT / "benches" / "switch.sp"
FREQUENCY = np.array([2.40e9, 2.45e9, 2.50e9])

# res_generic_po drawn at 48.2 ohm/sq, w = 2 plus w = 10, and cap_mim_m3_1
# 100 x 100, from ngspice with the kit's models at each corner
KIT_POLY_OHM = {"tt": 98.060, "ss_cold": 107.522, "ss_hot": 120.107, "ff_cold": 80.312, "ff_hot": 89.713}
KIT_MIM_F = {"tt": 20.060e-12, "ss_cold": 22.409e-12, "ss_hot": 22.409e-12, "ff_cold": 17.820e-12, "ff_hot": 17.820e-12}

IDEAL_CORNER = correction.Corner("ideal", 3.3, correction.TNOM_C, 48.2, 0.0, 2e-15, 0.0, 1.0)


# ------------------------------------------------------------------------------
# Synthetic switches and chains
# ------------------------------------------------------------------------------
def series_switch(ohm):
    """Two-port of a bare series resistance, or an open switch for None."""
    if ohm is None:
        return (0.0, 0.0)
    return (1.0 / ohm, -1.0 / ohm)


def switch_set(through_on=1e-4, shunt_on=None):
    shunt_on = shunt_on or {}
    two_ports = {}
    for bit in range(correction.BITS):
        two_ports[f"t{bit}", "on"] = series_switch(through_on)
        two_ports[f"t{bit}", "off"] = series_switch(None)
        two_ports[f"s{bit}", "on"] = series_switch(shunt_on.get(bit, 1e-4))
        two_ports[f"s{bit}", "off"] = series_switch(None)
    dummies = {(name, state): 0.0 for name in correction.DUMMY_NAMES for state in correction.STATES}
    return correction.SwitchSet(FREQUENCY, two_ports, dummies)


def bare_chain(switches):
    return correction.Chain(
        switches, IDEAL_CORNER, lbond=0.0, pad_f=0.0, plate_f=0.0, block_um=None,
        middle_f=0.0, vag_blocks=None, feed_ohm=None, dummies=False,
    )


def write_data(folder, corner="tt"):
    source = correction.DATA / corner
    target = folder / corner
    shutil.copytree(source, target)
    return target


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_ideal_switches_give_ideal_values():
    cells = correction.correct(bare_chain(switch_set()))
    for cell, loss in zip(cells, sizing.CELL_LOSSES_DB):
        ideal = sizing.bridged_t(loss)
        assert cell.r1 == pytest.approx(ideal.r1, rel=1e-3)
        assert cell.r4 == pytest.approx(ideal.r4, rel=1e-3)


def test_ideal_chain_steps_a_quarter_db():
    r1, r4 = correction.ideal_values()
    errors = correction.code_errors(bare_chain(switch_set()), r1, r4, None)
    assert np.max(np.abs(errors)) < 1e-4


def test_shunt_on_resistance_comes_off_r4():
    # unequal values per cell, so a cell taken for another shows
    ron = {0: 40.0, 1: 25.0, 2: 12.0, 3: 7.0, 4: 3.0}
    cells = correction.correct(bare_chain(switch_set(shunt_on=ron)))
    for bit, (cell, loss) in enumerate(zip(cells, sizing.CELL_LOSSES_DB)):
        ideal = sizing.bridged_t(loss)
        assert cell.r4 == pytest.approx(ideal.r4 - ron[bit], rel=1e-3)
        assert cell.r1 == pytest.approx(ideal.r1, rel=1e-3)


def test_poly_and_mim_follow_the_kit():
    for name in KIT_POLY_OHM:
        corner = correction.CORNERS[name]
        total = correction.poly_ohm(48.2, 2.0, corner) + correction.poly_ohm(48.2, 10.0, corner)
        assert total == pytest.approx(KIT_POLY_OHM[name], rel=2e-4)
        assert correction.mim_farad(100.0, 100.0, corner) == pytest.approx(KIT_MIM_F[name], rel=2e-4)
    # a crossing takes its poly from one locked corner and its MIM from another
    crossed = correction.CORNERS["ff_cold_r_high_c_low"]
    assert correction.poly_ohm(48.2, 2.0, crossed) == correction.poly_ohm(48.2, 2.0, correction.CORNERS["ss_cold"])
    assert correction.mim_farad(10.0, 10.0, crossed) == correction.mim_farad(10.0, 10.0, correction.CORNERS["ff_cold"])


def test_corners_name_their_rescap_file():
    expected = {"tt": ("res_typical__cap_typical", 27.0), "ss_hot": ("res_high__cap_high", 85.0),
                "ff_cold": ("res_low__cap_low", -40.0), "ff_cold_r_high_c_low": ("res_high__cap_low", -40.0),
                "ss_hot_r_low_c_high": ("res_low__cap_high", 85.0), "ss_cold_rc_low": ("res_low__cap_low", -40.0)}
    for name, (rescap, temperature) in expected.items():
        assert (correction.CORNERS[name].rescap, correction.CORNERS[name].temperature) == (rescap, temperature)


def test_each_condition_takes_its_own_heads_and_wiring(tmp_path):
    table = wiring.read_table(write_chain_table(tmp_path / "core.rnet"))
    typical = correction.Condition("tt_lbond_1n", "tt", "tt", 1e-9)
    crossed = correction.Condition("ss_hot_r_low_c_high_lbond_1n", "ss_hot", "ss_hot_r_low_c_high", 1e-9)
    forward = correction.condition_chains(conditions=[typical, crossed], table=table)
    backward = correction.condition_chains(conditions=[crossed, typical], table=table)
    for chains in (forward, backward[::-1]):
        tt, hot = (dict(chain.heads_ohm) for chain in chains)
        # two 1 ohm heads on each arm; 0.3 of that at res_low__cap_high, and 85 C
        assert tt["X1.Xrb"] == pytest.approx(2.0, rel=1e-9)
        assert hot["X1.Xrb"] == pytest.approx(2.0 * 0.3 * (1.0 + 1.1e-3 * 58 + 2.0e-6 * 58**2), rel=1e-9)
        assert chains[1].mesh.sites == chains[0].mesh.sites and chains[1].mesh.wires != chains[0].mesh.wires
    without = correction.condition_chains(conditions=[typical])
    assert without[0].heads_ohm == () and without[0].mesh is None


def test_window_of_each_code():
    assert correction.window_db(0) == pytest.approx(0.2)
    assert correction.window_db(31) == pytest.approx(0.5875)
    assert correction.window_db([1, 4]) == pytest.approx([0.2125, 0.25])


# ------------------------------------------------------------------------------
# Switch data
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_generated_data_is_complete(corner):
    folder = correction.DATA / corner
    files = sorted(path.name for path in folder.iterdir())
    expected = sorted(
        [f"switch_{name}_{state}.txt" for name in correction.SWITCH_NAMES for state in correction.STATES]
        + [f"dummy_{name}_{state}.txt" for name in correction.DUMMY_NAMES for state in correction.STATES]
    )
    assert files == expected
    for name in files:
        first = (folder / name).read_text().splitlines()[0]
        assert first == f"# generated by make switch-data from benches/switch.sp at {corner}"
    switches = correction.load_switches(folder)
    assert switches.index(2.45e9) == 5


def test_missing_switch_file_fails(tmp_path):
    folder = write_data(tmp_path)
    (folder / "switch_s3_off.txt").unlink()
    with pytest.raises(ValueError, match="switch_s3_off"):
        correction.load_switches(folder)
    assert correction.main(["--data", str(tmp_path)]) == 1


def test_garbled_switch_file_fails(tmp_path, capsys):
    folder = write_data(tmp_path)
    path = folder / "switch_t4_on.txt"
    lines = path.read_text().splitlines()
    lines[4] = lines[4].replace("e-01", "e-O1", 1)
    path.write_text("\n".join(lines) + "\n")
    assert correction.main(["--data", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "switch_t4_on.txt:5: garbled" in captured.err


# ------------------------------------------------------------------------------
# Core netlist
# ------------------------------------------------------------------------------
def instance_parameters(text, name):
    """Parameters of one instance line and its continuation lines."""
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if line.split()[:1] == [name]:
            words = line.split()
            for more in lines[number + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            return words, dict(word.split("=", 1) for word in words if "=" in word)
    raise AssertionError(f"no instance {name}")


def typical_drawn_margins():
    """Margins of the core's values at tt over the bond wires, with the drawn core's extraction."""
    extracted = ROOT / "build" / "layout" / "spanstep_core.spice"
    for path in (extracted, extracted.with_suffix(".rnet")):
        if not path.is_file():
            pytest.fail(f"missing {path.relative_to(ROOT)}: run `make all`")
    values = correction.read_core_values(CORE)
    r1 = np.array([values[bit][0] for bit in range(correction.BITS)])
    r4 = np.array([values[bit][1] for bit in range(correction.BITS)])
    typical = [condition for condition in correction.MINIMAX_CONDITIONS if condition.switches == "tt"
               and condition.passives == "tt"]
    chains = correction.condition_chains(
        conditions=typical, shunt_cap_um=correction.read_shunt_caps(CORE),
        extra_f=correction.parasitics.chain_capacitance(extracted, correction.CHAIN_BITS),
        table=correction.drawn_table(extracted), widths=correction.read_widths(CORE))
    chains = [correction.replace(chain, plate_f=0.0, middle_f=0.0) for chain in chains]
    return r1, correction.margins(chains, r1, r4)


def test_core_values_hold_the_error_window_at_typical():
    r1, rows = typical_drawn_margins()
    assert np.all(rows[:, 0] > 0.05)
    assert np.all(r1 >= correction.bridge_min_ohm(correction.read_widths(CORE)) * (1 - 1e-3))


@pytest.mark.xfail(strict=True, reason="reference loss at tt with 0.5 nH is over 3.5 dB on the drawn core with its "
                                       "extracted heads and wiring (insertion_loss in signoff/pending)")
def test_core_values_hold_the_reference_loss_at_typical():
    _, rows = typical_drawn_margins()
    assert np.all(rows[:, 2] < 3.5)


@pytest.mark.xfail(strict=True, reason="return loss at tt with 0.5 nH is under 10 dB on the drawn core "
                                       "(return_loss_in and return_loss_out in signoff/pending)")
def test_core_values_hold_the_return_loss_at_typical():
    _, rows = typical_drawn_margins()
    assert np.all(rows[:, 1] > 10.0)


def test_core_chain_matches_the_model():
    text = CORE.read_text()
    for position, bit in enumerate(correction.CHAIN_BITS):
        words, _ = instance_parameters(text, f"X{bit}")
        assert words[1:3] == [f"n{position}", f"n{position + 1}"]
        assert words[3:5] == [f"gt{bit}", f"gs{bit}"]
        capped = correction.read_shunt_caps(CORE)[bit] is not None
        subckt = "spanstep_cell_capped" if capped else "spanstep_cell_tracked"
        body = text[text.index(f".subckt {subckt} "):text.index(f".ends {subckt}")]
        arm = re.search(r"(?m)^Xra\s+a m\s+sky130_fd_pr__res_generic_po w=\{(\w+)\} l=\{z0\*(\w+)/48.2\}", body)
        assert arm.group(1) == arm.group(2) == "wa"
        if bit in model.TRACKED_BITS:
            assert "spanstep_cell_tracked" in words and not capped
        else:
            assert "spanstep_cell_capped" in words and capped
    for bit, line in model.DUMMY_LINES.items():
        words, _ = instance_parameters(text, f"Xdum{bit}")
        assert words[1:3] == ["vag", f"{line}{bit}"]


def test_widths_come_from_the_netlist(tmp_path):
    widths = correction.read_widths(CORE)
    assert len(widths) == correction.BITS and all(min(width) > 1.0 for width in widths)
    path = tmp_path / "core.sp"
    text = CORE.read_text()
    path.write_text(re.sub(r"(?m)^(Xrb\s+m b\s+sky130_fd_pr__res_generic_po w=)(\S+)", r"\g<1>7.5", text))
    with pytest.raises(ValueError, match="arms are"):
        correction.read_widths(path)


def test_shunt_mim_matches_the_cell_cascade():
    side = 10.0
    chain = correction.Chain(
        switch_set(shunt_on={0: 1e-9}), IDEAL_CORNER, lbond=0.0, pad_f=0.0, plate_f=0.0, block_um=None,
        middle_f=0.0, vag_blocks=None, feed_ohm=None, dummies=False,
        shunt_cap_um=(side, None, None, None, None),
    )
    r1, r4 = correction.ideal_values()
    s = correction.chain_s(chain, r1, r4, codes=[0, 1], points=[1])
    capacitance = correction.mim_farad(side, side, IDEAL_CORNER)
    omega = 2.0 * np.pi * FREQUENCY[1]
    feed = 1.0 / (correction.SHUNT_FEED_OHM * IDEAL_CORNER.xhigh_ratio)
    shunt = r4[0] + 1.0 / (1j * omega * capacitance + feed)
    expected = port_s([("a", "m", 0.02), ("m", "b", 0.02), ("a", "b", 1.0 / r1[0]), ("m", None, 1.0 / shunt)], "a", "b")
    # every other cell and every through switch is a 0.1 mohm short here
    np.testing.assert_allclose(s[1, 0], expected, atol=2e-4)
    assert abs(capacitance - 2e-15 * side * side) < 1e-18
    # 325 ohm of reactance beside 1712 ohm of R4 takes about 0.005 dB off the step
    step = -20.0 * np.log10(abs(s[1, 0, 1, 0]) / abs(s[0, 0, 1, 0]))
    assert 0.240 < step < 0.249


def test_write_of_a_side_needs_its_place(tmp_path):
    path = tmp_path / "core.sp"
    text = CORE.read_text()
    path.write_text(text.replace(" cs=", " cx="))
    cells = [correction.CellValues(loss, 0.0, 0.0, 2.0, 300.0, 9.0) for loss in sizing.CELL_LOSSES_DB]
    with pytest.raises(ValueError, match="cs="):
        correction.write_core_values(path, cells)


def test_tracking_device_adds_to_the_bridge():
    # an ideal tracked switch: 1 mohm from a to b when on, 5 ohm from k to b always
    def tracked(through_ohm):
        g_through = 0.0 if through_ohm is None else 1.0 / through_ohm
        g_track = 1.0 / 5.0
        y = np.array([[g_through, -g_through, 0.0],
                      [-g_through, g_through + g_track, -g_track],
                      [0.0, -g_track, g_track]])
        return tuple(y[row, column] for column in range(3) for row in range(3))

    two_ports = {}
    for bit in range(correction.BITS):
        two_ports[f"s{bit}", "on"] = series_switch(1e-4)
        two_ports[f"s{bit}", "off"] = series_switch(None)
        two_ports[f"t{bit}", "on"] = series_switch(1e-4)
        two_ports[f"t{bit}", "off"] = series_switch(None)
    two_ports["t4", "on"] = tracked(1e-3)
    two_ports["t4", "off"] = tracked(None)
    dummies = {(name, state): 0.0 for name in correction.DUMMY_NAMES for state in correction.STATES}
    switches = correction.SwitchSet(FREQUENCY, two_ports, dummies)
    assert switches.tracked(4) and not switches.tracked(3)

    ideal = bare_chain(switch_set())
    chain = bare_chain(switches)
    r1, r4 = correction.ideal_values()
    shortened = r1.copy()
    shortened[4] -= 5.0
    plain = correction.code_errors(ideal, r1, r4, [1])
    with_tracking = correction.code_errors(chain, shortened, r4, [1])
    np.testing.assert_allclose(with_tracking, plain, atol=2e-3)
    assert abs(plain[16, 0]) < 1e-3
    # the bridge without the tracking device reads about 0.29 dB low
    assert correction.code_errors(ideal, shortened, r4, [1])[16, 0] < -0.2


def test_bench_sizes_match_the_core():
    core = CORE.read_text()
    bench = BENCH.read_text()
    for bit in range(correction.BITS):
        _, cell = instance_parameters(core, f"X{bit}")
        _, through = instance_parameters(bench, f"Xt{bit}")
        _, shunt = instance_parameters(bench, f"Xs{bit}")
        assert (through["w"], through["nf"], through["rgate"]) == (cell["wt"], cell["nft"], cell["rgt"])
        assert (shunt["w"], shunt["nf"], shunt["rgate"]) == (cell["ws"], cell["nfs"], cell["rgs"])
        _, dummy = instance_parameters(core, f"Xdum{bit}")
        _, copy = instance_parameters(bench, f"Xd{bit}")
        assert (copy["w"], copy["nf"]) == (dummy["w"], dummy["nf"])


def test_write_changes_only_the_values(tmp_path):
    path = tmp_path / "core.sp"
    shutil.copy(CORE, path)
    cells = [
        correction.CellValues(loss, 0.0, 0.0, 1.5 + bit, 700.0 - 100.0 * bit)
        for bit, loss in enumerate(sizing.CELL_LOSSES_DB)
    ]
    correction.write_core_values(path, cells)
    assert correction.read_core_values(path) == {bit: (1.5 + bit, 700.0 - 100.0 * bit) for bit in range(5)}

    before = CORE.read_text().splitlines()
    after = path.read_text().splitlines()
    assert len(before) == len(after)
    changed = [number for number, (old, new) in enumerate(zip(before, after)) if old != new]
    assert len(changed) == 5
    value = re.compile(r"r[14]=\S+\s*")
    for number in changed:
        assert value.sub("", before[number]).split() == value.sub("", after[number]).split()


def test_core_without_a_cell_fails(tmp_path):
    path = tmp_path / "core.sp"
    text = CORE.read_text()
    path.write_text(re.sub(r"(?m)^X3 .*\n\+.*\n", "", text))
    with pytest.raises(ValueError, match="X3"):
        correction.read_core_values(path)


def test_reflection_change_is_the_chains_own():
    chain = bare_chain(switch_set())
    r1, r4 = correction.ideal_values()
    assert np.max(correction.reflection_change(chain, r1, r4)) < 1e-4
    # 0.3 pF at n1 reflects about 0.11 in code 0; the cells that a code
    # inserts mask it from one port or the other, the 4 dB cell most
    loaded = correction.replace(chain, extra_f=(("n1", None, 0.3e-12),))
    change = correction.reflection_change(loaded, r1, r4)
    assert change[1 - 1] < 0.01
    assert 0.05 < change[16 - 1] < 0.08
    assert change[31 - 1] > change[16 - 1]


def test_head_sensitivity_follows_the_heads():
    chain = bare_chain(switch_set())
    r1, r4 = correction.ideal_values()
    assert np.max(np.abs(correction.step_change_heads_db(chain, r1, r4))) < 1e-9
    # 2 ohm of heads on the 4 dB cell's R1 alone: 50% more adds 1 ohm to the
    # bridge, and R1 alone off its matched value moves the step by about
    # 4.343 / (50 + R1) dB an ohm
    headed = correction.replace(chain, heads_ohm=(("X4.Xr1", 2.0),))
    change = correction.step_change_heads_db(headed, r1 - np.array([0, 0, 0, 0, 2.0]), r4)
    assert change[4] == pytest.approx(4.343 / (50.0 + r1[4]), rel=0.05)
    assert np.max(np.abs(change[:4])) < 1e-6
    # on R4 the step falls instead, by about 4.343 Z0 / (R4 (R4 + Z0)) dB an ohm
    shunted = correction.replace(chain, heads_ohm=(("X4.Xr4", 2.0),))
    change = correction.step_change_heads_db(shunted, r1, r4 - np.array([0, 0, 0, 0, 2.0]))[4]
    assert change == pytest.approx(-4.343 * 50.0 / (r4[4] * (r4[4] + 50.0)), rel=0.05)


def test_shortest_bridge_follows_its_width():
    widths = (correction.Widths(10.0, 10.0, 2.0), correction.Widths(8.0, 20.0, 3.0))
    assert correction.bridge_min_ohm(widths) == pytest.approx([2.0003, 1.0002], abs=1e-3)
