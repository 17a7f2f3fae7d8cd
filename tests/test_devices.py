import re

import pytest

from aquastack import spice
from aquastack.design import devices
from aquastack.design.devices import DeviceError, characterise, read_probe, small_signal, worst

EPSILON_0 = 8.8541878128e-12


@pytest.fixture(scope="module")
def corners(tmp_path_factory):
    folder = tmp_path_factory.mktemp("devices")
    return {corner: characterise(corner, folder / corner, 1.9) for corner in spice.CORNERS}


def model_parameter(name):
    """A parameter of the kit's lv nmos model card, at its typical scale factor of 1."""
    text = (spice.kit() / "models" / "sg13g2_moslv_parm.lib").read_text()
    card = text[text.index(".model sg13g2_lv_nmos_psp "):]
    return float(re.search(rf"\+?\s{name}\s*=\s*'?([-+0-9.eE]+)", card).group(1))


def test_second_method_agrees(corners, tmp_path):
    # AC admittance at eleven biases, integrated by Simpson's rule, against the DC sweep and the charge ramps
    typical = corners["typical"]
    second = small_signal("typical", tmp_path, 1.9)
    for name, value in second.items():
        if name != "ron_zero_ohm_um":
            assert getattr(typical, name) == pytest.approx(value, rel=0.02), name


def test_on_resistance_scales_with_width(tmp_path):
    narrow = characterise("typical", tmp_path / "narrow", 1.9, fingers=4)
    wide = characterise("typical", tmp_path / "wide", 1.9, fingers=16)
    assert narrow.on_resistance(20e-6) / wide.on_resistance(80e-6) == pytest.approx(4, rel=0.01)
    assert narrow.on_resistance(20e-6) == pytest.approx(narrow.ron_bottom_ohm_um / 20)


def test_corner_order(corners):
    fast, typical, slow = corners["fast_cold"], corners["typical"], corners["slow_hot"]
    for name in ("ron_bottom_ohm_um", "ron_top_ohm_um", "ron_pmos_ohm_um"):
        assert getattr(fast, name) < getattr(typical, name) < getattr(slow, name), name
    assert worst([fast, typical, slow], "ron_bottom_ohm_um").corner == "slow_hot"
    assert worst([slow, typical, fast], "ron_bottom_ohm_um").corner == "slow_hot"
    assert worst([slow, typical, fast], "gate_charge_c_per_um").corner == "fast_cold"


def test_on_resistance_falls_with_gate_voltage(corners, tmp_path):
    middle = characterise("typical", tmp_path, 1.5)
    typical = corners["typical"]
    assert typical.ron_top_ohm_um < middle.ron_top_ohm_um < typical.ron_bottom_ohm_um
    assert typical.on_resistance(1e-4, "top") < typical.on_resistance(1e-4, "bottom")


def test_gate_charge_against_oxide(corners):
    # Full oxide capacitance of channel and both overlaps, charged over the whole 1.2 V swing. Below threshold
    # there is no channel, and in inversion the charge centroid and poly depletion thicken the oxide, so the
    # charge must lie between 35 % and 70 % of this.
    oxide = 3.9 * EPSILON_0 / model_parameter("toxo")
    per_um = oxide * (devices.LENGTH + 2 * model_parameter("lov")) * 1e-6 * devices.VDD_DRV
    ratio = corners["typical"].gate_charge_c_per_um / per_um
    assert 0.35 < ratio < 0.7, f"gate charge is {ratio:.2f} of the oxide figure {per_um:.3g} C/um"


def test_int_capacitance_adds_both_switches(corners):
    typical = corners["typical"]
    hand = 300 * typical.bottom_int_cap_f_per_um + 500 * typical.top_source_cap_f_per_um
    assert typical.int_capacitance(300e-6, 500e-6) == pytest.approx(hand, rel=1e-12)


def test_missing_output_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no such waveform file"):
        read_probe(tmp_path, "typical", 1.9, 4, 2.0, 1.5, 1.2)


def test_garbled_output_fails(tmp_path):
    (tmp_path / "on.txt").write_text(" v-sweep v(dn) i(vsense_ron_bottom)\n 0 0 0\n 0.05 0.05 garbled\n")
    with pytest.raises(spice.SpiceError, match="unreadable"):
        read_probe(tmp_path, "typical", 1.9, 4, 2.0, 1.5, 1.2)


@pytest.mark.parametrize("name, change", [
    ("corner", {"corner": "nominal"}),
    ("vg_top", {"vg_top": 2.4 + 1e-9}),
    ("vg_top", {"vg_top": 0.0}),
    ("vg_top", {"vg_top": -1.9}),
    ("vg_top", {"vg_top": "1.9 V"}),
    ("vg_top", {"vg_top": None}),
    ("fingers", {"fingers": 3}),
    ("fingers", {"fingers": 0}),
    ("drain_swing", {"drain_swing": 2.4 + 1e-9}),
    ("int_swing", {"int_swing": -1.5}),
    ("vdd_drv", {"vdd_drv": float("nan")}),
])
def test_characterise_rejects(tmp_path, name, change):
    arguments = {"corner": "typical", "folder": tmp_path, "vg_top": 1.9, **change}
    with pytest.raises(DeviceError, match=name):
        characterise(**arguments)
    assert not (tmp_path / "device_probe.spice").exists()


def test_worst_and_width_reject(corners):
    with pytest.raises(DeviceError, match="figures"):
        worst([], "ron_bottom_ohm_um")
    with pytest.raises(DeviceError, match="name"):
        worst(corners.values(), "ron")
    with pytest.raises(DeviceError, match="width"):
        corners["typical"].on_resistance(-1e-6)
    with pytest.raises(DeviceError, match="gate"):
        corners["typical"].on_resistance(1e-6, "middle")
