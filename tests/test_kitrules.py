# ----------------------------------------------------------------------------
# test_kitrules.py -- LU.b and wide-metal spacing on known layouts
# ----------------------------------------------------------------------------

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from cases import kitrules_layouts as cases
from keiva import kitrules
from keiva.kitrules import KitRuleError

ROOT = Path(__file__).resolve().parents[1]
KLAYOUT_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech"


def finding(tmp_path, boxes, rule, base=True):
    path = cases.write(tmp_path / "probe.gds", boxes, base=base)
    _, findings = kitrules.check(path)
    return next(item for item in findings if item.rule == rule)


# ----------------------------------------------------------------------------
# Table against the kit
# ----------------------------------------------------------------------------

def test_rule_values_are_the_kit_values():
    values = json.loads((KLAYOUT_TECH / "drc/rule_decks/sg13g2_tech_default.json").read_text())["drc_rules"]
    assert kitrules.LU_B_REACH == values["LU_b"]
    for rule, _, width, run, space in kitrules.WIDE_RULES:
        key = re.sub(r"^M[2-5]\.", "Mn.", rule).replace(".", "_")
        assert (width, run, space) == (values[f"{key}_w"], values[f"{key}_cr"], values[key]), rule


def test_layer_numbers_are_the_kit_numbers():
    text = (KLAYOUT_TECH / "sg13g2.lyp").read_text()
    kit = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>(.*?)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)</source>", block)
        if name and source:
            kit[name.group(1)] = (int(source.group(1)), int(source.group(2)))
    for name, numbers in kitrules.LAYERS.items():
        full = name if "." in name else f"{name}.drawing"
        assert kit[full] == numbers, name


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

def test_nplus_15um_from_tie_passes(tmp_path):
    result = finding(tmp_path, cases.nplus_at([15.0]), "LU.b")
    assert (result.violations, result.worst) == (0, pytest.approx(15.0, abs=1e-3))


def test_nplus_25um_from_tie_fails(tmp_path):
    result = finding(tmp_path, cases.nplus_at([25.0]), "LU.b")
    assert (result.violations, result.worst) == (1, pytest.approx(25.0, abs=1e-3))


def test_nplus_just_past_reach_fails(tmp_path):
    assert finding(tmp_path, cases.nplus_at([20.01]), "LU.b").violations == 1
    assert finding(tmp_path, cases.nplus_at([19.99]), "LU.b").violations == 0


def test_every_part_of_nplus_counts(tmp_path):
    result = finding(tmp_path, cases.nplus_strip(5.0, 21.0), "LU.b")
    assert (result.violations, result.worst) == (1, pytest.approx(21.0, abs=1e-3))


def test_distance_is_euclidean(tmp_path):
    result = finding(tmp_path, cases.nplus_diagonal(14.0), "LU.b")
    assert (result.violations, result.worst) == (0, pytest.approx(14.0 * math.sqrt(2), abs=1e-3))
    assert finding(tmp_path, cases.nplus_diagonal(14.5), "LU.b").violations == 1


@pytest.mark.parametrize("distances", [[25.0, 30.0], [30.0, 25.0]])
def test_worst_of_two_is_order_free(tmp_path, distances):
    result = finding(tmp_path, cases.nplus_at(distances), "LU.b")
    assert (result.violations, result.worst) == (2, pytest.approx(30.0, abs=1e-3))


def test_tie_without_contact_is_no_tie(tmp_path):
    boxes = [("Activ", cases.TIE), ("pSD", cases.TIE), ("Activ", (3.0, 0.5, 4.0, 1.5)),
             ("Metal1", (-40.0, -40.0, -39.84, -39.0))]
    result = finding(tmp_path, boxes, "LU.b", base=False)
    assert (result.violations, result.worst) == (1, math.inf)
    assert "no contacted substrate tie" in result.note


def test_tie_inside_nwell_is_no_tie(tmp_path):
    result = finding(tmp_path, [("NWell", (-1.0, -1.0, 2.5, 3.0))], "LU.b")
    assert (result.violations, result.worst) == (1, math.inf)


def test_nplus_inside_nwell_is_not_measured(tmp_path):
    boxes = [("Activ", (0.0, 0.0, 1.0, 1.0)), ("NWell", (-1.0, -1.0, 2.0, 2.0)),
             ("Metal1", (0.0, 0.0, 0.16, 1.0))]
    result = finding(tmp_path, boxes, "LU.b", base=False)
    assert (result.violations, result.worst, result.note) == (0, None, "no N+ outside NWell")


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

def test_metal1_space_just_above_passes(tmp_path):
    result = finding(tmp_path, cases.wide_line("Metal1", 0.5, 5.0, [0.23], 2.0), "M1.e")
    assert (result.violations, result.worst) == (0, pytest.approx(0.23))


def test_metal1_space_just_below_fails(tmp_path):
    result = finding(tmp_path, cases.wide_line("Metal1", 0.5, 5.0, [0.21], 2.0), "M1.e")
    assert (result.violations, result.worst) == (1, pytest.approx(0.21))


def test_metal1_half_space_fails(tmp_path):
    result = finding(tmp_path, cases.wide_line("Metal1", 0.5, 5.0, [0.11], 2.0), "M1.e")
    assert (result.violations, result.worst) == (1, pytest.approx(0.11))


def test_metal1_short_run_is_exempt(tmp_path):
    assert finding(tmp_path, cases.wide_line("Metal1", 0.5, 5.0, [0.2], 0.99), "M1.e").violations == 0
    assert finding(tmp_path, cases.wide_line("Metal1", 0.5, 5.0, [0.2], 1.01), "M1.e").violations == 1


