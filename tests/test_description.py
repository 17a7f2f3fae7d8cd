import copy
import re
import tomllib

import pytest

from aquastack import description
from aquastack.description import DescriptionError
from conftest import DESIGN


@pytest.fixture
def data():
    return description.read(DESIGN)


def test_design_reads():
    design = description.load(DESIGN)
    assert design.switches["bottom"].width == 5.0 * design.switches["bottom"].fingers
    assert design.switches["small"].width == 20.0
    assert [cell.name for cell in design.cells] == ["isolated_switch_bottom", "isolated_switch_top",
                                                    "isolated_switch_small", "stacked_pair", "driver", "pa_core",
                                                    "class_e_pa"]


def test_cell_lookup(data):
    design = description.load(DESIGN)
    assert design.cell("pa_core").parts == {"pair": "stacked_pair", "driver": "driver"}
    assert design.cell("isolated_switch_top").parts["switch"].fingers == data["switch"]["top"]["fingers"]
    with pytest.raises(DescriptionError, match=r"cell: 'nokit_cell' is not described in .*class_e_pa\.toml"):
        design.cell("nokit_cell")


@pytest.mark.parametrize("index, role, value", [(5, "pair", "isolated_switch_top"), (5, "driver", "absent"),
                                                (6, "core", "stacked_pair")])
def test_block_role_names_a_cell_of_its_kind(data, index, role, value):
    data["cell"][index][role] = value
    with pytest.raises(DescriptionError, match=f"cell\\[{index}\\].{role}"):
        description.parse(data)


@pytest.mark.parametrize("path, key", [
    (("switch", "bottom", "fingers"), "switch.bottom.fingers"),
    (("body_resistor", "length"), "body_resistor.length"),
    (("spacing", "guard_gap"), "spacing.guard_gap"),
])
def test_missing_key_names_it(data, path, key):
    table = data
    for step in path[:-1]:
        table = table[step]
    del table[path[-1]]
    with pytest.raises(DescriptionError, match=key.replace(".", r"\.") + ": missing"):
        description.parse(data)


@pytest.mark.parametrize("value, words", [
    ("five um", "cannot read"),
    ("5 uu", "no length unit"),
    ("5", "cannot read"),
    (5.0, "has no unit"),
    ("-5 um", "must be positive"),
    ("0 um", "must be positive"),
    ("5.002 um", "off the 5 nm grid"),
    # text after the unit
    ("5 um junk", "cannot read '5 um junk' as a length"),
    ("5 um 3", "cannot read '5 um 3' as a length"),
])
def test_bad_size_names_key(data, value, words):
    data["switch"]["bottom"]["finger_width"] = value
    with pytest.raises(DescriptionError, match=r"switch\.bottom\.finger_width: .*" + words):
        description.parse(data)


@pytest.mark.parametrize("value", ["80", 80.0, True, 0])
def test_finger_count_must_be_whole(data, value):
    data["switch"]["bottom"]["fingers"] = value
    with pytest.raises(DescriptionError, match=r"switch\.bottom\.fingers"):
        description.parse(data)


@pytest.mark.parametrize("sizes, change, key, words", [
    ({"finger_width": "1 um"}, {"finger_width": "0.995 um"}, "finger_width", "0.995 um is under 1 um"),
    ({"trunk_width": "1 um"}, {"trunk_width": "0.995 um"}, "trunk_width", "0.995 um is under 1 um"),
    # four layers at 2 mA/um: a 1 um trunk carries 8 mA
    ({"trunk_width": "1 um", "dc_current": "8 mA", "fingers": 80}, {"dc_current": "8.01 mA"}, "trunk_width",
     "carries 8 mA, under the dc_current of 8.01 mA"),
    # an inner stripe serves two of the four fingers and carries 1.2 mA
    ({"trunk_width": "1 um", "dc_current": "2.4 mA"}, {"dc_current": "2.42 mA"}, "fingers", "put 1.21 mA"),
    ({"fingers": 1, "dc_current": "0.5 mA"}, {"fingers": 0}, "fingers", "must be at least 1, got 0"),
    ({"length": "0.13 um"}, {"length": "0.125 um"}, "length", "0.125 um is under the kit's 0.13 um"),
])
def test_size_limits_hold_and_fail_just_past(data, sizes, change, key, words):
    data["switch"]["small"].update(sizes)
    assert description.parse(copy.deepcopy(data)).switches["small"]
    data["switch"]["small"].update(change)
    with pytest.raises(DescriptionError, match=rf"switch\.small\.{key}: .*{re.escape(words)}"):
        description.parse(data)


@pytest.mark.parametrize("table, key, value, words", [
    ("spacing", "isolation_gap", "1.395 um", "1.395 um is under 1.4 um"),
    ("body_resistor", "width", "0.495 um", "0.495 um is under the kit's 0.5 um"),
    ("body_resistor", "length", "0.495 um", "0.495 um is under the kit's 0.5 um"),
])
def test_spacing_and_resistor_limits(data, table, key, value, words):
    data[table][key] = {"isolation_gap": "1.4 um", "width": "0.5 um", "length": "0.5 um"}[key]
    assert description.parse(copy.deepcopy(data))
    data[table][key] = value
    with pytest.raises(DescriptionError, match=rf"{table}\.{key}: {re.escape(words)}"):
        description.parse(data)


def test_gaps_keep_their_places(data):
    data["spacing"]["guard_gap"] = "2 um"
    design = description.parse(data)
    assert (design.isolation_gap, design.guard_gap) == (1.5, 2.0)


def test_unknown_switch_key_names_it(data):
    data["switch"]["small"]["finger_widht"] = "5 um"
    with pytest.raises(DescriptionError, match=r"switch\.small: unknown key 'finger_widht'"):
        description.parse(data)


