import itertools
import math

import pytest

from goucol import measure, post
from goucol.measure import MeasureError
from goucol.waveform import Waveforms, sample_decisions

import synthetic

VDD = synthetic.VDD


def write_test_mode_case(tmp_path):
    data = synthetic.case("test_mode_two_rows.json")
    flip = measure.flips(True)
    inputs = [(-0.1 if level else 0.1) for level in flip]
    traces = [synthetic.row_trace(inputs, flip, gain) for gain in data["gains"]]
    signatures = [measure.signature(measure.ones(decisions)) % 1024 for decisions, _ in traces]
    (tmp_path / "test_mode.txt").write_text(synthetic.rows(traces, flip, [0, 0], signatures, offsets=data["offsets_v"]))
    return data["expected"]


def test_conversion_figures(tmp_path):
    data = synthetic.case("conversion_half_scale.json")
    trace = synthetic.row_trace([data["delta_v"] - measure.VREF] * measure.CYCLES)
    code = measure.code(measure.ones(trace[0]))
    (tmp_path / "conversion.txt").write_text(synthetic.rows([trace], [0] * 256, [code], [0], data["delta_v"]))
    figures = post.conversion(tmp_path)
    for name, value in data["expected"].items():
        assert figures[name] == pytest.approx(value, abs=1e-3), name


def test_conversion_register_must_agree_with_the_bitstream(tmp_path):
    trace = synthetic.row_trace([0.05] * measure.CYCLES)
    (tmp_path / "conversion.txt").write_text(synthetic.rows([trace], [0] * 256, [measure.code(measure.ones(trace[0])) + 1], [0]))
    with pytest.raises(MeasureError, match="differs"):
        post.conversion(tmp_path)


def test_test_mode_figures(tmp_path):
    expected = write_test_mode_case(tmp_path)
    figures = post.test_mode(tmp_path)
    assert set(figures) == set(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-3), name


def test_test_mode_shift_is_the_difference_of_the_two_rows(tmp_path):
    write_test_mode_case(tmp_path)
    figures = post.test_mode(tmp_path)
    assert figures["shift_counts"] == abs(figures["signature_offset"] - figures["signature"]) > 0


def test_test_mode_residue_is_taken_at_the_last_decision(tmp_path):
    expected = write_test_mode_case(tmp_path)
    figures = post.test_mode(tmp_path)
    # the start state is one feedback step below zero, 100 mV of VINT below VCM
    assert figures["residue_mv"] == pytest.approx(expected["residue_mv"], abs=1e-3) != pytest.approx(-100.0)


def test_test_mode_residue_is_taken_as_the_comparator_clock_rises(tmp_path):
    flip = measure.flips(True)
    trace = synthetic.row_trace([(-0.1 if level else 0.1) for level in flip], flip)
    signature = measure.signature(measure.ones(trace[0])) % 1024
    (tmp_path / "test_mode.txt").write_text(synthetic.rows([trace], flip, [0], [signature], kick=-0.012))
    figures = post.test_mode(tmp_path)
    assert figures["residue_mv"] == pytest.approx(88.0, abs=1e-3)
    assert figures["residue_margin_mv"] == pytest.approx(88.0, abs=1e-3)


def test_test_mode_margin_is_the_distance_from_the_threshold(tmp_path):
    flip = measure.flips(True)
    trace = synthetic.row_trace([(-0.1 if level else 0.1) for level in flip], flip, start=0.0)
    signature = measure.signature(measure.ones(trace[0])) % 1024
    (tmp_path / "test_mode.txt").write_text(synthetic.rows([trace], flip, [0], [signature], kick=-0.140))
    figures = post.test_mode(tmp_path)
    assert figures["residue_mv"] < 0
    assert figures["residue_margin_mv"] == pytest.approx(-figures["residue_mv"], abs=1e-9)


