import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from pentac import encoder
from pentac.table import MeasureError

CASES = Path(__file__).parent / "cases" / "encoder"
KIT_FF = encoder.LIBERTY / "sky130_fd_sc_hd__ff_100C_1v95.lib"


# ACTIVITY

def test_activity_of_a_ramp():
    # Four samples a code from 0 to 31: each bit rises once in 127 cycles.
    codes = np.repeat(np.arange(32), 4)
    activity, duty = encoder.thermometer_activity(codes)
    assert activity == pytest.approx(np.full(31, 1 / 127))
    assert duty == pytest.approx((32 - np.arange(1, 32)) / 32)


def test_activity_of_alternating_codes():
    activity, duty = encoder.thermometer_activity([3, 5] * 10)
    assert activity[3:5] == pytest.approx([1, 1])
    assert activity[:3] == pytest.approx([0, 0, 0]) and activity[5:] == pytest.approx(np.zeros(26))
    assert duty[:3] == pytest.approx([1, 1, 1]) and duty[3:5] == pytest.approx([0.5, 0.5])


@pytest.mark.parametrize("codes", [[4], [3, 32], [-1, 3], [2.5, 3]])
def test_activity_refuses(codes):
    with pytest.raises(MeasureError):
        encoder.thermometer_activity(codes)


def test_activity_commands():
    lines = encoder.activity_commands(*encoder.thermometer_activity([0, 31])).splitlines()
    assert len(lines) == 32
    assert lines[0].endswith("[get_ports clear_n] -activity 0 -duty 1")
    assert lines[1] == "set_power_activity -input_ports [get_ports {thermometer[1]}] -activity 1 -duty 0.5"


# POWER

def test_power():
    power = encoder.read_power(CASES / "power.txt")
    assert power["total_w"] == pytest.approx(9.1e-5)
    assert power["clock_w"] == pytest.approx(3.9e-5)


@pytest.mark.parametrize("name", ["power_no_clock.txt", "power_parts_short.txt", "power_garbled.txt", "absent.txt"])
def test_power_refuses(name):
    with pytest.raises(MeasureError):
        encoder.read_power(CASES / name)


# ROUTING AND TIMING

def test_route_violations():
    assert encoder.route_violations(CASES / "route_drc_two.rpt", CASES / "route_two.json") == 2
    assert encoder.route_violations(CASES / "route_drc_none.rpt", CASES / "route_none.json") == 0


@pytest.mark.parametrize("report, metrics", [
    ("route_drc_none.rpt", "route_two.json"),
    ("route_drc_two.rpt", "route_none.json"),
    ("route_drc_none.rpt", "route_no_count.json"),
    ("absent.rpt", "route_none.json"),
    ("route_drc_none.rpt", "absent.json"),
    ("route_drc_none.rpt", "power.txt"),
])
def test_route_violations_refuse(report, metrics):
    with pytest.raises(MeasureError):
        encoder.route_violations(CASES / report, CASES / metrics)


@pytest.mark.parametrize("name", ["timing_unconstrained.txt", "timing_nan.txt", "power.txt", "absent.txt"])
def test_slacks_refuse(name):
    with pytest.raises(MeasureError):
        encoder.read_slacks(CASES / name)


def flow_folder(folder, slow="timing_slow.txt"):
    reports = folder / encoder.REPORTS
    logs = folder / encoder.LOGS
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "route_drc_none.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "route_none.json", logs / "5_2_route.json")
    shutil.copy(CASES / slow, folder / "timing_slow.txt")
    shutil.copy(CASES / "timing_fast.txt", folder / "timing_fast.txt")
    return folder


def test_flow_figures_take_the_worse_corner(tmp_path):
    figures = encoder.flow_figures(flow_folder(tmp_path))
    assert figures["route_violations"] == 0
    assert figures["setup_slack_ns"] == pytest.approx(2.9153)
    assert figures["hold_slack_ns"] == pytest.approx(0.2333)


def test_flow_command_fails_without_a_corner(tmp_path, capsys):
    (flow_folder(tmp_path) / "timing_fast.txt").unlink()
    assert encoder.main([str(tmp_path)]) == 1
    assert "slack" not in capsys.readouterr().out


# LEAKAGE

def test_leakage_of_small_layout():
    leakage, voltage = encoder.liberty_leakage(CASES / "two_cells.lib")
    assert leakage == pytest.approx({"cell_a": 10e-9, "cell_b": 30e-9})
    assert voltage == 2.0
    masters = encoder.def_masters(CASES / "small.def")
    assert masters["cell_a"] == 2 and sum(masters.values()) == 6
    # 2 x 10 nW + 30 nW at 2 V; fill and taps hold no device.
    assert encoder.leakage_current(masters, leakage, voltage) == pytest.approx(25e-9)


@pytest.mark.parametrize("name", ["unknown_cell.def", "miscounted.def", "two_cells.lib", "absent.def"])
def test_leakage_refuses_layout(name):
    leakage, voltage = encoder.liberty_leakage(CASES / "two_cells.lib")
    with pytest.raises(MeasureError):
        encoder.leakage_current(encoder.def_masters(CASES / name), leakage, voltage)


@pytest.mark.parametrize("name", ["no_unit.lib", "small.def", "absent.lib"])
def test_leakage_refuses_liberty(name):
    with pytest.raises(MeasureError):
        encoder.liberty_leakage(CASES / name)


@pytest.mark.skipif(not KIT_FF.exists(), reason="needs the sky130A PDK")
def test_kit_leakage_of_a_flip_flop():
    # cell_leakage_power of sky130_fd_sc_hd__dfrtp_1 is 35.37 nW at 1.95 V in this Liberty.
    leakage, voltage = encoder.liberty_leakage(KIT_FF)
    assert voltage == pytest.approx(1.95)
    assert leakage["sky130_fd_sc_hd__dfrtp_1"] == pytest.approx(35.37e-9, rel=0.01)
    assert len(leakage) > 400
