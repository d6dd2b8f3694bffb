"""Figures of the controller benches"""

from pathlib import Path

import pytest

from hipsi import logic

CASES = Path(__file__).parent / "cases" / "logic"
BENCH_LOG = (CASES / "bench_three_failures.log").read_text()
RESET_LOG = (CASES / "reset_one_unknown.log").read_text()


def fake_tools(folder, **scripts):
    for name, script in scripts.items():
        tool = folder / name
        tool.write_text("#!/bin/sh\n" + script)
        tool.chmod(0o755)


def main_with_tools(folder, monkeypatch, capsys, **scripts):
    """Exit status of the runner with only the given tools on PATH; it must print no figure."""
    fake_tools(folder, **scripts)
    monkeypatch.setenv("PATH", str(folder))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder / "run"))
    status = logic.main()
    assert capsys.readouterr().out == ""
    return status


def test_bench_log_gives_its_checks_and_failures():
    assert logic.bench_figures(BENCH_LOG) == {"checks": 120, "failures": 3}


def test_reset_log_gives_its_unknown_outputs():
    assert logic.reset_figures(RESET_LOG) == {"unknown_outputs": 1}


@pytest.mark.parametrize("reader, old, new, reason", [
    (logic.bench_figures, "failures = 3", "failures = 2", "FAIL lines"),
    (logic.bench_figures, "end of hipsi_ctrl_tb", "", "did not reach its end"),
    (logic.bench_figures, "failures = 3", "failures = three", "unreadable"),
    (logic.bench_figures, "checks = 120 failures", "checks = 120, failures", "unreadable"),
    (logic.bench_figures, "checks = 120 failures = 3", "", "found 0"),
    (logic.bench_figures, "end of", "checks = 120 failures = 3\nend of", "found 2"),
    (logic.bench_figures, "checks = 120", "checks = 0", "of 0 checks"),
    (logic.reset_figures, "unknown_outputs = 1", "unknown_outputs = 0", "UNKNOWN lines"),
    (logic.reset_figures, "end of hipsi_ctrl_reset_tb", "", "did not reach its end"),
    (logic.reset_figures, "unknown_outputs = 1", "unknown_outputs = one", "unreadable"),
    (logic.reset_figures, "instants = 168", "instants = 0", "no instant"),
])
def test_unreadable_or_inconsistent_logs_fail(reader, old, new, reason):
    text = BENCH_LOG if reader is logic.bench_figures else RESET_LOG
    assert old in text
    with pytest.raises(logic.LogicError, match=reason):
        reader(text.replace(old, new))


def test_missing_iverilog_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(logic.LogicError, match="iverilog"):
        logic.tools(path=str(tmp_path))
    assert main_with_tools(tmp_path, monkeypatch, capsys, vvp="exit 0\n") == 1


def test_compile_error_fails(tmp_path, monkeypatch, capsys):
    status = main_with_tools(tmp_path, monkeypatch, capsys, iverilog="echo 'syntax error' >&2\nexit 1\n", vvp="exit 0\n")
    assert status == 1
    assert "syntax error" in (tmp_path / "run" / "hipsi_ctrl_tb.compile.log").read_text()


def test_simulation_that_stops_early_fails(tmp_path, monkeypatch, capsys):
    status = main_with_tools(tmp_path, monkeypatch, capsys, iverilog="exit 0\n", vvp="echo 'checks = 10 failures = 0'\n")
    assert status == 1


def test_simulator_that_hangs_fails(tmp_path):
    fake_tools(tmp_path, iverilog="exit 0\n", vvp="exec sleep 5\n")
    with pytest.raises(logic.LogicError, match="ran past"):
        logic.run(logic.BENCH, tmp_path, str(tmp_path / "iverilog"), str(tmp_path / "vvp"), timeout=1)
