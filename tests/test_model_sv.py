# ==============================================================================
# test_model_sv.py  Behaviour of the real-number model in Icarus
# ==============================================================================

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
SOURCES = [REPO / "model" / "semper_bias.sv", REPO / "model" / "sb_reference.sv", REPO / "rtl" / "sb_ctrl.sv"]

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")

# Parameters given to the model under test, so that the answers below are
# known whatever the typical defaults are.
WAKE_PD_US   = 16.0
WAKE_RAMP_US = 12.0
LOAD_F       = 5.0e-12
R6_CODE_16   = 180.0e3
TAU_US       = R6_CODE_16 * LOAD_F * 1e6
PARAMS = {"WAKE_PD_US": WAKE_PD_US, "WAKE_RAMP_US": WAKE_RAMP_US, "LOAD_F": LOAD_F, "VDD_ON": 0.9,
          "R6_BASE_OHM": R6_CODE_16 - 16e3, "R6_SEG0_OHM": 1e3, "R6_SEG1_OHM": 2e3, "R6_SEG2_OHM": 4e3,
          "R6_SEG3_OHM": 8e3, "R6_SEG4_OHM": 16e3, "R6_TC1": -2.3e-3, "R6_TC2": 2e-6,
          "CTAT_0": 0.29, "CTAT_1": -0.25e-3, "CTAT_2": 0.0, "CTAT_3": 0.0,
          "PTAT_0": 0.111, "PTAT_1": 0.38e-3, "PTAT_2": 0.0, "PTAT_3": 0.0,
          "CORR_0": 0.0, "CORR_1": 0.0, "CORR_2": 0.0, "CORR_3": 0.0,
          "R2_OHM": 480e3, "R2_TC1": -2.3e-3, "R2_TC2": 2e-6,
          "RATIO_0": 4.0, "RATIO_1": 0.0, "RATIO_2": 0.0,
          "OUT_SLOPE": 0.0, "VREF_RUN": 0.6, "SUPPLY_GAIN": 0.01, "VDD_RUN": 1.2}
# With those, VREF = R6 k (CTAT + PTAT) / R2 is 601.5 mV at code 16 and 27 C,
# rises by 0.13 mV/K at the scale of I_leg R2 and by 0.01 V/V with the supply.
VREF_16 = R6_CODE_16 * 4.0 * 0.401 / 480e3


def simulate(tmp_path, body):
    overrides = "\n".join(f"  defparam dut.reference.{name} = {value!r};" for name, value in PARAMS.items())
    bench = tmp_path / "bench.sv"
    bench.write_text(f"""`timescale 1ns / 1ps
module bench;
  logic PD = 1'b1;
  logic [4:0] TRIM = 5'd16;
  real vdd = 1.2;
  real temp = 27.0;
  real VREF;
  semper_bias dut (.PD(PD), .TRIM(TRIM), .vdd(vdd), .temp(temp), .VREF(VREF));
{overrides}
  task automatic show(input string name);
    $display("%s = %.9e", name, VREF);
  endtask
  initial begin
{body}
    $finish;
  end
endmodule
""")
    compiled = tmp_path / "bench.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(compiled), *map(str, SOURCES), str(bench)],
                          capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    done = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    values = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            values[match[1]] = float(match[2])
    return values


def test_off_in_power_down_and_below_the_power_on_level(tmp_path):
    values = simulate(tmp_path, """
    #50000 show("pd_high");
    PD = 1'b0; #50000 show("awake");
    vdd = 0.85; #100 show("low_supply");
""")
    assert values["pd_high"] == 0.0
    assert values["awake"] == pytest.approx(VREF_16, rel=1e-6)
    assert values["low_supply"] == 0.0


def test_wake_from_pd_enters_the_band_at_the_wake_time(tmp_path):
    values = simulate(tmp_path, f"""
    #1000 PD = 1'b0;
    #({(WAKE_PD_US - 0.3) * 1000:g}) show("early");
    #600 show("late");
    #60000 show("final");
""")
    assert abs(values["early"] / values["final"] - 1) > 0.005
    assert abs(values["late"] / values["final"] - 1) < 0.005


def test_wake_from_the_ramp_counts_from_the_power_on_level(tmp_path):
    # The supply passes 0.9 V at 0.75 us of a 1 us ramp to 1.2 V.
    values = simulate(tmp_path, f"""
    vdd = 0.0; PD = 1'b0;
    repeat (100) begin #10 vdd = vdd + 0.012; end
    #({(0.75 + WAKE_RAMP_US - 0.3 - 1.0) * 1000:g}) show("early");
    #600 show("late");
    #60000 show("final");
""")
    assert abs(values["early"] / values["final"] - 1) > 0.005
    assert abs(values["late"] / values["final"] - 1) < 0.005


def test_trim_step_rises_half_a_percent_with_the_output_pole(tmp_path):
    values = simulate(tmp_path, f"""
    PD = 1'b0; #60000 show("code16");
    TRIM = 5'd17;
    #({TAU_US * 1000:g}) show("one_tau");
    #20000 show("code17");
""")
    step = values["code17"] / values["code16"] - 1
    assert 0.004 < step < 0.007
    share = (values["one_tau"] - values["code16"]) / (values["code17"] - values["code16"])
    assert share == pytest.approx(1 - math.exp(-1), abs=0.03)


def test_temperature_and_supply_act_quasi_statically(tmp_path):
    values = simulate(tmp_path, """
    PD = 1'b0; #60000 show("room");
    temp = 85.0; #20000 show("hot");
    temp = 27.0; vdd = 1.32; #20000 show("high_supply");
""")
    assert values["room"] == pytest.approx(VREF_16, rel=1e-6)
    assert values["hot"] / values["room"] == pytest.approx(1 + 0.13e-3 * 58 / 0.401, rel=1e-6)
    assert values["high_supply"] / values["room"] == pytest.approx(1 + 0.01 * 0.12 / 0.401, rel=1e-6)


def test_output_slope_lowers_vref_as_the_equation_gives(tmp_path):
    PARAMS["OUT_SLOPE"] = 0.05
    try:
        values = simulate(tmp_path, """
    PD = 1'b0; #60000 show("awake");
""")
    finally:
        PARAMS["OUT_SLOPE"] = 0.0
    # I(V) = I(0.6 V) (1 - 0.05 (V - 0.6 V)), V = R6 I(V)
    assert values["awake"] == pytest.approx(VREF_16 * (1 + 0.05 * 0.6) / (1 + 0.05 * VREF_16), rel=1e-6)


def test_no_number_in_gives_no_nan_out(tmp_path):
    values = simulate(tmp_path, """
    PD = 1'b0; #60000;
    vdd = 0.0 / 0.0; #100 show("nan_supply");
    vdd = 1.2; temp = 0.0 / 0.0; #100 show("nan_temp");
    temp = 1.0e300 * 1.0e300; #100 show("infinite_temp");
    temp = 27.0; vdd = 1.0e300 * 1.0e300; #100 show("infinite_supply");
    vdd = 1.2; PD = 1'bx; #100 show("unknown_pd");
""")
    for name, value in values.items():
        assert math.isfinite(value), name
    assert values["nan_supply"] == 0.0
    assert values["nan_temp"] == 0.0
    assert values["unknown_pd"] == 0.0
