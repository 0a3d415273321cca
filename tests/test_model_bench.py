import math
import re
from pathlib import Path

import pytest

from goucol import model_bench
from goucol.measure import MeasureError
from goucol.model_bench import BenchError

CASES = Path(__file__).parent / "cases"
LSB = 0.4 / 256
FF = 1e-15


def netlist():
    return (CASES / "model_netlist.spice").read_text()


def ideal_edges(shift=None, gain=1.0, offset=0.0):
    shift = shift or {}
    return {code: offset + gain * (code - 0.5 + shift.get(code, 0.0)) * LSB for code in range(1, 256)}


# capacitor reading

def test_mim_from_the_area_model():
    kit = model_bench.Kit(CASES / "model_header.spice")
    assert kit.mim_farad({"w": "9.85", "l": "9.85"}) == pytest.approx(200 * FF, rel=1e-9)
    assert kit.mim_farad({"w": "4.85", "l": "9.85"}) == pytest.approx(100 * FF, rel=1e-9)
    assert kit.mim_farad({"w": "9.85", "l": "9.85", "m": "2"}) == pytest.approx(400 * FF, rel=1e-9)


def test_mim_from_the_area_and_perimeter_model():
    kit = model_bench.Kit(CASES / "model_header_perimeter.spice")
    side = 9.85 - 0.025
    expected = 2.0e-15 * side * side + 0.19e-15 * 4 * side
    assert kit.mim_farad({"w": "9.85", "l": "9.85"}) == pytest.approx(expected, rel=1e-9)


def test_cds_capacitors():
    kit = model_bench.Kit(CASES / "model_header.spice")
    values = model_bench.cds_parameters(netlist(), kit)
    expected = {"c1": 600, "c2": 300, "c_t": 400, "c_os": 800, "c_sum": 63, "c_inn_a": 5}
    for name, farad in expected.items():
        assert values[name] == pytest.approx(farad * FF, rel=1e-9), name


def test_core_capacitors_with_the_summing_node_parasitics():
    kit = model_bench.Kit(CASES / "model_header.spice")
    values = model_bench.core_parameters(netlist(), kit)
    expected = {"c_s": 121, "c_r": 210, "c_int1": 214, "c_int2": 303, "c_fb": 0.4, "c_inn_b": 16}
    for name, farad in expected.items():
        assert values[name] == pytest.approx(farad * FF, rel=1e-9), name


def test_spice_numbers():
    assert model_bench.spice_number("16f") == pytest.approx(16e-15)
    assert model_bench.spice_number("1.07705e-14") == pytest.approx(1.07705e-14)
    assert model_bench.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(BenchError):
        model_bench.spice_number("f16")


def test_kit_without_mim_fails():
    with pytest.raises(BenchError, match="define no"):
        model_bench.Kit(CASES / "model_header_nokit.spice")


def test_missing_header_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        model_bench.Kit(tmp_path / "header.spice")


def test_netlist_without_the_cell_fails():
    kit = model_bench.Kit(CASES / "model_header.spice")
    text = netlist().replace(".subckt cds_network", ".subckt other_network")
    with pytest.raises(BenchError, match="cds_network"):
        model_bench.cds_parameters(text, kit)


def test_netlist_without_a_capacitor_fails():
    kit = model_bench.Kit(CASES / "model_header.spice")
    text = "\n".join(line for line in netlist().split("\n") if not line.startswith("xct_0"))
    with pytest.raises(BenchError, match="c_t"):
        model_bench.cds_parameters(text, kit)


def test_garbled_capacitor_fails():
    kit = model_bench.Kit(CASES / "model_header.spice")
    with pytest.raises(BenchError):
        model_bench.core_parameters(netlist().replace("Cw3 amp_inn cr_in 1.0e-14", "Cw3 amp_inn cr_in fF"), kit)
    with pytest.raises(BenchError, match="w or l"):
        model_bench.core_parameters(netlist().replace("X16 amp_inn cr_in sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85",
                                                      "X16 amp_inn cr_in sky130_fd_pr__cap_mim_m3_1 l=9.85"), kit)


# INL and DNL

def test_ideal_transfer_with_gain_and_offset_is_linear():
    result = model_bench.linearity(ideal_edges(gain=1.03, offset=-0.002))
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["lsb_v"] == pytest.approx(1.03 * LSB, rel=1e-9)


def test_one_late_edge():
    result = model_bench.linearity(ideal_edges({100: 0.3}))
    assert result["inl"][99] == pytest.approx(0.3, abs=1e-9)
    assert result["dnl"][98] == pytest.approx(0.3, abs=1e-9)
    assert result["dnl"][99] == pytest.approx(-0.3, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(0.3, abs=1e-9)
    assert result["dnl_lsb"] == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.4, -0.25), (-0.25, 0.4), (-0.4, 0.25), (0.25, -0.4)])
def test_worst_code_in_either_order(first, second):
    result = model_bench.linearity(ideal_edges({30: first, 220: second}))
    assert result["inl_lsb"] == pytest.approx(0.4, abs=1e-9)
    assert result["dnl_lsb"] == pytest.approx(0.4, abs=1e-9)


