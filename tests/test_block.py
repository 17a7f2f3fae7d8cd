import copy
import math

import pytest

from aquastack import block, description, netlist, spice
from aquastack.description import DescriptionError
from conftest import DESIGN


@pytest.fixture
def design():
    return description.load(DESIGN)


def _with(data, change):
    data = copy.deepcopy(data)
    change(data)
    return description.parse(data)


def test_cmim_side_against_ngspice(tmp_path):
    # the series filter capacitor, read back from an AC run of the kit's cap_cmim
    side = block.cmim_side(5.252e-12, "series")
    deck = "\n".join(["* cmim readback", spice.corner_lines("typical"),
                      f"XC1 a 0 cap_cmim w={side}u l={side}u", "vin a 0 dc 0 ac 1",
                      ".control", spice.osdi_lines(), "ac lin 1 100meg 100meg",
                      "let c = imag(-i(vin)) / (2 * 3.14159265 * 1e8)", "print c", "quit", ".endc", ".end"])
    log = spice.run(deck, tmp_path, "cmim")
    value = float(next(line for line in log.splitlines() if line.startswith("c =")).split("=")[1].split(",")[0])
    assert value == pytest.approx(5.252e-12, rel=0.005)


def test_rsil_length_against_ngspice(tmp_path):
    length = block.rsil_length(6.0, 10.0, "damping")
    assert block.rsil_resistance(10.0, length) == pytest.approx(6.0, abs=0.01)
    deck = "\n".join(["* rsil readback", spice.corner_lines("typical"),
                      f"XR1 a 0 0 rsil w=10u l={length}u b=0", "vin a 0 dc 0.1",
                      ".control", spice.osdi_lines(), "op", "let r = -0.1 / i(vin)", "print r", "quit", ".endc", ".end"])
    log = spice.run(deck, tmp_path, "rsil")
    value = float(next(line for line in log.splitlines() if line.startswith("r =")).split("=")[1])
    assert value == pytest.approx(6.0, rel=0.03)


def test_cmim_units_stay_in_the_kit_range():
    units, side = block.cmim_units(50e-12, "vdd_main")
    assert units == 6 and side <= 75
    assert units * block.cmim_capacitance(side) == pytest.approx(50e-12, rel=0.002)
    with pytest.raises(DescriptionError, match="outside the kit"):
        block.cmim_side(9e-12, "big")
    with pytest.raises(DescriptionError, match="outside the kit"):
        block.cmim_side(0.05e-12, "small")


def test_rsil_too_short_fails():
    with pytest.raises(DescriptionError, match="heads"):
        block.rsil_length(0.5, 10.0, "damping")


def test_driver_tapers_from_the_bottom_switch(design):
    stages, length = block.driver_stages(design)
    taper = design.data["sizing"]["driver_taper"]
    last = stages[-1]
    assert (last.nmos + last.pmos) == pytest.approx(design.switches["bottom"].width / taper, rel=0.02)
    for before, after in zip(stages[1:], stages[2:]):
        assert (after.nmos + after.pmos) / (before.nmos + before.pmos) == pytest.approx(taper, rel=0.1)
    assert len(stages) == design.data["driver"]["inverters"] + 1 and length == 0.13


def test_even_inverter_count_fails(design):
    changed = _with(description.read(DESIGN), lambda data: data["driver"].update(inverters=2))
    with pytest.raises(DescriptionError, match="odd"):
        block.driver_stages(changed)


def test_missing_driver_table_fails():
    changed = _with(description.read(DESIGN), lambda data: data.pop("driver"))
    with pytest.raises(DescriptionError, match="driver: missing"):
        block.driver_stages(changed)


def test_decoupling_matches_the_description(design):
    groups, damping = block.decoupling(design)
    totals = {group["supply"]: 2 * group["units"] * block.cmim_capacitance(group["side"]) for group in groups}
    assert totals == pytest.approx({"vdd_main": 100e-12, "vg_top": 25e-12, "vdd_drv": 25e-12}, rel=0.002)
    assert block.rsil_resistance(damping["width"], damping["length"]) == pytest.approx(6.0, abs=0.01)


def test_windings_and_pairs(design):
    windings, pairs, core = block.windings(design)
    assert [winding["name"] for winding in windings] == ["xchoke_p", "xint_p", "xchoke_n", "xint_n"]
    assert pairs == {"p": ["xchoke_p", "xint_p"], "n": ["xchoke_n", "xint_n"]}
    choke = windings[0]
    assert (choke["layer"], choke["nr_r"], choke["s_um"]) == (2, 2, 2.1)
    assert windings[1]["s_um"] is None and windings[1]["bridges"] == 2
    # the PCell's leads and the turns' crowding ride on the choke alone
    assert choke["lead"]["crowd"] > 1 and choke["lead"]["crowd1"] < 0
    assert choke["lead"]["leadlayer"] == 1 and choke["lead"]["leadsq"] > choke["lead"]["crosssq"] > 0
    assert choke["lead"]["llead"] == pytest.approx(design.data["choke"]["l_lead_nh"] * 1e-9)
    assert windings[1]["lead"] is None


@pytest.mark.parametrize("change, match", [
    (lambda data: data["wiring"]["windings"]["xint_p"].update(la="int p"), "no net name"),
    (lambda data: data["wiring"]["windings"]["xint_p"].update(drawn="coil"), "none of"),
    (lambda data: data["wiring"]["transformers"].update(p=["xchoke_p", "xint_q"]), "transformers.p"),
    (lambda data: data["wiring"].pop("core"), "wiring.core: missing"),
])
def test_bad_wiring_fails(change, match):
    with pytest.raises(DescriptionError, match=match):
        block.windings(_with(description.read(DESIGN), change))


