import pytest

from simbiasarray.spec import PNP, SpecError, load_spec


# GOOD SPEC

def test_good_spec_loads(spec_path):
    spec = load_spec(spec_path)
    assert spec["design"] == {"name": "ref", "kit": "sky130", "vdd": 3.3, "iref_ua": 5.0}
    assert spec["core"]["k"] == 4
    assert spec["rp"]["units"] == 4


# BAD FILES

def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(SpecError, match="absent.toml: spec file not found"):
        load_spec(path)


def test_folder_fails(tmp_path):
    with pytest.raises(SpecError, match="cannot read spec file"):
        load_spec(tmp_path)


def test_garbled_file_fails(cases):
    with pytest.raises(SpecError, match=r"garbled.toml: not a valid TOML file"):
        load_spec(cases / "garbled.toml")


def test_binary_file_fails(tmp_path):
    path = tmp_path / "binary.toml"
    path.write_bytes(b"\xff\xfe\x00[design]")
    with pytest.raises(SpecError, match="not a valid TOML file"):
        load_spec(path)


def test_wrong_kit_fails(cases):
    with pytest.raises(SpecError, match=r"nokit.toml: design.kit = 'nokit' is not supported"):
        load_spec(cases / "nokit.toml")


def test_k_one_case_fails(cases):
    with pytest.raises(SpecError, match=r"k_one.toml: core.k must be greater than 1 \(got 1\)"):
        load_spec(cases / "k_one.toml")


def test_negative_current_case_fails(cases):
    with pytest.raises(SpecError, match=r"negative_current.toml: core.current_ua must be greater than 0"):
        load_spec(cases / "negative_current.toml")


# STRUCTURE

@pytest.mark.parametrize(
    ("section", "key"),
    [("design", "kit"), ("core", "k"), ("devices", "resistor"), ("pfet_unit", "units_per_device"), ("rp", "w_um")],
)
def test_missing_key_fails(variant, section, key):
    with pytest.raises(SpecError, match=rf"variant.toml: missing key {section}.{key}"):
        load_spec(variant((section, key, None)))


def test_missing_section_fails(tmp_path, spec_path):
    text = spec_path.read_text()
    path = tmp_path / "no_rp.toml"
    path.write_text(text[: text.index("[rp]")])
    with pytest.raises(SpecError, match=r"no_rp.toml: missing section \[rp\]"):
        load_spec(path)


def test_unknown_key_fails(variant):
    with pytest.raises(SpecError, match="unknown key core.gain"):
        load_spec(variant(("core", "gain", "2.0")))


def test_unknown_section_fails(tmp_path, spec_path):
    path = tmp_path / "extra.toml"
    path.write_text(spec_path.read_text() + "\n[trim]\nbits = 4\n")
    with pytest.raises(SpecError, match="unknown section or key 'trim'"):
        load_spec(path)


def test_section_as_value_fails(tmp_path, spec_path):
    path = tmp_path / "flat.toml"
    text = spec_path.read_text()
    path.write_text("rp = 4\n" + text[: text.index("[rp]")])
    with pytest.raises(SpecError, match="rp must be a table"):
        load_spec(path)


@pytest.mark.parametrize(
    ("section", "key", "value"),
    [
        ("core", "k", '"four"'),
        ("core", "current_ua", "true"),
        ("core", "ucox_ua_per_v2", "nan"),
        ("design", "kit", "130"),
        ("rp", "units", "4.0"),
        ("pfet_unit", "units_per_device", "true"),
    ],
)
def test_wrong_type_fails(variant, section, key, value):
    with pytest.raises(SpecError, match=rf"{section}.{key} must be a"):
        load_spec(variant((section, key, value)))


# DEVICES

@pytest.mark.parametrize(
    ("key", "value"),
    [
        ("nfet", '"sky130_fd_pr__nfet_01v8"'),
        ("pfet", '"sky130_fd_pr__pfet_01v8"'),
        ("nfet", '"sky130_fd_pr__pfet_g5v0d10v5"'),
        ("pfet", '"sky130_fd_pr__nfet_g5v0d10v5"'),
    ],
)
def test_thin_or_swapped_transistor_fails(variant, key, value):
    with pytest.raises(SpecError, match=rf"devices.{key} = .* is not the kit's thick-oxide {key}"):
        load_spec(variant(("devices", key, value)))


def test_other_resistor_fails(variant):
    with pytest.raises(SpecError, match="devices.resistor = 'sky130_fd_pr__res_high_po_0p35'"):
        load_spec(variant(("devices", "resistor", '"sky130_fd_pr__res_high_po_0p35"')))


def test_resistor_width_must_match_model(variant):
    wide = ("devices", "resistor", '"sky130_fd_pr__res_xhigh_po_0p69"')
    with pytest.raises(SpecError, match="rp.w_um = 0.35 does not match the 0.69 um width"):
        load_spec(variant(wide))
    assert load_spec(variant(wide, ("rp", "w_um", "0.69")))["rp"]["w_um"] == 0.69


