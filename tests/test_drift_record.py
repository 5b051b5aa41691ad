import math
from pathlib import Path

import numpy as np
import pytest

from meas.linearity import thermal_voltage
from model.blocks import SimulationError
from tools import drift_blocks, drift_record
from tools.drift_record import DriftError

CELLS = Path(__file__).resolve().parent.parent / "cells"


def cell_text(name):
    return (CELLS / f"{name}.spice").read_text()


# CELL COPIES
def test_probed_ota_moves_every_tail_device():
    text, moved = drift_blocks.probed_ota(cell_text("jt_ota"))
    assert moved == 9
    assert text.startswith(".subckt jt_ota_probed vdd vss inp inn ib out")
    assert "vprobe_tail tail_mirror tail dc 0" in text
    tails = [line for line in text.splitlines() if line.startswith("xtail")]
    assert len(tails) == 9 and all(line.split()[1] == "tail_mirror" for line in tails)
    # the bump device also ends on tail and must stay there
    assert any(line.startswith("xbump_b1 tail ") for line in text.splitlines())
    assert text.rstrip().endswith(".ends")


def test_probed_ota_fails_without_a_tail_mirror_or_a_cell():
    no_mirror = ".subckt jt_ota vdd vss inp inn ib out\nxd ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends\n"
    with pytest.raises(SimulationError):
        drift_blocks.probed_ota(no_mirror)
    with pytest.raises(SimulationError):
        drift_blocks.probed_ota(cell_text("jt_bias"))
    unfinished = "\n".join(cell_text("jt_ota").splitlines()[:-3])
    with pytest.raises(SimulationError):
        drift_blocks.probed_ota(unfinished)


def test_diode_loads_follow_each_block():
    counts = {}
    for pin, cell in drift_blocks.LOADS.items():
        loads = drift_blocks.diode_loads(cell_text(cell), cell, "ib", f"load_{pin}")
        counts[cell] = len(loads)
        for line in loads:
            words = line.split()
            assert words[1:5] == [f"load_{pin}", f"load_{pin}", "vdd", "vdd"]
    assert counts == {"jt_ota": 1, "jt_opamp": 4, "jt_trim": 13, "jt_range": 1}
    ota = drift_blocks.diode_loads(cell_text("jt_ota"), "jt_ota", "ib", "load_ib_ota")[0]
    diode = next(line for line in cell_text("jt_ota").splitlines() if line.startswith("xbias_diode "))
    assert ota.split()[5:] == diode.split()[5:]
    assert ota.split()[5] == "sky130_fd_pr__pfet_01v8"


def test_diode_loads_fail_on_a_wrong_cell():
    with pytest.raises(SimulationError):
        drift_blocks.diode_loads(cell_text("jt_feedback"), "jt_feedback", "ib", "load")
    grounded = ".subckt jt_x vdd vss ib\nxd ib ib vss vss sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends\n"
    with pytest.raises(SimulationError):
        drift_blocks.diode_loads(grounded, "jt_x", "ib", "load")


def test_nodes_find_internal_nets():
    found = drift_blocks.nodes(cell_text("jt_bias"), "jt_bias")
    assert {"source_r", "drain_unit", "gate_p", "ib_ota"} <= found
    other = ".subckt jt_bias vdd vss ib_ota ib_amp ib_trim ib_range\nr1 ib_ota vss 1meg\n.ends\n"
    assert "source_r" not in drift_blocks.nodes(other, "jt_bias")


def test_bias_deck_reads_only_the_nets_present(tmp_path):
    setting = drift_blocks.blocks.Setting(tmp_path, tmp_path / "h.spice", tmp_path / "n.spice", 1.8, 0.9, 27)
    deck = drift_blocks.bias_deck(setting, {"ib_ota": ["xd load_ib_ota load_ib_ota vdd vdd pfet"]}, ["gate_p"])
    assert "v(xbias.gate_p)" in deck and "source_r" not in deck
    assert deck.count("\nop\n") == len(drift_blocks.points())


# ARITHMETIC
def test_bias_figures_known_answer():
    segment = 1e5
    law = thermal_voltage(27) * math.log(8) / (39 * segment)
    values = drift_blocks.bias_figures(27, 1.02 * law, segment, 0.8,
                                       {"source_r": 0.99 * law * 39 * segment, "gate_p": 0.6})
    assert values["leg_ratio"] == pytest.approx(1.02)
    assert values["core_ratio"] == pytest.approx(0.99)
    assert values["leg_over_core"] == pytest.approx(1.02 / 0.99)
    assert values["leg_na"] == pytest.approx(1.02e9 * law)
    assert values["diode_v"] == 0.6 and "copy_drain_v" not in values
    alone = drift_blocks.bias_figures(27, law, segment, 0.8, {})
    assert "core_ratio" not in alone and alone["leg_ratio"] == pytest.approx(1.0)


