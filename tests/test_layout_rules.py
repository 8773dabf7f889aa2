"""Layout rule measurements."""

import json
import math
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

from lulsar import layout_rules
from lulsar.layout_rules import LayoutRuleError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "layout_rules.py")

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
TOPMETAL2 = (134, 0)

FIGURE = re.compile(r"^(\w+) = (\S+)$")
TOLERANCE_UM = 0.004


def box(x1, y1, x2, y2):
    return db.DBox(x1, y1, x2, y2)


def tap(x1, y1, x2, y2, contact=True):
    """Return the shapes of a p+ substrate tie."""
    shapes = {ACTIV: [box(x1, y1, x2, y2)],
              PSD: [box(x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]}
    if contact:
        x, y = (x1 + x2) / 2, (y1 + y2) / 2
        shapes[CONT] = [box(x - 0.08, y - 0.08, x + 0.08, y + 0.08)]
    return shapes


def merge(*groups):
    shapes = {}
    for group in groups:
        for layer, boxes in group.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


def rail():
    """Return a narrow Metal1 line, so the layer is present."""
    return {METAL1: [box(-40, -40, -30, -39.8)]}


def draw(path, shapes, cell_name="dut", child=None):
    """Write a GDS with shapes in um, child shapes in an instance."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)
    groups = [(top, shapes)]
    if child:
        sub = layout.create_cell(f"{cell_name}_child")
        top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(5.0, 0.0)))
        groups.append((sub, child))
    for cell, group in groups:
        for (layer, datatype), boxes in group.items():
            index = layout.layer(layer, datatype)
            for item in boxes:
                cell.shapes(index).insert(item)
    layout.write(str(path))
    return str(path)


def figures(lines):
    values = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def run_module(*args):
    return subprocess.run(
        [sys.executable, "-m", "lulsar.layout_rules", *map(str, args)],
        cwd=ROOT, capture_output=True, text=True, timeout=120)


# LU.b tie distance

def test_tie_distance_straight(tmp_path):
    shapes = merge(rail(), tap(0, 0, 1, 1), {ACTIV: [box(26, 0, 27, 1)]})
    value = layout_rules.tie_distance_um(draw(tmp_path / "a.gds", shapes),
                                         "dut")
    print(f"N+ 25 um beside a tap: {value:.3f} um, expected 26.000")
    assert value == pytest.approx(26.0, abs=TOLERANCE_UM)


def test_tie_distance_mirrored(tmp_path):
    shapes = merge(rail(), tap(26, 0, 27, 1), {ACTIV: [box(0, 0, 1, 1)]})
    value = layout_rules.tie_distance_um(draw(tmp_path / "a.gds", shapes),
                                         "dut")
    print(f"tap 25 um beside N+: {value:.3f} um, expected 26.000")
    assert value == pytest.approx(26.0, abs=TOLERANCE_UM)


def test_tie_distance_diagonal_is_euclidean(tmp_path):
    shapes = merge(rail(), tap(0, 0, 1, 1), {ACTIV: [box(11, 11, 12, 12)]})
    value = layout_rules.tie_distance_um(draw(tmp_path / "a.gds", shapes),
                                         "dut")
    expected = math.hypot(11, 11)
    print(f"N+ on the diagonal: {value:.3f} um, expected {expected:.3f}")
    assert value == pytest.approx(expected, abs=TOLERANCE_UM)


def test_tie_distance_takes_farthest_part(tmp_path):
    shapes = merge(rail(), tap(-1, 0, 0, 1), tap(40, 0, 41, 1),
                   {ACTIV: [box(0.5, 0, 39.5, 1)]})
    value = layout_rules.tie_distance_um(draw(tmp_path / "a.gds", shapes),
                                         "dut")
    print(f"N+ between two taps 40 um apart: {value:.3f} um, expected 20.000")
    assert value == pytest.approx(20.0, abs=TOLERANCE_UM)


def test_tie_distance_nearest_tap_wins(tmp_path):
    shapes = merge(rail(), tap(0, 0, 1, 1), tap(20, 0, 21, 1),
                   {ACTIV: [box(14, 0, 15, 1)]})
    value = layout_rules.tie_distance_um(draw(tmp_path / "a.gds", shapes),
                                         "dut")
    print(f"N+ 5 um from the nearer tap: {value:.3f} um, expected 6.000")
    assert value == pytest.approx(6.0, abs=TOLERANCE_UM)


def test_tie_ring_around_nplus(tmp_path):
    sides = [(0, 0, 30, 1), (0, 29, 30, 30), (0, 0, 1, 30), (29, 0, 30, 30)]
    ring = merge(*[tap(*side) for side in sides])
    shapes = merge(rail(), ring, {ACTIV: [box(10, 10, 20, 20)]})
    value = layout_rules.tie_distance_um(draw(tmp_path / "a.gds", shapes),
                                         "dut")
    print(f"N+ inside a tap ring: {value:.3f} um, expected 14.000")
    assert value == pytest.approx(14.0, abs=TOLERANCE_UM)


def test_tie_in_instance(tmp_path):
    shapes = merge(rail(), {ACTIV: [box(26, 0, 27, 1)]})
    path = draw(tmp_path / "a.gds", shapes, child=tap(-5, 0, -4, 1))
    value = layout_rules.tie_distance_um(path, "dut")
    print(f"tap inside an instance: {value:.3f} um, expected 26.000")
    assert value == pytest.approx(26.0, abs=TOLERANCE_UM)


def test_tie_distance_ignores_well_and_blocks(tmp_path):
    far = {ACTIV: [box(40, 0, 41, 1), box(40, 10, 41, 11),
                   box(40, 20, 41, 21)],
           NWELL: [box(39, -1, 42, 2)],
           NSD_BLOCK: [box(39.5, 9.5, 41.5, 11.5)],
           PWELL_BLOCK: [box(39, 19, 42, 22)]}
    shapes = merge(rail(), tap(0, 0, 1, 1), {ACTIV: [box(3, 0, 4, 1)]}, far)
    value = layout_rules.tie_distance_um(draw(tmp_path / "a.gds", shapes),
                                         "dut")
    print(f"N+ in NWell, under nSD:block and PWell:block skipped: "
          f"{value:.3f} um, expected 3.000")
    assert value == pytest.approx(3.0, abs=TOLERANCE_UM)


def test_tie_needs_contact(tmp_path):
    shapes = merge(rail(), tap(0, 0, 1, 1), tap(9, 0, 10, 1, contact=False),
                   {ACTIV: [box(12, 0, 13, 1)]})
    result = layout_rules.tie_distance(draw(tmp_path / "a.gds", shapes),
                                       "dut")
    print(f"uncontacted tap beside N+: {result.distance_um:.3f} um, "
          f"notes {result.notes}")
    assert result.distance_um == pytest.approx(12.0, abs=TOLERANCE_UM)
    assert any("without a contact" in note for note in result.notes)


def test_no_nplus_is_zero_with_note(tmp_path):
    shapes = merge(rail(), tap(0, 0, 1, 1))
    path = draw(tmp_path / "a.gds", shapes)
    result = run_module(path, "dut")
    values = figures(result.stdout.splitlines())
    print(f"taps only: exit {result.returncode}, "
          f"tie_distance_um {values.get('tie_distance_um')}")
    assert result.returncode == 0
    assert values["tie_distance_um"] == 0.0
    assert "no N+ active outside NWell" in result.stdout


def test_nplus_without_tie_fails(tmp_path):
    shapes = merge(rail(), tap(9, 0, 10, 1, contact=False),
                   {ACTIV: [box(0, 0, 1, 1)]})
    path = draw(tmp_path / "a.gds", shapes)
    with pytest.raises(LayoutRuleError, match="no contacted substrate tie"):
        layout_rules.tie_distance(path, "dut")
    result = run_module(path, "dut")
    print(f"N+ without a tie: exit {result.returncode}, "
          f"{result.stderr.strip()}")
    assert result.returncode != 0
    assert "no contacted substrate tie" in result.stderr
    assert "tie_distance_um" not in figures(result.stdout.splitlines())


# Wide-line spaces

def metal_lines(layer, width, space, length=20.0, lower_width=None):
    lower_width = width if lower_width is None else lower_width
    return {layer: [box(0, 0, length, lower_width),
                    box(0, lower_width + space,
                        length, lower_width + space + width)]}


def space_of(tmp_path, shapes, metal="Metal2"):
    path = draw(tmp_path / "m.gds", merge(tap(-40, -40, -39, -39), shapes))
    results = {result.metal.name: result
               for result in layout_rules.wide_spaces(path, "dut")}
    return results.get(metal)


def test_two_wide_metal2_lines(tmp_path):
    shapes = merge(rail(), metal_lines(METAL2, 0.5, 0.20))
    result = space_of(tmp_path, shapes)
    print(f"two wide Metal2 lines at 0.20 um: space {result.space_um:.3f}, "
          f"margin {result.margin_um:.3f}, expected -0.040")
    assert result.rule.name == "M2.e"
    assert result.space_um == pytest.approx(0.20, abs=1e-6)
    assert result.margin_um == pytest.approx(-0.04, abs=1e-6)


def test_wide_line_drawn_second(tmp_path):
    shapes = merge(rail(), {METAL2: [box(0, 0.7, 20, 1.2),
                                     box(0, 0.3, 20, 0.5)]})
    result = space_of(tmp_path, shapes)
    print(f"wide Metal2 above a narrow one at 0.20 um: "
          f"margin {result.margin_um:.3f}, expected -0.040")
    assert result.margin_um == pytest.approx(-0.04, abs=1e-6)


def test_wide_line_below_narrow(tmp_path):
    shapes = merge(rail(), metal_lines(METAL2, 0.2, 0.26, lower_width=0.5))
    result = space_of(tmp_path, shapes)
    print(f"wide Metal2 below a narrow one at 0.26 um: "
          f"margin {result.margin_um:.3f}, expected +0.020")
    assert result.margin_um == pytest.approx(0.02, abs=1e-6)


def test_narrow_lines_are_not_wide(tmp_path):
    shapes = merge(rail(), metal_lines(METAL2, 0.39, 0.20))
    result = space_of(tmp_path, shapes)
    print(f"Metal2 lines 0.39 um wide at 0.20 um: notes {result.notes}")
    assert result.space_um is None and result.margin_um is None
    assert result.notes == ["Metal2 has no line wider than 0.39 um"]


def test_metal1_threshold_is_lower(tmp_path):
    shapes = merge(metal_lines(METAL1, 0.35, 0.20))
    result = space_of(tmp_path, shapes, "Metal1")
    print(f"Metal1 lines 0.35 um wide at 0.20 um: "
          f"margin {result.margin_um:.3f}, expected -0.020")
    assert result.rule.name == "M1.e"
    assert result.margin_um == pytest.approx(-0.02, abs=1e-6)


def test_short_run_is_not_counted(tmp_path):
    shapes = merge(rail(), {METAL2: [box(0, 0, 20, 0.5),
                                     box(5, 0.7, 6, 1.2),
                                     box(10, 0.9, 11.2, 1.4)]})
    result = space_of(tmp_path, shapes)
    print(f"runs of 1.0 and 1.2 um at 0.20 and 0.40 um: "
          f"space {result.space_um:.3f}, expected 0.400")
    assert result.space_um == pytest.approx(0.40, abs=1e-6)


def test_very_wide_lines(tmp_path):
    shapes = merge(rail(), metal_lines(METAL2, 12.0, 0.5, length=15.0))
    result = space_of(tmp_path, shapes)
    print(f"12 um Metal2 lines at 0.5 um over 15 um: rule {result.rule.name}, "
          f"margin {result.margin_um:.3f}, expected -0.100")
    assert result.rule.name == "M2.f"
    assert result.rule.space_um == 0.6
    assert result.margin_um == pytest.approx(-0.1, abs=1e-6)


def test_wide_line_without_neighbour(tmp_path):
    shapes = merge(rail(), {METAL2: [box(0, 0, 20, 2)]})
    result = space_of(tmp_path, shapes)
    print(f"lone wide Metal2 line: notes {result.notes}")
    assert result.margin_um is None
    assert "no Metal2 runs beside" in result.notes[0]


def test_far_neighbour_is_found(tmp_path):
    shapes = merge(rail(), metal_lines(METAL3, 1.0, 7.5))
    result = space_of(tmp_path, shapes, "Metal3")
    print(f"Metal3 lines 7.5 um apart: space {result.space_um:.3f}")
    assert result.space_um == pytest.approx(7.5, abs=1e-6)


def test_topmetal2_and_inductor(tmp_path):
    shapes = merge(rail(), metal_lines(TOPMETAL2, 6.0, 3.0, length=60.0))
    result = space_of(tmp_path, shapes, "TopMetal2")
    print(f"TopMetal2 6 um lines at 3 um over 60 um: "
          f"margin {result.margin_um:.3f}, expected -2.000")
    assert result.rule.name == "TM2.bR"
    assert result.margin_um == pytest.approx(-2.0, abs=1e-6)

    shapes[IND] = [box(-1, -1, 61, 20)]
    result = space_of(tmp_path, shapes, "TopMetal2")
    print(f"same lines under IND: notes {result.notes}")
    assert result.margin_um is None


def test_report_figures_per_metal(tmp_path):
    shapes = merge(tap(0, 0, 1, 1), {ACTIV: [box(4, 0, 5, 1)]},
                   metal_lines(METAL1, 0.5, 0.25),
                   metal_lines(METAL2, 0.2, 0.22),
                   metal_lines(METAL3, 0.5, 0.20))
    path = draw(tmp_path / "r.gds", shapes)
    result = run_module(path, "dut")
    lines = result.stdout.splitlines()
    values = figures(lines)
    print(f"report: exit {result.returncode}, {sorted(values)}")
    assert result.returncode == 0, result.stderr
    assert values["tie_distance_um"] == pytest.approx(4.0, abs=TOLERANCE_UM)
    assert values["metal1_wide_space_um"] == pytest.approx(0.25)
    assert values["metal1_wide_space_required_um"] == pytest.approx(0.22)
    assert values["metal1_wide_space_margin_um"] == pytest.approx(0.03)
    assert values["metal3_wide_space_margin_um"] == pytest.approx(-0.04)
    assert values["wide_space_margin_um"] == pytest.approx(-0.04)
    assert not any(name.startswith("metal2") for name in values)
    assert "note: Metal2 has no line wider than 0.39 um" in lines
    for line in lines:
        assert FIGURE.match(line) or line.startswith("note: "), line


def run_bench(tmp_path, *args, subcircuit="lulsar_comparator"):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f"* cells\n.subckt {subcircuit} VDD VSS\n.ends\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_NETLIST=str(netlist))
    return subprocess.run(
        [sys.executable, BENCH, *map(str, args)], cwd=ROOT,
        capture_output=True, text=True, timeout=120, env=environment)


def comparator_case(tmp_path):
    shapes = merge(tap(0, 0, 1, 1), {ACTIV: [box(26, 0, 27, 1)]},
                   metal_lines(METAL1, 0.5, 0.30))
    return draw(tmp_path / "c.gds", shapes, cell_name="lulsar_comparator")


def test_bench_with_override(tmp_path):
    result = run_bench(tmp_path, comparator_case(tmp_path))
    values = figures(result.stdout.splitlines())
    print(f"bench: exit {result.returncode}, {values}")
    assert result.returncode == 0, result.stderr
    assert values["tie_distance_um"] == pytest.approx(26.0, abs=TOLERANCE_UM)
    assert values["wide_space_margin_um"] == pytest.approx(0.08)


def test_bench_other_netlist(tmp_path):
    result = run_bench(tmp_path, comparator_case(tmp_path),
                       subcircuit="lulsar_cdac")
    print(f"bench on another cell's netlist: exit {result.returncode}, "
          f"{result.stderr.strip()}")
    assert result.returncode != 0
    assert "holds no subcircuit lulsar_comparator" in result.stderr
    assert not figures(result.stdout.splitlines())


def test_bench_missing_layout(tmp_path):
    result = run_bench(tmp_path, tmp_path / "none.gds")
    print(f"bench without a layout: exit {result.returncode}, "
          f"{result.stderr.strip()}")
    assert result.returncode != 0
    assert "no layout file" in result.stderr
    assert not figures(result.stdout.splitlines())


# Failures

def check_refused(path, cell, message):
    with pytest.raises(LayoutRuleError, match=message):
        layout_rules.tie_distance(path, cell)
    with pytest.raises(LayoutRuleError, match=message):
        layout_rules.wide_spaces(path, cell)
    result = run_module(path, cell)
    print(f"{os.path.basename(str(path))} {cell}: exit {result.returncode}, "
          f"{result.stderr.strip()}")
    assert result.returncode != 0
    assert re.search(message, result.stderr)
    assert not figures(result.stdout.splitlines())


def test_missing_file(tmp_path):
    check_refused(tmp_path / "none.gds", "dut", "no layout file")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream \xff" * 10)
    check_refused(path, "dut", "cannot read")


def test_text_file(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("lulsar_comparator\n")
    check_refused(path, "dut", "cannot read")


def test_missing_cell(tmp_path):
    path = draw(tmp_path / "a.gds", merge(rail(), tap(0, 0, 1, 1)))
    check_refused(path, "lulsar_comparator", "no cell lulsar_comparator")


def test_missing_activ(tmp_path):
    path = draw(tmp_path / "a.gds", rail())
    check_refused(path, "dut", r"no Activ \(1/0\)")


def test_missing_metal1(tmp_path):
    path = draw(tmp_path / "a.gds", tap(0, 0, 1, 1))
    check_refused(path, "dut", r"no Metal1 \(8/0\)")


def test_other_kit_layers(tmp_path):
    nokit = {(101, 0): [box(0, 0, 1, 1)], (108, 0): [box(0, 0, 5, 0.5)]}
    path = draw(tmp_path / "nokit.gds", nokit)
    check_refused(path, "dut", "no Activ")


# Rule values

def test_rule_values_match_kit():
    pdk_root = os.environ.get("PDK_ROOT")
    deck = os.path.join(pdk_root or "", "ihp-sg13g2", "libs.tech", "klayout",
                        "tech", "drc", "rule_decks",
                        "sg13g2_tech_default.json")
    if not os.path.isfile(deck):
        pytest.skip("kit DRC rule values not installed")
    with open(deck) as handle:
        rules = json.load(handle)["drc_rules"]

    expected = {"M1": ("M1_e", "M1_f"), "Mn": ("Mn_e", "Mn_f"),
                "TM2": ("TM2_bR",)}
    metals = {metal.name: metal for metal in layout_rules.METALS}
    groups = {"M1": ["Metal1"], "Mn": [f"Metal{n}" for n in range(2, 6)],
              "TM2": ["TopMetal2"]}
    for group, keys in expected.items():
        for name in groups[group]:
            for rule, key in zip(metals[name].rules, keys):
                kit = (rules[f"{key}_w"], rules[f"{key}_cr"], rules[key])
                ours = (rule.width_um, rule.run_um, rule.space_um)
                print(f"{name} {rule.name}: ours {ours}, kit {kit}")
                assert ours == kit
    print(f"LU.b: ours {layout_rules.LATCHUP_TIE_UM}, kit {rules['LU_b']}")
    assert layout_rules.LATCHUP_TIE_UM == rules["LU_b"]
