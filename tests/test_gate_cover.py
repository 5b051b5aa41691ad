import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
SCRIPT = Path("layout") / "jt_ota.py"
SCHEMATIC = Path("cells") / "jt_ota.spice"
GDS = Path("build") / "gds" / "jt_ota.gds"
FULL_TRACK = "xs = [trunk_x[net], row_end] + drops"
SHORT_TRACK = "xs = [trunk_x[net]] + drops"


def build(root):
    result = subprocess.run([PYTHON_EXE, str(SCRIPT)], cwd=root, capture_output=True, text=True)
    assert result.returncode == 0, f"the OTA layout did not build:\n{result.stdout}{result.stderr}"
    return root / GDS


def gate_cover(gds, script):
    return subprocess.run([PYTHON_EXE, "-m", "tools.gate_cover", str(gds), str(script), "--check"],
                          cwd=ROOT, capture_output=True, text=True)


def rows(output):
    return [line.split("|")[1:-1] for line in output.splitlines() if line.startswith("| ") and "Device" not in line]


@pytest.fixture(scope="module")
def fresh_gds():
    gds = ROOT / GDS
    sources = [(ROOT / SCRIPT).stat().st_mtime, (ROOT / SCHEMATIC).stat().st_mtime]
    if gds.exists() and gds.stat().st_mtime > max(sources):
        return gds
    return build(ROOT)


def test_matched_groups_see_the_same_metal_over_their_gates(fresh_gds):
    result = gate_cover(fresh_gds, ROOT / SCRIPT)
    assert result.returncode == 0, result.stdout + result.stderr
    table = rows(result.stdout)
    groups = {row[0].strip() for row in table}
    assert groups == {"input devices", "source degeneration", "lvt array", "cascodes", "output mirror", "tail mirror"}
    assert len(table) == 30

    # every gate is under met2 somewhere, so equal figures are not equal zeros
    for row in table:
        assert float(row[3]) > 0 and float(row[5]) > 0, row


def test_tracks_that_end_at_their_last_drop_are_caught(tmp_path):
    text = (ROOT / SCRIPT).read_text()
    assert text.count(FULL_TRACK) == 1, "the track drawing changed; update this fault"
    (tmp_path / "layout").mkdir()
    (tmp_path / "cells").mkdir()
    (tmp_path / SCRIPT).write_text(text.replace(FULL_TRACK, SHORT_TRACK))
    shutil.copy(ROOT / SCHEMATIC, tmp_path / SCHEMATIC)

    result = gate_cover(build(tmp_path), tmp_path / SCRIPT)
    assert result.returncode == 1, result.stdout + result.stderr
    for group in ("input devices", "source degeneration", "output mirror"):
        assert f"gate_cover: {group} met2 ranges" in result.stdout
