"""The number test that every reader of a TOML or JSON value shares."""

import math


def finite(value):
    """Whether value is a finite int or float; a bool, which Python counts as an int, is none."""
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)
