# Resistance of drawn wiring from the kit's sheet and via values

import re


class WiringError(Exception):
    pass


def kit_values(path, conductors, vias):
    """Ohms a square of each conductor (RPSQ) and ohms a cut of each via (RPV), from an ITF file."""
    try:
        text = open(path).read()
    except OSError as error:
        raise WiringError(f"cannot read {path}: {error}") from error
    found = {}
    for kind, key, names in (("CONDUCTOR", "RPSQ", conductors), ("VIA", "RPV", vias)):
        for name in names:
            match = re.search(rf"^\s*{kind}\s+{name}\s*\{{[^}}]*\b{key}\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
            if not match:
                raise WiringError(f"{path} gives no {key} for {name}")
            value = float(match.group(1))
            if not value > 0:
                raise WiringError(f"{path} gives {key} = {value} for {name}")
            found[name] = value
    return found


def strip(sheet, length, width):
    """A strip carrying its whole current from end to end."""
    if not (length >= 0 and width > 0):
        raise WiringError(f"strip of length {length} and width {width}")
    return sheet * length / width


def parallel(each, count):
    """Equal cuts or strips side by side, sharing the current evenly."""
    if count < 1:
        raise WiringError("nothing to share the current")
    return each / count


def spread(sheet, width, low, high, feed):
    """A strip from low to high that gives off its current evenly along its length, fed at feed.

    Returns the drop at its worst point (the end furthest from the feed) over the whole current:
    half of R for a strip fed at one end, an eighth of R for one fed in the middle. A feed outside
    the strip adds the full current over the gap."""
    length = high - low
    if not (length > 0 and width > 0):
        raise WiringError(f"spread over {low} to {high}, width {width}")
    if feed < low or feed > high:
        gap = low - feed if feed < low else feed - high
        return sheet * (gap + length / 2) / width
    far = max(feed - low, high - feed)
    return sheet * far * far / (2 * length * width)


def total(terms):
    """Sum of a path's terms, refusing a term that is missing or not a finite positive number."""
    if not terms:
        raise WiringError("path with no terms")
    for name, value in terms:
        if not (isinstance(value, (int, float)) and 0 <= value < float("inf")):
            raise WiringError(f"term {name} is {value}")
    return sum(value for _, value in terms)