def test_test_mode_needs_the_comparator_clock(tmp_path):
    flip = measure.flips(True)
    trace = synthetic.row_trace([(-0.1 if level else 0.1) for level in flip], flip)
    signature = measure.signature(measure.ones(trace[0])) % 1024
    text = synthetic.rows([trace], flip, [0], [signature])
    lines = text.split("\n")
    lines = [lines[0]] + [" ".join(line.split()[:-1] + ["0"]) for line in lines[1:] if line]
    (tmp_path / "test_mode.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="comparator clock"):
        post.test_mode(tmp_path)


def test_test_mode_needs_an_offset_in_the_second_row(tmp_path):
    flip = measure.flips(True)
    trace = synthetic.row_trace([(-0.1 if level else 0.1) for level in flip], flip)
    signature = measure.signature(measure.ones(trace[0])) % 1024
    (tmp_path / "test_mode.txt").write_text(synthetic.rows([trace, trace], flip, [0, 0], [signature, signature]))
    with pytest.raises(MeasureError, match="too little"):
        post.test_mode(tmp_path)


def test_test_mode_needs_the_flip_pattern(tmp_path):
    wrong = measure.flips(True, first=1)
    trace = synthetic.row_trace([0.1] * 256, wrong)
    signature = measure.signature(measure.ones(trace[0])) % 1024
    (tmp_path / "test_mode.txt").write_text(synthetic.rows([trace, trace], wrong, [0, 0], [signature, signature], offsets=[0.0, 0.02]))
    with pytest.raises(MeasureError, match="FLIP"):
        post.test_mode(tmp_path)


def test_missing_and_garbled_waveforms_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        post.conversion(tmp_path)
    (tmp_path / "conversion.txt").write_text("time v(clk)\n0 0\n1e-9 x\n2e-9 0\n")
    with pytest.raises(MeasureError, match="not numeric"):
        post.conversion(tmp_path)
    (tmp_path / "conversion.txt").write_text("time v(clk)\n0 0\n1e-9 0 4\n2e-9 0\n")
    with pytest.raises(MeasureError, match="3 values, not 2"):
        post.conversion(tmp_path)
    (tmp_path / "conversion.txt").write_text("")
    with pytest.raises(MeasureError, match="no waveform"):
        post.conversion(tmp_path)


def test_decisions_are_taken_on_the_falling_edge(tmp_path):
    # d goes high 5 ns after every rising edge and low again just before the next one
    lines = ["time v(clk) v(d)"]
    for index in range(2000):
        inside = index % 200
        lines.append(f"{index * 1e-9:.9e} {VDD if inside < 100 else 0.0} {VDD if 5 <= inside < 198 else 0.0}")
    (tmp_path / "edges.txt").write_text("\n".join(lines) + "\n")
    waves = Waveforms.read(tmp_path / "edges.txt")
    decisions, edges = sample_decisions(waves, VDD / 2, 0.0, 5)
    assert decisions == [1] * 5
    assert edges[0] == pytest.approx(99.5e-9, abs=1e-9)
    with pytest.raises(MeasureError, match="falling clock edges"):
        sample_decisions(waves, VDD / 2, 0.0, 50)


def test_main_reports_errors(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["conversion"]) == 1
    assert "missing" in capsys.readouterr().err
    assert post.main(["nothing"]) == 2


# noise estimate

NOISE_LOG = (synthetic.CASES / "noise_run.log").read_text()


def test_noise_terms_have_their_known_values(tmp_path):
    (tmp_path / "run.log").write_text(NOISE_LOG)
    terms = post.noise(tmp_path)
    expected = synthetic.case("noise_terms.json")["expected_uv"]
    assert set(terms) == set(expected)
    for name, value in expected.items():
        assert terms[name] == pytest.approx(value, rel=1e-4), name


def test_noise_weights_from_the_capacitances():
    weights = synthetic.case("noise_terms.json")["weights"]
    assert post.cds_weight(200.0, 60.0) == pytest.approx(weights["weight_inn"], rel=1e-6)
    assert post.island_weight(200.0, 460.0) == pytest.approx(weights["weight_island"], rel=1e-6)
    # a larger OTA input makes amp_inn count more, never less
    assert post.cds_weight(200.0, 120.0) < post.cds_weight(200.0, 60.0) < 0


def test_noise_is_hotter_at_105_c(tmp_path):
    (tmp_path / "run.log").write_text(NOISE_LOG)
    cool = post.noise(tmp_path)
    (tmp_path / "run.log").write_text(NOISE_LOG.replace("celsius = 27", "celsius = 105"))
    hot = post.noise(tmp_path)
    for name in ("photodiode_uv",):
        assert hot[name] / cool[name] == pytest.approx((378.15 / 300.15) ** 0.5)
    assert hot["cds_frozen_uv"] == cool["cds_frozen_uv"] and hot["sh_frozen_uv"] == cool["sh_frozen_uv"]


@pytest.mark.parametrize("cut, words", [
    ("section phase2\nonoise_total = 1.6e-04\n", "phase2"),
    ("section cds_frozen\nonoise_total = 2.1e-04\n", "cds_frozen"),
    ("section sh_frozen\nonoise_total = 1.0e-04\n", "sh_frozen"),
    ("fd_ff = 10\n", "fd_ff"),
    ("island_ff = 460\n", "island_ff"),
    ("weight_inn = -2.7298411\n", "weight_inn"),
    ("onoise_total.m.xpixel.xrst.msky130_fd_pr__pfet_01v8_hvt = 2.0e-04\n", "reset devices"),
])
def test_noise_fails_on_a_missing_part(tmp_path, cut, words):
    assert cut in NOISE_LOG
    (tmp_path / "run.log").write_text(NOISE_LOG.replace(cut, ""))
    with pytest.raises(MeasureError, match=words):
        post.noise(tmp_path)


@pytest.mark.parametrize("old, new, words", [
    ("fd_ff = 10", "fd_ff = 1e-14", "unlikely pixel"),
    ("unit_ff = 200", "unit_ff = 2e-13", "unlikely capacitances"),
    ("weight_inn = -2.7298411", "weight_inn = -2.5", "weighted with weight_inn"),
    ("weight_island = 2.3", "weight_island = 2.0", "weighted with weight_island"),
])
def test_noise_rejects_unlikely_or_inconsistent_figures(tmp_path, old, new, words):
    (tmp_path / "run.log").write_text(NOISE_LOG.replace(old, new))
    with pytest.raises(MeasureError, match=words):
        post.noise(tmp_path)


# offset from the integrator steps

@pytest.mark.parametrize("index", range(3))
def test_offset_adds_the_cds_and_modulator_parts(tmp_path, index):
    data = synthetic.case("offset_both_branches.json")["cases"][index]
    (tmp_path / "offset.txt").write_text(synthetic.offset_run(data["cds_offset_v"], data["modulator_offset_v"], delta=data["delta_v"]))
    figures = post.offset(tmp_path)
    for name, value in data["expected"].items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name
    if data["delta_v"]:
        assert 0 < figures["ones"] < 16


def test_offset_needs_the_whole_run(tmp_path):
    (tmp_path / "offset.txt").write_text(synthetic.offset_run(0.0, 0.0, cycles=20))
    with pytest.raises(MeasureError):
        post.offset(tmp_path)


def test_test_mode_with_one_row_gives_the_signature_alone(tmp_path):
    flip = measure.flips(True)
    trace = synthetic.row_trace([(-0.1 if level else 0.1) for level in flip], flip)
    (tmp_path / "test_mode.txt").write_text(synthetic.rows([trace], flip, [0], [measure.signature(measure.ones(trace[0])) % 1024]))
    assert post.test_mode(tmp_path) == {"signature": 127, "residue_mv": pytest.approx(100.0), "residue_margin_mv": pytest.approx(100.0)}


# worst of the loop configurations

def loop_log(values, order):
    data = synthetic.case("loop_figures.json")
    lines = []
    for index in order:
        name = data["configurations"][index]
        lines.append(f"gain_{name} = {values['gain'][index]:.6e}")
        lines.append(f"pm_{name} = {values['pm'][index]:.6e}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_loop_takes_the_worst_configuration_in_any_order(tmp_path, order):
    data = synthetic.case("loop_figures.json")
    (tmp_path / "run.log").write_text(loop_log(data, order))
    assert post.loop(tmp_path, data["configurations"]) == data["expected"]


def test_loop_worst_follows_the_values_not_the_names(tmp_path):
    data = synthetic.case("loop_figures.json")
    swapped = {"gain": data["gain"][::-1], "pm": data["pm"][::-1]}
    (tmp_path / "run.log").write_text(loop_log(swapped, range(3)))
    assert post.loop(tmp_path, data["configurations"]) == data["expected"]


@pytest.mark.parametrize("cut", ["pm_rst", "gain_p1"])
def test_loop_fails_on_a_missing_configuration(tmp_path, cut):
    data = synthetic.case("loop_figures.json")
    text = "".join(line + "\n" for line in loop_log(data, range(3)).split("\n") if line and not line.startswith(cut))
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(MeasureError, match=cut.split("_")[1]):
        post.loop(tmp_path, data["configurations"])


def test_loop_fails_on_nan_and_on_no_log(tmp_path):
    data = synthetic.case("loop_figures.json")
    with pytest.raises(MeasureError, match="missing"):
        post.loop(tmp_path, data["configurations"])
    (tmp_path / "run.log").write_text(loop_log(data, range(3)).replace("pm_p2 = 9.170000e+01", "pm_p2 = nan"))
    with pytest.raises(MeasureError, match="not a number"):
        post.loop(tmp_path, data["configurations"])



# OTA B: the least gain over the loop configurations and the swing

def ota_log(data, cut=None):
    lines = []
    for name, gain, pm, vint in zip(data["configurations"], data["gain"], data["pm"], data["vint"]):
        lines += [f"gain_{name} = {gain:.6e}", f"pm_{name} = {pm:.6e}", f"vint_{name} = {vint:.6e}"]
    for index, (vint, gain) in enumerate(zip(data["swing_vint"], data["swing_gain"]), start=1):
        lines += [f"swing {index} vint {vint:.6g}", f"swing {index} gain {gain:.6g}"]
    return "".join(line + "\n" for line in lines if cut is None or not line.startswith(cut))


def test_ota_gain_is_the_least_over_the_swing_with_its_level(tmp_path):
    data = synthetic.case("ota_swing.json")
    (tmp_path / "run.log").write_text(ota_log(data))
    assert post.ota(tmp_path) == pytest.approx(data["expected"], rel=1e-6, abs=0)


def test_ota_gain_may_fall_in_a_loop_configuration(tmp_path):
    data = synthetic.case("ota_swing.json")
    data["gain"][1] = 40.0
    (tmp_path / "run.log").write_text(ota_log(data))
    figures = post.ota(tmp_path)
    assert (figures["gain_db"], figures["gain_level_v"]) == pytest.approx((40.0, data["vint"][1]), rel=1e-6, abs=0)


@pytest.mark.parametrize("cut, message", [("swing", "no gain over the swing"), ("swing 3 vint", "no vint for swing level 3"),
                                          ("vint_rst", "no output level for rst")])
def test_ota_fails_on_a_missing_point(tmp_path, cut, message):
    data = synthetic.case("ota_swing.json")
    (tmp_path / "run.log").write_text(ota_log(data, cut))
    with pytest.raises(MeasureError, match=message):
        post.ota(tmp_path)


@pytest.mark.parametrize("end", [0, -1])
def test_ota_fails_when_the_levels_fall_short_of_the_swing(tmp_path, end):
    data = synthetic.case("ota_swing.json")
    data["swing_vint"][end] = 0.6
    (tmp_path / "run.log").write_text(ota_log(data))
    with pytest.raises(MeasureError, match="short of"):
        post.ota(tmp_path)


def test_ota_fails_on_an_unreadable_swing_line(tmp_path):
    data = synthetic.case("ota_swing.json")
    (tmp_path / "run.log").write_text(ota_log(data).replace("swing 4 gain 66.9", "swing 4 gain -"))
    with pytest.raises(MeasureError, match="unreadable"):
        post.ota(tmp_path)


def test_ota_fails_on_a_gain_that_is_not_a_number(tmp_path):
    data = synthetic.case("ota_swing.json")
    (tmp_path / "run.log").write_text(ota_log(data).replace("swing 2 gain 52.1", "swing 2 gain nan"))
    with pytest.raises(MeasureError, match="not a number"):
        post.ota(tmp_path)


# start-up time

def startup_waves(currents, names):
    lines = ["time isink_ua ia_ua ib_ua"]
    for index in range(0, 5001):
        time = index * 20e-9
        values = []
        for name in names:
            shape = currents[name]
            since = time * 1e6 - shape["t0_us"]
            values.append(shape["final_ua"] * (1 - math.exp(-since / shape["tau_us"])) if since > 0 else 0.0)
        lines.append(f"{time:.9e} " + " ".join(f"{value:.9e}" for value in values))
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("names", list(itertools.permutations(["isink", "ia", "ib"])))
def test_startup_takes_the_slowest_current_in_any_order(tmp_path, names):
    data = synthetic.case("startup_currents.json")
    (tmp_path / "startup.txt").write_text(startup_waves(data["currents"], names))
    figures = post.startup(tmp_path)
    expected = {}
    for column, name in zip(["isink", "ia", "ib"], names):
        shape = data["currents"][name]
        expected[column] = max(shape["t0_us"] + shape["tau_us"] * math.log(100) - data["ramp_us"], 0.0)
        assert figures[f"{column}_settle_us"] == pytest.approx(expected[column], abs=0.02), column
    assert figures["settle_us"] == pytest.approx(max(expected.values()), abs=0.02)
    assert figures["settle_us"] == pytest.approx(9.0 + math.log(100) - 10.0, abs=0.02)


def test_startup_fails_when_a_current_never_starts(tmp_path):
    data = synthetic.case("startup_currents.json")
    data["currents"]["ib"]["final_ua"] = 0.0
    (tmp_path / "startup.txt").write_text(startup_waves(data["currents"], ["isink", "ia", "ib"]))
    with pytest.raises(MeasureError, match="never started"):
        post.startup(tmp_path)


def test_startup_fails_when_a_current_is_still_moving(tmp_path):
    data = synthetic.case("startup_currents.json")
    data["currents"]["ia"]["tau_us"] = 40.0
    (tmp_path / "startup.txt").write_text(startup_waves(data["currents"], ["isink", "ia", "ib"]))
    with pytest.raises(MeasureError, match="still moving"):
        post.startup(tmp_path)
