# ==============================================================================
# test_wake_post.py  Wake figures from synthetic and ngspice records
# ==============================================================================

import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "benches" / "wake_post.py"
US = 1e-6

sys.path.insert(0, str(REPO / "tools"))

from semper import ngspice  # noqa: E402

specification = importlib.util.spec_from_file_location("wake_post", SCRIPT)
wake_post = importlib.util.module_from_spec(specification)
specification.loader.exec_module(wake_post)


# ------------------------------------------------------------------------------
# Synthetic record
# ------------------------------------------------------------------------------

def record(ramp_final=0.600, pd_final=0.603, stop=130 * US):
    time = np.round(np.arange(0, stop + 0.005 * US, 0.01 * US), 14)
    t = time / US

    # VREF rises 2 us after the ramp (tau 2 us), drops 0.2 us after PD rises,
    # and restarts 3 us after PD falls (tau 3 us).
    vref = np.zeros_like(time)
    first = (t > 2) & (t <= 50.2)
    vref[first] = ramp_final * (1 - np.exp(-(t[first] - 2) / 2))
    second = t > 73
    vref[second] = pd_final * (1 - np.exp(-(t[second] - 73) / 3))

    # Supply: 8 uA enabled; in PD 40 nA rising to 60 nA over 60 to 70 us.
    idd = np.full_like(time, 8e-6)
    asleep = (t > 50.2) & (t <= 70.2)
    idd[asleep] = 40e-9 + 20e-9 * np.clip((t[asleep] - 60) / 10, 0, 1)

    # Injector: a 5 uA pulse at the ramp, then 2 uA after PD falls, released by
    # 74 us down to 0.2 nA.
    inject = np.zeros_like(time)
    inject[(t > 1) & (t < 3)] = 5e-6
    inject += np.interp(t, [70, 70.5, 71, 72, 74, 200], [0, 0, 2e-6, 2e-6, 0.2e-9, 0.2e-9])

    # Branch: settled at 1 uA, ramping 0 to 1 uA over 71 to 76 us after PD falls.
    branch = np.where(t < 50.2, 1e-6, 0.0)
    branch += np.interp(t, [70, 71, 76, 200], [0, 0, 1e-6, 1e-6])
    return {"time": time, "v(vref)": vref, "idd": idd, "inject": inject, "branch": branch}


def release_time():
    # 2 uA falls linearly to 0.2 nA over 72 to 74 us and crosses 0.2 uA.
    return 72 + 2 * (2e-6 - 0.2e-6) / (2e-6 - 0.2e-9)


def write_record(folder, data, vref_dc=0.601, header=None):
    folder.mkdir(parents=True, exist_ok=True)
    columns = list(data)
    table = np.column_stack([data[name] for name in columns])
    np.savetxt(folder / "wake.txt", table, fmt="% .10e", header=" ".join(header or columns), comments=" ")
    if vref_dc is not None:
        (folder / "wake_dc.txt").write_text(f"vref_dc = {vref_dc:.10e}\n")
    return folder


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), OPENBLAS_NUM_THREADS="1")
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=REPO, env=environment,
                          capture_output=True, text=True, timeout=120)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_figures_of_the_synthetic_record():
    found = wake_post.figures(record(), 0.601)
    assert found["ramp_us"] == pytest.approx(2 + 2 * math.log(200), rel=1e-3)
    assert found["pd_us"] == pytest.approx(3 + 3 * math.log(200), rel=1e-3)
    assert found["idd_on_ua"] == pytest.approx(8.0, rel=1e-6)
    assert found["idd_pd_na"] == pytest.approx(55.0, rel=1e-4)
    assert found["inject_na"] == pytest.approx(0.2, rel=1e-6)
    assert found["release_ua"] == pytest.approx((release_time() - 71) / 5, rel=1e-4)
    assert found["release_share"] == pytest.approx((release_time() - 71) / 5, rel=1e-4)
    assert found["inject_fires_ramp"] == 1
    assert found["inject_fires_pd"] == 1
    assert found["vref_ramp_mv"] == pytest.approx(600.0, rel=1e-6)
    assert found["vref_pd_mv"] == pytest.approx(603.0, rel=1e-6)
    assert found["final_error_pct"] == pytest.approx(0.002 / 0.601 * 100, rel=1e-5)


