"""Cases for the gate-netlist converter (scripts/core_spice.py) and the segment timing of
the adc_power bench (benches/adc_power.py). Inputs are in tests/cases/core_spice/."""

import copy
import importlib.util
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/core_spice"
sys.path.insert(0, str(ROOT / "scripts"))
import core_spice  # noqa: E402

spec = importlib.util.spec_from_file_location("adc_power", ROOT / "benches/adc_power.py")
adc_power = importlib.util.module_from_spec(spec)
spec.loader.exec_module(adc_power)


def design():
    return json.loads((CASES / "tiny_design.json").read_text())


def pins():
    return core_spice.kit_pin_orders((CASES / "tiny_kit.spice").read_text())


def wires():
    return core_spice.wire_load((CASES / "tiny.lib").read_text(), "small")


def test_pin_orders_join_continuation_and_drop_parameters():
    orders = pins()
    assert orders["tiny_inv_1"] == ["Y", "A", "VDD", "VSS"]
    assert orders["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert orders["tiny_tie"] == ["Y", "VDD", "VSS"]


def test_wire_load_table_and_known_capacitances():
    per_length, lengths, slope = wires()
    assert per_length == 0.0002 and slope == 10.0
    assert lengths == [(1, 5.0), (2, 9.0), (4, 15.0)]
    table = (per_length, lengths, slope)
    assert core_spice.wire_capacitance(table, 0) == 0.0
    assert core_spice.wire_capacitance(table, 1) == pytest.approx(0.001)
    assert core_spice.wire_capacitance(table, 3) == pytest.approx(0.0024)
    assert core_spice.wire_capacitance(table, 6) == pytest.approx(0.007)


def test_wire_load_rejects_other_unit_and_missing_table():
    with pytest.raises(core_spice.NetlistError, match="pF"):
        core_spice.wire_load((CASES / "tiny_ff.lib").read_text(), "small")
    with pytest.raises(core_spice.NetlistError, match="no wire_load large"):
        core_spice.wire_load((CASES / "tiny.lib").read_text(), "large")


def test_convert_known_netlist():
    text, ports, count = core_spice.convert(design(), pins(), "top", "core", wires())
    assert ports == ["clk", "rst_n", "q_1", "q_0"]
    assert count == 3
    lines = text.splitlines()
    assert lines[0] == ".subckt core"
    assert lines[1].split() == ["+", "clk", "rst_n", "q_1", "q_0", "VDD", "VSS"]
    assert "xc1 n6 q_1 VDD VSS tiny_inv_1" in lines
    assert "xc2 q_1 clk n6 rst_n VDD VSS sg13g2_dfrbpq_1" in lines
    assert "xc3 q_0 q_1 VDD VSS tiny_inv_1" in lines
    # q_1 drives two cell inputs and the load outside the core: fanout 3
    assert "xwire_q_1 q_1 VSS cparasitic c=2.4e-15" in lines
    assert "xwire_q_0 q_0 VSS cparasitic c=1e-15" in lines
    assert lines[-1] == ".ends core"


def test_convert_without_wire_loads_has_no_capacitors():
    text, _, _ = core_spice.convert(design(), pins(), "top", "core")
    assert "cparasitic" not in text


@pytest.mark.parametrize("change, message", [
    (lambda cells: cells["c1"].update(type="tiny_nand_1"), "not in the kit's SPICE"),
    (lambda cells: cells["c1"]["connections"].pop("A"), "leaves input A unconnected"),
    (lambda cells: cells["c1"]["connections"].update(A=["0"]), "tied to constant"),
    (lambda cells: cells["c1"]["connections"].update(B=[4]), "pins \\['B'\\]"),
    (lambda cells: cells.update({"$abc$1": cells.pop("c3")}), "not a plain identifier"),
])
def test_convert_rejects_broken_netlists(change, message):
    broken = copy.deepcopy(design())
    change(broken["modules"]["top"]["cells"])
    with pytest.raises(core_spice.NetlistError, match=message):
        core_spice.convert(broken, pins(), "top", "core", wires())


def test_convert_rejects_missing_top_and_port_without_cell():
    with pytest.raises(core_spice.NetlistError, match="module other"):
        core_spice.convert(design(), pins(), "other", "core")
    lonely = copy.deepcopy(design())
    lonely["modules"]["top"]["ports"]["spare"] = {"direction": "output", "bits": [9]}
    with pytest.raises(core_spice.NetlistError, match="port spare reaches no cell"):
        core_spice.convert(lonely, pins(), "top", "core")


def test_flops_and_unknown_sequential_cell():
    assert core_spice.flops(design(), "top") == [("c2", "net5")]
    other = copy.deepcopy(design())
    other["modules"]["top"]["cells"]["c2"]["type"] = "sg13g2_dfrbp_2"
    with pytest.raises(core_spice.NetlistError, match="storage node is not known"):
        core_spice.flops(other, "top")


def test_segments_start_with_the_clock_low_and_cover_whole_clocks():
    segments = adc_power.SEGMENTS
    for (_, last), (first, _) in zip(segments, segments[1:]):
        assert last == first
    assert segments[-1][1] == adc_power.PREPARE_CLOCKS + adc_power.COUNT_CLOCKS
    assert any(last == adc_power.PREPARE_CLOCKS for _, last in segments)
    for first, _ in segments:
        if first == 0:
            continue
        begin = adc_power.segment_start(first)
        # low from the falling edge at 37.5 ns to the rising edge at 62.5 ns of each period
        phase = (begin - adc_power.FIRST_EDGE) % adc_power.PERIOD
        assert 25.5 < phase < 49.5
        assert 0 < adc_power.window_start(first) - begin < adc_power.PERIOD
    # clock 0 begins 10 ns before the edge that takes start
    assert adc_power.window_start(0) == adc_power.START_EDGE - 10
    assert adc_power.START[0] < adc_power.START_EDGE < adc_power.START[1]


def test_shifted_pwl_keeps_level_and_later_changes():
    events = [(100.0, 1), (150.0, 0)]
    assert adc_power.shifted_pwl(events, 0.0, 1.2) == "pwl(0 0 99.5n 0 100.5n 1.2 149.5n 1.2 150.5n 0)"
    assert adc_power.shifted_pwl(events, 120.0, 1.2) == "pwl(0 1.2 29.5n 1.2 30.5n 0)"
    assert adc_power.shifted_pwl(events, 1150.0, 1.2) == "pwl(0 0)"


def test_segment_text_sets_state_runs_and_measures():
    state = [("c2", "net5", 1), ("c7", "net5", 0)]
    text = adc_power.segment_text(13, 27, state, state, 1.2)
    lines = text.splitlines()
    assert ".ic v(xcore.xc2.net5)=1.2" in lines and ".ic v(xcore.xc7.net5)=0" in lines
    assert "vrst_src rst_n_src 0 pwl(0 1.2)" in lines
    assert ".tran 10n 705n" in lines
    assert ".meas tran core_charge integ i(vcore) from=2.5n to=702.5n" in lines
    assert ".meas tran q_c7 find v(xcore.xc7.net5) at=700n" in lines
    first = adc_power.segment_text(0, 13, [], state, 1.2)
    assert ".ic" not in first
    assert ".meas tran core_charge integ i(vcore) from=102.5n to=752.5n" in first.splitlines()
