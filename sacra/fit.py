"""Balance points and weights of the power-up model from rows of characterisation cells."""

import re

import numpy as np

DEVICES = ("down_q", "down_qb", "up_q", "up_qb", "pass_q", "pass_qb")
REFERENCE = 0                                     # side-A pull-down, a_ref = 1
ACCESS = (4, 5)
REFERENCE_STEP = 0.020                            # V above and below the balance

# STEPS
COARSE_REFERENCE = (0.0,) + tuple(sign * 1e-3 * step for step in (0.5, 1, 2, 3, 4, 6, 8, 12, 16, 24, 32, 48, 64, 96, 128,
                                                                  192, 256, 384, 512)
                                   for sign in (1, -1))
COARSE_DEVICE = tuple(sign * 0.15625e-3 * 2 ** power for power in range(13) for sign in (1, -1))
COARSE_LINEARITY = tuple(sign * 0.625e-3 * 4 ** power for power in range(6) for sign in (1, -1))
FINE_REFERENCE = 12
FINE_WEIGHT = 24
FINE_LINEARITY = 8
# A bracket from the coarse pass is widened by this factor on each side, so that the fine pass
# still holds the flip when the coarse balance of the reference is a little off.
MARGIN = 1.05
NOISY_CELLS = 2


class FitError(ValueError):
    """Characterisation output that cannot give a coefficient."""


class Search:
    """One row of cells: device stepped through steps, the reference device held at reference."""

    def __init__(self, name, device, reference, steps):
        self.name, self.device, self.reference, self.steps = name, device, reference, tuple(steps)

    def cells(self):
        rows = []
        for step in self.steps:
            shifts = [0.0] * len(DEVICES)
            shifts[REFERENCE] = self.reference
            shifts[self.device] += step
            rows.append(tuple(shifts))
        return rows


# PLANNING

def coarse_plan():
    searches = [Search("reference", REFERENCE, 0.0, COARSE_REFERENCE)]
    for device in range(1, len(DEVICES)):
        searches.append(Search(f"{DEVICES[device]}_plus", device, REFERENCE_STEP, COARSE_DEVICE))
    return searches