@pytest.mark.parametrize("ramp_final, pd_final", [(0.600, 0.603), (0.603, 0.600)])
def test_final_error_takes_the_worse_window(ramp_final, pd_final):
    found = wake_post.figures(record(ramp_final, pd_final), 0.601)
    assert found["final_error_pct"] == pytest.approx(0.002 / 0.601 * 100, rel=1e-5)


@pytest.mark.parametrize("ramp_final, pd_final", [(0.5995, 0.6025), (0.6025, 0.5995)])
def test_final_error_above_and_below(ramp_final, pd_final):
    found = wake_post.figures(record(ramp_final, pd_final), 0.600)
    assert found["final_error_pct"] == pytest.approx(0.0025 / 0.600 * 100, rel=1e-5)


def test_release_uses_the_peak_after_pd_falls():
    # The ramp's 5 uA pulse would set the threshold at 0.5 uA and move the release.
    found = wake_post.figures(record(), 0.601)
    early = (72 + 2 * (2e-6 - 0.5e-6) / (2e-6 - 0.2e-9) - 71) / 5
    assert found["release_ua"] != pytest.approx(early, rel=1e-3)


def test_script_prints_every_figure(tmp_path):
    done = run_script(write_record(tmp_path / "run", record()))
    assert done.returncode == 0, done.stderr
    names = [re.fullmatch(r"(\w+) = \S+", line)[1] for line in done.stdout.splitlines()]
    assert names == ["ramp_us", "pd_us", "idd_on_ua", "idd_pd_na", "inject_na", "release_ua",
                     "release_share", "inject_fires_ramp", "inject_fires_pd",
                     "vref_ramp_mv", "vref_pd_mv", "final_error_pct"]


def refire(data, start_us, peak):
    # A second firing of the given peak, 1 us wide, from start_us.
    t = data["time"] / US
    data["inject"] = data["inject"] + np.interp(t, [start_us, start_us + 0.2, start_us + 1, start_us + 1.2],
                                                [0, peak, peak, 0], left=0, right=0)
    return data


def test_a_second_firing_after_pd_is_counted():
    found = wake_post.figures(refire(record(), 80, 1.5e-6), 0.601)
    assert found["inject_fires_pd"] == 2
    assert found["inject_fires_ramp"] == 1


def test_a_second_firing_in_the_ramp_is_counted():
    found = wake_post.figures(refire(record(), 10, 4e-6), 0.601)
    assert found["inject_fires_ramp"] == 2
    assert found["inject_fires_pd"] == 1


def test_a_small_bump_is_no_firing():
    # 0.3 uA after a 2 uA firing stays under half the peak.
    found = wake_post.figures(refire(record(), 80, 0.3e-6), 0.601)
    assert found["inject_fires_pd"] == 1


def test_ripple_on_the_plateau_is_one_firing():
    data = record()
    t = data["time"] / US
    plateau = (t > 71.05) & (t < 72)
    data["inject"][plateau] *= 1 + 0.4 * np.sign(np.sin(2 * np.pi * t[plateau] / 0.1))
    found = wake_post.figures(data, 0.601)
    assert found["inject_fires_pd"] == 1


def test_injector_silent_in_the_ramp_fails():
    data = record()
    data["inject"] = np.where(data["time"] < 50 * US, 0.0, data["inject"])
    with pytest.raises(wake_post.measure.MeasureError):
        wake_post.figures(data, 0.601)


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_reversed_supply_current_fails():
    data = record()
    data["idd"] = -data["idd"]
    with pytest.raises(wake_post.measure.MeasureError):
        wake_post.figures(data, 0.601)


@pytest.mark.parametrize("leak", [0.0, 1e-12])
def test_reversed_injector_current_fails(leak):
    data = record()
    data["inject"] = leak - data["inject"]
    with pytest.raises(wake_post.measure.MeasureError):
        wake_post.figures(data, 0.601)


