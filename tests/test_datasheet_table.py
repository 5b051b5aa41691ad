import pytest

from tools import datasheet_table


def test_least_typical_and_greatest(tmp_path):
    values = tmp_path / "values.csv"
    lines = ["row,where,value,unit,netlist"]
    for row, _, _, _ in datasheet_table.CHARACTERISTICS:
        lines += [f"{row},tt,2,x,schematic", f"{row},ss_cold,1,x,schematic", f"{row},ff_hot,3,x,schematic"]
    lines += ["function_mismatch,tt sample 1,5,mV,schematic", "function_mismatch,tt sample 2,9,mV,schematic"]
    values.write_text("\n".join(lines) + "\n")
    table = datasheet_table.characteristics(datasheet_table.read_values(values))
    gain = next(line for line in table.splitlines() if line.startswith("| Gain"))
    assert "| 1 | 2 | 3 |" in gain
    mismatch = next(line for line in table.splitlines() if "with mismatch" in line)
    assert "5 (median)" in mismatch and mismatch.endswith("| 9 | extracted core |")


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\ngain,tt,1,V/V,schematic\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.characteristics(datasheet_table.read_values(tmp_path / "values.csv"))
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_model(tmp_path, "tt")
