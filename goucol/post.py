"""Figures of the conversion and test-mode benches, from the waveforms that their decks write."""

import math
import os
import re
import sys
from pathlib import Path

from . import measure
from .measure import MeasureError
from .waveform import Waveforms, sample_decisions

# levels of the bench's readout nodes: code_v and signature_v carry one volt per count
READ_DELAY = 20e-9

# the comparator's clock inside the column, whose rising edge is the decision instant
COMPARATOR_CLOCK = "xcolumn.xmodulator.cmp"


def _level(waves):
    return max(waves["clk"]) / 2


def _conversion(waves, run_rise, level, test):
    """Count one conversion from the decisions after RUN rose, with FLIP checked against the test pattern."""
    decisions, edges = sample_decisions(waves, level, run_rise, measure.DECISIONS)
    flip = [int(waves.at("flip", when) > level) for when in edges[: measure.CYCLES]]
    if flip != measure.flips(test):
        raise MeasureError(f"FLIP in the conversion at {run_rise * 1e6:.2f} us does not follow the {'test' if test else 'normal'} pattern")
    return measure.ones(decisions), edges


def _register(waves, valid_rise, name, width):
    value = waves.at(name, valid_rise + READ_DELAY)
    count = round(value)
    if abs(value - count) > 0.05 or not 0 <= count < 2 ** width:
        raise MeasureError(f"{name} reads {value:.3f} at VALID, not a whole count")
    return count


def _signed(value, width):
    return value - 2 ** width if value >= 2 ** (width - 1) else value


def _rows(waves, level):
    runs = waves.crossings("run", level, +1)
    valids = waves.crossings("valid", level, +1)
    if not runs or len(valids) < len(runs):
        raise MeasureError(f"the run holds {len(runs)} conversions and {len(valids)} VALID pulses")
    return runs, valids


def conversion(folder):
    waves = Waveforms.read(folder / "conversion.txt")
    level = _level(waves)
    runs, valids = _rows(waves, level)
    count, edges = _conversion(waves, runs[0], level, test=False)
    code = _register(waves, valids[0], "code_v", 8)
    if code != measure.code(count):
        raise MeasureError(f"the sequencer's CODE {code} differs from the {count} ones counted in the bitstream")
    reset_time = waves.crossings("az", level, -1)
    hold_time = waves.crossings("sh", level, -1)
    if not reset_time or not hold_time:
        raise MeasureError("AZ or SH never fell")
    delta = waves.at("col", reset_time[0]) - waves.at("col", hold_time[0])
    ideal = measure.ideal_code(delta)
    # VCDS as the sampler takes it, just before the falling edge, in the first and last integration cycles
    vcds_first = waves.at("vcds", edges[0] - 2e-9)
    vcds_last = waves.at("vcds", edges[measure.CYCLES - 1] - 2e-9)
    return {
        "error_lsb": abs(code - ideal),
        "code": code,
        "ideal_code": ideal,
        "delta_mv": delta * 1e3,
        "ones": count,
        "fd_drift_mv": (waves.at("fd", valids[0]) - waves.at("fd", hold_time[0])) * 1e3,
        "vcds_drift_mv": (vcds_last - vcds_first) * 1e3,
    }


def decision_instant(waves, level, edges):
    """The comparator clock's last rising edge before the residue decision is sampled."""
    rising = waves.crossings(COMPARATOR_CLOCK, level, +1, after=edges[-2])
    rising = [when for when in rising if when < edges[-1]]
    if not rising:
        raise MeasureError(f"the comparator clock never rose between {edges[-2] * 1e6:.3f} and {edges[-1] * 1e6:.3f} us")
    return rising[-1]


def test_mode(folder):
    """The signature of the first row and, where the run holds a second row with an offset, its shift."""
    waves = Waveforms.read(folder / "test_mode.txt")
    level = _level(waves)
    runs, valids = _rows(waves, level)
    signatures, residues, offsets = [], [], []
    for run_rise, valid_rise in zip(runs[:2], valids[:2]):
        count, edges = _conversion(waves, run_rise, level, test=True)
        # VINT against VCM as the comparator takes the residue decision, ideally 100 mV from its threshold
        decided = decision_instant(waves, level, edges)
        residues.append((waves.at("vint", decided) - waves.at("vcm", decided)) * 1e3)
        offsets.append((waves.at("vclamp", decided) - waves.at("vcm", decided)) * 1e3)
        signature = _signed(_register(waves, valid_rise, "signature_v", 10), 10)
        if signature != measure.signature(count):
            raise MeasureError(f"the sequencer's SIGNATURE {signature} differs from {measure.signature(count)}, from {count} ones")
        signatures.append(signature)
    if len(signatures) == 1:
        return {"signature": signatures[0], "residue_mv": residues[0], "residue_margin_mv": abs(residues[0])}
    offset = offsets[1] - offsets[0]
    if abs(offset) < 1.0:
        raise MeasureError(f"the second row carries {offset:.3f} mV of column offset, too little to judge its rejection")
    return {
        "signature": signatures[0],
        "residue_mv": residues[0],
        "residue_margin_mv": abs(residues[0]),
        "signature_offset": signatures[1],
        "residue_offset_mv": residues[1],
        "offset_mv": offset,
        "residue_shift_per_mv": (residues[1] - residues[0]) / offset,
        "shift_counts": abs(signatures[1] - signatures[0]),
    }