# LIMITS

@pytest.mark.parametrize("value", ["1", "1.0", "0.5", "-4"])
def test_k_at_or_below_one_fails(variant, value):
    with pytest.raises(SpecError, match="core.k must be greater than 1"):
        load_spec(variant(("core", "k", value)))


@pytest.mark.parametrize("value", [1.0001, 1.01])
def test_k_just_above_one_passes(variant, value):
    assert load_spec(variant(("core", "k", str(value))))["core"]["k"] == value


@pytest.mark.parametrize(
    ("section", "key"),
    [
        ("design", "vdd"),
        ("design", "iref_ua"),
        ("core", "current_ua"),
        ("core", "ucox_ua_per_v2"),
        ("nfet_unit", "w_um"),
        ("pfet_unit", "w_um"),
        ("rp", "w_um"),
        ("rp", "rho_ohm_per_square"),
    ],
)
@pytest.mark.parametrize("value", ["-5.0", "0", "0.0"])
def test_not_positive_fails(variant, section, key, value):
    with pytest.raises(SpecError, match=rf"{section}.{key} must be greater than 0"):
        load_spec(variant((section, key, value)))


@pytest.mark.parametrize(("section", "key"), [("core", "current_ua"), ("core", "ucox_ua_per_v2"), ("nfet_unit", "w_um")])
def test_tiny_positive_passes(variant, section, key):
    assert load_spec(variant((section, key, "1e-6")))[section][key] == 1e-6


def test_rp_width_not_positive_fails(variant):
    with pytest.raises(SpecError, match="rp.w_um must be greater than 0"):
        load_spec(variant(("rp", "w_um", "0.0")))


@pytest.mark.parametrize("section", ["nfet_unit", "pfet_unit"])
@pytest.mark.parametrize("value", ["0.49", "20.21", "0.0", "-2.0"])
def test_length_outside_bins_fails(variant, section, value):
    with pytest.raises(SpecError, match=rf"{section}.l_um = {value} is outside the thick-oxide model range"):
        load_spec(variant((section, "l_um", value)))


@pytest.mark.parametrize("section", ["nfet_unit", "pfet_unit"])
@pytest.mark.parametrize("value", [0.5, 20.2])
def test_length_at_bin_edge_passes(variant, section, value):
    assert load_spec(variant((section, "l_um", str(value))))[section]["l_um"] == value


@pytest.mark.parametrize(("section", "key"), [("rp", "units"), ("pfet_unit", "units_per_device")])
def test_units_below_one_fail(variant, section, key):
    with pytest.raises(SpecError, match=rf"{section}.{key} must be at least 1 \(got 0\)"):
        load_spec(variant((section, key, "0")))
    assert load_spec(variant((section, key, "1")))[section][key] == 1


def test_design_name_must_suit_cell_names(variant):
    with pytest.raises(SpecError, match="design.name = 'Ref core'"):
        load_spec(variant(("design", "name", '"Ref core"')))


# PRODUCTION SPEC

def test_production_spec_loads(production):
    spec = load_spec(production())
    assert spec["design"]["mode"] == "gmid"
    assert spec["devices"]["high"] == "sky130_fd_pr__res_high_po_1p41"


def test_unknown_mode_fails(production):
    with pytest.raises(SpecError, match="design.mode = 'spice' is not one of square, gmid"):
        load_spec(production(("design", "mode", '"spice"')))


@pytest.mark.parametrize(("section", "key"), [("ctat", "current_ua"), ("switch", "rc_w_um"), ("trim", "units"),
                                              ("matching", "ratio_sigma_pct"), ("budget", "margin_ua")])
def test_production_missing_key_fails(production, section, key):
    with pytest.raises(SpecError, match=rf"missing key {section}.{key}"):
        load_spec(production((section, key, None)))


def test_square_keys_are_unknown_in_production(production):
    with pytest.raises(SpecError, match="unknown key core.ucox_ua_per_v2"):
        load_spec(production(("core", "ucox_ua_per_v2", "200.0")))


@pytest.mark.parametrize("value", ["[]", "[0.03, true]", "0.03", '["a"]'])
def test_trim_units_must_be_a_list_of_numbers(production, value):
    with pytest.raises(SpecError, match="trim.units must be a non-empty list of finite numbers"):
        load_spec(production(("trim", "units", value)))


def test_trim_centre_past_the_codes_fails(production):
    with pytest.raises(SpecError, match="trim.centres must lie between codes 0 and 15"):
        load_spec(production(("trim", "centres", "[8.0, 15.0]")))
    assert load_spec(production(("trim", "centres", "[14.9]")))["trim"]["centres"] == [14.9]


def test_other_high_resistor_fails(production):
    with pytest.raises(SpecError, match="devices.high = 'sky130_fd_pr__res_xhigh_po_1p41' is not one of the kit's res_high_po"):
        load_spec(production(("devices", "high", '"sky130_fd_pr__res_xhigh_po_1p41"')))


