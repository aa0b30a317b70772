#!/usr/bin/env python3
"""Normal-mode conversion power from both supplies, with the controller core on transistors.

Two parts run side by side, one ngspice thread each:
- the whole converter over one conversion at 0.6 V (benches/adc_power.sp), controller in
  d_cosim, for VDDA, the VDDD interface and the clock count of each phase;
- the synthesised controller core on the kit's standard-cell SPICE (benches/adc_power_core.sp),
  over the last 14 of the 41 preparation clocks of a half, with the reset and pedestal
  steps and the release, and the first 12 counting clocks. Each segment starts from the
  state of every flop at that instant, taken from a gate-level run of the same netlist,
  and its end state must match that run flop by flop.

core_mw weights the mean core power of preparation and of counting by the clocks the
conversion spent in each. power_mw = vdda_mw + vddd_mw + core_mw.
"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import core_spice  # noqa: E402
from ngspice_runs import (KIT, STDCELL, STDCELL_SPICE, BenchError, deck, header_vdig,  # noqa: E402
                          required, run_all, spiceinit, take)

STDCELL_LIBERTY = f"{STDCELL}/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
STDCELL_VERILOG = [f"{STDCELL}/verilog/sg13g2_stdcell.v", f"{STDCELL}/verilog/sg13g2_udp.v"]
# The smallest table of the Liberty that covers the core's 6600 um2 of cells. Without wire
# loads the core's run stopped on clock edges with a time step too small.
WIRE_LOAD = "10k"

# Stimulus, in ns. The clock rises at 12.5 ns + k * 50 ns, so at every whole 50 ns it is low
# and each flop's slave latch holds its state. rst_n rises at 75 ns; start is high from 100
# to 150 ns and is taken by the edge at 112.5 ns, the first preparation clock.
PERIOD = 50.0
FIRST_EDGE = 12.5
RESET_END = 75.0
START = (100.0, 150.0)
START_EDGE = 112.5
PREPARE_CLOCKS = 41   # rtl/adc_ctrl.sv: RELEASE
COUNT_CLOCKS = 12     # counting clocks run on transistors
# Segments as [first, last) clock numbers from the start edge; clock k is measured from
# 10 ns before its rising edge to 10 ns before the next. The first 27 preparation clocks
# only step a counter, as the last 14 do between their events, so they are not run.
SEGMENTS = [(27, PREPARE_CLOCKS), (PREPARE_CLOCKS, PREPARE_CLOCKS + COUNT_CLOCKS)]
EDGE_LEAD = 10.0
TRIM_CODE = 24        # rtl/adc_ctrl.sv: TRIM_DEFAULT, as in the converter run

STATE = re.compile(r"^(state|port) (\d+) (\w+) ([01xz])$")
# Outputs that show the conversion's sequence in the gate-level run
SEQUENCE_PORTS = ["busy", "ramp_en"]


def window_start(clock):
    """Absolute time in ns at which clock number `clock` begins."""
    return START_EDGE - EDGE_LEAD + clock * PERIOD


def segment_start(first):
    """A segment from the first clock starts from reset; a later one at the whole 50 ns
    just before its first window, where the clock is low."""
    return 0.0 if first == 0 else window_start(first) - (START_EDGE - EDGE_LEAD) % PERIOD


def shifted_pwl(events, begin, vdig):
    """PWL text of a 0/1 input whose changes are `events` (time ns, level), seen from `begin`."""
    level = 0
    for time, value in events:
        if time <= begin:
            level = value
    points = [f"0 {level * vdig:g}"]
    for time, value in events:
        if time > begin:
            points.append(f"{time - begin - 0.5:g}n {level * vdig:g}")
            points.append(f"{time - begin + 0.5:g}n {value * vdig:g}")
            level = value
    return "pwl(" + " ".join(points) + ")"


def segment_text(first, last, state, end_state, vdig):
    """segment.spice of one segment: inputs, flop state at its start, run and measures."""
    begin = segment_start(first)
    stop = window_start(last) + 2.5   # a little past the last window, for its end
    rst_events = [(RESET_END, 1)]
    start_events = [(START[0], 1), (START[1], 0)]
    delay = (FIRST_EDGE - begin) % PERIOD - 0.5
    lines = [f"* clocks {first} to {last - 1} from the start edge, from {begin:g} ns to {stop:g} ns",
             f"vclk_src clk_src 0 pulse(0 {vdig:g} {delay:g}n 1n 1n 24n 50n)",
             f"vrst_src rst_n_src 0 {shifted_pwl(rst_events, begin, vdig)}",
             f"vstart_src start_src 0 {shifted_pwl(start_events, begin, vdig)}",
             "vtest_src test_mode_src 0 0",
             "* the comparator stays low, so the counter runs through the counting clocks",
             "vcomp_src comp_src 0 0"]
    for bit in reversed(range(6)):
        lines.append(f"vtrim_code_{bit}_src trim_code_{bit}_src 0 {(TRIM_CODE >> bit & 1) * vdig:g}")
    for cell, node, value in state:
        lines.append(f".ic v(xcore.x{cell}.{node})={value * vdig:g}")
    lines.append(f".tran 10n {stop - begin:g}n")
    saved = ["vcore#branch"] + [f"v(xcore.x{cell}.{node})" for cell, node, _ in end_state]
    lines.append(".save " + " ".join(saved))
    # INTEG interpolates both ends of its window; AVG would start and stop at the nearest
    # time points inside it, up to a 10 ns step from each end
    lines.append(f".meas tran core_charge integ i(vcore) from={window_start(first) - begin:g}n "
                 f"to={window_start(last) - begin:g}n")
    check = segment_start(last) - begin
    for cell, node, _ in end_state:
        lines.append(f".meas tran q_{cell} find v(xcore.x{cell}.{node}) at={check:g}n")
    return "\n".join(lines) + "\n"


def gate_bench(flops, times):
    """Icarus bench of the gate netlist with the same inputs; prints every flop at each time."""
    lines = ["`timescale 1ns/1ps", "module core_state_tb;",
             "  logic clk = 0, rst_n = 0, start = 0, test_mode = 0, comp = 0;",
             "  adc_ctrl dut(.clk(clk), .rst_n(rst_n), .start(start), .test_mode(test_mode), .comp(comp),",
             f"               .trim_code(6'd{TRIM_CODE}));",
             f"  initial begin #{FIRST_EDGE}; forever begin clk = 1; #{PERIOD / 2}; clk = 0; #{PERIOD / 2}; end end",
             f"  initial begin #{RESET_END}; rst_n = 1; end",
             f"  initial begin #{START[0]}; start = 1; #{START[1] - START[0]}; start = 0; end",
             "  initial begin"]
    now = 0.0
    for time in times:
        lines.append(f"    #{time - now};")
        now = time
        for cell, _ in flops:
            lines.append(f'    $display("state %0d {cell} %b", {int(time)}, dut.{cell}.Q);')
        for port in SEQUENCE_PORTS:
            lines.append(f'    $display("port %0d {port} %b", {int(time)}, dut.{port});')
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def gate_states(run_dir, flops, times, kit):
    bench = run_dir / "core_state_tb.sv"
    bench.write_text(gate_bench(flops, times))
    log_path = run_dir / "core_state.log"
    with open(log_path, "w") as log:
        compiled = subprocess.run(["iverilog", "-g2012", "-gno-specify", "-o", "core_state.vvp",
                                   "core_state_tb.sv", "core.v"] + [str(kit / path) for path in STDCELL_VERILOG],
                                  cwd=run_dir, stdout=log, stderr=subprocess.STDOUT)
        if compiled.returncode != 0:
            raise BenchError(f"iverilog failed on the gate netlist, see {log_path}")
        result = subprocess.run(["vvp", "-n", "core_state.vvp"], cwd=run_dir, capture_output=True, text=True)
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the gate-level run failed, see {log_path}")
    levels = {}
    for line in result.stdout.splitlines():
        match = STATE.match(line.strip())
        if match:
            _, time, name, value = match.groups()
            if value not in "01":
                raise BenchError(f"{name} is {value} at {time} ns in the gate-level run")
            levels[(int(time), name)] = int(value)
    for time in times:
        for name in [cell for cell, _ in flops] + SEQUENCE_PORTS:
            if (int(time), name) not in levels:
                raise BenchError(f"the gate-level run printed no level of {name} at {time:g} ns")
    states = {int(time): [(cell, node, levels[(int(time), cell)]) for cell, node in flops] for time in times}
    ports = {int(time): {port: levels[(int(time), port)] for port in SEQUENCE_PORTS} for time in times}
    return states, ports


def synthesise(root, run_dir, kit):
    json_path = run_dir / "core.json"
    log_path = run_dir / "core_synth.log"
    environment = dict(os.environ, CORE_JSON=str(json_path), CORE_VERILOG=str(run_dir / "core.v"))
    result = subprocess.run(["yosys", "-q", "-l", str(log_path), "-c", "scripts/core_synth.tcl"],
                            cwd=root, env=environment, stdout=subprocess.DEVNULL,
                            stderr=subprocess.STDOUT)
    if result.returncode != 0 or not json_path.is_file() or not (run_dir / "core.v").is_file():
        raise BenchError(f"synthesis of rtl/adc_ctrl.sv failed, see {log_path}")

    with open(json_path) as stream:
        design = json.load(stream)
    pin_orders = core_spice.kit_pin_orders((kit / STDCELL_SPICE).read_text())
    try:
        wires = core_spice.wire_load((kit / STDCELL_LIBERTY).read_text(), WIRE_LOAD)
        text, ports, cells = core_spice.convert(design, pin_orders, "adc_ctrl", "adc_ctrl_core", wires)
        flops = core_spice.flops(design, "adc_ctrl")
    except core_spice.NetlistError as error:
        raise BenchError(f"gate netlist: {error}")
    (run_dir / "core.spice").write_text(f"* adc_ctrl on sg13g2_stdcell, {cells} cells\n" + text)
    return ports, cells, flops


def check_instance(template, ports):
    """The core deck connects the subcircuit by position, so its node list must match the ports."""
    text = Path(template).read_text().replace("\n+", " ")
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == "xcore":
            nodes = fields[1:-3]
            if nodes != ports:
                raise BenchError(f"xcore in {template} does not follow the ports of adc_ctrl: {' '.join(ports)}")
            return
    raise BenchError(f"{template} has no xcore instance")


def main():
    root = Path.cwd()
    run_dir = Path(required("SIGNOFF_DIR"))
    header = required("SIGNOFF_HEADER")
    netlist = required("SIGNOFF_NETLIST")
    kit = Path(required("PDK_ROOT")) / KIT
    for path in [STDCELL_SPICE, STDCELL_LIBERTY] + STDCELL_VERILOG:
        if not (kit / path).is_file():
            raise BenchError(f"{kit / path} is missing")
    vdig = header_vdig(header)
    init = spiceinit(kit)

    if not (root / "build/cosim/adc_ctrl_cosim.vvp").is_file():
        raise BenchError("build/cosim/adc_ctrl_cosim.vvp is missing, run make build")
    ports, cells, flops = synthesise(root, run_dir, kit)
    check_instance(root / "benches/adc_power_core.sp", ports)
    boundaries = sorted({first for first, _ in SEGMENTS if first > 0} | {last for _, last in SEGMENTS})
    times = [segment_start(clock) for clock in boundaries]
    states, sequence = gate_states(run_dir, flops, times, kit)
    # The gate netlist must run the RTL's sequence: busy from the start edge, the ramp
    # released by the edge that ends the 41 preparation clocks
    release_edge = START_EDGE + PREPARE_CLOCKS * PERIOD
    for time in times:
        expected = {"busy": 1, "ramp_en": int(time > release_edge)}
        if sequence[int(time)] != expected:
            raise BenchError(f"the gate-level run has {sequence[int(time)]} at {time:g} ns, expected {expected}")

    # Every run's folder and files first, then all runs side by side
    core_deck = deck(root / "benches/adc_power_core.sp", [header, kit / STDCELL_SPICE], root)
    core_text = (run_dir / "core.spice").read_text()
    folders = {"converter": {"run.sp": deck(root / "benches/adc_power.sp", [header, netlist, kit / STDCELL_SPICE], root),
                             ".spiceinit": init}}
    for first, last in SEGMENTS:
        begin = segment_start(first)
        start_state = [] if first == 0 else states[int(begin)]
        end_state = states[int(segment_start(last))]
        folders[f"core_{first}_{last}"] = {"run.sp": core_deck, ".spiceinit": init, "core.spice": core_text,
                                           "segment.spice": segment_text(first, last, start_state, end_state, vdig)}
    results = run_all({run_dir / name: files for name, files in folders.items()})

    vdda_mw, vddd_mw, code, conversion_clocks, counting_clocks = take(
        results["converter"], ["vdda_mw", "vddd_mw", "code", "conversion_clocks", "counting_clocks"], "adc_power.sp")

    # Each segment on transistors must end in the gate-level run's state, flop by flop
    prepare = [0.0, 0]
    count = [0.0, 0]
    for first, last in SEGMENTS:
        name = f"core_{first}_{last}"
        figures = results[name]
        wrong = []
        for cell, node, value in states[int(segment_start(last))]:
            level, = take(figures, [f"q_{cell}"], name)
            if abs(level - value * vdig) > 0.1 * vdig:
                wrong.append(f"{cell} {level:.3g} V")
        if wrong:
            raise BenchError(f"{name} ends with flops off the gate-level state: {', '.join(wrong)}")
        charge, = take(figures, ["core_charge"], name)
        if first < PREPARE_CLOCKS < last:
            raise BenchError(f"segment {name} spans both phases")
        phase = prepare if last <= PREPARE_CLOCKS else count
        phase[0] += -charge * vdig   # energy drawn from the core supply, J
        phase[1] += last - first     # clocks
    prepare_mw, count_mw = [energy / (clocks * PERIOD * 1e-9) * 1e3 for energy, clocks in (prepare, count)]

    # A conversion is two halves of 41 preparation clocks and count + 1 counting clocks
    conversion_clocks = round(conversion_clocks)
    counting_clocks = round(counting_clocks)
    if conversion_clocks != counting_clocks + 2 * PREPARE_CLOCKS or counting_clocks < 2:
        raise BenchError(f"the conversion took {conversion_clocks} clocks with {counting_clocks} counting, "
                         f"expected {2 * PREPARE_CLOCKS} more")
    share = counting_clocks / conversion_clocks
    core_mw = share * count_mw + (1 - share) * prepare_mw
    if core_mw <= 0 or vdda_mw <= 0:
        raise BenchError(f"non-positive power: vdda_mw {vdda_mw}, core_mw {core_mw}")

    print(f"core_cells = {cells}")
    print(f"core_flops = {len(flops)}")
    print(f"code = {code:.0f}")
    print(f"counting_pct = {100 * share:.4g}")
    print(f"core_prepare_mw = {prepare_mw:.5g}")
    print(f"core_count_mw = {count_mw:.5g}")
    print(f"vdda_mw = {vdda_mw:.5g}")
    print(f"vddd_mw = {vddd_mw:.5g}")
    print(f"core_mw = {core_mw:.5g}")
    print(f"power_mw = {vdda_mw + vddd_mw + core_mw:.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"adc_power: {error}", file=sys.stderr)
        sys.exit(1)
