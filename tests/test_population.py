import numpy as np
import pytest

from tools import population


def write_sample(folder, seed, lines):
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* tt\n.option seed={seed} \n")
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def full_sample(residual_lsb, die_worst_c=0.5, **change):
    values = {name: 1.0 for name in population.FIGURES}
    values.update(residual_lsb=residual_lsb, model_gap_c=0.01, die_worst_c=die_worst_c)
    values.update(change)
    return [f"{name} = {value}" for name, value in values.items()]


def test_samples_read_in_seed_order_and_failures_listed(tmp_path):
    write_sample(tmp_path / "tt_sample_10", 10, full_sample(0.3))
    write_sample(tmp_path / "tt_sample_2", 2, full_sample(1.4, code=-3, gain_code=7))
    write_sample(tmp_path / "tt_sample_3", 3, ["model: harness.sp: ngspice exited with 1"])
    samples, failed = population.collect(tmp_path)
    assert sorted(samples) == [2, 10]
    assert samples[2]["residual_lsb"] == 1.4
    assert failed == [3]
    text = population.report({"tt": (samples, failed)}, ["signoff sim ..."])
    assert "seed 2: residual 1.40 LSB" in text and "codes -3 and 7" in text and "seed 10" not in text
    assert "seeds whose run failed: 3" in text


def test_worst_die_sample_in_either_order(tmp_path):
    for name, worst_seed in (("first", 4), ("last", 9)):
        folder = tmp_path / name
        write_sample(folder / "tt_sample_4", 4, full_sample(0.2, 2.5 if worst_seed == 4 else 0.8, gain_code=4))
        write_sample(folder / "tt_sample_9", 9, full_sample(0.2, 2.5 if worst_seed == 9 else 0.8, gain_code=9))
        samples, failed = population.collect(folder)
        assert population.worst_die(samples)[0] == worst_seed
        text = population.report({"tt": (samples, failed)}, ["signoff sim ..."])
        assert "Samples over 1 C of die_worst_c: 1 of 2." in text
        assert f"The worst is seed {worst_seed} at 2.50 C" in text
        assert f"with gain code {worst_seed} and offset code 1" in text


def test_drift_split_in_either_order(tmp_path):
    parts = {1: (0.10, 0.30), 2: (0.40, 0.20), 3: (0.05, 0.25)}
    for name, order in (("forward", (1, 2, 3)), ("backward", (3, 2, 1))):
        folder = tmp_path / name
        for seed in order:
            offset, gain = parts[seed]
            write_sample(folder / f"tt_sample_{seed}", seed,
                         full_sample(0.2, offset_drift_c=offset, gain_drift_c=gain, trimmed_gain=1 + seed / 1000))
        samples, failed = population.collect(folder)
        split = population.drift_split(samples)
        assert split["offset_mean"] == pytest.approx(0.55 / 3) and split["offset_worst"] == pytest.approx(0.40)
        assert split["gain_mean"] == pytest.approx(0.25) and split["gain_worst"] == pytest.approx(0.30)
        assert split["gain_larger"] == 2 and split["offset_larger"] == 1
        text = population.report({"tt": (samples, failed)}, ["signoff sim ..."])
        assert "The trimmed gain spans 1.0010 to 1.0030" in text
        assert "The offset drift is 0.18 C on average and 0.40 C at worst, the gain drift 0.25 C and 0.30 C." in text
        assert "The gain drift is the larger in 2 samples and the offset drift in 1." in text
    with pytest.raises(population.PopulationError):
        population.drift_split({})


def test_sample_without_new_figures_counts_as_failed(tmp_path):
    for seed, dropped in ((5, "die_"), (6, "gain_code"), (7, "offset_drift_c"), (8, "trimmed_gain")):
        lines = [line for line in full_sample(0.3) if not line.startswith(dropped)]
        write_sample(tmp_path / f"tt_sample_{seed}", seed, lines)
    samples, failed = population.collect(tmp_path)
    assert samples == {} and failed == [5, 6, 7, 8]


def test_garbled_or_nan_figure_counts_as_failed(tmp_path):
    write_sample(tmp_path / "tt_sample_1", 1, full_sample(0.3, gain_code="x7"))
    write_sample(tmp_path / "tt_sample_2", 2, full_sample(0.3, die_worst_c=float("nan")))
    write_sample(tmp_path / "tt_sample_3", 3, full_sample(0.3))
    samples, failed = population.collect(tmp_path)
    assert sorted(samples) == [3] and failed == [1, 2]


def test_die_histogram_is_written(tmp_path):
    write_sample(tmp_path / "tt_sample_1", 1, full_sample(0.3, 1.2))
    results = {"tt": population.collect(tmp_path)}
    population.die_histogram(results, tmp_path / "die.png")
    assert (tmp_path / "die.png").stat().st_size > 0


def test_collected_record_goes_to_its_folder_and_failures_exit_non_zero(tmp_path, monkeypatch):
    folder = tmp_path / "build" / "tt" / "spec" / "population"
    write_sample(folder / "tt_sample_1", 1, full_sample(0.3))
    monkeypatch.setattr(population, "OUT", tmp_path / "build")
    assert population.main(["tt:1", "--collect", "--doc", str(tmp_path / "record"), "--jobs", "2"]) == 0
    text = (tmp_path / "record" / "population.md").read_text()
    assert "--samples 1 -j 2" in text
    assert (tmp_path / "record" / "population_die.png").stat().st_size > 0
    write_sample(folder / "tt_sample_2", 2, ["model: channel.sp: ngspice exited with 1"])
    assert population.main(["tt:2", "--collect", "--doc", str(tmp_path / "record")]) == 1


def test_missing_files_fail(tmp_path):
    with pytest.raises(population.PopulationError):
        population.collect(tmp_path)
    (tmp_path / "tt_sample_1").mkdir()
    with pytest.raises(population.PopulationError):
        population.collect(tmp_path)


def test_bad_run_argument():
    assert population.main(["tt"]) == 1
    assert population.main(["tt:0"]) == 1