def offset(folder):
    """Input-referred offset at zero input: the CDS stage's, and the modulator's from its integrator steps.

    Each integration cycle moves VINT by half of the sampler's input plus half
    of the DAC step, so whatever is left after N cycles, times 2/N, is the
    modulator's own offset referred to its input.
    """
    waves = Waveforms.read(folder / "offset.txt")
    level = _level(waves)
    runs = waves.crossings("run", level, +1)
    reset_time = waves.crossings("az", level, -1)
    hold_time = waves.crossings("sh", level, -1)
    if not runs or not reset_time or not hold_time:
        raise MeasureError("RUN, AZ or SH never switched")
    count = 16
    decisions, edges = sample_decisions(waves, level, runs[0], count + 1)
    rising = waves.crossings("clk", level, +1, after=runs[0])
    if len(rising) < count:
        raise MeasureError("the run ends before the last integration cycle")
    phase1_end = [when - 2e-9 for when in edges]
    phase2_end = [when - 2e-9 for when in rising[:count]]
    delta = waves.at("col", reset_time[0]) - waves.at("col", hold_time[0] - 2e-9)
    cds = waves.at("vcds", phase1_end[0]) - waves.at("vclamp", phase1_end[0]) - delta
    inputs = sum(waves.at("vcds", phase1_end[cycle]) - waves.at("vrefp", phase2_end[cycle]) for cycle in range(count))
    feedback = 0.0
    for cycle in range(count):
        common, positive, negative = (waves.at(name, phase2_end[cycle]) for name in ("vcm", "vrefp", "vrefn"))
        feedback += (common - positive) / 2 if decisions[cycle] else (common - negative) / 2
    moved = waves.at("vint", phase1_end[count]) - waves.at("vint", phase1_end[0])
    modulator = (2 * moved - inputs - 2 * feedback) / count
    return {
        "column_mv": (cds + modulator) * 1e3,
        "cds_mv": cds * 1e3,
        "modulator_mv": modulator * 1e3,
        "ones": sum(decisions[:count]),
    }


def _printed(text):
    """Scalars that ngspice printed as "name = value", the last of each name."""
    values = {}
    for line in text.split("\n"):
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                values[words[0].lower()] = float(words[2])
            except ValueError:
                continue
    return values


def _log(folder):
    log = folder / "run.log"
    if not log.exists():
        raise MeasureError(f"{log} is missing")
    return log.read_text(errors="replace")


def _worst_of(values, prefix, configurations):
    missing = [name for name in configurations if f"{prefix}_{name}" not in values]
    if missing:
        raise MeasureError(f"the run printed no {prefix} for {', '.join(missing)}")
    figures = [values[f"{prefix}_{name}"] for name in configurations]
    if any(math.isnan(value) for value in figures):
        raise MeasureError(f"{prefix} is not a number in every configuration: {figures}")
    return min(figures)


def loop(folder, configurations):
    """Loop gain and phase margin of a feedback amplifier: the worst of its configurations."""
    values = _printed(_log(folder))
    return {
        "gain_db": _worst_of(values, "gain", configurations),
        "phase_margin_deg": _worst_of(values, "pm", configurations),
    }


# the integrator's output range, VCM - 200 mV to VCM + 200 mV
SWING_V = (0.40, 0.80)
LEVEL_TOLERANCE_V = 0.005


def _swing(text):
    """{index: {"vint": V, "gain": dB}} from the deck's "swing N vint V" and "swing N gain DB" lines."""
    points = {}
    for line in text.split("\n"):
        words = line.split()
        if len(words) != 4 or words[0] != "swing" or words[2] not in ("vint", "gain"):
            continue
        try:
            points.setdefault(int(words[1]), {})[words[2]] = float(words[3])
        except ValueError:
            raise MeasureError(f"unreadable swing line: {line.strip()}") from None
    return points