def test_metal1_line_of_rule_width_is_not_wide(tmp_path):
    assert finding(tmp_path, cases.wide_line("Metal1", 0.30, 5.0, [0.2], 2.0), "M1.e").violations == 0
    assert finding(tmp_path, cases.wide_line("Metal1", 0.31, 5.0, [0.2], 2.0), "M1.e").violations == 1


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
def test_metaln_wide_space(tmp_path, layer):
    rule = f"M{layer[-1]}.e"
    assert finding(tmp_path, cases.wide_line(layer, 0.5, 5.0, [0.25], 2.0), rule).violations == 0
    assert finding(tmp_path, cases.wide_line(layer, 0.5, 5.0, [0.23], 2.0), rule).violations == 1
    assert finding(tmp_path, cases.wide_line(layer, 0.5, 5.0, [0.22], 0.99), rule).violations == 0


def test_two_wide_lines_face_each_other(tmp_path):
    result = finding(tmp_path, cases.wide_pair("Metal2", 1.0, 5.0, 0.22), "M2.e")
    assert result.violations >= 1
    assert result.worst == pytest.approx(0.22)


@pytest.mark.parametrize("layer", ["Metal1", "Metal3"])
def test_very_wide_space(tmp_path, layer):
    rule = f"M{layer[-1]}.f"
    result = finding(tmp_path, cases.wide_line(layer, 10.5, 20.0, [0.61], 12.0), rule)
    assert (result.violations, result.worst) == (0, pytest.approx(0.61))
    result = finding(tmp_path, cases.wide_line(layer, 10.5, 20.0, [0.59], 12.0), rule)
    assert (result.violations, result.worst) == (1, pytest.approx(0.59))
    assert finding(tmp_path, cases.wide_line(layer, 10.5, 20.0, [0.5], 9.9), rule).violations == 0
    assert finding(tmp_path, cases.wide_line(layer, 9.9, 20.0, [0.5], 12.0), rule).violations == 0


def test_topmetal2_wide_space(tmp_path):
    assert finding(tmp_path, cases.wide_line("TopMetal2", 6.0, 60.0, [5.1], 55.0), "TM2.bR").violations == 0
    assert finding(tmp_path, cases.wide_line("TopMetal2", 6.0, 60.0, [4.9], 55.0), "TM2.bR").violations == 1
    assert finding(tmp_path, cases.wide_line("TopMetal2", 6.0, 60.0, [4.0], 49.0), "TM2.bR").violations == 0


def test_topmetal2_inside_ind_is_not_wide(tmp_path):
    boxes = cases.wide_line("TopMetal2", 6.0, 60.0, [4.0], 55.0) + [("IND", (99.0, -1.0, 107.0, 61.0))]
    assert finding(tmp_path, boxes, "TM2.bR").violations == 0


@pytest.mark.parametrize("spaces", [[0.15, 0.2], [0.2, 0.15]])
def test_worst_space_is_order_free(tmp_path, spaces):
    result = finding(tmp_path, cases.wide_line("Metal1", 0.5, 5.0, spaces, 2.0), "M1.e")
    assert (result.violations, result.worst) == (2, pytest.approx(0.15))


def test_no_wide_line_is_said(tmp_path):
    result = finding(tmp_path, [], "M3.e")
    assert (result.violations, result.worst) == (0, None)
    assert result.note == "no Metal3 line wider than 0.39 um"


# ----------------------------------------------------------------------------
# Files and command line
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(KitRuleError, match="no such file"):
        kitrules.check(tmp_path / "absent.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout\n" * 20)
    with pytest.raises(KitRuleError, match="not a readable layout"):
        kitrules.check(path)


def test_truncated_file_fails(tmp_path):
    whole = cases.write(tmp_path / "whole.gds", cases.nplus_at([5.0])).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(KitRuleError, match="not a readable layout"):
        kitrules.check(path)


def test_file_without_cell_fails(tmp_path):
    path = tmp_path / "empty.gds"
    cases.kdb.Layout().write(str(path))
    with pytest.raises(KitRuleError, match="no top cell"):
        kitrules.check(path)


def test_cell_without_devices_fails(tmp_path):
    path = cases.write(tmp_path / "bare.gds", [("Metal1", (0.0, 0.0, 1.0, 1.0))], base=False)
    with pytest.raises(KitRuleError, match="holds no Activ"):
        kitrules.check(path)


def test_report_lines_and_status(tmp_path, capsys):
    clean = cases.write(tmp_path / "clean.gds", cases.nplus_at([15.0]), cell="clean")
    faulty = cases.write(tmp_path / "faulty.gds", cases.wide_line("Metal1", 0.5, 5.0, [0.11], 2.0),
                         cell="faulty")
    assert kitrules.main([str(clean)]) == 0
    assert kitrules.main([str(clean), str(faulty)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert "clean LU.b violations=0 worst=15.000" in lines
    assert "faulty M1.e violations=1 worst=0.110" in lines
    rules = [line.split()[1] for line in lines if line.startswith("clean ")]
    assert rules == (["LU.b"] + [rule for rule, *_ in kitrules.WIDE_RULES]) * 2


def test_command_fails_on_unreadable_input(tmp_path):
    clean = cases.write(tmp_path / "clean.gds", cases.nplus_at([15.0]))
    run = subprocess.run([sys.executable, "-m", "keiva.kitrules", str(clean), str(tmp_path / "absent.gds")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 2
    assert "absent.gds: no such file" in run.stderr
    assert "probe LU.b violations=0 worst=15.000" in run.stdout
