"""Threshold bisection and trim search over batched comparator decisions.

A probe takes the trim codes of all comparators and a list of (comparator,
input voltage) pairs, simulates them in one run and returns one decision per
pair: True when the comparator found the input above its threshold.
"""

CODES = 16
BITS = 4


class SearchError(RuntimeError):
    pass


def _decide(probe, codes, pairs):
    decisions = list(probe(list(codes), list(pairs)))
    if len(decisions) != len(pairs):
        raise SearchError(f"probe returned {len(decisions)} decisions for {len(pairs)} inputs")
    return [bool(value) for value in decisions]


def bisect(probe, codes, centres, half_width, steps, widen=2):
    """Threshold of each comparator by bisection within centre +- half_width.

    Both ends of each window are simulated first. A window that does not
    bracket its threshold is widened, up to `widen` doublings, and the search
    fails if it still does not.
    """
    count = len(centres)
    low = [centre - half_width for centre in centres]
    high = [centre + half_width for centre in centres]
    for attempt in range(widen + 1):
        pairs = [(index, low[index]) for index in range(count)]
        pairs += [(index, high[index]) for index in range(count)]
        decisions = _decide(probe, codes, pairs)
        open_low = [index for index in range(count) if decisions[index]]
        open_high = [index for index in range(count) if not decisions[count + index]]
        if not open_low and not open_high:
            break
        if attempt == widen:
            raise SearchError(f"no bracket for comparators {sorted(set(open_low + open_high))}")
        for index in open_low:
            low[index] -= (high[index] - low[index])
        for index in open_high:
            high[index] += (high[index] - low[index])

    for _ in range(steps):
        middle = [(low[index] + high[index]) / 2 for index in range(count)]
        decisions = _decide(probe, codes, list(enumerate(middle)))
        for index, above in enumerate(decisions):
            if above:
                high[index] = middle[index]
            else:
                low[index] = middle[index]
    return [(low[index] + high[index]) / 2 for index in range(count)]


def trim_search(probe, targets, signs, steps):
    """Trim code of each comparator whose threshold lies nearest its target.

    signs[i] is +1 where a higher code raises the threshold and -1 where it
    lowers it (the swapped lower half). steps[i] is the expected threshold
    step, which places the rounding probe half a step above the target.
    A successive approximation finds the code just below the target, and one
    more run decides between it and the next code up.
    """
    count = len(targets)
    if not (len(signs) == len(steps) == count):
        raise ValueError("targets, signs and steps differ in length")
    if any(sign not in (1, -1) for sign in signs):
        raise ValueError("sign must be +1 or -1")

    def to_code(index, rank):
        return rank if signs[index] > 0 else CODES - 1 - rank

    rank = [0] * count
    for bit in reversed(range(BITS)):
        trial = [value | (1 << bit) for value in rank]
        codes = [to_code(index, trial[index]) for index in range(count)]
        decisions = _decide(probe, codes, list(enumerate(targets)))
        for index, above in enumerate(decisions):
            if above:
                rank[index] = trial[index]

    upper = [min(value + 1, CODES - 1) for value in rank]
    codes = [to_code(index, upper[index]) for index in range(count)]
    pairs = [(index, targets[index] + abs(steps[index]) / 2) for index in range(count)]
    decisions = _decide(probe, codes, pairs)
    for index, above in enumerate(decisions):
        if above and rank[index] < CODES - 1:
            rank[index] = upper[index]
    return [to_code(index, rank[index]) for index in range(count)]