def ota(folder):
    """OTA B: the worst phase margin of phase 1, phase 2 and the reset, and the least DC gain over
    those operating points and the levels of the swing, with the output level where it falls."""
    text = _log(folder)
    values = _printed(text)
    configurations = ("p1", "p2", "rst")
    figures = loop(folder, configurations)
    points = _swing(text)
    if not points:
        raise MeasureError("the run printed no gain over the swing")
    candidates = []
    for name in configurations:
        if f"vint_{name}" not in values:
            raise MeasureError(f"the run printed no output level for {name}")
        candidates.append((values[f"gain_{name}"], values[f"vint_{name}"], name))
    for index, point in sorted(points.items()):
        for key in ("vint", "gain"):
            if key not in point:
                raise MeasureError(f"the run printed no {key} for swing level {index}")
        candidates.append((point["gain"], point["vint"], f"swing level {index}"))
    for gain, level, name in candidates:
        if math.isnan(gain) or math.isnan(level):
            raise MeasureError(f"the gain or the output level of {name} is not a number")
    levels = [point["vint"] for point in points.values()]
    if min(levels) > SWING_V[0] + LEVEL_TOLERANCE_V or max(levels) < SWING_V[1] - LEVEL_TOLERANCE_V:
        raise MeasureError(f"the swing levels run from {min(levels):.3f} to {max(levels):.3f} V, "
                           f"short of {SWING_V[0]:.2f} to {SWING_V[1]:.2f} V")
    gain, level, _ = min(candidates)
    figures["gain_db"], figures["gain_level_v"] = gain, level
    return figures


RAMP_US = 10.0
SETTLED = 0.01


def startup(folder):
    """Time after the supply ramp until every bias current stays within 1 % of its final value."""
    waves = Waveforms.read(folder / "startup.txt")
    figures, settle = {}, []
    for name in ("isink", "ia", "ib"):
        values = waves[f"{name}_ua"]
        final = values[-1]
        if not abs(final) > 1e-3:
            raise MeasureError(f"{name} ends at {final:.4g} uA: the reference never started")
        last = None
        for index in range(len(values) - 1, 0, -1):
            if abs(values[index - 1] / final - 1) > SETTLED:
                last = index
                break
        if last is None:
            when = waves.time[0]
        else:
            # where the error falls through the band, between the last point outside and the next
            outside, inside = abs(values[last - 1] / final - 1), abs(values[last] / final - 1)
            share = (outside - SETTLED) / (outside - inside) if outside != inside else 1.0
            when = waves.time[last - 1] + share * (waves.time[last] - waves.time[last - 1])
        if when > waves.time[-1] - 0.1 * (waves.time[-1] - waves.time[0]):
            raise MeasureError(f"{name} was still moving in the last tenth of the run")
        settle.append(max(when * 1e6 - RAMP_US, 0.0))
        figures[f"{name}_ua"] = final
        figures[f"{name}_settle_us"] = settle[-1]
    figures["settle_us"] = max(settle)
    return figures


BOLTZMANN = 1.380649e-23
# the CDS capacitors in MIM units, and the estimates of wiring and plates on its held islands
C1_UNITS, C2_UNITS, CT_UNITS, COS_UNITS = 4, 4, 2, 12
SUM_PARASITIC_FF, INN_PARASITIC_FF = 63.0, 5.0
# An allowance, not simulated: a comparator noise of 2.56 mV rms reaches the input divided by 128.
COMPARATOR_UV = 20.0
SECTIONS = ("column", "cds_frozen", "sh_frozen", "phase1", "phase2")


# a device's whole contribution, not one of its noise sources (.id, .1overf, ...)
DEVICE_TOTAL = re.compile(r"onoise_total\.m\.(\S+\.msky130_fd_pr__\w+)")


def _noise_sections(text):
    """{section: (total V rms, {device path: V rms})} from the noise2 plots printed by the noise deck."""
    sections, current = {}, None
    for line in text.split("\n"):
        words = line.split()
        if len(words) == 2 and words[0] == "section":
            current = words[1]
            sections.setdefault(current, [None, {}])
            continue
        if current is None or len(words) != 3 or words[1] != "=":
            continue
        name, value = words[0], words[2]
        try:
            number = float(value)
        except ValueError:
            continue
        if name == "onoise_total":
            sections[current][0] = number
        elif device := DEVICE_TOTAL.fullmatch(name):
            sections[current][1][device[1]] = number
    return sections


