import sys
import textwrap
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sweeps"))

import typical  # noqa: E402

LIMITS = """
[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 20

[[spec]]
name = "flat"
figure = "ac.flat_db"
max = 1
stretch = true
"""

CONFIG = """
include = "{limits}"

[[spec]]
name = "driver_compression"
figure = "tran.driver_db"
max = 0.2
corners = ["slow_hot"]

[[spec]]
name = "power"
figure = "tran.power_mw"
max = 70
corners = ["tt", "fast_cold"]
"""

GOOD_RUNS = ["ac tt: gain_db=25, flat_db=1.2", "tran tt: driver_db=0.38, power_mw=65.9"]


@pytest.fixture
def config(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    path = tmp_path / "config.toml"
    path.write_text(CONFIG.format(limits=tmp_path / "limits.toml"))
    return path


def fake_signoff(tmp_path, lines, status):
    """A stand-in for signoff sim that prints the given lines and exits with status."""
    script = tmp_path / "fake_signoff.py"
    text = "\n".join(lines)
    script.write_text(textwrap.dedent(f"""
        import sys
        print({text!r})
        sys.exit({status})
    """))
    return [sys.executable, str(script), "sim", "config.toml", "ac", "tran", "--corner", "tt"]


def job(config, tmp_path, lines, status, pending=""):
    (tmp_path / "pending").write_text(pending)
    return typical.main([str(config), "--pending", str(tmp_path / "pending"), "--",
                         *fake_signoff(tmp_path, lines, status)])


def test_rows_follow_the_include(config):
    rows = typical.rows_of(config)
    assert rows == {"gain": (None, False), "flat": (None, True),
                    "driver_compression": (["slow_hot"], False), "power": (["tt", "fast_cold"], False)}


def test_a_row_bound_elsewhere_is_printed_not_judged(config, tmp_path, capsys):
    lines = GOOD_RUNS + [
        "row gain, met: 25 (at least 20) at tt",
        "row flat, missed: 1.2 (at most 1) at tt",
        "row driver_compression, missed: 0.38 (at most 0.2) at tt",
        "row power, met: 65.9 (at most 70) at tt"]
    assert job(config, tmp_path, lines, 1) == 0
    out = capsys.readouterr().out
    assert "printed only (bound at slow_hot): driver_compression, missed at tt" in out
    assert "printed only (stretch): flat, missed at tt" in out
    assert "2 met where they apply" in out


def test_a_row_that_applies_at_tt_gates(config, tmp_path, capsys):
    lines = GOOD_RUNS + ["row gain, met: 25 (at least 20) at tt", "row power, missed: 71 (at most 70) at tt"]
    assert job(config, tmp_path, lines, 1) == 1
    assert "MISSED at tt: power, missed" in capsys.readouterr().out


def test_met_on_the_schematic_counts_as_met(config, tmp_path):
    lines = GOOD_RUNS + ["row gain, met on the schematic: 25 (at least 20) at tt"]
    assert job(config, tmp_path, lines, 0) == 0


def test_a_row_with_no_value_fails_even_where_it_does_not_apply(config, tmp_path, capsys):
    lines = ["ac tt: gain_db=25, flat_db=1.2", "tran tt: the command of bench tran exited with 1",
             "row gain, met: 25 (at least 20) at tt",
             "row driver_compression, not measured: the command of bench tran exited with 1"]
    assert job(config, tmp_path, lines, 1) == 1
    out = capsys.readouterr().out
    assert "NOT MEASURED: driver_compression" in out
    assert "RUN FAILED: tran tt: the command of bench tran exited with 1" in out


def test_one_failed_run_of_several_fails(config, tmp_path, capsys):
    lines = ["ac tt: gain_db=25, flat_db=1.2", "tran tt phase=90: ngspice stopped: timestep too small",
             "tran tt phase=0: driver_db=0.1, power_mw=60",
             "row gain, met: 25 (at least 20) at tt", "row driver_compression, met: 0.1 (at most 0.2) at tt"]
    assert job(config, tmp_path, lines, 1) == 1
    assert "RUN FAILED: tran tt phase=90" in capsys.readouterr().out


def test_a_summary_of_spread_figures_is_not_a_failure(config, tmp_path):
    lines = ["ac tt: gain_db=24..26(sigma 0.5), flat_db=1.2 and 3 more", "row gain, met: 24 (at least 20) at tt"]
    assert job(config, tmp_path, lines, 0) == 0


def test_an_unexplained_exit_fails(config, tmp_path, capsys):
    lines = GOOD_RUNS + ["row gain, met: 25 (at least 20) at tt"]
    assert job(config, tmp_path, lines, 1) == 1
    assert "no row or run explains it" in capsys.readouterr().err


def test_no_row_at_all_fails(config, tmp_path, capsys):
    assert job(config, tmp_path, ["signoff: there is no bench nokit"], 2) == 1
    assert "printed no row" in capsys.readouterr().err


def test_a_row_the_configuration_lacks_fails(config, tmp_path, capsys):
    assert job(config, tmp_path, GOOD_RUNS + ["row nokit_row, met: 1 (at least 0) at tt"], 0) == 1
    assert "nokit_row" in capsys.readouterr().err


def test_a_command_that_cannot_start_fails(config, capsys):
    assert typical.main([str(config), "--", "/nonexistent/signoff", "sim"]) == 1
    assert "cannot run" in capsys.readouterr().err


def test_a_miss_held_open_in_pending_is_printed_and_does_not_fail(config, tmp_path, capsys):
    lines = GOOD_RUNS + ["row gain, met: 25 (at least 20) at tt", "row power, missed: 71 (at most 70) at tt"]
    assert job(config, tmp_path, lines, 1, "config:spec:power       missed at tt, no attempt yet\n") == 0
    assert "MISSED at tt, open in signoff/pending: power, missed" in capsys.readouterr().out


@pytest.mark.parametrize("pending", ["other:spec:power  x\n", "config:spec:gain  x\n", "power  x\n"])
def test_pending_rows_of_other_names_do_not_count(config, tmp_path, pending):
    lines = GOOD_RUNS + ["row gain, met: 25 (at least 20) at tt", "row power, missed: 71 (at most 70) at tt"]
    assert job(config, tmp_path, lines, 1, pending) == 1


def test_pending_patterns_match(config, tmp_path):
    lines = GOOD_RUNS + ["row gain, met: 25 (at least 20) at tt", "row power, missed: 71 (at most 70) at tt"]
    assert job(config, tmp_path, lines, 1, "conf*:spec:pow*  open\n") == 0


def test_only_open_misses_are_still_rows(config, tmp_path, capsys):
    lines = ["tran tt: driver_db=0.1, power_mw=71", "row power, missed: 71 (at most 70) at tt"]
    assert job(config, tmp_path, lines, 1, "config:spec:power  open\n") == 0
    assert "printed no row" not in capsys.readouterr().err
