import pytest

from kisqua import plot
from kisqua.waves import WaveError
from test_lock import record
from test_loop import write_run


def test_lock_transient_writes_png(tmp_path):
    write_run(tmp_path, record())
    image = tmp_path / "lock.png"
    assert plot.main([str(tmp_path / "loop.txt"), str(image), "synthetic settle"]) == 0
    assert image.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_lock_transient_missing_record(tmp_path):
    with pytest.raises(WaveError):
        plot.lock_transient(tmp_path / "none.txt", tmp_path / "x.png", "none")
    assert plot.main([str(tmp_path / "none.txt"), str(tmp_path / "x.png"), "none"]) == 1
