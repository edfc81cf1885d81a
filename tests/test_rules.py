import pytest
import klayout.db as db

from matlo import rules

CASES = __import__("pathlib").Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def layers():
    return rules.layer_map()


def draw(tmp_path, layers, shapes, name="case.gds"):
    """shapes: (layer name, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, *box in shapes:
        top.shapes(layout.layer(*layers[layer])).insert(db.DBox(*box))
    path = tmp_path / name
    layout.write(str(path))
    return path


def figures(path, capsys):
    assert rules.main([str(path)]) == 0
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = int(value)
    return found


def tie(x, y):
    return [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.2, y - 0.2, x + 1.2, y + 1.2), ("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def n_plus(x1, y1, x2, y2):
    return [("Activ", x1, y1, x2, y2)]


# LU.b

def test_n_plus_within_reach_passes(tmp_path, layers, capsys):
    found = figures(draw(tmp_path, layers, tie(0, 0) + n_plus(14, 0, 16, 1)), capsys)
    assert found["lu_b_areas"] == 1
    assert found["lu_b_violations"] == 0


def test_far_part_of_an_area_fails(tmp_path, layers, capsys):
    # the near end lies at 5 um, the far end at 23 um
    found = figures(draw(tmp_path, layers, tie(0, 0) + n_plus(6, 0, 24, 1)), capsys)
    assert found["lu_b_violations"] == 1


@pytest.mark.parametrize("edge, expected", [(18.5, 0), (21.5, 1)])
def test_reach_is_twenty_microns(tmp_path, layers, capsys, edge, expected):
    found = figures(draw(tmp_path, layers, tie(0, 0) + n_plus(edge - 1, 0, edge + 1, 1)), capsys)
    assert found["lu_b_violations"] == expected


@pytest.mark.parametrize("offset, expected", [(13.3, 0), (14.6, 1)])
def test_reach_is_euclidean(tmp_path, layers, capsys, offset, expected):
    # the far corner lies offset um right of and above the tie's corner: 18.8 um and 20.6 um away
    corner = 1 + offset
    found = figures(draw(tmp_path, layers, tie(0, 0) + n_plus(corner - 0.5, corner - 0.5, corner, corner)), capsys)
    assert found["lu_b_violations"] == expected


def test_n_plus_in_a_well_is_not_checked(tmp_path, layers, capsys):
    found = figures(draw(tmp_path, layers, [("NWell", 30, 0, 40, 10)] + n_plus(32, 2, 34, 4)), capsys)
    assert found["lu_b_areas"] == 0
    assert found["lu_b_violations"] == 0


def test_p_plus_without_contact_is_no_tie(tmp_path, layers, capsys):
    shapes = [("Activ", 0, 0, 1, 1), ("pSD", -0.2, -0.2, 1.2, 1.2)] + n_plus(4, 0, 5, 1)
    assert figures(draw(tmp_path, layers, shapes), capsys)["lu_b_violations"] == 1


# space beside a wide line

def pair(layer, width, length, space, other_width=0.2):
    return [(layer, 0, 0, width, length), (layer, width + space, 0, width + space + other_width, length)]


@pytest.mark.parametrize("space, expected", [(0.2, 1), (0.23, 0)])
def test_metal1_beside_a_wide_line(tmp_path, layers, capsys, space, expected):
    found = figures(draw(tmp_path, layers, pair("Metal1", 0.5, 5, space)), capsys)
    assert found["wide_space_violations"] == expected


def test_metal1_line_of_exactly_the_width_is_not_wide(tmp_path, layers, capsys):
    assert figures(draw(tmp_path, layers, pair("Metal1", 0.3, 5, 0.2)), capsys)["wide_space_violations"] == 0


def test_short_run_is_not_checked(tmp_path, layers, capsys):
    shapes = [("Metal1", 0, 0, 0.5, 5), ("Metal1", 0.7, 2, 0.9, 2.9)]
    assert figures(draw(tmp_path, layers, shapes), capsys)["wide_space_violations"] == 0


@pytest.mark.parametrize("layer, expected", [("Metal1", 0), ("Metal3", 1)])
def test_upper_metals_need_more_space(tmp_path, layers, capsys, layer, expected):
    assert figures(draw(tmp_path, layers, pair(layer, 0.5, 5, 0.23)), capsys)["wide_space_violations"] == expected


@pytest.mark.parametrize("space, expected", [(0.5, 1), (0.65, 0)])
def test_very_wide_lines(tmp_path, layers, capsys, space, expected):
    found = figures(draw(tmp_path, layers, pair("Metal4", 12, 12, space, other_width=12)), capsys)
    assert found["wide_lines"] == 4
    assert found["wide_space_violations"] == expected


@pytest.mark.parametrize("space, length, expected", [(4.9, 60, 1), (5.1, 60, 0), (4.9, 40, 0)])
def test_top_metal2(tmp_path, layers, capsys, space, length, expected):
    found = figures(draw(tmp_path, layers, pair("TopMetal2", 6, length, space, other_width=2)), capsys)
    assert found["wide_space_violations"] == expected


# inputs that cannot be checked

def test_missing_file_fails(tmp_path, capsys):
    assert rules.main([str(tmp_path / "absent.gds")]) == 1
    assert "no layout" in capsys.readouterr().err


def test_garbled_file_fails(capsys):
    assert rules.main([str(CASES / "rules_garbled.gds")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_empty_cell_fails(tmp_path, layers, capsys):
    assert rules.main([str(draw(tmp_path, layers, []))]) == 1


def test_missing_layer_map_fails(tmp_path, layers, capsys):
    path = draw(tmp_path, layers, n_plus(0, 0, 1, 1))
    assert rules.main([str(path), "--layers", str(tmp_path / "nokit.lyp")]) == 1


def test_netlist_of_the_cell_passes(tmp_path, layers, capsys):
    path = draw(tmp_path, layers, n_plus(0, 0, 1, 1))
    netlist = tmp_path / "case.spice"
    netlist.write_text("* case, extracted by Magic\n.subckt case A B\n.ends case\n")
    assert rules.main([str(path), "--netlist", str(netlist)]) == 0


def test_netlist_of_another_cell_fails(tmp_path, layers, capsys):
    path = draw(tmp_path, layers, n_plus(0, 0, 1, 1))
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other A B\n.ends other\n")
    assert rules.main([str(path), "--netlist", str(netlist)]) == 1
    assert rules.main([str(path), "--netlist", str(tmp_path / "absent.spice")]) == 1