def test_bias_figures_fail_on_a_dead_core():
    with pytest.raises(SimulationError):
        drift_blocks.bias_figures(27, -1e-12, 1e5, 0.8, {})
    with pytest.raises(SimulationError):
        drift_blocks.bias_figures(27, 1e-8, 0.0, 0.8, {})
    with pytest.raises(SimulationError):
        drift_blocks.bias_figures(27, 1e-8, 1e5, 0.8, {"source_r": 0.0})


def ota_sweep(gm=92e-9, tail=120e-9):
    vd = np.array([-0.01, 0.0, 0.01])
    return vd, 1e-9 - gm * vd, np.array([119e-9, tail, 121e-9]), np.array([1.19, 1.2, 1.21])


def test_ota_figures_known_answer_in_both_orders():
    vd, iout, itail, vtail = ota_sweep()
    values = drift_blocks.ota_figures(70, 1.8, vd, iout, itail, vtail)
    reversed_values = drift_blocks.ota_figures(70, 1.8, vd[::-1], iout[::-1], itail[::-1], vtail[::-1])
    assert values == pytest.approx(reversed_values)
    vl = 2 * 120e-9 / (3 * 92e-9)
    assert values["gm_ns"] == pytest.approx(92)
    assert values["ib_na"] == pytest.approx(120)
    assert values["mirror_ratio"] == pytest.approx(120 / 13.78)
    assert values["tail_vsd_v"] == pytest.approx(0.6)
    assert values["vl_v"] == pytest.approx(vl)
    assert values["g"] == pytest.approx(2 * thermal_voltage(70) / vl)


def test_ota_figures_fail_on_bad_sweeps():
    vd, iout, itail, vtail = ota_sweep()
    with pytest.raises(SimulationError):
        drift_blocks.ota_figures(27, 1.8, vd, -iout, itail, vtail)
    with pytest.raises(SimulationError):
        drift_blocks.ota_figures(27, 1.8, vd + 0.005, iout, itail, vtail)
    with pytest.raises(SimulationError):
        drift_blocks.ota_figures(27, 1.8, vd, iout, itail[:2], vtail)
    with pytest.raises(SimulationError):
        drift_blocks.ota_figures(27, 1.8, vd, iout, np.array([1e-7, np.nan, 1e-7]), vtail)
    with pytest.raises(SimulationError):
        drift_blocks.ota_figures(27, 1.8, vd, iout, -itail, vtail)


def test_point_names():
    assert drift_blocks.points() == [(0.0, 1.8), (27.0, 1.8), (70.0, 1.8), (27.0, 1.62), (27.0, 1.98)]
    assert drift_blocks.figure_name("fed_g", 70.0, 1.8) == "fed_g_t70_v180"
    with pytest.raises(ValueError):
        drift_blocks.point_tag(-40.0, 1.8)


def test_change_and_product():
    assert drift_record.change_pct(1.0, 1.05) == pytest.approx(5.0)
    assert drift_record.change_pct(1.05, 1.0) == pytest.approx(-4.7619, abs=1e-4)
    assert drift_record.combined_pct([10.0, 10.0]) == pytest.approx(21.0)
    with pytest.raises(DriftError):
        drift_record.change_pct(0.0, 1.0)


def test_ranked_in_both_orders():
    changes = {"a": 2.0, "b": -5.0, "c": 3.0}
    backwards = dict(reversed(list(changes.items())))
    expected = [("b", -5.0), ("c", 3.0), ("a", 2.0)]
    assert drift_record.ranked(changes) == expected
    assert drift_record.ranked(backwards) == expected


def test_current_sensitivity_and_block_gain():
    values = {"ib_na": 100.0, "fed_ib_na": 130.0, "g": 0.06, "fed_g": 0.06 * 1.3 ** -0.05}
    assert drift_record.current_sensitivity(values) == pytest.approx(-0.05)
    with pytest.raises(DriftError):
        drift_record.current_sensitivity({**values, "fed_ib_na": 100.5})
    ideal = {"leg_ratio": 1.0, "fed_mirror_ratio": 9.0, "fed_g": 0.06}
    assert drift_record.gain_from_blocks(ideal) == pytest.approx(3 * 0.06 * math.log(8) * 108 / 39)


# LOGS
def block_values(scale=1.0):
    values = {quantity: 1.0 for quantity in drift_blocks.BIAS_QUANTITIES}
    for prefix in ("", "fed_"):
        values.update({prefix + "gm_ns": 92.0, prefix + "ib_na": 120.0, prefix + "mirror_ratio": 8.7 * scale,
                       prefix + "tail_v": 1.2, prefix + "tail_vsd_v": 0.6, prefix + "vl_v": 0.87,
                       prefix + "g": 0.0596 * scale})
    values["fed_ib_na"] = 130.0 * scale
    values["leg_na"] = 13.8 * scale
    return values


def block_log(skip=(), scale_at=None):
    lines = ["tail_devices = 9"]
    for celsius, vdd in drift_blocks.points():
        scale = 1.05 if (celsius, vdd) == scale_at else 1.0
        for quantity, value in block_values(scale).items():
            if quantity not in skip:
                lines.append(f"{drift_blocks.figure_name(quantity, celsius, vdd)} = {value:.6g}")
    return "\n".join(lines) + "\n"