def test_narrow_switch_fails_just_below_the_bin(production):
    with pytest.raises(SpecError, match="switch.rc_w_um = 3.35 gives a bit-3 switch under the 0.42 um"):
        load_spec(production(("switch", "rc_w_um", "3.35")))
    assert load_spec(production(("switch", "rc_w_um", "3.36")))["switch"]["rc_w_um"] == 3.36


def test_low_supply_above_nominal_fails(production):
    with pytest.raises(SpecError, match="design.vdd_min must not exceed design.vdd"):
        load_spec(production(("design", "vdd_min", "3.4")))


@pytest.mark.parametrize("section", ["bias", "switch"])
def test_production_length_outside_bins_fails(production, section):
    with pytest.raises(SpecError, match=rf"{section}.l_um = 0.49 is outside the thick-oxide model range"):
        load_spec(production((section, "l_um", "0.49")))


def test_fractional_k_fails_in_production(production):
    with pytest.raises(SpecError, match="core.k = 4.5 must be a whole number of unit devices"):
        load_spec(production(("core", "k", "4.5")))


@pytest.mark.parametrize(("section", "key"), [("cascode", "w_um"), ("startup", "pullups"), ("filter", "model"),
                                              ("bias", "replica_w_um")])
def test_block_missing_key_fails(production, section, key):
    with pytest.raises(SpecError, match=f"missing key {section}.{key}"):
        load_spec(production((section, key, None)))


def test_filter_of_another_capacitor_fails(production):
    with pytest.raises(SpecError, match="filter.model"):
        load_spec(production(("filter", "model", '"sky130_fd_pr__cap_mim_m4_2"')))


@pytest.mark.parametrize(("section", "key", "value"), [("bias", "replica_l_um", "0.45"), ("startup", "pullup_l_um", "20.3"),
                                                        ("cascode", "l_um", "0.49")])
def test_block_length_outside_the_bins_fails(production, section, key, value):
    with pytest.raises(SpecError, match=f"{section}.{key} = {value} is outside"):
        load_spec(production((section, key, value)))


def test_negative_filter_units_fail(production):
    with pytest.raises(SpecError, match="filter.units must not be negative"):
        load_spec(production(("filter", "units", "-1")))


def test_negative_high_ratio_fails_and_zero_loads(production):
    with pytest.raises(SpecError, match="strings.high_ratio = -0.1 must not be negative"):
        load_spec(production(("strings", "high_ratio", "-0.1")))
    assert load_spec(production(("strings", "high_ratio", "0.0")))["strings"]["high_ratio"] == 0.0


# BASE-EMITTER LOOP

def test_production_spec_takes_the_drawn_pnp(production):
    spec = load_spec(production())
    assert spec["devices"]["pnp"] == PNP == "sky130_fd_pr__pnp_05v5_W3p40L3p40"
    assert (spec["startup"]["ctat_pulldown_w_um"], spec["startup"]["ctat_pulldown_l_um"]) == (0.42, 20.0)


@pytest.mark.parametrize("value", ["sky130_fd_pr__pnp_05v5_W0p68L0p68", "nokit_pnp_05v5_W3p40L3p40"])
def test_pnp_the_tool_does_not_draw_fails(production, value):
    with pytest.raises(SpecError, match=rf"devices.pnp = '{value}' is not '{PNP}'"):
        load_spec(production(("devices", "pnp", f'"{value}"')))


@pytest.mark.parametrize(("section", "key"), [("devices", "pnp"), ("startup", "ctat_pulldown_w_um"),
                                              ("startup", "ctat_pulldown_l_um")])
def test_base_emitter_loop_missing_key_fails(production, section, key):
    with pytest.raises(SpecError, match=rf"missing key {section}\.{key}"):
        load_spec(production((section, key, None)))


@pytest.mark.parametrize("value", ["0.49", "20.21"])
def test_ctat_pulldown_length_just_outside_the_bins_fails(production, value):
    with pytest.raises(SpecError, match=rf"startup.ctat_pulldown_l_um = {value} is outside the thick-oxide model"):
        load_spec(production(("startup", "ctat_pulldown_l_um", value)))


@pytest.mark.parametrize("value", [0.5, 20.2])
def test_ctat_pulldown_length_at_the_bin_edge_passes(production, value):
    spec = load_spec(production(("startup", "ctat_pulldown_l_um", str(value))))
    assert spec["startup"]["ctat_pulldown_l_um"] == value


@pytest.mark.parametrize("value", ["0", "-0.42"])
def test_ctat_pulldown_width_not_positive_fails(production, value):
    with pytest.raises(SpecError, match=r"startup.ctat_pulldown_w_um must be greater than 0"):
        load_spec(production(("startup", "ctat_pulldown_w_um", value)))


def test_ctat_pulldown_width_as_text_fails(production):
    with pytest.raises(SpecError, match=r"startup.ctat_pulldown_w_um"):
        load_spec(production(("startup", "ctat_pulldown_w_um", '"wide"')))
