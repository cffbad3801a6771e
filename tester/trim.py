# ==============================================================================
# trim.py    production trim code from the test-mode count
# ==============================================================================

import math
import numbers
import sys

import numpy as np

# fc/f_osc at tt: fc 1.00265 MHz over f_osc 0.98377 MHz, count bench at tt (schematic)
K_TT = 1.0192

CLOCK_HZ        = 10e6
PERIODS         = 32
COUNT_MIN       = 242
COUNT_MAX       = 399
COUNT_SATURATED = 1023
TARGET_HZ       = 1e6
STEP            = 1 / 63
CODE_NOM        = 16
CODE_MIN        = 0
CODE_MAX        = 31


class TrimReject(ValueError):
    """The die cannot be trimmed from this reading."""


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a finite positive number, not {value!r}")
    return float(value)


def _done(done):
    if isinstance(done, (bool, np.bool_)) or (isinstance(done, numbers.Integral) and done in (0, 1)):
        return bool(done)
    raise TrimReject(f"DONE reads {done!r}, not 0 or 1")


def characterise_fc(count, done, k=K_TT):
    """Centre frequency in Hz from any COUNT below saturation with DONE high."""
    k = _positive("k", k)
    if not _done(done):
        raise TrimReject("DONE is low, so the test oscillation was never measured")
    if isinstance(count, (bool, np.bool_)) or not isinstance(count, numbers.Integral):
        raise TrimReject(f"COUNT reads {count!r}, not an integer")
    if not 0 < count < COUNT_SATURATED:
        raise TrimReject(f"COUNT {count} is not a count below saturation")
    return k * PERIODS * CLOCK_HZ / int(count)


def predict_fc(count, done, k=K_TT):
    """Centre frequency in Hz predicted from COUNT and DONE at code 16, in the trim range."""
    fc_hz = characterise_fc(count, done, k)
    if count < COUNT_MIN:
        raise TrimReject(f"COUNT {count} is below {COUNT_MIN}: fc at code 16 is above the trim range")
    if count > COUNT_MAX:
        raise TrimReject(f"COUNT {count} is above {COUNT_MAX}: fc at code 16 is below the trim range")
    return fc_hz


def trim_code(fc_hz, b=STEP):
    """Nearest code on the bias bank law I = I_u (47 + code), clamped to 0..31."""
    fc_hz = _positive("fc_hz", fc_hz)
    b = _positive("b", b)
    code = math.floor(CODE_NOM + (TARGET_HZ / fc_hz - 1) / b + 0.5)
    return min(max(code, CODE_MIN), CODE_MAX)


def procedure(count, done, k=K_TT):
    """Trim code for a die from its test-mode COUNT and DONE."""
    return trim_code(predict_fc(count, done, k))


# ---- command line ------------------------------------------------------------

def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m tester.trim COUNT DONE", file=sys.stderr)
        return 2
    try:
        count, done = int(argv[0]), int(argv[1])
        fc_hz = predict_fc(count, done)
    except ValueError as error:
        print(f"reject: {error}", file=sys.stderr)
        return 1
    print(f"fc_mhz = {fc_hz / 1e6:.6f}")
    print(f"code = {trim_code(fc_hz)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
