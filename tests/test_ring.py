import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import ring

ROOT = Path(__file__).resolve().parents[1]
STEP = 0.25e-12
STOP = 12.75e-9
RC_TAIL = 1.2e-9
BOUND = 20.0

VECTORS = ["drv_cb_sum", "out_cb_sum", "v(drv_ct_tap)", "v(int_pct_tap)", "v(out_ct_tap)",
           "v(bout_pct_tap)", "v(vcc_chip)", "drv_b_diff", "out_b_diff", "drv_c_diff", "out_c_diff"]
LEVELS = {"drv_cb_sum": 3.57, "out_cb_sum": 3.57, "v(drv_ct_tap)": 0.85, "v(int_pct_tap)": 2.49,
          "v(out_ct_tap)": 0.85, "v(bout_pct_tap)": 2.49, "v(vcc_chip)": 2.5}


def stored_name(name):
    return name if name in VECTORS else f"v({name})"


def synthetic_run(rings=None, kicked=1e-3, stop=STOP, step=STEP, seed=1):
    """A kick run: each kicked node recovers as an RC of 1.2 ns. Rings are given
    for a kick as (GHz, Q, peak volts), or a list of them, on its last observed
    signal unless a fourth entry names the position of another."""
    rng = np.random.default_rng(seed)
    time = np.arange(0.0, stop + step / 2, step)
    data = {"time": time}
    for name in VECTORS:
        data[name] = np.full_like(time, LEVELS.get(name, 0.0))
    for index, (kick, _, names) in enumerate(ring.KICKS):
        start = ring.kick_time(index)
        after = time - start
        rise = np.clip(after / ring.PULSE_LENGTH, 0.0, 1.0)
        tail = np.exp(-np.clip(after - ring.PULSE_LENGTH, 0.0, None) / RC_TAIL)
        data[stored_name(names[0])] += kicked * rise * tail
        added = (rings or {}).get(kick, [])
        for ghz, q, peak, *position in [added] if isinstance(added, tuple) else added:
            natural = 2 * math.pi * ghz * 1e9
            damped = natural * math.sqrt(1 - 1 / (4 * q * q))
            since = np.clip(after - ring.PULSE_LENGTH, 0.0, None)
            target = names[position[0] if position else -1]
            data[stored_name(target)] += (peak * np.exp(-natural / (2 * q) * since)
                                          * np.sin(damped * since))
    for name in VECTORS:
        data[name] += rng.normal(scale=1e-9, size=len(time))
    return data


