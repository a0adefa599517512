import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULT = Path(__file__).parent / "faults" / "ota_ptap_far.patch"
LAYERS = {"activ": (1, 0), "psd": (14, 0), "nwell": (31, 0)}
WORST = re.compile(r"^(\S+): worst N\+ distance to a substrate tie (\d+\.\d\d) um, limit 20 um$")

spec = importlib.util.spec_from_file_location("latchup", ROOT / "layout" / "latchup.py")
latchup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(latchup)


def draw_ota(script, target):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must point at the kit to draw the ota"
    environment = dict(os.environ, OTA_GDS=str(target), KLAYOUT_PATH=f"{root}/ihp-sg13g2/libs.tech/klayout")
    done = subprocess.run(["klayout", "-zz", "-r", str(script)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, check=False, timeout=120)
    assert done.returncode == 0, done.stderr
    assert target.is_file(), done.stdout + done.stderr
    return target


def draw(path, name="cell", **layers):
    """A flat cell from boxes in um, each layer a list of (x1, y1, x2, y2)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, boxes in layers.items():
        index = layout.layer(*LAYERS[layer])
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tied(path, ties, nplus, name="cell", **layers):
    return draw(path, name, activ=ties + nplus, psd=ties, **layers)


def run(capsys, *arguments):
    status = latchup.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    worst = {}
    for line in captured.out.splitlines():
        match = WORST.match(line)
        assert match, line
        worst[match.group(1)] = float(match.group(2))
    return status, worst, captured.err


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw_ota(ROOT / "layout" / "ota.py", tmp_path_factory.mktemp("drawn") / "ota.gds")


@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    copy = tmp_path_factory.mktemp("patched")
    (copy / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "ota.py", copy / "layout" / "ota.py")
    done = subprocess.run(["patch", "-p1", "--forward", "-d", str(copy), "-i", str(FAULT)],
                          capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stdout + done.stderr
    return draw_ota(copy / "layout" / "ota.py", copy / "ota.gds")


# drawn ota

def test_drawn_ota_passes(capsys, drawn):
    status, worst, errors = run(capsys, f"ota={drawn}")
    assert status == 0, errors
    assert errors == ""
    assert 0 < worst["ota"] < 20


def test_ota_with_a_far_tie_row_fails_where_the_kit_rule_passes(capsys, patched):
    status, worst, errors = run(capsys, f"ota={patched}")
    assert status == 1
    assert 25 < worst["ota"] < 26
    problems = errors.splitlines()
    assert len(problems) == 1
    assert problems[0].startswith("latchup: ota: the N+ area ")
    assert "beyond 20 um in" in problems[0]
    assert problems[0].endswith("the kit LU.b misses it because the area touches the grown tie")


# known answers, ties at the origin

def test_straight_distance_and_the_part_beyond(tmp_path, capsys):
    gds = tied(tmp_path / "a.gds", [(0, 0, 2, 2)], [(0, 10, 2, 25)])
    status, worst, errors = run(capsys, f"cell={gds}")
    assert status == 1
    assert worst["cell"] == 23.0
    assert errors == ("latchup: cell: the N+ area (0.00, 10.00) to (2.00, 25.00) lies up to 23.00 um from a substrate tie, "
                      "beyond 20 um in (0.00, 22.00) to (2.00, 25.00), "
                      "and the kit LU.b misses it because the area touches the grown tie\n")


def test_diagonal_distance_is_euclidean(tmp_path, capsys):
    # 12 um in x and y alone, 18 um along the axes, hypot(6, 12) in the plane
    gds = tied(tmp_path / "a.gds", [(0, 0, 2, 2)], [(5, 10, 8, 14)])
    status, worst, errors = run(capsys, f"cell={gds}")
    assert status == 0, errors
    assert worst["cell"] == 13.42


@pytest.mark.parametrize("areas", [[(2, 4, 4, 10), (0, 14, 2, 19)], [(0, 14, 2, 19), (2, 4, 4, 10)]])
def test_worst_of_two_areas_in_either_order(tmp_path, capsys, areas):
    gds = tied(tmp_path / "a.gds", [(0, 0, 2, 2)], areas)
    status, worst, errors = run(capsys, f"cell={gds}")
    assert status == 0, errors
    assert worst["cell"] == 17.0


def test_area_wholly_beyond_is_flagged_by_the_kit_rule_too(tmp_path, capsys):
    gds = tied(tmp_path / "a.gds", [(0, 0, 2, 2)], [(0, 30, 2, 35)])
    status, worst, errors = run(capsys, f"cell={gds}")
    assert status == 1
    assert worst["cell"] == 33.0
    assert errors.endswith("beyond 20 um in (0.00, 30.00) to (2.00, 35.00), and the kit LU.b flags it too\n")


def test_area_inside_a_tie_ring_counts_from_the_ring(tmp_path, capsys):
    ring = [(0, 0, 60, 2), (0, 58, 60, 60), (0, 2, 2, 58), (58, 2, 60, 58)]
    gds = tied(tmp_path / "a.gds", ring, [(29, 29, 31, 31)])
    status, worst, errors = run(capsys, f"cell={gds}")
    assert status == 1
    assert worst["cell"] == 28.0
    assert "lies up to 28.00 um" in errors


def test_well_decides_what_is_n_plus_and_what_is_a_tie(tmp_path, capsys):
    # an ntap far off counts as no n+ area
    gds = draw(tmp_path / "a.gds", activ=[(0, 0, 2, 2), (0, 5, 2, 9), (0, 40, 2, 60)], psd=[(0, 0, 2, 2)],
               nwell=[(-1, 39, 3, 61)])
    status, worst, errors = run(capsys, f"cell={gds}")
    assert status == 0, errors
    assert worst["cell"] == 7.0

    # a pmos diffusion in a well next to the n+ area is no tie
    gds = draw(tmp_path / "b.gds", activ=[(0, 0, 2, 2), (0, 24, 2, 26), (4, 24, 6, 26)], psd=[(0, 0, 2, 2), (4, 24, 6, 26)],
               nwell=[(3, 23, 7, 27)])
    status, worst, errors = run(capsys, f"cell={gds}")
    assert status == 1
    assert worst["cell"] == 24.0


def test_cell_without_n_plus_passes(tmp_path, capsys):
    gds = draw(tmp_path / "a.gds", activ=[(0, 0, 2, 2), (0, 40, 2, 60)], psd=[(0, 0, 2, 2)], nwell=[(-1, 39, 3, 61)])
    assert latchup.main([f"cell={gds}"]) == 0
    assert capsys.readouterr().out == "cell: no N+ area outside NWell\n"


def test_cells_from_a_signoff_configuration(tmp_path, capsys):
    near = tied(tmp_path / "near.gds", [(0, 0, 2, 2)], [(0, 5, 2, 9)], name="near")
    far = tied(tmp_path / "far.gds", [(0, 0, 2, 2)], [(0, 5, 2, 25)], name="far")
    config = tmp_path / "cells.toml"
    config.write_text(f'[[cell]]\nname = "bias"\nschematic = "bias.spice"\n\n'
                      f'[[cell]]\nname = "near"\nlayout = "{near}"\n\n[[cell]]\nname = "far"\nlayout = "{far}"\n')
    status, worst, errors = run(capsys, config, config)
    assert status == 1
    assert worst == {"near": 7.0, "far": 23.0}
    assert errors.startswith("latchup: far: the N+ area ")
    assert len(errors.splitlines()) == 1


# inputs that must fail

def test_missing_gds_fails(tmp_path, capsys):
    status, worst, errors = run(capsys, f"ota={tmp_path / 'absent.gds'}")
    assert status == 1
    assert worst == {}
    assert errors == f"latchup: ota: {tmp_path / 'absent.gds'} is missing\n"


def test_missing_top_cell_fails(tmp_path, capsys):
    gds = tied(tmp_path / "a.gds", [(0, 0, 2, 2)], [(0, 5, 2, 9)], name="other")
    status, worst, errors = run(capsys, f"ota={gds}")
    assert status == 1
    assert errors == f"latchup: ota: {gds} has no cell ota\n"


def test_n_plus_without_a_tie_fails(tmp_path, capsys):
    gds = draw(tmp_path / "a.gds", activ=[(0, 5, 2, 9)])
    status, worst, errors = run(capsys, f"cell={gds}")
    assert status == 1
    assert worst == {}
    assert errors.startswith("latchup: cell: N+ areas outside NWell at (0.00, 5.00) to (2.00, 9.00) and no substrate tie")


def test_garbled_gds_fails(tmp_path, capsys):
    gds = tmp_path / "a.gds"
    gds.write_text("not a layout\n")
    status, worst, errors = run(capsys, f"cell={gds}")
    assert status == 1
    assert errors.startswith(f"latchup: cell: cannot read {gds}")


@pytest.mark.parametrize("text", ['[[cell]]\nname = "bias"\nschematic = "bias.spice"\n', "[[cell]\n"])
def test_configuration_without_a_drawn_cell_fails(tmp_path, capsys, text):
    config = tmp_path / "cells.toml"
    config.write_text(text)
    status, worst, errors = run(capsys, config)
    assert status == 1
    assert worst == {}
    assert errors.startswith("latchup: ")


def test_argument_of_neither_kind_fails(tmp_path, capsys):
    status, worst, errors = run(capsys, tmp_path / "ota.gds")
    assert status == 1
    assert errors.endswith("is neither a sign-off configuration nor CELL=GDS\n")
