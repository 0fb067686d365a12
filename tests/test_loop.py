import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kisqua import lock, loop
from test_lock import record

ROOT = Path(__file__).resolve().parents[1]


def write_run(folder, waves, log="kvco_sign = -1\n"):
    names = list(lock.COLUMNS)
    data = np.column_stack([waves[name] for name in names])
    with open(folder / "loop.txt", "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.10e")
    if log is not None:
        (folder / "run.log").write_text(log)
    return folder


def figures(text):
    rows = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        rows[name] = float(value)
    return rows


def test_post_prints_figures(tmp_path, capsys):
    write_run(tmp_path, record())
    assert loop.main([str(tmp_path)]) == 0
    rows = figures(capsys.readouterr().out)
    assert list(rows) == ["locked", "static_phase_error_ps", "phase_error_span_ps", "vtune_span_mv",
                          "counts_min", "counts_max", "initial_direction_ok", "power_mw", "ref_cycles"]
    assert rows["locked"] == 1
    assert rows["static_phase_error_ps"] == pytest.approx(2.0, abs=0.05)
    assert rows["power_mw"] == pytest.approx(30.0, rel=2e-3)


def test_post_reads_sign_from_log(tmp_path, capsys):
    write_run(tmp_path, record(), log="Circuit: loop\nkvco_sign = 1.000000e+00\n")
    assert loop.main([str(tmp_path)]) == 0
    rows = figures(capsys.readouterr().out)
    assert rows["initial_direction_ok"] == 0
    assert rows["locked"] == 0


def test_post_uses_signoff_dir(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main([]) == 0
    assert "locked = 1" in capsys.readouterr().out


@pytest.mark.parametrize("log", [None, "no sign here\n", "kvco_sign = -1\nkvco_sign = 1\n",
                                 "kvco_sign = 0\n", "kvco_sign = minus\n"])
def test_post_refuses_bad_sign(tmp_path, capsys, log):
    write_run(tmp_path, record(), log=log)
    assert loop.main([str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


def test_post_refuses_missing_column(tmp_path, capsys):
    write_run(tmp_path, record())
    text = (tmp_path / "loop.txt").read_text().replace(" fb ", " fbx ", 1)
    (tmp_path / "loop.txt").write_text(text)
    assert loop.main([str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


def test_post_refuses_garbled_file(tmp_path, capsys):
    write_run(tmp_path, record())
    lines = (tmp_path / "loop.txt").read_text().splitlines()
    lines[5000] = lines[5000][:40]
    (tmp_path / "loop.txt").write_text("\n".join(lines) + "\n")
    assert loop.main([str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


def test_post_refuses_missing_file(tmp_path, capsys):
    (tmp_path / "run.log").write_text("kvco_sign = -1\n")
    assert loop.main([str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


def test_post_refuses_short_run(tmp_path, capsys):
    write_run(tmp_path, record(stop=100e-9))
    assert loop.main([str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


def test_module_entry_point(tmp_path):
    write_run(tmp_path, record(stop=200e-9))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "kisqua.loop"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    assert "ref_cycles = 47" in done.stdout

    (tmp_path / "loop.txt").unlink()
    done = subprocess.run([sys.executable, "-m", "kisqua.loop"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, check=False)
    assert done.returncode != 0
    assert done.stdout == ""