def test_injector_that_never_releases_fails():
    data = record()
    data["inject"] = np.where(data["time"] > 70 * US, 2e-6, 0.0)
    with pytest.raises(wake_post.measure.MeasureError):
        wake_post.figures(data, 0.601)


def test_vref_that_never_settles_fails():
    data = record()
    data["v(vref)"] = data["v(vref)"] * (1 + 0.01 * np.cos(2 * np.pi * data["time"] / (2 * US)))
    with pytest.raises(wake_post.measure.MeasureError):
        wake_post.figures(data, 0.601)


@pytest.mark.parametrize("damage", ["short_record", "missing_dc", "garbled_row", "renamed_column",
                                    "missing_column", "nan", "no_record", "bad_dc"])
def test_script_refuses_a_damaged_record(tmp_path, damage):
    folder = tmp_path / "run"
    data = record(stop=120 * US) if damage == "short_record" else record()
    header = None
    if damage == "renamed_column":
        header = ["time", "v(vref)", "i(vsup)", "inject", "branch"]
    if damage == "missing_column":
        del data["branch"]
    if damage == "nan":
        data["idd"][5000] = math.nan
    write_record(folder, data, None if damage == "missing_dc" else 0.601, header)
    if damage == "garbled_row":
        lines = (folder / "wake.txt").read_text().splitlines()
        lines[400] = lines[400].replace("e-", "x-", 1)
        (folder / "wake.txt").write_text("\n".join(lines) + "\n")
    if damage == "no_record":
        (folder / "wake.txt").unlink()
    if damage == "bad_dc":
        (folder / "wake_dc.txt").write_text("vref_dc = 0.6.01\n")

    done = run_script(folder)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "Error" in done.stderr


# ------------------------------------------------------------------------------
# Record written by ngspice
# ------------------------------------------------------------------------------

WAKE_LIKE = """* wake record written by ngspice
vsup     sup      0  pwl(0 0 1u 1.2)
rsup     sup      vdd  10
rload    vdd      0  150k
vtarget  target   0  pwl(0 0 1u 0.6 50u 0.6 50.1u 0 70u 0 70.1u 0.6)
rvref    target   vref  200k
cvref    vref     0  5p
vinject  pinject  0  pwl(0 0 1u 0 1.5u 3 2.5u 3 3u 0 70.5u 0 71u 2 72u 2 74u 0)
rinject  pinject  0  1meg
vbranch  pbranch  0  pwl(0 1 50u 1 50.1u 0 71u 0 76u 1)
rbranch  pbranch  0  1meg
.control
set wr_singlescale
set wr_vecnames
tran 10n 130u
let idd = -i(vsup)
let inject = -i(vinject)
let branch = -i(vbranch)
wrdata wake.txt v(vref) idd inject branch
let vref_dc = 0.6
print vref_dc > wake_dc.txt
.endc
.end
"""


def test_script_reads_an_ngspice_record(tmp_path):
    ngspice.run(WAKE_LIKE, tmp_path, "wake", 120)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    assert found["idd_on_ua"] == pytest.approx(8.0, rel=1e-3)
    assert found["vref_ramp_mv"] == pytest.approx(600.0, rel=1e-4)
    assert found["vref_pd_mv"] == pytest.approx(600.0, rel=1e-4)
    assert found["inject_na"] == pytest.approx(0.0, abs=1e-3)
    assert found["release_ua"] == pytest.approx((release_time_plain() - 71) / 5, rel=1e-3)
    assert found["inject_fires_ramp"] == 1
    assert found["inject_fires_pd"] == 1
    assert found["ramp_us"] == pytest.approx(ramp_settling(1.0), rel=1e-3)
    assert found["pd_us"] == pytest.approx(ramp_settling(0.1), rel=1e-3)


def ramp_settling(ramp_us, tau_us=1.0):
    # Once a ramp of length T ends, an RC is short of its final value by
    # (tau / T) (1 - exp(-T / tau)) of the step.
    lag = tau_us / ramp_us * (1 - math.exp(-ramp_us / tau_us))
    return ramp_us + tau_us * math.log(lag / 0.005)


def release_time_plain():
    # 2 uA falls linearly to 0 over 72 to 74 us and crosses 0.2 uA at 73.8 us.
    return 73.8