def test_bow_against_the_end_points():
    # a quadratic bow of 0.5 LSB at mid-scale, zero at both ends
    shift = {code: 0.5 * (1 - ((code - 128) / 127) ** 2) for code in range(1, 256)}
    result = model_bench.linearity(ideal_edges(shift))
    assert result["inl_lsb"] == pytest.approx(0.5, abs=1e-9)
    assert result["inl"][127] == pytest.approx(0.5, abs=1e-9)
    assert result["inl_fit_lsb"] < result["inl_lsb"]


def test_missing_edge_fails():
    edges = ideal_edges()
    del edges[17]
    with pytest.raises(MeasureError, match="edges"):
        model_bench.linearity(edges)
    with pytest.raises(MeasureError):
        model_bench.linearity(None)


@pytest.mark.parametrize("value", [math.nan, math.inf, "0.1", None])
def test_garbled_edge_fails(value):
    edges = ideal_edges()
    edges[40] = value
    with pytest.raises(MeasureError):
        model_bench.linearity(edges)


def test_falling_transfer_fails():
    edges = {code: -value for code, value in ideal_edges().items()}
    with pytest.raises(MeasureError, match="rise"):
        model_bench.linearity(edges)


def test_record_report(tmp_path):
    document, table = tmp_path / "model_linearity.md", tmp_path / "model_linearity.csv"
    model_bench.report(CASES / "model_run", document, table)
    text = document.read_text()
    assert text.startswith("# Model linearity")
    assert "generated" in text and "from the real-number model" in text
    assert "| largest INL, end-point line | 0.450 LSB (code 200) |" in text
    # codes 199 and 200 are 0.45 LSB narrow and wide
    assert re.search(r"\| largest DNL \| 0\.450 LSB \(code (199|200)\) \|", text)
    assert "| 100 |" in text and "| 255 |" in text
    rows = table.read_text().strip().split("\n")
    assert rows[0] == "code,edge_v,width_lsb,dnl_lsb,inl_lsb"
    assert len(rows) == 256
    assert rows[100].split(",")[4] == "0.30000"
    assert rows[255].split(",")[3] == "nan"


def test_report_without_a_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="not one"):
        model_bench.report(tmp_path, tmp_path / "doc.md", tmp_path / "table.csv")


# signature difference

@pytest.mark.parametrize("model, transistor, counts", [(127, 125, 2), (125, 127, 2), (127, 127, 0), (-3, 5, 8), (129, 125, 4)])
def test_signature_error(model, transistor, counts):
    assert model_bench.signature_error(model, transistor) == counts


@pytest.mark.parametrize("model, transistor", [(127, 128), (126, 127), (127, "127"), (True, 127), (127, None), (127, 259), (127.0, 127)])
def test_signature_error_needs_two_signatures(model, transistor):
    with pytest.raises(MeasureError):
        model_bench.signature_error(model, transistor)


# what the simulations print

def test_printed_figures_and_a_missing_one():
    values = model_bench.printed("gain_p2 = 6.5e+01\nnoise\npm_p2 = nan\n")
    assert model_bench.figure(values, "gain_p2", "run") == pytest.approx(65)
    with pytest.raises(BenchError, match="no gain_p1"):
        model_bench.figure(values, "gain_p1", "run")
    with pytest.raises(BenchError, match="nan"):
        model_bench.figure(values, "pm_p2", "run")


def test_model_output():
    results = model_bench.model_output("signature = 127\nedge 1 9.7e-04\nedge 2 2.53e-03\n")
    assert results["signature"] == "127"
    assert results["edges"] == {1: pytest.approx(9.7e-4), 2: pytest.approx(2.53e-3)}
    with pytest.raises(BenchError, match="no edge"):
        model_bench.model_output("error: no edge of code 3 between 0.001 and 0.002 V\n")


def test_spice_errors_are_found():
    assert model_bench.SPICE_ERRORS.search("Circuit: x\nError: measure fc_p1 (WHEN) : out of interval\n")
    assert model_bench.SPICE_ERRORS.search("doAnalyses: TRAN:  Timestep too small; time = 1e-06\n")
    assert not model_bench.SPICE_ERRORS.search("Warning: vdd is defined twice\nNo. of Data Rows : 1\n")


def test_inner_nets_of_the_extracted_core_are_flat():
    lines = ["xcore_p2 vcds vrefp vrefn vcm ibias inn x y off off", "+ on off vdd 0 integrator_core",
             "xota_a vclamp inn out ibias vdd 0 ota",
             "let margin = v(vdd) - v(xcore_p2.xamplifier.tail) - v(xota_a.x1.tail) + v(xcore_p2.inn)"]
    flat = model_bench.flat_probes(lines)
    assert flat[3] == "let margin = v(vdd) - v(xcore_p2.xamplifier_tail) - v(xota_a.x1.tail) + v(xcore_p2.inn)"
    assert flat[:3] == lines[:3]
