from dataclasses import dataclass

from .phase import NoFlip

CODE_BITS = 5
CODE_MAX = (1 << CODE_BITS) - 1


# ---- TRIM RULE ------------------------------------------------------------------------------------------

def reads_high(d4, d0):
    """Which paths read high with no input. d4 is set for I < 0 and d0 for Q > 0."""
    return not d4, bool(d0)


def successive_approximation(measure):
    """Both trim codes, one bit of each a window, MSB first.

    A higher code raises its path, so a trial code under which the path still reads high loses its bit.
    measure(code_i, code_q) returns (i_reads_high, q_reads_high). Returns the codes and, for each path, the
    codes it was measured at with the answers.
    """
    codes = [0, 0]
    seen = ({}, {})
    for bit in reversed(range(CODE_BITS)):
        trial = [code | 1 << bit for code in codes]
        answers = measure(*trial)
        for path in range(2):
            seen[path][trial[path]] = answers[path]
            if not answers[path]:
                codes[path] = trial[path]
    return codes, seen


def neighbours(code):
    """The two codes around the sign change that the search ended on: its own and the next one up."""
    return (code, code + 1) if code < CODE_MAX else (code, code)


def nearer(low, high, residual_low, residual_high):
    """The code whose residual is smaller; the lower code wins a tie."""
    return low if abs(residual_low) <= abs(residual_high) else high


# ---- TRIP SEARCH ----------------------------------------------------------------------------------------

@dataclass
class Flip:
    low: float
    high: float
    below: object
    above: object


def bisect_flip(decide, low, high, steps, comparator):
    """Bisect for the point where decide(x)[0] goes from 0 (at low) to 1 (at high).

    decide(x) returns (bit, sample). The ends are simulated only if every step fell on one side, and a search
    whose ends agree raises NoFlip naming the comparator.
    """
    start = (low, high)
    below = above = None
    for _ in range(steps):
        middle = 0.5 * (low + high)
        bit, sample = decide(middle)
        if bit:
            high, above = middle, sample
        else:
            low, below = middle, sample
    if below is None:
        bit, below = decide(low)
        if bit:
            raise NoFlip(comparator, *start)
    if above is None:
        bit, above = decide(high)
        if not bit:
            raise NoFlip(comparator, *start)
    return Flip(low, high, below, above)


def widening(find, windows):
    """find(window, steps) in each window in turn until one holds a flip. The last window's NoFlip is raised."""
    for window, steps in windows:
        try:
            return find(window, steps)
        except NoFlip as error:
            missed = error
    raise missed