@pytest.mark.parametrize("change, match", [
    (lambda data: data["choke"].update(lead_layer=3), r"choke.lead_layer: 3 is not 1"),
    (lambda data: data["choke"].update(crowding_per_k="fast"), r"choke.crowding_per_k: expected a number, got 'fast'"),
    (lambda data: data["choke"].update(crowding_per_k=True), r"choke.crowding_per_k: expected a number, got True"),
    (lambda data: data["choke"].update(crowding_per_k2=float("nan")), r"choke.crowding_per_k2: expected a number"),
    (lambda data: data["choke"].pop("lead_squares"), r"choke.lead_squares: missing"),
    (lambda data: data["choke"].update(crossover_squares=-1.0), r"choke.crossover_squares: expected a number over"),
])
def test_bad_choke_instance_values_fail(change, match):
    with pytest.raises(DescriptionError, match=match):
        block.windings(_with(description.read(DESIGN), change))


def test_choke_without_crossovers_or_arrays_is_taken():
    # a one-turn choke has neither
    def change(data):
        data["choke"].update(crossover_squares=0.0, r_vias_ohm=0.0)

    choke = block.windings(_with(description.read(DESIGN), change))[0][0]
    assert (choke["lead"]["crosssq"], choke["lead"]["rarrays"]) == (0.0, 0.0)


def _bridge_sizes(data, **sizes):
    for key in ("wbridge_um", "nvias"):
        data["winding"].pop(key, None)
    data["winding"].update(sizes)


def _winding_lines(design):
    return [line for line in netlist.render(design, design.cell("class_e_pa")).splitlines()
            if line.startswith(("xint_p ", "xint_n "))]


def test_bridge_sizes_reach_the_winding_lines():
    plain = _with(description.read(DESIGN), _bridge_sizes)
    assert all(winding["wbridge_um"] is None and winding["nvias"] is None for winding in block.windings(plain)[0])
    assert not any("wbridge" in line or "nvias" in line for line in _winding_lines(plain))

    wide = _with(description.read(DESIGN), lambda data: _bridge_sizes(data, wbridge_um=5.0, nvias=12))
    windings = block.windings(wide)[0]
    assert (windings[1]["wbridge_um"], windings[1]["nvias"]) == (5.0, 12)
    assert windings[0]["wbridge_um"] is None
    for line in _winding_lines(wide):
        assert line.endswith(" wbridge=5.0u nvias=12") and " lbridge=" in line


@pytest.mark.parametrize("sizes, words", [
    ({"wbridge_um": -5.0}, "winding.wbridge_um: expected a number over 0, got -5.0"),
    ({"wbridge_um": "5 um"}, "winding.wbridge_um: expected a number over 0, got '5 um'"),
    ({"wbridge_um": 1.0}, "winding.wbridge_um: 1.0 um is narrower than the winding's w_um"),
    ({"nvias": 2.5}, "winding.nvias: expected a whole number, got 2.5"),
    ({"nvias": 0}, "winding.nvias: must be at least 1, got 0"),
    ({"nvias": 4, "bridges": 0, "lbridge_um": 0.0}, "winding.nvias: 4 given without bridges"),
])
def test_bad_bridge_sizes_fail(sizes, words):
    with pytest.raises(DescriptionError) as raised:
        block.windings(_with(description.read(DESIGN), lambda data: _bridge_sizes(data, **sizes)))
    assert words in str(raised.value)


def test_filter_refuses_a_trap():
    changed = _with(description.read(DESIGN), lambda data: data["class_e"].update(trap=True))
    with pytest.raises(DescriptionError, match="trap"):
        block.filter_parts(changed)


def _hand(change):
    data = copy.deepcopy(description.load(DESIGN, sized=False).data)
    change(data)
    return description.parse(data, sized=False)


def test_hand_part_passes_the_check_before_the_sizing():
    block.check(description.load(DESIGN, sized=False))


@pytest.mark.parametrize("change, words", [
    (lambda data: data["driver"].update(inverters=2), "driver.inverters: 2 inverters"),
    (lambda data: data["driver"].update(pmos_ratio="2"), "driver.pmos_ratio: expected a number over 0, got '2'"),
    (lambda data: data["sizing"].update(driver_taper=1.0), "sizing.driver_taper: expected a number over 1, got 1.0"),
    (lambda data: data["decoupling"].update(vdd_drv="25 pf"), "decoupling.vdd_drv: 'pf' is no capacitance unit"),
    (lambda data: data["decoupling"].update(damping="0.5 ohm"), "decoupling.damping: 0.5 ohm is under the two heads"),
    (lambda data: data["passives"].update(damping_width="-10 um"), "passives.damping_width: a length must be "
                                                                   "positive, got '-10 um'"),
    (lambda data: data["wiring"]["windings"]["xint_p"].update(lb="mid net"), "xint_p.lb: 'mid net' is no net name"),
    (lambda data: data["wiring"]["windings"].update(choke_q={"la": "d_p", "lb": "vdd_main", "drawn": "choke"}),
     "wiring.windings.choke_q: the instance name 'choke_q' must start with x"),
    (lambda data: data["wiring"]["transformers"].update(p=["xchoke_p"]), "got ['xchoke_p']"),
    (lambda data: data["wiring"]["core"].pop("int_n"), "wiring.core: expected exactly the ports d_p, int_p, d_n, "
                                                       "int_n, got d_p, int_p, d_n"),
])
def test_check_before_the_sizing_names_key_and_value(change, words):
    with pytest.raises(DescriptionError) as raised:
        block.check(_hand(change))
    assert words in str(raised.value)
