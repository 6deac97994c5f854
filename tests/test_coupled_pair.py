"""coupled_pair against the closed forms for whole windings at k = 0.7, Q = 12."""

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest
import skrf

MODEL = Path(__file__).resolve().parents[1] / "circuits" / "coupled_pair.spice"
OMEGA = 2 * math.pi * 60e9

DIFFERENTIAL = """coupled_pair two-port
.include {model}
Vport1 a 0 dc 0 ac 1 portnum 1 z0 50
Vport2 b 0 dc 0 ac 0 portnum 2 z0 50
X1 a pct 0 b sct 0 coupled_pair lpri={lpri} lsec={lsec} h={h}
.control
set num_threads=1
sp lin 3 59e9 61e9 0
let Rbase = 50
wrs2p pair.s2p
.endc
.end
"""

COMMON_MODE = """coupled_pair common mode
.include {model}
Vdrive a 0 dc 0 ac 1
Rsource a ends 50
X1 ends pct ends s1 sct s2 coupled_pair lpri=100p lsec=100p h=0.3
Rcenter pct 0 1m
Rload s1 s2 50
Rground sct 0 1meg
.control
set num_threads=1
ac lin 1 60e9 60e9
let across = mag(v(s1) - v(s2))
let common = mag(v(ends))
print across common
.endc
.end
"""


def simulate(tmp_path, deck):
    (tmp_path / "pair.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "pair.sp"], cwd=tmp_path, check=True,
                            capture_output=True, text=True)
    return result.stdout


def z_at_60g(tmp_path, lpri, lsec, h):
    simulate(tmp_path, DIFFERENTIAL.format(model=MODEL, lpri=lpri, lsec=lsec, h=h))
    network = skrf.Network(str(tmp_path / "pair.s2p"))
    index = int(np.argmin(np.abs(network.f - 60e9)))
    return network, index


def loss_floor_db(k, q):
    x = k * k * q * q
    return -10 * math.log10(x / (1 + math.sqrt(1 + x)) ** 2)


def test_closed_form_loss_floor():
    # the loss floor quoted for k = 0.7, Q = 12 is 1.03 dB
    assert loss_floor_db(0.7, 12) == pytest.approx(1.03, abs=0.005)


@pytest.mark.parametrize("h", [0.0, 0.3, 0.6])
def test_whole_winding_q_k_and_impedance(tmp_path, h):
    network, index = z_at_60g(tmp_path, 120e-12, 80e-12, h)
    z = network.z[index]
    assert z[0, 0].imag == pytest.approx(OMEGA * 120e-12, rel=1e-3)
    assert z[1, 1].imag == pytest.approx(OMEGA * 80e-12, rel=1e-3)
    assert z[0, 0].real == pytest.approx(OMEGA * 120e-12 / 12, rel=1e-3)
    assert z[1, 1].imag / z[1, 1].real == pytest.approx(12, rel=1e-3)
    coupling = z[1, 0].imag / math.sqrt(z[0, 0].imag * z[1, 1].imag)
    assert coupling == pytest.approx(0.7, rel=1e-3)


@pytest.mark.parametrize("h", [0.0, 0.3, 0.6])
def test_tuned_insertion_loss_is_the_floor(tmp_path, h):
    network, index = z_at_60g(tmp_path, 100e-12, 100e-12, h)
    s = network.s[index]
    determinant = s[0, 0] * s[1, 1] - s[0, 1] * s[1, 0]
    rollett = (1 - abs(s[0, 0]) ** 2 - abs(s[1, 1]) ** 2 + abs(determinant) ** 2) / (
        2 * abs(s[0, 1] * s[1, 0]))
    maximum_gain = abs(s[1, 0] / s[0, 1]) * (rollett - math.sqrt(rollett ** 2 - 1))
    assert -10 * math.log10(maximum_gain) == pytest.approx(loss_floor_db(0.7, 12), abs=0.01)


def test_common_mode_couples_nothing(tmp_path):
    output = simulate(tmp_path, COMMON_MODE.format(model=MODEL))
    values = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in ("across", "common"):
            values[name.strip()] = value
    assert float(values["common"]) > 0.1
    assert float(values["across"]) < 1e-6
