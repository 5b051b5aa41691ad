import pytest

from tools import population


def write_sample(folder, seed, lines):
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* tt\n.option seed={seed} \n")
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def full_sample(residual_lsb, die_worst_c=0.5):
    values = {name: 1.0 for name in population.FIGURES}
    values["residual_lsb"] = residual_lsb
    values["model_gap_c"] = 0.01
    values["die_worst_c"] = die_worst_c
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


def test_worst_die_sample_in_either_order(tmp_path):
    for name, worst_seed in (("first", 4), ("last", 9)):
        folder = tmp_path / name
        write_sample(folder / "tt_sample_4", 4, full_sample(0.2, 2.5 if worst_seed == 4 else 0.8))
        write_sample(folder / "tt_sample_9", 9, full_sample(0.2, 2.5 if worst_seed == 9 else 0.8))
        samples, failed = population.collect(folder)
        assert population.worst_die(samples)[0] == worst_seed
        text = population.report({"tt": (samples, failed)}, ["signoff sim ..."])
        assert "Samples over 1 C of die_worst_c: 1 of 2." in text
        assert f"The worst is seed {worst_seed} at 2.50 C" in text


def test_sample_without_die_figures_counts_as_failed(tmp_path):
    lines = [line for line in full_sample(0.3) if not line.startswith("die_")]
    write_sample(tmp_path / "tt_sample_5", 5, lines)
    samples, failed = population.collect(tmp_path)
    assert samples == {} and failed == [5]


def test_die_histogram_is_written(tmp_path):
    write_sample(tmp_path / "tt_sample_1", 1, full_sample(0.3, 1.2))
    results = {"tt": population.collect(tmp_path)}
    population.die_histogram(results, tmp_path / "die.png")
    assert (tmp_path / "die.png").stat().st_size > 0


def test_missing_files_fail(tmp_path):
    with pytest.raises(population.PopulationError):
        population.collect(tmp_path)
    (tmp_path / "tt_sample_1").mkdir()
    with pytest.raises(population.PopulationError):
        population.collect(tmp_path)


def test_bad_run_argument():
    assert population.main(["tt"]) == 1
