import pytest

from tools import population


def write_sample(folder, seed, lines):
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* tt\n.option seed={seed} \n")
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def full_sample(residual_lsb):
    values = {name: 1.0 for name in population.FIGURES}
    values["residual_lsb"] = residual_lsb
    values["model_gap_c"] = 0.01
    return [f"{name} = {value}" for name, value in values.items()]


def test_samples_read_in_seed_order_and_failures_listed(tmp_path):
    write_sample(tmp_path / "tt_sample_10", 10, full_sample(0.3))
    write_sample(tmp_path / "tt_sample_2", 2, full_sample(1.4))
    write_sample(tmp_path / "tt_sample_3", 3, ["model: harness.sp: ngspice exited with 1"])
    samples, failed = population.collect(tmp_path)
    assert sorted(samples) == [2, 10]
    assert samples[2]["residual_lsb"] == 1.4
    assert failed == [3]
    text = population.report({"tt": (samples, failed)}, ["signoff sim ..."])
    assert "seed 2: residual 1.40 LSB" in text and "seed 10" not in text
    assert "seeds whose run failed: 3" in text


def test_missing_files_fail(tmp_path):
    with pytest.raises(population.PopulationError):
        population.collect(tmp_path)
    (tmp_path / "tt_sample_1").mkdir()
    with pytest.raises(population.PopulationError):
        population.collect(tmp_path)


def test_bad_run_argument():
    assert population.main(["tt"]) == 1
