import math

import numpy
import pytest

from santilo import sensitivity
from santilo.measure import MeasurementError

PERIOD = 2.5e-9


# SIGMA

def test_pmos_sigma_is_plain_pelgrom():
    assert sensitivity.sigma("sky130_fd_pr__pfet_01v8", 9, 0.15) == pytest.approx(5.856e-3 / math.sqrt(1.35))


def test_nmos_sigma_carries_the_geometry_terms():
    plain = 3.356e-3 / math.sqrt(1.8)
    terms = (0.008 * 8 / 0.15 + 0.992) * (0.035 * 7 / 12 + 0.965) * (0.001 * 56 / 1.8 + 0.999)
    assert sensitivity.sigma("sky130_fd_pr__nfet_01v8", 12, 0.15) == pytest.approx(plain * terms)
    assert terms == pytest.approx(1.44, abs=0.01)


def test_four_times_the_area_halves_sigma():
    small = sensitivity.sigma("sky130_fd_pr__pfet_01v8_lvt", 2, 0.5)
    assert sensitivity.sigma("sky130_fd_pr__pfet_01v8_lvt", 4, 1.0) == pytest.approx(small / 2)
    assert sensitivity.sigma("sky130_fd_pr__pfet_01v8_lvt", 2, 0.5, mult=4) == pytest.approx(small / 2)


def test_unknown_model_or_size_fails():
    with pytest.raises(MeasurementError):
        sensitivity.sigma("sky130_fd_pr__nfet_g5v0d10v5", 1, 0.5)
    with pytest.raises(MeasurementError):
        sensitivity.sigma("sky130_fd_pr__nfet_01v8", 0, 0.15)


# NETLIST

NETLIST = """* cells
.subckt delay_stage in_p in_n out_p out_n bias vdd vss
XM1 out_n in_p tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ mult=1 m=1
XMref reference bias vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=0.5 nf=1 mult=35 m=35
Cwtail tail vss 2f m=1
.ends
"""


def test_netlist_devices_with_continuations_and_mult():
    cells = sensitivity.cell_devices(NETLIST)
    assert cells["delay_stage"]["xm1"] == ("sky130_fd_pr__nfet_01v8", 12.0, 0.15, 1.0)
    assert cells["delay_stage"]["xmref"] == ("sky130_fd_pr__pfet_01v8", 0.5, 2.0, 35.0)
    assert "cwtail" not in cells["delay_stage"]


def test_numbers_with_scale_letters():
    assert sensitivity.number("520000u") == pytest.approx(0.52)
    assert sensitivity.number("1.5") == 1.5
    assert sensitivity.number("2meg") == 2e6
    with pytest.raises(MeasurementError):
        sensitivity.number("W/nf")


def test_netlist_without_subcircuit_or_size_fails():
    with pytest.raises(MeasurementError):
        sensitivity.cell_devices("XM1 a b c d sky130_fd_pr__nfet_01v8 L=0.15 W=1\n")
    with pytest.raises(MeasurementError):
        sensitivity.cell_devices(".subckt a x\nXM1 a b c d sky130_fd_pr__nfet_01v8 L=0.15\n.ends\n")


# SYMMETRY

def test_rotation_moves_each_change_one_tap_on():
    assert sensitivity.rotated([1, 2, 3, 4], 1) == [4, 1, 2, 3]
    assert sensitivity.rotated([1, 2, 3, 4], 2) == [3, 4, 1, 2]
    assert sensitivity.rotated([1, 2, 3, 4], -1) == [2, 3, 4, 1]
    assert sensitivity.rotated([1, 2, 3, 4, 9], 1) == [4, 1, 2, 3, 9]
    with pytest.raises(MeasurementError):
        sensitivity.rotated([1, 2, 3], 1)


# PREDICTION

def test_root_sum_square_over_devices():
    sigmas = sensitivity.predicted_sigma({"a": {16: [3, 0, -3, 0]}, "b": {16: [4, 1, -4, -1]}})
    assert sigmas[16] == pytest.approx([5, 1, 5, 1])


def test_mismatched_codes_or_garbled_changes_fail():
    with pytest.raises(MeasurementError):
        sensitivity.predicted_sigma({"a": {16: [1, 0, 0, -1]}, "b": {32: [1, 0, 0, -1]}})
    with pytest.raises(MeasurementError):
        sensitivity.predicted_sigma({"a": {16: [1, 0, float("nan"), -1]}})
    with pytest.raises(MeasurementError):
        sensitivity.predicted_sigma({})


def test_worst_sigma_in_either_order():
    assert sensitivity.worst_sigma({16: [1, 2, 3, 4], 52: [5, 1, 1, 1]}) == (52, 0, 5)
    assert sensitivity.worst_sigma({52: [1, 2, 3, 4], 16: [5, 1, 1, 1]}) == (16, 0, 5)


def test_monte_carlo_of_one_device_is_a_folded_normal():
    nominal = {32: [PERIOD / 4] * 4}
    errors = sensitivity.monte_carlo(nominal, {"a": {32: [10e-12, -10e-12, 0, 0]}}, draws=40000)
    assert errors.mean() == pytest.approx(10e-12 * math.sqrt(2 / math.pi), rel=0.03)
    assert numpy.all(errors >= 0)