def fine_plan(coarse, outcomes):
    """The fine pass, from the coarse searches and their outcomes (one list a search)."""
    balance_low, balance_high = flip(coarse[0].steps, outcomes[0], coarse[0].name)
    balance = (balance_low + balance_high) / 2
    width = balance_high - balance_low
    # Cells within a few millivolts of the balance were misplaced at ss_cold, -40 C, where the coarse
    # row then bracketed the wrong pair of steps, so a sparser part of the fine row reaches 4 mV past it.
    reach = 4e-3
    # Far from 0 the coarse bracket is wider than the step, so the weight passes stand off by half the
    # bracket more, which keeps them on their own side of the balance.
    step = REFERENCE_STEP + max(0.0, width / 2 - REFERENCE_STEP / 4)
    dense = np.linspace(balance_low - width, balance_high + width, FINE_REFERENCE)
    sparse = np.concatenate([np.linspace(balance_low - width - reach, balance_low - width, FINE_REFERENCE // 2, endpoint=False),
                             np.linspace(balance_high + width + reach, balance_high + width, FINE_REFERENCE // 2, endpoint=False)])
    searches = [Search("reference", REFERENCE, 0.0, np.sort(np.concatenate([dense, sparse])))]
    by_device = {}
    for search, found in zip(coarse[1:], outcomes[1:]):
        by_device.setdefault(search.device, []).append((search, found))
    for device, passes in by_device.items():
        weights = weight_range(passes, balance_low, balance_high)
        for sign, label in ((1, "plus"), (-1, "minus")):
            reference = balance + sign * step
            count = FINE_WEIGHT if sign > 0 else FINE_LINEARITY
            name = f"{DEVICES[device]}_{label}"
            if weights is None:
                # The coarse pass saw no flip, so the pass below the balance spans the coarse range instead.
                searches.append(Search(name, device, reference, () if sign > 0 else COARSE_LINEARITY))
                continue
            # The flip sits where a_k d = -(reference - balance), over the corners of both brackets.
            flips = [-(reference - ends) / weight for ends in (balance_low, balance_high) for weight in weights]
            low, high = min(flips) / MARGIN, max(flips) * MARGIN
            if low < 0:
                low, high = min(flips) * MARGIN, max(flips) / MARGIN
            steps = np.sign(low) * np.geomspace(abs(low), abs(high), count)
            searches.append(Search(name, device, reference, steps))
    return searches


def weight_range(passes, balance_low, balance_high):
    """Least and greatest |a_k| that the coarse passes allow, with its sign, or None if neither flipped.
    A pass whose reference lies inside the balance bracket says nothing of the sign."""
    ranges = []
    for search, found in passes:
        distances = (search.reference - balance_low, search.reference - balance_high)
        if distances[0] * distances[1] <= 0:
            continue
        try:
            low, high = flip(search.steps, found, search.name)
        except NoFlip:
            continue
        if low < 0 < high:
            raise FitError(f"{search.name}: the flip lies between {low * 1e3:.4g} and {high * 1e3:.4g} mV, so the weight is beyond the steps")
        weights = [-distance / step for distance in distances for step in (low, high)]
        ranges.append((min(weights), max(weights)))
    if not ranges:
        return None
    low, high = max(first for first, _ in ranges), min(second for _, second in ranges)
    if low > high:
        low, high = min(first for first, _ in ranges), max(second for _, second in ranges)
    return low, high


# FLIPS

class NoFlip(FitError):
    """Every cell of a row resolved the same way."""


def flip(steps, outcomes, name="row"):
    """The two neighbouring steps between which the outcome changes, and whether it rises. Cells left
    unresolved are skipped. Cells within a fraction of a millivolt of the balance can resolve either way
    from one run to the next, so the split that misplaces the fewest cells is taken, and a row with more
    than NOISY_CELLS or a tenth of its cells misplaced is refused."""
    if len(steps) != len(outcomes):
        raise FitError(f"{name}: {len(steps)} steps but {len(outcomes)} outcomes")
    for outcome in outcomes:
        if outcome not in (0, 1, None):
            raise FitError(f"{name}: outcome {outcome!r} is not 0, 1 or unresolved")
    known = sorted((float(step), outcome) for step, outcome in zip(steps, outcomes) if outcome is not None)
    if not known:
        raise NoFlip(f"{name}: no cell resolved")
    values = np.array([outcome for _, outcome in known])
    if np.all(values == values[0]):
        raise NoFlip(f"{name}: every cell resolved to {values[0]} from {known[0][0] * 1e3:.4g} to {known[-1][0] * 1e3:.4g} mV")
    best = None
    for index in range(1, len(known)):
        rising_errors = int(np.sum(values[:index] == 1) + np.sum(values[index:] == 0))
        falling_errors = int(np.sum(values[:index] == 0) + np.sum(values[index:] == 1))
        for errors in (rising_errors, falling_errors):
            if best is None or errors < best[0]:
                best = (errors, index)
    errors, index = best
    if errors > max(NOISY_CELLS, len(known) // 10):
        pattern = "".join(str(value) for value in values)
        raise FitError(f"{name}: no single flip fits the row ({pattern}), {errors} cells misplaced, so the cell is not monotonic in this device")
    return known[index - 1][0], known[index][0]


def rising(steps, outcomes):
    """True when the outcome goes from 0 to 1 as the step grows."""
    low, high = flip(steps, outcomes)
    above = [outcome for step, outcome in zip(steps, outcomes) if outcome is not None and step >= high]
    below = [outcome for step, outcome in zip(steps, outcomes) if outcome is not None and step <= low]
    return np.mean(above) > np.mean(below)


# COEFFICIENTS

def middle(low, high):
    """Midpoint of a bracket; geometric when both ends share a sign, as the fine steps are spaced."""
    if low * high > 0:
        return float(np.sign(low) * np.sqrt(low * high))
    return (low + high) / 2


def coefficients(fine, outcomes):
    """b, the weights a_k (a_ref = 1), the linearity pass's weights, and notes on any weight bounded
    instead of measured. s = sum a_k d_k + b, and a cell powers up to 1 when s > 0."""
    reference = fine[0]
    low, high = flip(reference.steps, outcomes[0], reference.name)
    if not rising(reference.steps, outcomes[0]):
        raise FitError("reference: a higher threshold on the side-A pull-down gave 0, so the cell's outputs are swapped")
    balance = (low + high) / 2
    offset = -balance
    weights, linearity, notes = [1.0] + [None] * (len(DEVICES) - 1), [1.0] + [None] * (len(DEVICES) - 1), []
    for search, found in zip(fine[1:], outcomes[1:]):
        target = weights if search.reference > balance else linearity
        try:
            low, high = flip(search.steps, found, search.name)
        except NoFlip:
            largest = max([abs(step) for step in search.steps] + [abs(COARSE_DEVICE[-1])])
            notes.append(f"{search.name}: no flip within {largest * 1e3:.0f} mV, |a| < {REFERENCE_STEP / largest:.3g}")
            continue
        except FitError as error:
            # An access device far from its nominal threshold turns on and ties its node to the
            # bitline, so over the coarse range its row need not be monotonic. Its weight is small
            # and is left out, with a note.
            if search.device not in ACCESS:
                raise
            notes.append(f"{error}; weight left at 0")
            continue
        target[search.device] = -(search.reference - balance) / middle(low, high)

    # A device whose effect is one-sided (an access device that only leaks) can only flip the cell
    # from one side, so the pass below the balance stands in for the one above.
    for device in range(1, len(DEVICES)):
        if weights[device] is None and linearity[device] is not None:
            weights[device] = linearity[device]
            notes.append(f"{DEVICES[device]}: weight from the pass below the balance")
        weights[device] = weights[device] or 0.0
    return offset, weights, linearity, notes


def linearity_error(weights, linearity, sigmas):
    """Largest difference between the two passes' weights times the device's sigma, as a share of the cell
    spread. A device that the pass below the balance could not flip is left out (the notes name it)."""
    spread = np.sqrt(sum((weight * sigma) ** 2 for weight, sigma in zip(weights, sigmas)))
    return max(abs(plus - minus) * sigma for plus, minus, sigma in zip(weights, linearity, sigmas) if minus is not None) / spread


# SIMULATION OUTPUT

PRINTED = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def printed_values(text, names, source="log"):
    """Values printed as 'name = value' for every name asked for."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        key = name.lower()
        if key not in found:
            raise FitError(f"{source}: {name} was not printed")
        try:
            value = float(found[key])
        except ValueError:
            raise FitError(f"{source}: {name} = {found[key]!r} is not a number") from None
        if not np.isfinite(value):
            raise FitError(f"{source}: {name} is not finite")
        values[name] = value
    return values


def outcome(high, low, supply):
    """1, 0, or None for a cell whose nodes are less than half the supply apart."""
    if supply <= 0.2:
        raise FitError(f"domain at {supply:.3f} V, too low to read a cell")
    if high - low > supply / 2:
        return 1
    if low - high > supply / 2:
        return 0
    return None
