#!/usr/bin/env python3
# ==============================================================================
# loop.py  OTA loop gain at the settled operating point
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from semper import harness, settle  # noqa: E402

# Middlebrook double injection between the OTA output (drive) and the mirror
# gate (vg): a voltage probe in series and a current probe into the driving
# side, each run alone. Both are zero at DC, so the wake runs closed.
DEVICE = [".subckt loop_dut VDD VSS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF",
          "xopen    VDD VSS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF drive vg semper_bias_open",
          "vprobe   vg   drive  dc 0 ac 0",
          "iprobe   VSS  drive  dc 0 ac 0",
          ".ends loop_dut",
          "xdut     vdd  0  pd  trim4  trim3  trim2  trim1  trim0  vref  loop_dut",
          "cload    vref      0     5p"]

ANALYSIS = [
    # voltage injection
    "alter v.xdut.vprobe acmag=1",
    "alter i.xdut.iprobe acmag=0",
    "ac dec 40 10 100meg",
    "let tv = -v(xdut.drive) / v(xdut.vg)",

    # current injection
    "alter v.xdut.vprobe acmag=0",
    "alter i.xdut.iprobe acmag=1",
    "ac dec 40 10 100meg",
    "let iload = -i(v.xdut.vprobe)",
    "let ti = -(iload - 1) / iload",

    # loop gain
    "let tl  = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)",
    "let tdb = db(tl)",
    "let tph = 180 / pi * cph(tl)",
    "meas ac ugf_hz when tdb=0 fall=1",
    "meas ac phase_deg find tph when tdb=0 fall=1",
    "let pm_deg  = 180 + phase_deg",
    "let ugf_khz = ugf_hz / 1000",
    "print pm_deg ugf_khz"]


def figures():
    setup = harness.setup_from_environment()
    return settle.solve(setup, "loop gain, code 16", DEVICE, ANALYSIS, ["pm_deg", "ugf_khz"])


if __name__ == "__main__":
    harness.report("loop", figures)
