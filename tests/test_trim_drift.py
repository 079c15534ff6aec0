# ==============================================================================
# test_trim_drift.py  Trim and drift benches on the resistive stand-in
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# The stand-in centres code 21 on 600 mV at 27 C with steps near 5.4 mV, and
# its rppd over rhigh divider drifts by about -1200 ppm/K.
KNOWN_CODE = 21


def models():
    return Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")


def write_header(path, temp, vdd, seed=None, process="tt", res="typ"):
    end = "_mismatch" if seed else ""
    lines = [f".lib {models()}/cornerMOSlv.lib mos_{process}{end}",
             f".lib {models()}/cornerRES.lib res_{res}{end}",
             f".lib {models()}/cornerCAP.lib cap_typ{end}",
             f".option seed={seed or 1}",
             f".temp {temp}",
             f".param vdd={vdd}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def make_project(folder):
    root = folder / "project"
    (root / "cells").mkdir(parents=True)
    (root / "benches").mkdir()
    shutil.copy(CASES / "standin_semper_bias.sp", root / "cells" / "semper_bias.sp")
    return root


def write_netlist(path, with_driver=False):
    text = (CASES / "standin_cells.spice").read_text()
    if with_driver:
        kit = Path(os.environ["PDK_ROOT"], STDCELLS).read_text()
        text += "\n" + re.search(r"(?ims)^\.subckt\s+sg13g2_inv_1\s.*?^\.ends\b", kit)[0] + "\n"
    path.write_text(text)
    return path


def run_bench(script, root, header, netlist, folder, vdd, temp):
    environment = {key: value for key, value in os.environ.items() if not key.startswith(("SIGNOFF_", "SPICE_USERINIT"))}
    environment |= {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
                    "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": str(temp), "OPENBLAS_NUM_THREADS": "1"}
    done = subprocess.run([sys.executable, str(REPO / "benches" / script)], cwd=root, env=environment,
                          capture_output=True, text=True, timeout=600)
    return done


def figures(done):
    assert done.returncode == 0, done.stderr
    found = {}
    for line in done.stdout.splitlines():
        name, value = re.fullmatch(r"(\w+) = (\S+)", line).groups()
        found[name] = float(value)
    return found


@pytest.fixture
def corner(tmp_path):
    root = make_project(tmp_path)

    def run(script, temp=27, vdd=1.2, seed=None, with_driver=False, name="run"):
        folder = tmp_path / name
        header = write_header(tmp_path / f"{name}_header.spice", temp, vdd, seed)
        netlist = write_netlist(tmp_path / f"{name}_cells.spice", with_driver)
        return run_bench(script, root, header, netlist, folder, vdd, temp), folder

    run.root = root
    return run


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

def test_trim_finds_the_known_code(corner):
    done, folder = corner("trim.py", temp=85, vdd=1.32)
    found = figures(done)
    assert list(found) == ["vref_untrimmed_mv", "vref_trimmed_mv", "code", "step_max_lsb"]
    assert found["code"] == KNOWN_CODE
    assert 599.5 < found["vref_trimmed_mv"] < 600.7
    assert 565 < found["vref_untrimmed_mv"] < 578
    assert 2.5 < found["step_max_lsb"] < 3.1

    # The header asks for 85 C, and the trim transient still ran at 27 C.
    log = (folder / "trim.log").read_text()
    assert re.findall(r"Doing analysis at TEMP = (\S+)", log) == ["27.000000"]
    assert float(re.search(r"(?m)^vref_code16 = (\S+)", log)[1]) * 1e3 == pytest.approx(found["vref_untrimmed_mv"], abs=1e-3)


def test_trim_ignores_the_corner_temperature_and_supply(corner):
    cold, _ = corner("trim.py", temp=-40, vdd=1.08, name="cold")
    room, _ = corner("trim.py", temp=27, vdd=1.2, name="room")
    hot, _ = corner("trim.py", temp=85, vdd=1.32, name="hot")
    assert figures(cold) == figures(room) == figures(hot)


def test_trim_copies_the_driver_only_when_missing(corner):
    copied, copied_folder = corner("trim.py", name="copied")
    held, held_folder = corner("trim.py", with_driver=True, name="held")
    assert (copied_folder / "driver_cells.spice").is_file()
    assert not (held_folder / "driver_cells.spice").exists()
    assert figures(copied) == figures(held)


# ------------------------------------------------------------------------------
# Drift
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("vdd, error_low, error_high", [(1.2, 42, 56), (1.32, 105, 120)])
def test_drift_of_the_standin(corner, vdd, error_low, error_high):
    done, folder = corner("drift.py", temp=85, vdd=vdd)
    found = figures(done)
    assert list(found) == ["ppm_per_c", "error_mv", "code"]
    assert found["code"] == KNOWN_CODE
    assert 1100 < found["ppm_per_c"] < 1350
    assert error_low < found["error_mv"] < error_high
    assert (folder / "drift.log").is_file()


def test_mismatch_sample_repeats_across_runs(corner):
    first = figures(corner("trim.py", seed=5, name="first")[0])
    again = figures(corner("trim.py", seed=5, name="again")[0])
    other = figures(corner("trim.py", seed=6, name="other")[0])
    nominal = figures(corner("trim.py", name="nominal")[0])
    assert first == again
    assert first["vref_untrimmed_mv"] != other["vref_untrimmed_mv"]
    assert first["vref_untrimmed_mv"] != nominal["vref_untrimmed_mv"]

    # The drift bench checks its own run against the trim search of the same sample.
    drift = figures(corner("drift.py", seed=5, vdd=1.08, temp=-40, name="drift")[0])
    assert drift["code"] == first["code"]


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_missing_cell_fails(tmp_path):
    root = make_project(tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(re.sub(r"(?s)\.subckt standin_ladder.*?\.ends standin_ladder", "", (CASES / "standin_cells.spice").read_text()))
    header = write_header(tmp_path / "header.spice", 27, 1.2)
    for script in ("trim.py", "drift.py"):
        done = run_bench(script, root, header, netlist, tmp_path / script, 1.2, 27)
        assert done.returncode != 0
        assert done.stdout == ""
        assert "Error" in done.stderr


def test_missing_environment_fails(tmp_path):
    root = make_project(tmp_path)
    header = write_header(tmp_path / "header.spice", 27, 1.2)
    netlist = write_netlist(tmp_path / "cells.spice")
    done = run_bench("trim.py", root, header, tmp_path / "absent.spice", tmp_path / "run", 1.2, 27)
    assert done.returncode != 0 and done.stdout == ""
    done = run_bench("drift.py", root, header, netlist, tmp_path / "run", "1.2V", 27)
    assert done.returncode != 0 and done.stdout == ""


def test_missing_top_cell_fails(tmp_path):
    root = make_project(tmp_path)
    (root / "cells" / "semper_bias.sp").unlink()
    header = write_header(tmp_path / "header.spice", 27, 1.2)
    netlist = write_netlist(tmp_path / "cells.spice")
    done = run_bench("trim.py", root, header, netlist, tmp_path / "run", 1.2, 27)
    assert done.returncode != 0 and done.stdout == ""
