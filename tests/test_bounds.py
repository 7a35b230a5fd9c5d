import math
import subprocess
import sys

import pytest
import sympy

from jarlay.sizing import bounds
from jarlay.sizing.bounds import BETA, BITS, ERROR, FS, STAGE_BITS, UGF

TAU_60MHZ = 1 / (2 * math.pi * 0.5 * 60e6)


def four_digits(value):
    return float(f"{value:.4g}")


def run(*args):
    return subprocess.run([sys.executable, "-m", "jarlay.sizing.bounds", *args], capture_output=True, text=True)


# bounds at the defaults

def test_bounds_match_the_hand_numbers():
    assert four_digits(bounds.gain_bound(0.5, 8, 1.5)) == four_digits(181.02)
    assert four_digits(bounds.gain_bound_db(0.5, 8, 1.5)) == four_digits(45.15)
    assert four_digits(bounds.ugf_bound(0.5, 8, 1.5, 10e6) / 1e6) == four_digits(33.10)
    assert bounds.settle_linear(0.5, 60e6, 0.005) == pytest.approx(math.log(200) * TAU_60MHZ, rel=1e-12)


def test_derivations_reduce_to_the_closed_forms():
    closed_forms = [
        (bounds.GAIN_BOUND, 2 ** (BITS - STAGE_BITS) / BETA),
        (bounds.UGF_BOUND, (BITS - STAGE_BITS + 1) * sympy.log(2) * FS / (sympy.pi * BETA)),
        (bounds.SETTLE_LINEAR, sympy.log(1 / ERROR) / (2 * sympy.pi * BETA * UGF)),
    ]
    for derived, closed in closed_forms:
        assert sympy.simplify(derived - closed) == 0


# argument checks

@pytest.mark.parametrize("beta", [0, -0.1, 1.01])
def test_beta_outside_its_range_fails(beta):
    with pytest.raises(ValueError, match=r"beta must lie in \(0, 1\]"):
        bounds.gain_bound(beta, 8, 1.5)


@pytest.mark.parametrize("bits", [1.5, 1])
def test_bits_not_above_stage_bits_fails(bits):
    with pytest.raises(ValueError, match="bits must be above stage_bits"):
        bounds.ugf_bound(0.5, bits, 1.5, 10e6)


@pytest.mark.parametrize("call, rule", [
    (lambda: bounds.ugf_bound(0.5, 8, 1.5, 0), "fs must be above 0"),
    (lambda: bounds.settle_linear(0.5, 0, 0.005), "ugf must be above 0"),
    (lambda: bounds.settle_linear(0.5, 60e6, 1), r"error must lie in \(0, 1\)"),
    (lambda: bounds.settle_estimate(0.5, 60e6, 0.005, 0, None), "step must be above 0"),
    (lambda: bounds.settle_estimate(0.5, 60e6, 0.005, 1, 0), "slew_rate must be above 0"),
])
def test_other_limits_fail(call, rule):
    with pytest.raises(ValueError, match=rule):
        call()


def test_cases_just_inside_the_limits_pass():
    assert bounds.gain_bound(1.0, 8, 1.5) == pytest.approx(2**6.5)
    assert bounds.gain_bound(1e-3, 1.51, 1.5) > 0
    assert bounds.settle_linear(0.5, 1e-3, 0.999) > 0


# settling estimate

def test_slow_slew_rate_adds_the_slewing_time():
    linear = bounds.settle_linear(0.5, 60e6, 0.005)
    estimate = bounds.settle_estimate(0.5, 60e6, 0.005, 1.0, 20e6)
    assert estimate - linear == pytest.approx(1.0 / 20e6 - TAU_60MHZ, rel=1e-12)


@pytest.mark.parametrize("slew_rate", [1e9, None, math.inf])
def test_fast_slew_rate_settles_linearly(slew_rate):
    assert 1.0 / 1e9 < TAU_60MHZ
    linear = bounds.settle_linear(0.5, 60e6, 0.005)
    assert bounds.settle_estimate(0.5, 60e6, 0.005, 1.0, slew_rate) == linear


# command line

def test_command_line_prints_the_bounds():
    result = run()
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    for line in ["gain_bound = 181.02", "gain_bound_db = 45.15", "ugf_bound_mhz = 33.10",
                 "tau_ns_at_60mhz = 5.31", "settle_ns_at_60mhz = 28.11"]:
        assert line in lines


def test_command_line_refuses_a_bad_beta():
    result = run("--beta", "1.5")
    assert result.returncode == 2
    assert "beta must lie in (0, 1]" in result.stderr
