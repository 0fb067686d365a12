import os
import shutil
import stat

import pytest

from kisqua import logic_reset
from kisqua.logic_reset import ResetTestError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl")
TESTBENCH = os.path.join(ROOT, "rtl", "tb", "reset_test.sv")


def copy_without(tmp_path, file_name, line):
    """Copy of the RTL with one reset assignment removed; the line must occur exactly once."""
    folder = tmp_path / "rtl"
    shutil.copytree(RTL, folder, ignore=shutil.ignore_patterns("tb"))
    path = folder / file_name
    text = path.read_text()
    assert text.count(line + "\n") == 1
    path.write_text(text.replace(line + "\n", ""))
    return str(folder)


def fake_tool(tmp_path, name, script):
    path = tmp_path / name
    path.write_text("#!/bin/sh\n" + script + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


# PARSING

def test_parse_reads_the_count():
    assert logic_reset.parse("unknown output bit 3\nreset_unknowns = 7\n") == 7


@pytest.mark.parametrize("text", [
    "",
    "reset_unknowns = \n",
    "reset_unknowns = several\n",
    "reset_unknowns = -1\n",
    "reset_unknowns = 0\nreset_unknowns = 0\n",
])
def test_parse_refuses_garbled_output(text):
    with pytest.raises(ResetTestError):
        logic_reset.parse(text)


# ICARUS RUNS

def test_clean_rtl_has_no_unknown_output(tmp_path):
    count, _ = logic_reset.run(RTL, TESTBENCH, str(tmp_path))
    assert count == 0


@pytest.mark.parametrize("file_name, line, bits", [
    ("monitor_search.sv", "      dac          <= 7'd64;", 7),
    ("trim_search.sv", "      trim        <= 6'd32;", 12),
])
def test_unreset_output_is_counted(tmp_path, file_name, line, bits):
    count, output = logic_reset.run(copy_without(tmp_path, file_name, line), TESTBENCH, str(tmp_path / "work"))
    assert count == bits
    assert "unknown output bit" in output


def test_main_prints_the_figure(tmp_path, capsys):
    assert logic_reset.main(["--rtl", RTL, "--testbench", TESTBENCH, "--work", str(tmp_path)]) == 0
    assert capsys.readouterr().out == "reset_unknowns = 0\n"


def test_main_prints_the_count_of_an_unreset_copy(tmp_path, capsys):
    rtl = copy_without(tmp_path, "monitor_search.sv", "      dac          <= 7'd64;")
    assert logic_reset.main(["--rtl", rtl, "--testbench", TESTBENCH, "--work", str(tmp_path / "work")]) == 0
    assert capsys.readouterr().out == "reset_unknowns = 7\n"


# RUNS THAT MUST FAIL

def test_missing_iverilog_fails(tmp_path, capsys):
    missing = str(tmp_path / "iverilog")
    assert logic_reset.main(["--rtl", RTL, "--testbench", TESTBENCH, "--work", str(tmp_path),
                             "--iverilog", missing]) == 1
    assert "missing tool" in capsys.readouterr().err


def test_missing_testbench_fails(tmp_path):
    assert logic_reset.main(["--rtl", RTL, "--testbench", str(tmp_path / "none.sv"),
                             "--work", str(tmp_path)]) == 1


def test_compile_error_fails(tmp_path, capsys):
    rtl = copy_without(tmp_path, "kisqua_ctrl.sv", "endmodule")
    assert logic_reset.main(["--rtl", rtl, "--testbench", TESTBENCH, "--work", str(tmp_path / "work")]) == 1
    assert "iverilog failed" in capsys.readouterr().err


def test_garbled_simulator_output_fails(tmp_path, capsys):
    vvp = fake_tool(tmp_path, "vvp", 'echo "reset_unknowns = several"')
    assert logic_reset.main(["--rtl", RTL, "--testbench", TESTBENCH, "--work", str(tmp_path),
                             "--vvp", vvp]) == 1
    assert capsys.readouterr().out == ""


def test_silent_simulator_fails(tmp_path):
    vvp = fake_tool(tmp_path, "vvp", "exit 0")
    assert logic_reset.main(["--rtl", RTL, "--testbench", TESTBENCH, "--work", str(tmp_path),
                             "--vvp", vvp]) == 1


def test_simulator_that_stops_fails(tmp_path):
    vvp = fake_tool(tmp_path, "vvp", 'echo "reset_unknowns = 0"; exit 1')
    assert logic_reset.main(["--rtl", RTL, "--testbench", TESTBENCH, "--work", str(tmp_path),
                             "--vvp", vvp]) == 1