def test_block_log_known_answer():
    figures, missing = drift_record.parse_block_log(block_log(scale_at=(70.0, 1.8)))
    assert missing == []
    assert figures[(70.0, 1.8)]["fed_g"] == pytest.approx(0.0596 * 1.05)
    assert figures[(27.0, 1.62)]["core_ratio"] == 1.0
    assert drift_record.sweep_change(figures, "fed_g", "temperature") == pytest.approx(5.0)


def test_block_log_allows_only_the_nets_it_names_as_missing():
    skipped = block_log(skip=("core_ratio", "leg_over_core"))
    with pytest.raises(DriftError):
        drift_record.parse_block_log(skipped)
    note = "drift: jt_bias has no net source_r, so core_ratio and leg_over_core NOT measured\n"
    figures, missing = drift_record.parse_block_log(note + skipped)
    assert missing == ["source_r"] and "core_ratio" not in figures[(0.0, 1.8)]
    with pytest.raises(DriftError):
        drift_record.parse_block_log("drift: jt_bias has no net gate_n, so nothing NOT measured\n" + block_log())


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("leg_ratio_t70_v180 = 1", "leg_ratio_t70_v180 = one"),
    lambda text: text.replace("leg_ratio_t70_v180 = 1", "leg_ratio_t70_v180 = nan"),
    lambda text: text.replace("fed_g_t0_v180", "fed_g_seventy"),
    lambda text: text + "fed_g_t0_v180 = 0.06\n",
    lambda text: text + "fed_g_t45_v180 = 0.06\n",
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("gm_ns_t27_v198")),
    lambda text: "",
])
def test_block_log_garbled_fails(damage):
    with pytest.raises(DriftError):
        drift_record.parse_block_log(damage(block_log()))


def test_post_log_and_run_folders():
    assert drift_record.parse_post_log("gain = 0.99\ninl_pct = 0.4\nib_na = 124\n") == {"gain": 0.99, "ib_na": 124.0}
    with pytest.raises(DriftError):
        drift_record.parse_post_log("gain = 0.99\n")
    with pytest.raises(DriftError):
        drift_record.parse_post_log("gain = 0..99\nib_na = 124\n")
    assert drift_record.run_point("ss_cold_temp_0.0_vdd_1.8") == ("ss_cold", 0.0, 1.8)
    assert drift_record.run_point("ff_hot_vdd_1.62_temp_27.0") == ("ff_hot", 27.0, 1.62)
    for name in ("tt", "tt_temp_0.0", "tt_temp_0.0_temp_27.0"):
        with pytest.raises(DriftError):
            drift_record.run_point(name)


def test_read_channel_needs_every_post_log(tmp_path):
    folder = tmp_path / "spec" / "transfer"
    (folder / "tt_temp_0.0_vdd_1.8").mkdir(parents=True)
    (folder / "tt_temp_0.0_vdd_1.8" / "post.log").write_text("gain = 0.95\nib_na = 113\n")
    assert drift_record.read_channel(tmp_path) == {"tt": {(0.0, 1.8): {"gain": 0.95, "ib_na": 113.0}}}
    (folder / "tt_temp_70.0_vdd_1.8").mkdir()
    with pytest.raises(DriftError):
        drift_record.read_channel(tmp_path)


def test_report_tables(tmp_path):
    figures, _ = drift_record.parse_block_log(block_log(scale_at=(70.0, 1.8)))
    bare, missing = drift_record.parse_block_log(
        "drift: jt_bias has no net source_r, so core_ratio and leg_over_core NOT measured\n"
        + block_log(skip=("core_ratio", "leg_over_core")))
    blocks = {"tt": figures, "ss_cold": figures, "ff_hot": bare}
    channel = {corner: {point: {"gain": 1.0, "ib_na": 124.0} for point in drift_blocks.points()}
               for corner in drift_record.CORNERS}
    channel["tt"][(70.0, 1.8)]["gain"] = 1.1
    text = drift_record.report("1a52a76", ["signoff sim ..."], blocks, channel,
                               {"tt": [], "ss_cold": [], "ff_hot": missing})
    assert "design at commit 1a52a76" in text
    assert "| tt | channel gain | +10.0 | +0.0 |" in text
    assert "| tt | g | +5.0 | +0.0 |" in text
    assert "no net source_r at ff_hot" in text
    assert "not measured" in text.split("### ff_hot")[1]
    assert "not measured" not in text.split("### tt")[1].split("### ss_cold")[0]


def test_slope_words_name_one_direction_only():
    assert "falls" in drift_record.slope_words([-0.05, -0.04])
    assert "falls" in drift_record.slope_words([-0.04, -0.05])
    assert "rises" in drift_record.slope_words([0.02, 0.01])
    assert drift_record.slope_words([-0.01, 0.01]) == ""
