"""Statistics of a figure over mismatch seeds."""

import math
import re

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def parse_figures(text):
    """Figures printed as "name = number", as {name: value}."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match is None:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise ValueError(f"unparsed figure: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"non-finite figure: {line.strip()!r}")
        figures[match[1]] = value
    return figures


def statistics(values, low=None, high=None):
    """Count, yield, mean, sample sigma and worst case of {seed: value or None}.

    A seed without a value counts against the yield. The worst case is the value
    furthest from the window's centre, or from zero without a window.
    """
    if not values:
        raise ValueError("no seeds")
    found = {seed: value for seed, value in values.items() if value is not None}
    if not found:
        raise ValueError("no seed gave a value")
    numbers = list(found.values())
    mean = sum(numbers) / len(numbers)
    sigma = math.sqrt(sum((x - mean) ** 2 for x in numbers) / (len(numbers) - 1)) if len(numbers) > 1 else 0.0
    centre = 0.0 if low is None or high is None else (low + high) / 2
    worst_seed = max(found, key=lambda seed: abs(found[seed] - centre))
    result = {
        "seeds": len(values),
        "values": len(numbers),
        "mean": mean,
        "sigma": sigma,
        "worst": found[worst_seed],
        "worst_seed": worst_seed,
    }
    if low is not None or high is not None:
        inside = [x for x in numbers
                  if (low is None or x >= low) and (high is None or x <= high)]
        result["yield"] = len(inside) / len(values)
    return result