def _echoed(text, name):
    for line in text.split("\n"):
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise MeasureError(f"the noise run printed no {name}")


def cds_weight(unit_ff, input_ff):
    """Weight of v(amp_inn) in what AZ freezes, referred to the input, by charge on the two islands.

    After AZ opens, the charges on amp_inn and on the summing node are fixed
    and OTA A holds amp_inn still, so VCDS moves by (Ctotal/Cos q_inn + q_sum)/C2,
    which is (Cos - Ctotal Cinn/Cos)/C1 per volt of amp_inn at the input.
    """
    c1 = C1_UNITS * unit_ff
    cos = COS_UNITS * unit_ff
    total = (C1_UNITS + C2_UNITS + CT_UNITS + COS_UNITS) * unit_ff + SUM_PARASITIC_FF
    return (cos - total * (cos + input_ff + INN_PARASITIC_FF) / cos) / c1


def island_weight(unit_ff, island_ff):
    """Weight of v(amp_inn) in the island charge of OTA B's inverting input, over Cs."""
    return island_ff / unit_ff


def noise(folder):
    """Input-referred noise from .noise at each instant that freezes noise, plus kT/C.

    This is an estimate: ngspice has no periodic noise analysis. The
    photodiode's two kT/2C events on the TX barrier are added because CDS
    can't remove them. What AZ freezes on the CDS stage's islands is one
    correlated sum, SH freezes the C1 plate against the summing node (the
    column's own part is in the pixel and sink term), and OTA B's island
    charges in phase 1 and phase 2 are fresh every cycle, so the 256 cycles
    average them.
    """
    log = folder / "run.log"
    if not log.exists():
        raise MeasureError(f"{log} is missing")
    text = log.read_text(errors="replace")
    sections = _noise_sections(text)
    for name in SECTIONS:
        if name not in sections or sections[name][0] is None:
            raise MeasureError(f"the noise run printed no total for the {name} configuration")
    thermal = BOLTZMANN * (_echoed(text, "celsius") + 273.15)
    fd, photodiode, gain = (_echoed(text, name) for name in ("fd_ff", "pd_ff", "follower_gain"))
    unit, input_a, island = (_echoed(text, name) for name in ("unit_ff", "input_a_ff", "island_ff"))
    if not (1 < fd < 100 and 1 < photodiode < 100 and 0.3 < gain < 1.2):
        raise MeasureError(f"unlikely pixel figures: FD {fd:.3g} fF, photodiode {photodiode:.3g} fF, follower gain {gain:.3g}")
    if not (100 < unit < 300 and 5 < input_a < 300 and 2 * unit < island < 4 * unit):
        raise MeasureError(f"unlikely capacitances: unit {unit:.3g} fF, OTA A input {input_a:.3g} fF, OTA B island {island:.3g} fF")
    for name, value in (("weight_inn", cds_weight(unit, input_a)), ("weight_island", island_weight(unit, island))):
        used = _echoed(text, name)
        if abs(used - value) > 1e-4 * abs(value):
            raise MeasureError(f"the noise run weighted with {name} = {used:.6g}, the estimate gives {value:.6g}")

    # the column line without the reset switch, which the hard reset and CDS take out
    total, devices = sections["column"]
    reset = [value for path, value in devices.items() if path.startswith("xpixel.") and "pfet_01v8_hvt" in path]
    if len(reset) != 1:
        raise MeasureError(f"the pixel shows {len(reset)} reset devices in the noise run, not one")
    column = max(total ** 2 - reset[0] ** 2, 0.0) ** 0.5
    terms = {
        "photodiode_uv": gain * (thermal * photodiode * 1e-15) ** 0.5 / (fd * 1e-15),
        "pixel_sink_uv": 2 ** 0.5 * column,
        "sh_frozen_uv": sections["sh_frozen"][0],
        "cds_frozen_uv": sections["cds_frozen"][0],
        "ota_b_uv": (sections["phase1"][0] ** 2 + sections["phase2"][0] ** 2) ** 0.5 / measure.CYCLES ** 0.5,
    }
    terms = {name: value * 1e6 for name, value in terms.items()}
    terms["comparator_uv"] = COMPARATOR_UV
    terms["input_uv"] = sum(value ** 2 for value in terms.values()) ** 0.5
    return terms


BENCHES = {
    "conversion": conversion,
    "test_mode": test_mode,
    "offset": offset,
    "noise": noise,
    "ota": ota,
    "cds": lambda folder: loop(folder, ("az", "amp", "hld2", "trk")),
    "startup": startup,
}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m goucol.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[0]](folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
