"""Compression figures of the aubade-chirp driver from its stepped bench.

Besides OP1dB and supply power this reads, at the first level past the 1 dB
point, the peak Vce and Vcb of every HBT (the units of one stage half share
their nodes, so each figure is the worse of the two halves, and the mirror's
emitters sit on ground or bias2), the shift of each CB base from its idle
value, and the CB pair's own mean base current (the VBIC device figure,
which leaves out what a saturated device sends into its substrate).
"""

import argparse
import os
import sys

import numpy as np

from measure import compression, rawfile

# stage prefix -> (its section, where its bases are, its instance); the
# output stage's bases are the interstage secondary, outside its section
STAGES = {
    "drv": ("xdut.xopen.xdrv", "xdut.xopen.xdrv", "xdriver"),
    "out": ("xdut.xopen.xout", "xdut.xopen", "xoutput"),
}


def _v(data, node):
    return rawfile.vector(data, f"v({node})")


def _worse(first, second):
    return np.maximum(first, second)


def probes(data):
    peaks, shifts, means, swings = {}, {}, {}, {}
    for stage, (inner, bases, instance) in STAGES.items():
        half = {}
        for side in ("p", "n"):
            half[side] = {
                "base": _v(data, f"{bases}.{stage}_b{side}"),
                "emitter": _v(data, f"{inner}.{stage}_e{side}"),
                "middle": _v(data, f"{inner}.{instance}.c{side}"),
                "collector": _v(data, f"xdut.xopen.{stage}_o{side}"),
                "cb_base": _v(data, f"{inner}.{stage}_cb{side}"),
            }
        for quantity, pick in {
            "ce_vce": lambda h: h["middle"] - h["emitter"],
            "ce_vcb": lambda h: h["middle"] - h["base"],
            "cb_vce": lambda h: h["collector"] - h["middle"],
            "cb_vcb": lambda h: h["collector"] - h["cb_base"],
        }.items():
            peaks[f"{stage}_{quantity}_peak_v"] = _worse(pick(half["p"]), pick(half["n"]))
        for side in ("p", "n"):
            shifts[f"{stage}_cb{side}_shift_mv"] = half[side]["cb_base"] * 1e3
        means[f"{stage}_cb_device_ib_ua"] = 1e6 * sum(
            rawfile.vector(data, f"i(@q.{inner}.{instance}.xcb_{side}.qnpn13g2[ib])") for side in ("p", "n"))
    mirror = {"ibias": rawfile.vector(data, "v(ibias)"), "bias": _v(data, "xdut.xopen.bias2")}
    for node in ("helper_c", "cascode_b", "ref_c"):
        mirror[node] = _v(data, f"xdut.xopen.xbias.{node}")
    peaks["mirror_helper_vce_peak_v"] = mirror["helper_c"] - mirror["bias"]
    peaks["mirror_cascode_vce_peak_v"] = mirror["ibias"] - mirror["ref_c"]
    peaks["mirror_cascode_vcb_peak_v"] = mirror["ibias"] - mirror["cascode_b"]
    peaks["mirror_reference_vce_peak_v"] = mirror["ref_c"]
    swings["driver_swing_vpk"] = _v(data, "xdut.xopen.drv_op") - _v(data, "xdut.xopen.drv_on")
    swings["output_drive_vpk"] = _v(data, "xdut.xopen.out_bp") - _v(data, "xdut.xopen.out_bn")
    return peaks, shifts, means, swings


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw")
    parser.add_argument("--levels", type=int, help="driven levels in the bench, where it drives a fixed count")
    parser.add_argument("--hold", type=float, default=20e-9, help="shortest hold that counts as a level")
    parser.add_argument("--gap", type=float, default=5e-9, help="spacing of the two settling windows")
    arguments = parser.parse_args(argv)
    try:
        if "SIGNOFF_VDD" not in os.environ:
            raise compression.CompressionError("SIGNOFF_VDD is not set")
        vdd = float(os.environ["SIGNOFF_VDD"])
        data = rawfile.read(arguments.raw)
        peaks, shifts, means, swings = probes(data)
        figures = compression.analyse(
            rawfile.vector(data, "time"), _v(data, "rfout"), _v(data, "drive_amplitude"),
            supply_power=-vdd * rawfile.vector(data, "i(vsupply)"),
            swings=swings, peaks=peaks, shifts=shifts, means=means,
            stages={"driver": swings["driver_swing_vpk"]},
            hold=arguments.hold, gap=arguments.gap, expected_levels=arguments.levels)
    except (compression.CompressionError, rawfile.RawFileError, OSError, ValueError) as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1
    compression.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
