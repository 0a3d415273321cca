"""Decisions to counts, and the incremental modulator that the counts assume."""

CYCLES = 256
DECISIONS = CYCLES + 1
FLIP_PERIOD = 8
FULL_SCALE = 0.4
LSB = FULL_SCALE / CYCLES
VREF = 0.2


class MeasureError(ValueError):
    """The input can't be read as a conversion."""


def ones(decisions):
    """Count the ones of one conversion's 257 decisions (each 0 or 1)."""
    if decisions is None:
        raise MeasureError("no decisions were given")
    decisions = list(decisions)
    if not decisions:
        raise MeasureError("the decision list is empty")
    if len(decisions) != DECISIONS:
        raise MeasureError(f"a conversion has {DECISIONS} decisions, not {len(decisions)}")
    for index, value in enumerate(decisions):
        if isinstance(value, bool):
            continue
        if value not in (0, 1) or isinstance(value, float) and value != int(value):
            raise MeasureError(f"decision {index} is {value!r}, not 0 or 1")
    return sum(int(value) for value in decisions)


def code(count):
    if not 0 <= count <= DECISIONS:
        raise MeasureError(f"{count} ones can't come from {DECISIONS} decisions")
    return min(count, 255)


def signature(count):
    if not 0 <= count <= DECISIONS:
        raise MeasureError(f"{count} ones can't come from {DECISIONS} decisions")
    return 2 * count - DECISIONS


def flips(test, first=0):
    """FLIP in each integration cycle: toggling every 8 cycles in test mode, low otherwise."""
    if not test:
        return [0] * CYCLES
    return [(cycle // FLIP_PERIOD + first) % 2 for cycle in range(CYCLES)]


def integrate(inputs, flip=None, vref=VREF, start=-VREF, leak=0.0):
    """Decisions and integrator states of the first-order incremental modulator.

    inputs are the sampler's voltages (VCDS against the sampler reference) in
    each cycle. A high flip swaps the sampling phases, which negates that
    cycle's input. The integrator starts one feedback step below zero, so the
    final residue lies midway between thresholds. leak is the share of the
    state lost per cycle through the OTA's finite gain. states[k] is the state
    on which decision k is taken, 257 of each.
    """
    inputs = list(inputs)
    if len(inputs) != CYCLES:
        raise MeasureError(f"a conversion integrates {CYCLES} inputs, not {len(inputs)}")
    flip = list(flip) if flip is not None else [0] * CYCLES
    if len(flip) != CYCLES:
        raise MeasureError(f"FLIP needs {CYCLES} levels, not {len(flip)}")
    state, decisions, states = start, [], []
    for value, flipped in zip(inputs, flip):
        decision = int(state > 0)
        decisions.append(decision)
        states.append(state)
        state = (1 - leak) * state + (-value if flipped else value) - vref * (2 * decision - 1)
    decisions.append(int(state > 0))
    states.append(state)
    return decisions, states


def modulate(inputs, flip=None, vref=VREF, start=-VREF, leak=0.0):
    """Decisions of the first-order incremental modulator (see integrate)."""
    return integrate(inputs, flip, vref, start, leak)[0]


def ideal_code(delta_v):
    """The ideal line: reset-minus-signal in LSB."""
    return delta_v / LSB
