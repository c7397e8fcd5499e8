import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import bench_times  # noqa: E402


def make_run(folder, start_name, log_name, seconds):
    folder.mkdir(parents=True)
    start, log = folder / start_name, folder / log_name
    start.write_text("x")
    log.write_text("x")
    os.utime(start, (1000, 1000))
    os.utime(log, (1000 + seconds, 1000 + seconds))


def test_deck_and_command_runs_are_summed(tmp_path, capsys):
    make_run(tmp_path / "sasqlo/spec/tune/typical", "run.sp", "run.log", 90)
    make_run(tmp_path / "sasqlo/spec/model/typical", "command.log.cmd", "command.log", 30)
    bench_times.main(tmp_path)
    assert "Summed bench time: 2.0 CPU-minutes over 2 runs" in capsys.readouterr().out


def test_a_log_without_its_start_fails(tmp_path):
    make_run(tmp_path / "sasqlo/spec/model/typical", "command.log.cmd", "command.log", 30)
    (tmp_path / "sasqlo/spec/model/typical/command.log.cmd").unlink()
    with pytest.raises(SystemExit):
        bench_times.main(tmp_path)


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        bench_times.main(tmp_path)
