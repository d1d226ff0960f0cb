import pytest

from sizing_stub import ROOT

import netlist  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sizing"
SIX_CELLS = CASES / "six_cells.toml"


def rendered(name, configuration=SIX_CELLS):
    candidates = netlist.load_candidates(CASES / "candidates.toml")
    return netlist.candidate_netlist(candidates[name], configuration)


def line_of(text, instance):
    return next(line for line in text.split("\n") if line.split() and line.split()[0].lower() == instance)


def params_of(line):
    return dict(word.split("=") for word in line.split(";")[0].split() if "=" in word)


def test_junctions_known_answers():
    assert netlist.junctions(40, 4) == pytest.approx({"ad": 5.8, "as": 8.7, "pd": 41.16, "ps": 61.74})
    assert netlist.junctions(4, 1) == pytest.approx({"ad": 1.16, "as": 1.16, "pd": 8.58, "ps": 8.58})
    assert netlist.junctions(8, 2) == pytest.approx({"ad": 1.16, "as": 2.32, "pd": 8.58, "ps": 17.16})


def test_width_and_fingers_recompute_the_junctions():
    text = rendered("wide_pair")
    line = line_of(text, "xm1")
    assert params_of(line) == {"l": "2", "w": "40", "nf": "4", "ad": "5.8", "as": "8.7", "pd": "41.16", "ps": "61.74"}
    assert line.startswith("XM1 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt ")
    assert line.endswith("; pair side")
    assert params_of(line_of(text, "xcc")) == {"w": "30", "l": "30"}
    # The other side of the pair is not listed, so it keeps its sizes.
    assert params_of(line_of(text, "xm3"))["w"] == "150"


def test_length_alone_keeps_the_junctions():
    text = rendered("long_pair")
    assert params_of(line_of(text, "xm1")) == {"l": "4", "w": "150", "nf": "10", "ad": "21.75", "as": "26.1",
                                               "pd": "152.9", "ps": "183.48"}
    assert params_of(line_of(text, "xm2")) == {"l": "8", "w": "8", "nf": "2", "ad": "1.16", "as": "2.32",
                                               "pd": "8.58", "ps": "17.16"}


def test_netlist_holds_every_leaf_cell_of_the_configuration():
    text = rendered("wide_pair")
    cells = ("laibex_ota", "laibex_bias", "laibex_pseudores", "laibex_input_cap", "laibex_settle_switch", "laibex_output_switch")
    places = [text.index(f".subckt {cell} ") for cell in cells]
    assert places == sorted(places)
    assert all(text.count(f".subckt {cell} ") == 1 for cell in cells)
    assert ".include" not in text


def test_leaf_cells_come_from_the_library():
    assert list(netlist.leaf_cells(SIX_CELLS))[-2:] == ["laibex_settle_switch", "laibex_output_switch"]
    assert netlist.leaf_cells(SIX_CELLS)["laibex_bias"] == CASES / "circuits" / "laibex_bias.spice"
    assert netlist.leaf_cells()["laibex_ota"] == ROOT / "circuits" / "laibex_ota.spice"


@pytest.mark.parametrize("library, message", [
    ('schematic = "tests/cases/sizing/circuits/{cell}.spice"\n', "no \\[library\\] cells"),
    ('cells = ["laibex_ota"]\n', "schematic"),
    ('cells = ["laibex_bias"]\nschematic = "tests/cases/sizing/circuits/{cell}.spice"\n', "laibex_ota"),
    ('cells = ["laibex_ota", "laibex_missing"]\nschematic = "tests/cases/sizing/circuits/{cell}.spice"\n', "laibex_missing"),
])
def test_garbled_library_fails(tmp_path, library, message):
    path = tmp_path / "configuration.toml"
    path.write_text("[library]\n" + library)
    with pytest.raises(ValueError, match=message):
        rendered("wide_pair", path)


def test_unknown_instance_fails():
    with pytest.raises(ValueError, match="xm9"):
        netlist.render((CASES / "circuits" / "laibex_ota.spice").read_text(), {"xm9": {"w": 4}})


def test_multiplier_is_refused():
    text = "XM1 d g s b sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58"
    with pytest.raises(ValueError, match="m="):
        netlist.render(text, {"xm1": {"w": 8}})


@pytest.mark.parametrize("body", [
    '[[candidate]]\nname = "a b"\n[candidate.devices]\nxm1 = {w = 4}\n',
    '[[candidate]]\nname = "wide"\n[candidate.devices]\nxm1 = {width = 4}\n',
    '[[candidate]]\nname = "wide"\n[candidate.devices]\nxm1 = {w = -4}\n',
    '[[candidate]]\nname = "wide"\n[[candidate]]\nname = "wide"\n',
    '',
])
def test_garbled_candidates_fail(tmp_path, body):
    path = tmp_path / "candidates.toml"
    path.write_text(body)
    with pytest.raises(ValueError):
        netlist.load_candidates(path)
