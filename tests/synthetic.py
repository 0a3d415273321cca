"""Waveform files like the row benches write, built from a known modulator trace."""

import json
from pathlib import Path

from goucol import measure

PERIOD_STEPS = 200
VDD = 1.8
VCM = 0.6
ROW_NAMES = ["clk", "d", "run", "flip", "valid", "code_v", "signature_v", "col", "fd", "vcds", "az", "sh", "vint", "vcm", "vclamp",
             "xcolumn.xmodulator.cmp"]
# the comparator clock rises this many steps after CLK and falls when phase 1 starts
COMPARATOR_RISE, COMPARATOR_FALL = 2, 8
CASES = Path(__file__).parent / "cases"


def case(name):
    return json.loads((CASES / name).read_text())


def row_trace(inputs, flip=None, gain=1.0, start=-measure.VREF):
    """Decisions and states of one conversion whose sampler sees gain times each input."""
    return measure.integrate([gain * value for value in inputs], flip, start=start)


def rows(traces, flip, codes, signatures, delta=0.2503, offsets=None, start_cycles=4, kick=0.0):
    """Rows at 1 ns per point: controls 3 ns after rising edges, VINT moving 5 ns into phase 2.

    traces holds (decisions, states) per row. VINT is VCM plus half the state,
    as the integrator's Cs/Cint of one half scales the normalised state. kick
    moves VINT from each rising CLK edge to the middle of the period, before
    the comparator clock rises.
    """
    offsets = offsets or [0.0] * len(traces)
    cycles_per_row = start_cycles + measure.DECISIONS + 2
    count = len(traces)
    lines = []
    for index in range((count * cycles_per_row + 2) * PERIOD_STEPS):
        cycle, inside = divmod(index, PERIOD_STEPS)
        row, local = divmod(cycle, cycles_per_row)
        settled = inside >= 3
        effective = local if settled else local - 1
        conversion = effective - start_cycles if row < count else -1
        row = min(row, count - 1)
        decisions, states = traces[row]
        in_conversion = 0 <= conversion < measure.CYCLES
        clk = VDD if inside < PERIOD_STEPS // 2 else 0.0
        run = VDD if in_conversion else 0.0
        flip_level = VDD if in_conversion and flip[conversion] else 0.0
        decision = VDD if 0 <= conversion < measure.DECISIONS and decisions[conversion] else 0.0
        valid = VDD if conversion == measure.DECISIONS else 0.0
        az = VDD if effective < 1 else 0.0
        sh = VDD if effective < start_cycles - 1 else 0.0
        col = 0.75 - (delta if effective >= 2 else 0.0)
        # the state of cycle k holds from the middle of cycle k - 1 to the middle of cycle k
        local_cycle = local - start_cycles
        moved = local_cycle + (1 if inside >= PERIOD_STEPS // 2 + 5 else 0)
        state = states[min(max(moved, 0), measure.DECISIONS - 1)] if row < count else states[-1]
        vint = VCM + state / 2 + (kick if inside < PERIOD_STEPS // 2 else 0.0)
        comparator = VDD if COMPARATOR_RISE <= inside < COMPARATOR_FALL else 0.0
        vclamp = VCM + offsets[row]
        values = [clk, decision, run, flip_level, valid, codes[row], signatures[row], col, 1.2, vclamp + delta, az, sh, vint, VCM, vclamp,
                  comparator]
        lines.append(" ".join(f"{value:.9e}" for value in [index * 1e-9] + values))
    return "time " + " ".join(f"v({name})" for name in ROW_NAMES) + "\n" + "\n".join(lines) + "\n"


def offset_run(cds_offset, modulator_offset, cycles=30, delta=0.0, start_state=0.01):
    """The offset bench's run: each cycle moves VINT by (u + e)/2 plus half the DAC step.

    u = VCDS - VREFP, VCDS = VCLAMP + delta + the CDS offset, and the decision
    follows VINT against VCM, so a delta near 200 mV uses both feedback branches.
    """
    vcds = VCM + delta + cds_offset
    lines = ["time v(clk) v(d) v(run) v(az) v(sh) v(col) v(vcds) v(vint) v(vclamp) v(vrefp) v(vcm) v(vrefn)"]
    vint, decision = VCM + start_state, 0.0
    for index in range(cycles * PERIOD_STEPS):
        cycle, inside = divmod(index, PERIOD_STEPS)
        running = 10 <= cycle < 26
        if inside == 3 and 10 <= cycle <= 26:
            decision = VDD if vint > VCM else 0.0
        if inside == PERIOD_STEPS // 2 + 5 and running:
            feedback = (VCM - 0.8) / 2 if decision else (VCM - 0.4) / 2
            vint += (vcds - 0.8) / 2 + feedback + modulator_offset / 2
        az = VDD if cycle < 4 else 0.0
        sh = VDD if cycle < 9 else 0.0
        run = VDD if running and inside >= 3 or cycle == 26 and inside < 3 else 0.0
        clk = VDD if inside < PERIOD_STEPS // 2 else 0.0
        col = 0.75 - (delta if cycle >= 6 else 0.0)
        lines.append(f"{index * 1e-9:.9e} {clk} {decision} {run} {az} {sh} {col} {vcds} {vint} {VCM} 0.8 {VCM} 0.4")
    return "\n".join(lines) + "\n"
