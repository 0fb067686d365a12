import pytest

from kisqua import ngspice


class Refused(Exception):
    pass


def test_missing_ngspice_raises_the_callers_error(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    (tmp_path / "deck.sp").write_text("title\n.end\n")
    with pytest.raises(Refused):
        ngspice.run_deck(tmp_path, "deck", Refused)


def test_status_and_log_come_back(tmp_path):
    (tmp_path / "deck.sp").write_text("title\nr1 a 0 1k\ni1 0 a 1m\n.control\nop\nprint v(a)\n.endc\n.end\n")
    status, text, cpu = ngspice.run_deck(tmp_path, "deck", Refused)
    assert status == 0
    assert "1.000000e+00" in text
    assert cpu >= 0
