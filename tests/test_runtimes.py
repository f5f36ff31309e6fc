import os

import pytest

from thurs.runtimes import bench_times


def touch(path, stamp):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (stamp, stamp))


def test_times_per_run(tmp_path):
    touch(tmp_path / "spec/stage/tt/header.spice", 1000.0)
    touch(tmp_path / "spec/stage/tt/samples.txt", 1600.0)
    touch(tmp_path / "spec/stage/tt_sample_1/header.spice", 2000.0)
    touch(tmp_path / "spec/stage/tt_sample_1/samples.txt", 2300.0)
    touch(tmp_path / "spec/trim/ss_cold/run.sp", 10.0)
    touch(tmp_path / "spec/trim/ss_cold/run.log", 70.0)
    times = bench_times(tmp_path)
    assert times["stage"] == {"tt": 600.0, "tt_sample_1": 300.0}
    assert times["trim"] == {"ss_cold": 60.0}


def test_missing_spec_fails(tmp_path):
    with pytest.raises(ValueError):
        bench_times(tmp_path)


def test_run_with_one_file_fails(tmp_path):
    touch(tmp_path / "spec/stage/tt/header.spice", 1000.0)
    with pytest.raises(ValueError):
        bench_times(tmp_path)
