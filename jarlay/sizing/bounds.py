import argparse
import math
import sys

import sympy

# the derivations follow "Design of a low power analog to digital converter in a 130nm CMOS technology",
# section 5.3.2, for the MDAC amplifier of a 1.5-bit pipeline stage
BETA, GAIN, UGF, FS, TIME, ERROR, STEP, SLEW_RATE = sympy.symbols(
    "beta gain ugf fs time error step slew_rate", positive=True)
BITS, STAGE_BITS = sympy.symbols("bits stage_bits", positive=True)
TAU = 1 / (2 * sympy.pi * BETA * UGF)


def derive_gain_bound():
    """least open-loop gain for which the stage's gain error, referred to the input, stays below one LSB"""
    closed_loop = GAIN / (1 + GAIN * BETA)
    gain_error = sympy.simplify(1 - closed_loop * BETA)
    first_order = sympy.series(gain_error, GAIN, sympy.oo, 2).removeO()
    return sympy.solve(sympy.Eq(first_order / 2**STAGE_BITS, 2**-BITS), GAIN)[0]


def derive_ugf_bound():
    """least unity-gain frequency for which a single-pole loop settles to 2^-(N-n+1) in half a sampling period"""
    half_period = 1 / (2 * FS)
    settling = sympy.Eq(sympy.exp(-half_period / TAU), 2 ** -(BITS - STAGE_BITS + 1))
    return sympy.solve(settling, UGF)[0]


def derive_settle_linear():
    """time for a single-pole loop to settle to the relative error"""
    return sympy.solve(sympy.Eq(sympy.exp(-TIME / TAU), ERROR), TIME)[0]


def derive_slew_time():
    """time at the slew rate until the linear loop asks for a slope below it"""
    slope_asked = (STEP - SLEW_RATE * TIME) / TAU
    return sympy.Max(0, sympy.solve(sympy.Eq(slope_asked, SLEW_RATE), TIME)[0])


GAIN_BOUND = derive_gain_bound()
UGF_BOUND = derive_ugf_bound()
SETTLE_LINEAR = derive_settle_linear()
SLEW_TIME = derive_slew_time()

_gain_bound = sympy.lambdify((BETA, BITS, STAGE_BITS), GAIN_BOUND, "math")
_ugf_bound = sympy.lambdify((BETA, BITS, STAGE_BITS, FS), UGF_BOUND, "math")
_settle_linear = sympy.lambdify((BETA, UGF, ERROR), SETTLE_LINEAR, "math")
_slew_time = sympy.lambdify((BETA, UGF, STEP, SLEW_RATE), SLEW_TIME, "math")
_tau = sympy.lambdify((BETA, UGF), TAU, "math")


# argument checks

def check_beta(beta):
    if not 0 < beta <= 1:
        raise ValueError(f"beta must lie in (0, 1], not {beta}")


def check_bits(bits, stage_bits):
    if not bits > stage_bits:
        raise ValueError(f"bits must be above stage_bits, not {bits} against {stage_bits}")


def check_positive(name, value):
    if not value > 0:
        raise ValueError(f"{name} must be above 0, not {value}")


def check_error(error):
    if not 0 < error < 1:
        raise ValueError(f"error must lie in (0, 1), not {error}")


# bounds

def gain_bound(beta, bits, stage_bits):
    check_beta(beta)
    check_bits(bits, stage_bits)
    return float(_gain_bound(beta, bits, stage_bits))


def gain_bound_db(beta, bits, stage_bits):
    return 20 * math.log10(gain_bound(beta, bits, stage_bits))


def ugf_bound(beta, bits, stage_bits, fs):
    """in Hz, for a sampling rate fs in Hz"""
    check_beta(beta)
    check_bits(bits, stage_bits)
    check_positive("fs", fs)
    return float(_ugf_bound(beta, bits, stage_bits, fs))


# settling

def settle_linear(beta, ugf, error):
    """in s, for a unity-gain frequency in Hz and a relative error"""
    check_beta(beta)
    check_positive("ugf", ugf)
    check_error(error)
    return float(_settle_linear(beta, ugf, error))


def settle_estimate(beta, ugf, error, step, slew_rate):
    """in s, the slewing of an output step in V at slew_rate in V/s, then the linear settling"""
    linear = settle_linear(beta, ugf, error)
    check_positive("step", step)
    if slew_rate is None or slew_rate == math.inf:
        return linear
    check_positive("slew_rate", slew_rate)
    return float(_slew_time(beta, ugf, step, slew_rate)) + linear


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jarlay.sizing.bounds",
                                     description="gain and unity-gain frequency bounds of a pipeline stage's MDAC")
    parser.add_argument("--beta", type=float, default=0.5, help="feedback factor")
    parser.add_argument("--bits", type=float, default=8, help="resolution of the converter")
    parser.add_argument("--stage-bits", type=float, default=1.5, help="resolution of the stage")
    parser.add_argument("--fs-mhz", type=float, default=10, help="sampling rate in MS/s")
    args = parser.parse_args(argv)

    try:
        gain = gain_bound(args.beta, args.bits, args.stage_bits)
        ugf = ugf_bound(args.beta, args.bits, args.stage_bits, args.fs_mhz * 1e6)
        settle = settle_linear(args.beta, 60e6, 0.005)
    except ValueError as error:
        parser.error(str(error))

    figures = {
        "gain_bound": gain,
        "gain_bound_db": 20 * math.log10(gain),
        "ugf_bound_mhz": ugf / 1e6,
        "tau_ns_at_60mhz": _tau(args.beta, 60e6) * 1e9,
        "settle_ns_at_60mhz": settle * 1e9,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    sys.exit(main())
