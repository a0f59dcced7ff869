import os

import pytest

from dewkay import ci_time

START = 1.8e9


def run_folder(top, path, minutes, log="run.log", text="ngspice done\n"):
    folder = top / path
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* cells\n")
    os.utime(folder / "cells.spice", (START, START))
    if log:
        (folder / log).write_text(text)
        os.utime(folder / log, (START + 60 * minutes, START + 60 * minutes))
    return folder


@pytest.fixture
def signoff_run(tmp_path):
    (tmp_path / ".signoff").write_text("")
    os.utime(tmp_path / ".signoff", (START - 60, START - 60))
    run_folder(tmp_path, "spec/mod_dc/tt_dcin_0.5", 13.0, log="command.log", text="cpu_total_s = 600\n")
    run_folder(tmp_path, "spec/mod_dc/ss_cold_dcin_0.5", 20.0, log="command.log", text="cpu_total_s = 1.08e+03\n")
    run_folder(tmp_path, "spec/int1_ac/tt", 0.5)
    run_folder(tmp_path, "faults/ota2_miller/run/spec/model/tt_sample_1", 2.0, log="command.log")
    return tmp_path


def test_minutes_of_each_bench(signoff_run):
    benches, wall = ci_time.table(signoff_run)
    assert benches["mod_dc"] == (2, pytest.approx(33.0), pytest.approx(20.0), pytest.approx(28.0))
    assert benches["int1_ac"] == (1, pytest.approx(0.5), pytest.approx(0.5), None)
    assert benches["faults/ota2_miller"][0] == 1
    assert wall == pytest.approx(21.0)


def test_longest_in_either_order(tmp_path):
    (tmp_path / ".signoff").write_text("")
    run_folder(tmp_path, "spec/mod_dc/a", 20.0)
    run_folder(tmp_path, "spec/mod_dc/b", 13.0)
    assert ci_time.table(tmp_path)[0]["mod_dc"][2] == pytest.approx(20.0)
    run_folder(tmp_path, "spec/mod_dc/c", 25.0)
    assert ci_time.table(tmp_path)[0]["mod_dc"][2] == pytest.approx(25.0)


def test_missing_log_fails(signoff_run):
    run_folder(signoff_run, "spec/comp_delay/ss_cold", 1.0, log=None)
    with pytest.raises(ci_time.TimeError, match="no run.log"):
        ci_time.table(signoff_run)


def test_empty_or_garbled_log_fails(signoff_run):
    folder = run_folder(signoff_run, "spec/comp_delay/ss_cold", 1.0, text="")
    with pytest.raises(ci_time.TimeError, match="empty"):
        ci_time.table(signoff_run)
    (folder / "run.log").write_bytes(b"\xff\xfe\x00garbled")
    with pytest.raises(ci_time.TimeError, match="cannot be read"):
        ci_time.table(signoff_run)


def test_folder_that_is_no_run_fails(tmp_path):
    with pytest.raises(ci_time.TimeError, match="not a signoff run"):
        ci_time.table(tmp_path)
    (tmp_path / ".signoff").write_text("")
    with pytest.raises(ci_time.TimeError, match="no bench runs"):
        ci_time.table(tmp_path)
    assert ci_time.main([str(tmp_path)]) == 1


def test_cpu_only_where_every_run_prints_it(tmp_path):
    (tmp_path / ".signoff").write_text("")
    run_folder(tmp_path, "spec/model/a", 2.0, log="command.log", text="cpu_total_s = 60\n")
    assert ci_time.table(tmp_path)[0]["model"][3] == pytest.approx(1.0)
    run_folder(tmp_path, "spec/model/b", 2.0, log="command.log", text="sndr_db = 58\n")
    assert ci_time.table(tmp_path)[0]["model"][3] is None


def test_garbled_cpu_fails(tmp_path):
    (tmp_path / ".signoff").write_text("")
    run_folder(tmp_path, "spec/model/a", 2.0, log="command.log", text="cpu_total_s = lots\n")
    with pytest.raises(ci_time.TimeError, match="cannot read cpu_total_s"):
        ci_time.table(tmp_path)
