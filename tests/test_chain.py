import math

import numpy as np
import pytest

from measure import chain
from test_compression import expected_pae, stepped_run


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    body = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\n").encode() + body)


def chain_vectors(levels):
    time, output, drive = stepped_run(levels, 4e-9, 20.0, 0.7, idle=4e-9)
    tone = np.sin(2 * math.pi * 60e9 * time)
    vectors = {"time": time, "v(rfout)": output, "v(drive_amplitude)": drive,
               "i(vsupply)": np.full_like(time, -0.02)}
    for stage, (inner, bases, instance) in chain.STAGES.items():
        for side, sign in (("p", 1), ("n", -1)):
            swing = 0.5 if side == "p" else 0.8
            vectors[f"v({bases}.{stage}_b{side})"] = 0.85 + 0.01 * sign * tone
            vectors[f"v({inner}.{stage}_e{side})"] = np.zeros_like(time)
            vectors[f"v({inner}.{instance}.c{side})"] = 0.9 + 0.05 * sign * tone
            vectors[f"v(xdut.xopen.{stage}_o{side})"] = 2.5 + swing * sign * tone
            vectors[f"i(@q.{inner}.{instance}.xcb_{side}.qnpn13g2[ib])"] = np.full_like(time, 5e-6)
        vectors[f"v({inner}.{stage}_cbp)"] = 1.8 - 0.004 * (drive > 0)
        vectors[f"v({inner}.{stage}_cbn)"] = 1.8 - 0.006 * (drive > 0)
    vectors["v(ibias)"] = np.full_like(time, 1.1)
    vectors["v(xdut.xopen.bias2)"] = np.full_like(time, 0.9)
    vectors["v(xdut.xopen.xbias.helper_c)"] = np.full_like(time, 2.2)
    vectors["v(xdut.xopen.xbias.cascode_b)"] = np.full_like(time, 1.7)
    vectors["v(xdut.xopen.xbias.ref_c)"] = np.full_like(time, 0.8)
    return vectors


LEVELS = [-50, -30, -27, -25, -24, -23, -22, -21, -20, -19]


def test_chain_reads_every_figure(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "run.raw", chain_vectors(LEVELS))
    monkeypatch.setenv("SIGNOFF_VDD", "2.5")
    assert chain.main([str(tmp_path / "run.raw"), "--levels", str(len(LEVELS)), "--hold", "3e-9", "--gap", "2e-9"]) == 0
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if not line.startswith("#"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    assert figures["supply_mw"] == pytest.approx(50.0, rel=1e-6)
    assert figures["pae_percent"] == pytest.approx(expected_pae(20.0, 0.7, 50.0), rel=0.005)
    # the n half swings 0.8 V against 0.5 V on the p half, so it sets the peak
    assert figures["out_cb_vcb_peak_v"] == pytest.approx(2.5 + 0.8 - 1.794, abs=0.001)
    assert figures["drv_cb_vce_peak_v"] == pytest.approx(2.5 + 0.8 - 0.9 - 0.05, abs=0.01)
    assert figures["out_ce_vce_peak_v"] == pytest.approx(0.95, abs=0.01)
    assert figures["out_cbp_shift_mv"] == pytest.approx(-4.0, abs=0.01)
    assert figures["out_cbn_shift_mv"] == pytest.approx(-6.0, abs=0.01)
    assert figures["out_cb_device_ib_ua"] == pytest.approx(10.0, rel=1e-6)
    assert figures["mirror_helper_vce_peak_v"] == pytest.approx(1.3, abs=1e-6)
    assert figures["mirror_cascode_vce_peak_v"] == pytest.approx(0.3, abs=1e-6)
    assert figures["mirror_cascode_vcb_peak_v"] == pytest.approx(-0.6, abs=1e-6)
    assert figures["mirror_reference_vce_peak_v"] == pytest.approx(0.8, abs=1e-6)
    # the synthetic collectors do not follow the drive, so their gain falls with every level
    assert figures["driver_compression_db"] > 10.0


def test_chain_fails_on_a_missing_probe(tmp_path, monkeypatch, capsys):
    vectors = chain_vectors(LEVELS)
    del vectors["v(xdut.xopen.xout.xoutput.cn)"]
    write_raw(tmp_path / "run.raw", vectors)
    monkeypatch.setenv("SIGNOFF_VDD", "2.5")
    assert chain.main([str(tmp_path / "run.raw"), "--levels", str(len(LEVELS)), "--hold", "3e-9", "--gap", "2e-9"]) == 1
    assert "xdut.xopen.xout.xoutput.cn" in capsys.readouterr().err


def test_chain_fails_without_supply_voltage(tmp_path, monkeypatch):
    write_raw(tmp_path / "run.raw", chain_vectors(LEVELS))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert chain.main([str(tmp_path / "run.raw"), "--levels", str(len(LEVELS)), "--hold", "3e-9", "--gap", "2e-9"]) == 1


def test_chain_fails_on_a_truncated_file(tmp_path, monkeypatch):
    path = tmp_path / "run.raw"
    write_raw(path, chain_vectors(LEVELS))
    blob = path.read_bytes()
    path.write_bytes(blob[: len(blob) // 2])
    monkeypatch.setenv("SIGNOFF_VDD", "2.5")
    assert chain.main([str(path), "--levels", str(len(LEVELS)), "--hold", "3e-9", "--gap", "2e-9"]) == 1


def test_chain_without_a_level_count_reads_the_levels_it_finds(tmp_path, monkeypatch, capsys):
    # the benches stop their ladders where the AC gain places the 1 dB point,
    # so the post takes whatever count of levels the run holds
    write_raw(tmp_path / "run.raw", chain_vectors(LEVELS[:8]))
    monkeypatch.setenv("SIGNOFF_VDD", "2.5")
    assert chain.main([str(tmp_path / "run.raw"), "--hold", "3e-9", "--gap", "2e-9"]) == 0
    assert len([line for line in capsys.readouterr().out.splitlines() if line.startswith("# level")]) == 8
