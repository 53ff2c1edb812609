"""Bench deck and study tests on stand-in cells."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import project_build
from tallycheck import cli, config, layout, measure, pending, studies

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
HOLD_DECK = ROOT / "benches" / "decoder_hold.sp"
VDD = 1.8
PORTS = "C0 C1 C2 CP D0 D1 D2 D3 D4 D5 D6 D7 VPWR VGND VPB VNB"


def stand_in(droops, ports=PORTS):
    """A decoder whose selected line falls while CP is high and whose line m sits
    below VPWR by droops[(code, m)], a number of volts or an expression in time."""
    lines = [
        "* stand-in decoder for the decoder_hold bench test",
        f".subckt tc_bdec3_1 {ports}",
        "bcode code 0 v = (v(C0) > 0.5 * v(VPWR)) + 2 * (v(C1) > 0.5 * v(VPWR))"
        " + 4 * (v(C2) > 0.5 * v(VPWR))",
        "rcode code 0 1meg",
        "bcp high 0 v = v(CP) > 0.5 * v(VPWR)",
        "rcp high 0 1meg",
    ]
    for line in range(8):
        selected = 7 - line
        terms = " + ".join(
            f"((v(code) > {code - 0.5}) && (v(code) < {code + 0.5})) * ({droop})"
            for (code, droop_line), droop in droops.items() if droop_line == line) or "0"
        lines.append(f"b{line} D{line} 0 v = ((v(code) > {selected - 0.5}) && (v(code) < {selected + 0.5})"
                     f" && (v(high) > 0.5)) ? 0 : v(VPWR) - ({terms})")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def run_hold(tmp_path, cell_text):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck_lines = HOLD_DECK.read_text().splitlines()
    body = [deck_lines[0], f".param vdd={VDD}"]
    if cell_text is not None:
        (tmp_path / "cell.spice").write_text(cell_text)
        body.append(".include cell.spice")
    deck = tmp_path / "hold.sp"
    deck.write_text("\n".join(body + deck_lines[1:]) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    print(f"decoder_hold on stand-in: exit {result.returncode}, {figures}")
    return result, figures


# decoder_hold.sp

@pytest.mark.parametrize("droops, expected_mv, expected_code, expected_line", [
    ({(2, 3): 0.050, (2, 6): 0.020}, 50, 2, 3),
    ({(2, 3): 0.020, (2, 6): 0.050}, 50, 2, 6),
    ({(1, 0): 0.030, (6, 0): 0.040}, 40, 6, 0),
    ({(1, 0): 0.040, (6, 0): 0.030}, 40, 1, 0),
])
def test_lowest_unselected_line(tmp_path, droops, expected_mv, expected_code, expected_line):
    result, figures = run_hold(tmp_path, stand_in(droops))
    assert result.returncode == 0
    assert float(figures["droop_mv"]) == pytest.approx(expected_mv, abs=0.01)
    assert int(float(figures["worst_code"])) == expected_code
    assert int(float(figures["worst_line"])) == expected_line


def test_selected_line_is_not_counted(tmp_path):
    result, figures = run_hold(tmp_path, stand_in({}))
    assert float(figures["droop_mv"]) == pytest.approx(0, abs=0.01)


def test_line_that_settles_within_the_stall_passes(tmp_path):
    # D3 droops toward 60 mV with a time constant of 1 s after CP rises
    result, figures = run_hold(tmp_path, stand_in({(5, 3): "0.06 * (1 - exp(-time))"}))
    assert result.returncode == 0
    assert float(figures["droop_mv"]) == pytest.approx(60, abs=0.01)
    assert int(float(figures["worst_line"])) == 3


def test_line_still_drooping_fails(tmp_path):
    # D3 droops by 5 mV a decade for ever, 45 mV at the end of the stall
    result, figures = run_hold(tmp_path, stand_in({(5, 3): "0.005 * log10(1 + time / 1e-6)"}))
    assert "droop_mv" not in figures
    assert result.returncode != 0
    assert re.search(r"code 5 has not settled as D3 moved 5\.0\d* mV", result.stdout)


def test_selected_line_that_stays_high_fails(tmp_path):
    text = stand_in({}).replace("&& (v(high) > 0.5)", "&& (v(high) > 2)")
    result, figures = run_hold(tmp_path, text)
    assert "droop_mv" not in figures
    assert "leaves the selected line" in result.stdout


def test_lines_not_precharged_fail(tmp_path):
    text = stand_in({}).replace(" && (v(high) > 0.5)", "")
    result, figures = run_hold(tmp_path, text)
    assert "droop_mv" not in figures
    assert "not precharged" in result.stdout


def test_missing_cell_fails(tmp_path):
    result, figures = run_hold(tmp_path, None)
    assert "droop_mv" not in figures
    assert re.search(r"error", result.stdout + result.stderr, re.IGNORECASE)


def test_garbled_cell_fails(tmp_path):
    text = stand_in({}).replace(f".subckt tc_bdec3_1 {PORTS}", ".subckt tc_bdec3_1 C0 C1 C2 CP")
    result, figures = run_hold(tmp_path, text)
    assert "droop_mv" not in figures


# runners on a stand-in kit

def standin_gate(gate, wired=True):
    """A kit gate as a stand-in extraction writes it, from the stand-in kit netlists, with or without resistors."""
    text = (CASES / "standin_sc_hd.spice").read_text()
    start = text.index(f".subckt {gate} ")
    body = text[start:text.index(".ends", start)] + ".ends\n"
    if not wired:
        body = re.sub(r"^r(up|down) .*\n", "", body, flags=re.MULTILINE)
        body = body.replace(" up ", " VPWR ").replace(" down ", " VGND ")
    header, rest = body.split("\n", 1)
    return f"* {gate}, extracted by Magic\n{header}\n.model standin_on sw vt=0.8 ron=1 roff=1e12\n{rest}"


@pytest.fixture
def standin_kit(tmp_path, monkeypatch):
    """A kit folder with an empty model library, a stand-in extraction of the kit's gates, and a build folder
    of the test's own."""
    kit = tmp_path / "pdk"
    (kit / studies.MODELS).parent.mkdir(parents=True)
    shutil.copy(CASES / "standin_models.spice", kit / studies.MODELS)
    (kit / studies.KIT_INIT).parent.mkdir(parents=True)
    (kit / studies.KIT_INIT).write_text("* stand-in start-up file\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    build = tmp_path / "build"

    # write each gate where signoff extract writes it
    def standin_extract(configuration, cells):
        (build / "extracted").mkdir(parents=True, exist_ok=True)
        for cell in cells:
            (build / "extracted" / f"{cell}.spice").write_text(standin_gate(cell))

    monkeypatch.setattr(layout, "run_extract", standin_extract)

    # a pending list of the test's own, with no rows
    (tmp_path / "pending").write_text("")
    monkeypatch.setattr(pending, "PENDING", str(tmp_path / "pending"))
    with project_build(build):
        yield tmp_path


def decoder_from_gates(path, pull_up="2k", ports=PORTS, wire="100"):
    """tc_bdec3_1 built like the kit reference, with the lines pulled up through pull_up and CP reaching the
    gates through wire Ohm, or straight where wire is None."""
    text = (ROOT / studies.KIT_REFERENCE).read_text()
    text = text.replace(f".subckt {studies.KIT_CELL} {PORTS}", f".subckt {studies.CELL} {ports}")
    text = text.replace("sky130_fd_sc_hd__nand4_1", f"sky130_fd_sc_hd__nand4_1 rup={pull_up}")
    if wire is not None:
        text = text.replace(" CP VGND", " CP_wire VGND").replace("\n.ends", f"\nrcp CP CP_wire {wire}\n.ends")
    path.write_text(text)
    return path


def test_kit_compare_on_stand_ins(standin_kit):
    netlist = decoder_from_gates(standin_kit / "decoder.spice", "1.5k")
    table = studies.kit_compare(netlist, 2)
    text = table.read_text()
    assert text.startswith("# Written by python3 -m tallycheck kit-compare")
    assert table == standin_kit / "build" / "studies" / "kit_compare.txt"
    assert "extracted by signoff extract with parasitics = \"rc\"" in text
    assert "studies/kit_compare/extracted/sky130_fd_sc_hd__inv_1.spice" in text.splitlines()[1]

    # D7 pulls up 94.5 fF and its own 2 fF through 1.5 kOhm, so it reaches 90% in 2.3 RC
    rows = []
    for line in text.splitlines():
        label, unit, *values = re.split(r"\s{2,}", line.strip()) + ["", ""]
        if unit in ("ps", "fJ", "nW"):
            rows.append((label, [float(value) for value in values if value]))
    assert len(rows) == 2 * 16 + 10 + 4
    assert all(len(values) == 4 for _, values in rows)
    rows = dict(rows)
    dut_ps, kit_ps = rows["precharge to 90%, CP pin, D7"][2:]
    print(f"stand-in precharge of D7 {dut_ps} ps against {2.303 * 1.5e3 * 96.5e-15 * 1e12:.0f} ps")
    assert dut_ps == pytest.approx(2.303 * 1.5e3 * 96.5e-15 * 1e12, rel=0.1)
    assert kit_ps > dut_ps

    # the driver input rows hold the CP driver's delay too
    for pin, driver in (("CP rise to D fall, CP pin, worst", "CP rise to D fall, driver input, worst"),
                        ("CP fall to D rise, CP pin, mean", "CP fall to D rise, driver input, mean"),
                        ("precharge to 90%, CP pin, worst", "precharge to 90%, driver input, worst")):
        print(f"{pin}: {rows[pin]} ps, {driver}: {rows[driver]} ps")
        assert all(late > early for early, late in zip(rows[pin], rows[driver]))


def test_kit_compare_fails_on_slow_precharge(standin_kit):
    netlist = decoder_from_gates(standin_kit / "decoder.spice", "3k")
    with pytest.raises(pending.PendingError, match=r"study:kit_compare:precharge is missed and not in .*\n"
                                                   r"  precharge time of tc_bdec3_1 at ss_100C_1v60 is "
                                                   r"0\.\d+ ns, over the limit of 0\.60 ns") as caught:
        studies.kit_compare(netlist, 2)
    print(caught.value)
    assert (standin_kit / "build" / "studies" / "kit_compare.txt").is_file()


def test_kit_compare_prints_a_listed_miss(standin_kit, capsys):
    (standin_kit / "pending").write_text("study:kit_compare:precharge   stand-in row\n")
    netlist = decoder_from_gates(standin_kit / "decoder.spice", "3k")
    studies.kit_compare(netlist, 2)
    printed = capsys.readouterr().out
    assert re.search(r"listed miss study:kit_compare:precharge: precharge time of tc_bdec3_1 at ss_100C_1v60 "
                     r"is 0\.\d+ ns, over the limit", printed)


def test_kit_compare_fails_on_a_row_it_does_not_need(standin_kit):
    (standin_kit / "pending").write_text("study:kit_compare:precharge   stand-in row\n")
    netlist = decoder_from_gates(standin_kit / "decoder.spice", "1.5k")
    with pytest.raises(pending.PendingError, match="nothing under it is missed: remove the row"):
        studies.kit_compare(netlist, 2)


def test_kit_compare_fails_on_wrong_function(standin_kit):
    netlist = decoder_from_gates(standin_kit / "decoder.spice", ports=PORTS.replace("D0 D1", "D1 D0"))
    with pytest.raises(studies.StudyError, match="where it should be") as caught:
        studies.kit_compare(netlist, 2)
    print(caught.value)


def test_kit_gates_are_extracted_apart(standin_kit):
    reference = standin_kit / "build" / "extracted" / "sky130_fd_sc_hd__inv_1.spice"
    reference.parent.mkdir(parents=True)
    reference.write_text("* the kit reference's inverter, extracted with parasitics = \"c\"\n")
    folder = standin_kit / "build" / "studies" / "kit_compare" / "extracted"
    gates = studies.extract_kit_gates("rc", folder)

    # the kit reference's netlist stays, and no other is left beside it
    print(f"kit gates in {gates[0].parent}")
    assert reference.read_text() == "* the kit reference's inverter, extracted with parasitics = \"c\"\n"
    assert not (reference.parent / "sky130_fd_sc_hd__nand4_1.spice").exists()
    assert gates == [folder / f"{gate}.spice" for gate in studies.KIT_GATES]
    assert all(gate.read_text().startswith("* sky130_fd_sc_hd__") for gate in gates)
    configuration = (folder / "kit_compare.toml").read_text()
    assert 'kind = "models"' in configuration and 'kit = "sky130hd"' in configuration
    assert 'parasitics = "rc"' in configuration


def test_kit_compare_fails_without_a_kit_netlist(standin_kit, monkeypatch):
    build = standin_kit / "build"

    def partial_extract(configuration, cells):
        (build / "extracted").mkdir(parents=True, exist_ok=True)
        (build / "extracted" / f"{cells[0]}.spice").write_text(standin_gate(cells[0]))

    monkeypatch.setattr(layout, "run_extract", partial_extract)
    netlist = decoder_from_gates(standin_kit / "decoder.spice", "1.5k")
    with pytest.raises(config.ConfigError, match="sky130_fd_sc_hd__inv_1.spice was not written") as caught:
        studies.kit_compare(netlist, 2)
    print(caught.value)
    assert not list((build / "extracted").iterdir())
    assert not (build / "studies" / "kit_compare.txt").exists()


def test_kit_compare_fails_on_kit_gates_without_resistors(standin_kit, monkeypatch):
    build = standin_kit / "build"

    def plain_extract(configuration, cells):
        (build / "extracted").mkdir(parents=True, exist_ok=True)
        for cell in cells:
            (build / "extracted" / f"{cell}.spice").write_text(standin_gate(cell, wired=False))

    monkeypatch.setattr(layout, "run_extract", plain_extract)
    netlist = decoder_from_gates(standin_kit / "decoder.spice", "1.5k")
    with pytest.raises(studies.StudyError, match="0 resistors in .subckt sky130_fd_sc_hd__nand4_1") as caught:
        studies.kit_compare(netlist, 2)
    print(caught.value)


def test_kit_compare_refuses_a_decoder_without_resistors(standin_kit):
    netlist = decoder_from_gates(standin_kit / "decoder.spice", "1.5k", wire=None)
    with pytest.raises(studies.StudyError, match=r"0 resistors in \.subckt tc_bdec3_1, where the comparison runs "
                                                 r"on netlists extracted with parasitics = \"rc\"") as caught:
        studies.kit_compare(netlist, 2)
    print(caught.value)
    assert not (standin_kit / "build" / "studies" / "kit_compare" / "extracted").exists()


def test_kit_compare_fails_without_the_decoder_in_the_library(standin_kit, monkeypatch):
    root = standin_kit / "root"
    (root / "signoff").mkdir(parents=True)
    for name in ("tallycheck.toml", "tallycheck.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, root / "signoff")
    configuration = root / "signoff" / "tallycheck.toml"
    configuration.write_text(configuration.read_text().replace('"tc_bdec3_1", ', ""))
    monkeypatch.setenv("TALLYCHECK_ROOT", str(root))
    with pytest.raises(studies.StudyError, match="tc_bdec3_1 is not a listed cell") as caught:
        studies.library_parasitics()
    print(caught.value)


@pytest.mark.parametrize("wired, parasitics, passes", [
    (True, "rc", True), (False, "rc", False), (True, "c", False), (False, "c", True),
])
def test_like_netlists_only(tmp_path, wired, parasitics, passes):
    netlist = tmp_path / "inv.spice"
    netlist.write_text(standin_gate("sky130_fd_sc_hd__inv_1", wired))
    if passes:
        studies.check_parasitics(netlist, "sky130_fd_sc_hd__inv_1", parasitics)
        return
    with pytest.raises(studies.StudyError, match="resistors in .subckt sky130_fd_sc_hd__inv_1") as caught:
        studies.check_parasitics(netlist, "sky130_fd_sc_hd__inv_1", parasitics)
    print(caught.value)


def test_hold_sweep_on_stand_ins(standin_kit):
    netlist = standin_kit / "decoder.spice"
    netlist.write_text(stand_in({(2, 3): 0.050}))
    table = studies.hold_sweep(netlist, 2)
    text = table.read_text()
    assert text.count(" pass") == 16
    assert re.search(r"^ss +100 +1\.60 +50 +2 +3  pass$", text, re.MULTILINE)


def test_hold_sweep_fails_over_the_limit(standin_kit):
    # D3 droops by 1 mV a degree from -50 C, so every 100 C point is over 100 mV
    netlist = standin_kit / "decoder.spice"
    netlist.write_text(stand_in({(2, 3): "0.001 * (temper + 50)"}))
    with pytest.raises(pending.PendingError, match="study:hold_sweep:droop is missed and not in") as caught:
        studies.hold_sweep(netlist, 2)
    print(caught.value)
    assert str(caught.value).count("100C") == 6
    assert str(caught.value).count("over 100 mV") == 6
    text = (standin_kit / "build" / "studies" / "hold_sweep.txt").read_text()
    assert text.count("over 100 mV") == 6


def test_hold_sweep_prints_listed_misses(standin_kit, capsys):
    (standin_kit / "pending").write_text("study:hold_sweep:droop   stand-in row\n")
    netlist = standin_kit / "decoder.spice"
    netlist.write_text(stand_in({(2, 3): "0.001 * (temper + 50)"}))
    studies.hold_sweep(netlist, 2)
    printed = capsys.readouterr().out
    assert printed.count("listed miss study:hold_sweep:droop: ") == 6
    assert "listed miss study:hold_sweep:droop: tt_100C_1v80: droop 150 mV, over 100 mV" in printed


@pytest.mark.parametrize("droop, passes", [(0.0995, True), (0.1005, False)])
def test_hold_sweep_limit(standin_kit, droop, passes):
    netlist = standin_kit / "decoder.spice"
    netlist.write_text(stand_in({(4, 2): droop}))
    if passes:
        table = studies.hold_sweep(netlist, 2)
        assert table.read_text().count(" pass") == 16
        return
    with pytest.raises(pending.PendingError, match="study:hold_sweep:droop is missed and not in") as caught:
        studies.hold_sweep(netlist, 2)
    print(caught.value)
    assert str(caught.value).count("100.5 mV") == 16


def test_hold_sweep_fails_when_not_settled(standin_kit):
    netlist = standin_kit / "decoder.spice"
    netlist.write_text(stand_in({(5, 3): "0.005 * log10(1 + time / 1e-6)"}))
    with pytest.raises(pending.PendingError, match="study:hold_sweep:not_run is missed and not in") as caught:
        studies.hold_sweep(netlist, 2)
    assert "tt_n40C_1v80: ngspice reported" in str(caught.value)
    print(caught.value)
    text = (standin_kit / "build" / "studies" / "hold_sweep.txt").read_text()
    assert text.count("failed: ngspice reported") == 16


@pytest.mark.parametrize("command", ["kit-compare", "hold-sweep"])
def test_commands_fail_without_the_kit(tmp_path, monkeypatch, capsys, command):
    netlist = decoder_from_gates(tmp_path / "decoder.spice")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with project_build(tmp_path / "build"):
        assert cli.main([command, "--netlist", str(netlist)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "not found" in error and "nokit" in error


@pytest.mark.parametrize("command", ["kit-compare", "hold-sweep", "stuck-on"])
def test_commands_fail_without_the_netlist(tmp_path, capsys, command):
    with project_build(tmp_path / "build"):
        assert cli.main([command]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "tc_bdec3_1.spice: netlist not found" in error


def test_loads_are_read_from_the_kit_deck(tmp_path):
    loads = studies.deck_loads(ROOT / studies.KIT_DECK)
    print(f"loads of the kit deck: {loads}")
    assert loads == {"even": [20.0] * 8, "lines": [16.5, 16.5, 29.5, 42.5, 55.5, 68.5, 81.5, 94.5]}

    # a line load left out, and one that differs between the designs
    deck = tmp_path / "decoder_kit.sp"
    for old, new in (("alter cdut7 94.5f\n", ""), ("alter ckit3 42.5f", "alter ckit3 43f")):
        deck.write_text((ROOT / studies.KIT_DECK).read_text().replace(old, new))
        with pytest.raises(studies.StudyError, match="alter lines do not set one load"):
            studies.deck_loads(deck)


# decoder alone at set line loads

LINE_LOADS = [16.5, 16.5, 29.5, 42.5, 55.5, 68.5, 81.5, 94.5]
LOAD_VECTORS = ["time", "v(r0)", "v(r1)", "v(r2)", "v(rcp)", "v(cp_dut)"] + [f"v(d{line}_dut)" for line in range(8)] \
    + ["i(vdut)", "i(vdrvdut)"]
START, SETUP, LOW, RAMP, DRIVER = 1e-9, 3e-9, 9e-9, 50e-12, 0.2e-9


def hand_figures(process):
    """Delay and precharge time of each line in s, set by hand, twice as long at ss."""
    scale = 2 if process == "ss" else 1
    return ([scale * (300 + 50 * line) * 1e-12 for line in range(8)],
            [scale * (400 + 20 * line) * 1e-12 for line in range(8)])


def synthetic_run(delays, precharges, vdd, high):
    """decoder_load.sp's vectors as a piecewise-linear run in which each selected line falls and
    precharges at the set times from CP at the pin, written out at the corners of the waves only."""
    slot = SETUP + high + LOW
    stop = START + 8 * slot
    points = {name: [(0.0, 0.0)] for name in LOAD_VECTORS[1:]}
    points["v(rcp)"] = [(0.0, vdd)]
    for line in range(8):
        points[f"v(d{line}_dut)"] = [(0.0, vdd)]
    for code in range(8):
        begin = START + code * slot

        # change C, whose drivers invert the ramps
        for bit in range(3):
            level = vdd * (1 - (code >> bit) % 2)
            points[f"v(r{bit})"] += [(begin, points[f"v(r{bit})"][-1][1]), (begin + RAMP, level)]

        # raise and drop CP behind its driver
        rise, fall = begin + SETUP, begin + SETUP + high
        points["v(rcp)"] += [(rise, vdd), (rise + RAMP, 0.0), (fall, 0.0), (fall + RAMP, vdd)]
        points["v(cp_dut)"] += [(rise + DRIVER, 0.0), (rise + DRIVER + 2 * RAMP, vdd),
                                (fall + DRIVER, vdd), (fall + DRIVER + 2 * RAMP, 0.0)]

        # fall and precharge the selected line
        line = 7 - code
        middle = rise + DRIVER + RAMP + delays[line]
        pin_fall = fall + DRIVER + RAMP
        points[f"v(d{line}_dut)"] += [(middle - RAMP, vdd), (middle + RAMP, 0.0), (pin_fall, 0.0),
                                      (pin_fall + precharges[line] / 0.9, vdd)]
    time = np.unique([moment for wave in points.values() for moment, _ in wave] + [stop])
    columns = [time] + [np.interp(time, *zip(*points[name])) for name in LOAD_VECTORS[1:]]
    rows = [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    return "\n".join([" ".join(LOAD_VECTORS)] + rows) + "\n"


def corner_of(text):
    """Process, temperature and supply of a composed deck."""
    process = re.search(r"^\.lib \S+ (\w+)$", text, re.MULTILINE)[1]
    temp = int(re.search(r"^\.temp (\S+)$", text, re.MULTILINE)[1])
    vdd = float(re.search(r"^\.param vdd=(\S+)$", text, re.MULTILINE)[1])
    return process, temp, vdd


@pytest.fixture
def fake_ngspice(standin_kit, monkeypatch):
    """A runner that writes what the test asks for in place of ngspice, and the decks it was given."""
    decks = standin_kit / "decks"
    decks.mkdir()
    monkeypatch.setattr(studies, "run_ngspice", lambda text, folder, init, timeout: _fake_run(text, folder, decks))
    return decks


def _fake_run(text, folder, decks):
    process, temp, vdd = corner_of(text)
    (decks / f"{process}.sp").write_text(text)
    folder.mkdir(parents=True, exist_ok=True)
    output = (decks / "output").read_text() if (decks / "output").is_file() else "synthetic"
    if output == "synthetic":
        high = float(re.search(r"^\.param high=(\S+)n$", text, re.MULTILINE)[1]) * 1e-9
        (folder / "loads.txt").write_text(synthetic_run(*hand_figures(process), vdd, high))
    elif output != "none":
        (folder / "loads.txt").write_text(output)
    return ""


@pytest.mark.parametrize("high", [8.0, 20])
def test_decoder_delays_on_synthetic_runs(standin_kit, fake_ngspice, high):
    netlist = decoder_from_gates(standin_kit / "decoder.spice")
    results = studies.decoder_delays(LINE_LOADS, netlist=netlist, workers=2, cp_high_ns=high)
    assert list(results) == list(studies.KIT_CORNERS)
    for process, temp, vdd in studies.KIT_CORNERS:
        delays, precharges = hand_figures(process)
        found = results[(process, temp, vdd)]
        print(f"{process}: delays {[round(value * 1e12, 3) for value in found['delay']]} ps, "
              f"precharge {[round(value * 1e12, 3) for value in found['precharge']]} ps")
        assert found["delay"] == pytest.approx(delays, abs=1e-15)
        assert found["precharge"] == pytest.approx(precharges, abs=1e-15)

    # the loads and CP high time reach the deck, with the decoder, the driver and the bench's step
    text = (fake_ngspice / "ss.sp").read_text()
    assert text.splitlines()[0] == (ROOT / studies.LOAD_DECK).read_text().splitlines()[0]
    assert f".param high={high:g}n" in text
    assert ".param load0=16.5f" in text and ".param load7=94.5f" in text
    assert f".include {netlist.resolve()}" in text
    assert re.search(r"^\.include \S+/studies/decoder_load/extracted/sky130_fd_sc_hd__inv_1\.spice$", text,
                     re.MULTILINE)
    assert "tran 1p $&stop 0 25p" in text
    assert "xkit" not in text and "\nop\n" not in text


def test_decoder_load_table(standin_kit, fake_ngspice, capsys):
    netlist = decoder_from_gates(standin_kit / "decoder.spice")
    loads = ",".join(f"{load:g}" for load in LINE_LOADS)
    assert cli.main(["decoder-load", "--loads", loads, "--netlist", str(netlist), "--workers", "2"]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert re.search(r"^D7 +94\.5 +650\.0 +540\.0 +1300\.0 +1080\.0$", printed, re.MULTILINE)
    assert re.search(r"^worst +650\.0 +540\.0 +1300\.0 +1080\.0$", printed, re.MULTILINE)


@pytest.mark.parametrize("loads, message", [
    (LINE_LOADS[:7], "7 line loads"),
    (LINE_LOADS + [20.0], "9 line loads"),
    ([], "0 line loads"),
    (LINE_LOADS[:7] + [0], "load of D7 is 0"),
    ([-16.5] + LINE_LOADS[1:], "load of D0 is -16.5"),
    (LINE_LOADS[:3] + [float("nan")] + LINE_LOADS[4:], "load of D3 is nan"),
    (LINE_LOADS[:3] + [float("inf")] + LINE_LOADS[4:], "load of D3 is inf"),
    (["16.5"] * 8, "load of D0 is '16.5'"),
    ([True] * 8, "load of D0 is True"),
    ("16.5,16.5,29.5,42.5,55.5,68.5,81.5,94.5", "not a list of 8 numbers"),
    (None, "not a list of 8 numbers"),
])
def test_decoder_delays_refuse_bad_loads(fake_ngspice, loads, message):
    with pytest.raises(studies.StudyError, match=re.escape(message)) as caught:
        studies.decoder_delays(loads, workers=1)
    print(caught.value)
    assert not list(fake_ngspice.iterdir())


@pytest.mark.parametrize("high", [0, -8, float("nan"), "8"])
def test_decoder_delays_refuse_a_bad_cp_high_time(fake_ngspice, high):
    with pytest.raises(studies.StudyError, match="CP high time") as caught:
        studies.decoder_delays(LINE_LOADS, workers=1, cp_high_ns=high)
    print(caught.value)


def test_decoder_load_command_refuses_bad_loads(capsys):
    assert cli.main(["decoder-load", "--loads", "16.5,16.5,29.5"]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "3 line loads, where D0 to D7 take 8" in error
    with pytest.raises(SystemExit):
        cli.main(["decoder-load", "--loads", "16.5,fast,29.5"])
    assert "not numbers in fF" in capsys.readouterr().err


@pytest.mark.parametrize("output, message", [
    ("none", "loads.txt: not found"),
    ("", "loads.txt: empty"),
    (" ".join(LOAD_VECTORS) + "\n", "loads.txt: no data rows"),
    (" ".join(LOAD_VECTORS) + "\n0 1.8 0\n", "line 2 has 3 values for 16 vectors"),
    (" ".join(LOAD_VECTORS) + "\n" + " ".join(["0"] * 15 + ["x"]) + "\n", "line 2 holds 'x', not a number"),
    (" ".join(LOAD_VECTORS[:-1]) + "\n" + " ".join(["0"] * 15) + "\n1e-9 " + " ".join(["0"] * 14) + "\n",
     "no vector i(vdrvdut)"),
    (" ".join(LOAD_VECTORS) + "\n" + " ".join(["0"] * 16) + "\n1e-9 " + " ".join(["0"] * 15) + "\n",
     "0 C changes, 0 CP rises and 0 CP falls"),
])
def test_decoder_delays_fail_on_a_bad_run(standin_kit, fake_ngspice, output, message):
    (fake_ngspice / "output").write_text(output)
    netlist = decoder_from_gates(standin_kit / "decoder.spice")
    with pytest.raises(studies.StudyError, match="decoder-load could not measure every figure") as caught:
        studies.decoder_delays(LINE_LOADS, netlist=netlist, workers=2)
    print(caught.value)
    assert str(caught.value).count(message) == 2


def test_decoder_delays_fail_on_a_truncated_run(standin_kit, fake_ngspice):
    text = synthetic_run(*hand_figures("tt"), VDD, 8e-9)
    (fake_ngspice / "output").write_text(text[:len(text) // 2].rsplit("\n", 1)[0] + "\n")
    netlist = decoder_from_gates(standin_kit / "decoder.spice")
    with pytest.raises(studies.StudyError, match="decoder-load could not measure every figure") as caught:
        studies.decoder_delays(LINE_LOADS, netlist=netlist, workers=2)
    print(caught.value)
    assert "where 8 of each were driven" in str(caught.value)


def test_decoder_delays_agree_with_kit_compare(standin_kit):
    # run the kit comparison and the decoder alone on the stand-ins, at the kit deck's line loads
    netlist = decoder_from_gates(standin_kit / "decoder.spice", "1.5k")
    studies.kit_compare(netlist, 2)
    loads = studies.deck_loads(ROOT / studies.KIT_DECK)["lines"]

    # The stand-in decoder is built from nand4_1, which decoder-load does not extract, so give it its own.
    alone = standin_kit / "decoder_alone.spice"
    alone.write_text(netlist.read_text() + standin_gate("sky130_fd_sc_hd__nand4_1"))
    results = studies.decoder_delays(loads, netlist=alone, workers=2)
    for point in studies.KIT_CORNERS:
        folder = standin_kit / "build" / "studies" / "kit_compare" / studies.corner_name(*point)
        figures = studies.switching_figures(measure.read_wrdata(folder / "lines.txt"), "dut", studies.CELL, point[2])
        for code in range(8):
            line = 7 - code
            print(f"{studies.corner_name(*point)} D{line}: delay {results[point]['delay'][line] * 1e12:.2f} "
                  f"against {figures['pin_rise_delay'][code] * 1e12:.2f} ps, precharge "
                  f"{results[point]['precharge'][line] * 1e12:.2f} against {figures['precharge'][code] * 1e12:.2f} ps")
            assert results[point]["delay"][line] == pytest.approx(figures["pin_rise_delay"][code], abs=1e-12)
            assert results[point]["precharge"][line] == pytest.approx(figures["precharge"][code], abs=1e-12)

    # D7 pulls up 94.5 fF and its own 2 fF through 1.5 kOhm, so it reaches 90% in 2.3 RC
    assert results[studies.KIT_CORNERS[0]]["precharge"][7] == pytest.approx(2.303 * 1.5e3 * 96.5e-15, rel=0.1)
