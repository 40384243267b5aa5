import numpy as np
import pytest

from pointsense import drift


def write_run(root, offsets, seeds=None, temps=("-40.0", "105.0"), prefix="typical"):
    folder = root / "spec" / "offset"
    for number, pair in enumerate(offsets, start=1):
        for index, (temp, value) in enumerate(zip(temps, pair)):
            run = folder / f"{prefix}_temp_{temp}_vdd_3.3_sample_{number}"
            run.mkdir(parents=True)
            seed = number if seeds is None else seeds[number - 1][index]
            (run / "run.sp").write_text(f"* run\n.option seed={seed} reltol=1e-4\n")
            (run / "post.log").write_text(f"offset_mv = {value}\n")
    return str(root)


def test_drift_of_each_sample(tmp_path):
    run = write_run(tmp_path, [(1.0, 1.29), (-2.0, -2.29), (0.5, 0.5)])
    offsets = drift.offsets_by_sample(run, 3)
    assert drift.drift_uv_per_c(offsets) == pytest.approx([2.0, -2.0, 0.0])


def test_table_gives_mean_and_three_sigma(tmp_path):
    run = write_run(tmp_path, [(1.0, 1.29), (-2.0, -2.29), (0.5, 0.5)])
    lines = drift.table({"high": drift.offsets_by_sample(run, 3)}, "make drift")
    row = next(line for line in lines if "Drift" in line)
    assert f"| {0:.2f} | {3 * np.std([2.0, -2.0, 0.0], ddof=1):.2f} |" in row


def test_each_gain_reads_its_own_folders(tmp_path):
    write_run(tmp_path, [(1.0, 1.29)], prefix="typical")
    run = write_run(tmp_path, [(3.0, 3.0 + 0.145 * 4)], prefix="typical_gain_low_1")
    assert drift.drift_uv_per_c(drift.offsets_by_sample(run, 1, "low")) == pytest.approx([4.0])
    assert drift.drift_uv_per_c(drift.offsets_by_sample(run, 1, "high")) == pytest.approx([2.0])


def test_different_seeds_at_the_two_ends_fail(tmp_path):
    run = write_run(tmp_path, [(1.0, 1.1), (2.0, 2.1)], seeds=[(1, 1), (2, 5)])
    with pytest.raises(ValueError, match="seeds"):
        drift.offsets_by_sample(run, 2)


def test_missing_sample_fails(tmp_path):
    run = write_run(tmp_path, [(1.0, 1.1), (2.0, 2.1)])
    with pytest.raises(ValueError, match="expected 1 to 3"):
        drift.offsets_by_sample(run, 3)


def test_other_temperature_fails(tmp_path):
    run = write_run(tmp_path, [(1.0, 1.1)], temps=("-40.0", "27.0"))
    with pytest.raises(ValueError, match="not a typical run"):
        drift.offsets_by_sample(run, 1)