def write_raw(path, data, names=None):
    names = ["time"] + (names if names is not None else VECTORS)
    points = len(data["time"])
    lines = ["Title: synthetic kick run", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}"
              for index, name in enumerate(names)]
    lines.append("Binary:")
    body = np.column_stack([data[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(lines) + "\n").encode() + body)
    return path


def run_ring(path):
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1")
    result = subprocess.run([sys.executable, "-m", "measure.ring", str(path)], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=300)
    return result


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    comments = [line for line in result.stdout.splitlines() if line.startswith("#")]
    assert len(comments) == len(ring.KICKS)
    return values, comments


def kick_line(comments, kick):
    matches = [line for line in comments if line.startswith(f"# {kick} ")]
    assert len(matches) == 1
    return matches[0]


def line_ring(line):
    match = re.search(r"([\d.]+) GHz, Q ([\d.]+)", line)
    assert match, line
    return float(match.group(1)), float(match.group(2))


def test_q10_ring_at_100ghz_is_fitted_and_passes(tmp_path):
    path = write_raw(tmp_path / "kick.raw", synthetic_run({"out_cb": (100, 10, 1e-3)}))
    values, comments = figures(run_ring(path))
    assert values["ring_q"] == pytest.approx(10, rel=0.1)
    assert values["ring_ghz"] == pytest.approx(100, rel=0.1)
    assert values["ring_q"] <= BOUND
    assert line_ring(kick_line(comments, "out_cb")) == pytest.approx((100, 10), rel=0.1)


def test_q65_ring_at_100ghz_is_fitted_and_fails(tmp_path):
    path = write_raw(tmp_path / "kick.raw", synthetic_run({"bout_pct": (100, 65, 1e-3)}))
    values, comments = figures(run_ring(path))
    assert values["ring_q"] == pytest.approx(65, rel=0.1)
    assert values["ring_ghz"] == pytest.approx(100, rel=0.1)
    assert values["ring_q"] > BOUND
    assert line_ring(kick_line(comments, "bout_pct")) == pytest.approx((100, 65), rel=0.1)
    assert "rang before the kick" not in kick_line(comments, "bout_pct")
    # the ring is still there at the next kick, which flags it as carried over
    carried = kick_line(comments, "vcc")
    assert line_ring(carried) == pytest.approx((100, 65), rel=0.1)
    assert "on out_c_diff (rang before the kick)" in carried


def test_rc_tail_alone_has_no_ring(tmp_path):
    path = write_raw(tmp_path / "kick.raw", synthetic_run())
    values, _ = figures(run_ring(path))
    assert values["ring_q"] <= 2
    assert values["ring_q"] <= BOUND


@pytest.mark.parametrize("first, second", [((70, 5, 1e-3), (150, 15, 1e-3)),
                                           ((150, 15, 1e-3), (70, 5, 1e-3))])
def test_worst_of_two_kicks_in_either_order(tmp_path, first, second):
    path = write_raw(tmp_path / "kick.raw", synthetic_run({"drv_cb": first, "out_ct": second}))
    values, comments = figures(run_ring(path))
    assert values["ring_q"] == pytest.approx(15, rel=0.1)
    assert values["ring_ghz"] == pytest.approx(150, rel=0.1)
    assert line_ring(kick_line(comments, "drv_cb")) == pytest.approx(first[:2], rel=0.1)
    assert line_ring(kick_line(comments, "out_ct")) == pytest.approx(second[:2], rel=0.1)


@pytest.mark.parametrize("kicked_q, collector_q", [(6, 14), (14, 6)])
def test_worst_signal_of_one_kick_in_either_order(tmp_path, kicked_q, collector_q):
    rings = {"out_cb": [(90, kicked_q, 1e-3, 0), (60, collector_q, 1e-4, 1)]}
    path = write_raw(tmp_path / "kick.raw", synthetic_run(rings))
    values, comments = figures(run_ring(path))
    worst_ghz = 90 if kicked_q > collector_q else 60
    assert values["ring_q"] == pytest.approx(14, rel=0.1)
    assert values["ring_ghz"] == pytest.approx(worst_ghz, rel=0.1)
    line = kick_line(comments, "out_cb")
    assert line_ring(line) == pytest.approx((worst_ghz, 14), rel=0.1)
    assert re.search(r"out_cb_sum [\d.]+ GHz|out_c_diff [\d.]+ GHz", line)


@pytest.mark.parametrize("low_q, high_q", [(5, 15), (15, 5)])
def test_worst_pole_of_one_signal_in_either_order(tmp_path, low_q, high_q):
    rings = {"int_pct": [(50, low_q, 1e-3), (160, high_q, 1e-3)]}
    values, _ = figures(run_ring(write_raw(tmp_path / "kick.raw", synthetic_run(rings))))
    assert values["ring_q"] == pytest.approx(15, rel=0.1)
    assert values["ring_ghz"] == pytest.approx(50 if low_q > high_q else 160, rel=0.1)


def test_ring_outside_the_band_is_not_counted(tmp_path):
    path = write_raw(tmp_path / "kick.raw", synthetic_run({"vcc": (320, 40, 1e-3)}))
    values, _ = figures(run_ring(path))
    assert values["ring_q"] <= 2


def test_growing_ring_fails_the_bound(tmp_path):
    data = synthetic_run()
    time = data["time"]
    start = ring.kick_time(7) + ring.PULSE_LENGTH
    since = np.clip(time - start, 0.0, None)
    data["drv_c_diff"] += 1e-4 * np.exp(since / 2e-9) * np.sin(2 * math.pi * 60e9 * since)
    values, comments = figures(run_ring(write_raw(tmp_path / "kick.raw", data)))
    assert values["ring_q"] > BOUND
    assert values["ring_ghz"] == pytest.approx(60, rel=0.05)
    assert "growing" in kick_line(comments, "drv_b")


def test_truncated_file_fails(tmp_path):
    path = write_raw(tmp_path / "kick.raw", synthetic_run())
    blob = path.read_bytes()
    path.write_bytes(blob[:len(blob) // 2])
    result = run_ring(path)
    assert result.returncode != 0
    assert "truncated" in result.stderr
    assert "ring_q" not in result.stdout


def test_run_that_stopped_early_fails(tmp_path):
    path = write_raw(tmp_path / "kick.raw", synthetic_run(stop=8e-9))
    result = run_ring(path)
    assert result.returncode != 0
    assert "outside the data" in result.stderr
    assert "ring_q" not in result.stdout


def test_missing_vector_fails(tmp_path):
    names = [name for name in VECTORS if name != "out_c_diff"]
    path = write_raw(tmp_path / "kick.raw", synthetic_run(), names)
    result = run_ring(path)
    assert result.returncode != 0
    assert "no vector out_c_diff" in result.stderr
    assert "ring_q" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_ring(tmp_path / "absent.raw")
    assert result.returncode != 0
    assert "ERROR" in result.stderr


def test_kick_that_misses_its_net_fails(tmp_path):
    data = synthetic_run()
    data["v(int_pct_tap)"] = np.full_like(data["time"], 2.49)
    result = run_ring(write_raw(tmp_path / "kick.raw", data))
    assert result.returncode != 0
    assert "int_pct" in result.stderr


def test_coarse_samples_fail(tmp_path):
    result = run_ring(write_raw(tmp_path / "kick.raw", synthetic_run(step=2e-12)))
    assert result.returncode != 0
    assert "apart" in result.stderr


def test_highpass_is_one_real_pole_at_5ghz():
    step = np.concatenate([np.zeros(10), np.ones(400)])
    response = ring.highpass(step)[10:]
    assert np.all(response > 0)
    assert np.all(np.diff(response) < 0)
    time_constant = ring.STEP / math.log(response[0] / response[1])
    assert time_constant == pytest.approx(1 / (2 * math.pi * ring.HIGHPASS), rel=0.02)


def test_window_the_pencil_cannot_explain_fails(tmp_path):
    data = synthetic_run()
    noise = np.random.default_rng(7).normal(scale=1e-3, size=len(data["time"]))
    data["out_c_diff"] += noise
    result = run_ring(write_raw(tmp_path / "kick.raw", data))
    assert result.returncode != 0
    assert "unexplained" in result.stderr
    assert "ring_q" not in result.stdout
