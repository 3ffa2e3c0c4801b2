# SPICE numbers

import re

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
MANTISSA = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"


def number_pattern(unit):
    """Pattern of a number with an optional scale suffix, followed by text that matches unit."""
    return re.compile(rf"^({MANTISSA})(meg|[tgkmunpfa])?{unit}$", re.IGNORECASE)


def scaled(match):
    """Value of a match of number_pattern."""
    mantissa, suffix = match.groups()
    return float(mantissa) * (SCALES[suffix.lower()] if suffix else 1.0)