def test_sizing_may_not_override_the_hand_part(tmp_path):
    (tmp_path / "pa.toml").write_text('[switch.bottom]\nfinger_width = "5 um"\nfingers = 80\n')
    (tmp_path / "pa.sizing.toml").write_text('[switch.bottom]\nfingers = 160\ndc_current = "49.4 mA"\n')
    with pytest.raises(DescriptionError, match=r"pa\.toml and pa\.sizing\.toml: switch\.bottom\.fingers: given both "
                       r"by hand \(80\) and by the sizing \(160\)"):
        description.read(tmp_path / "pa.toml")


def test_unknown_primitive_and_switch(data):
    bad = copy.deepcopy(data)
    bad["cell"][0]["primitive"] = "nokit_switch"
    with pytest.raises(DescriptionError, match=r"cell\[0\]\.primitive"):
        description.parse(bad)
    data["cell"][3]["top"] = "huge"
    with pytest.raises(DescriptionError, match=r"cell\[3\]\.top: no \[switch\.huge\]"):
        description.parse(data)


def test_garbled_file(tmp_path):
    broken = tmp_path / "broken.toml"
    broken.write_text("[block\nname = 1\n")
    with pytest.raises(DescriptionError, match="broken.toml"):
        description.load(broken)
    with pytest.raises(DescriptionError, match="no such design description"):
        description.load(tmp_path / "absent.toml")



def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_missing_sizing_part_names_the_file_and_make_sizing(tmp_path):
    design = write(tmp_path, "pa.toml", DESIGN.read_text())
    with pytest.raises(DescriptionError, match=r"pa\.sizing\.toml: missing; make sizing writes it from .*pa\.toml"):
        description.load(design)
    # a description without [sizing] inputs needs no sizing part
    assert description.load(write(tmp_path, "cases.toml", (DESIGN.parent.parent / "tests" / "cases" /
                                                           "switch_sizes.toml").read_text()))


def test_error_names_the_file_that_holds_the_key(tmp_path):
    design = write(tmp_path, "pa.toml", DESIGN.read_text().replace('guard_gap = "1.5 um"', 'guard_gap = "abc"'))
    write(tmp_path, "pa.sizing.toml", description.sizing_path(DESIGN).read_text())
    with pytest.raises(DescriptionError, match=r"pa\.toml: spacing\.guard_gap: cannot read 'abc'"):
        description.load(design)
    design.write_text(DESIGN.read_text())
    write(tmp_path, "pa.sizing.toml", description.sizing_path(DESIGN).read_text().replace(
        "fingers = 160", 'fingers = "abc"'))
    with pytest.raises(DescriptionError, match=r"pa\.sizing\.toml: switch\.bottom\.fingers: expected a whole "
                                               r"number, got 'abc'"):
        description.load(design)


def test_generator_error_is_located_in_its_file(tmp_path):
    design = write(tmp_path, "pa.toml", DESIGN.read_text())
    write(tmp_path, "pa.sizing.toml", description.sizing_path(DESIGN).read_text())
    loaded = description.load(design)
    assert str(loaded.locate(DescriptionError("class_e.series_pf: too large"))).startswith(
        f"{tmp_path / 'pa.sizing.toml'}: class_e.series_pf")
    assert str(loaded.locate(DescriptionError("driver.inverters: even"))).startswith(f"{design}: driver.inverters")


def test_hand_part_alone_loads_without_the_sized_keys():
    hand = description.load(DESIGN, sized=False)
    assert hand.switches["bottom"].fingers is None and hand.switches["bottom"].finger_width == 5.0
    # a switch that gives them all is checked in full
    assert hand.switches["small"].trunk_width == 1.0


@pytest.mark.parametrize("old, new, words", [
    ('finger_width = "5 um"\nlength', 'finger_width = "-5 um"\nlength',
     "switch.bottom.finger_width: a length must be positive, got '-5 um'"),
    ("fingers = 4", 'fingers = "abc"', "switch.small.fingers: expected a whole number, got 'abc'"),
    ('guard_gap = "1.5 um"', 'guard_gap = "1.5"', "spacing.guard_gap: cannot read '1.5' as a length"),
    ('name = "stacked_pair"\n', 'name = ["stacked_pair"]\n',
     "cell[3].name: expected a name of letters, digits and underscores, got ['stacked_pair']"),
    ('primitive = "stacked_pair"', 'primitive = ["stacked_pair"]', "cell[3].primitive: ['stacked_pair'] is none of"),
    ('top = "top"', 'top = ["top"]', "cell[3].top: no [switch.['top']]"),
    ('pair = "stacked_pair"', 'pair = 3', "cell[5].pair: expected a name of letters, digits and underscores, got 3"),
    ('name = "class_e_pa"\n\n', 'name = "class e"\n\n', "block.name: expected a name of letters"),
    ('name = "driver"', 'name = "stacked_pair"', "cell[4].name: 'stacked_pair' names an earlier cell too"),
])
def test_hand_part_checks_name_the_key_and_the_value(tmp_path, old, new, words):
    text = DESIGN.read_text()
    assert old in text
    design = write(tmp_path, "pa.toml", text.replace(old, new, 1))
    with pytest.raises(DescriptionError) as raised:
        description.load(design, sized=False)
    assert str(raised.value) == f"{design}: {words}" or str(raised.value).startswith(f"{design}: {words}")


def test_switch_table_that_is_no_table_fails(data):
    data["switch"] = ["bottom"]
    with pytest.raises(DescriptionError, match=r"switch: expected tables of switches, got \['bottom'\]"):
        description.parse(data)
    data["switch"] = {"bottom": "5 um"}
    with pytest.raises(DescriptionError, match=r"switch\.bottom: expected a table, got '5 um'"):
        description.parse(data)
