# ----------------------------------------------------------------------------
# test_extracted.py: selft, small couplings and line forms of extractions
# ----------------------------------------------------------------------------
import pytest

from ductrim import crossings, extracted

UNIT = "X{index} q2 q2 e vss npn13g2 nx=1"


def netlist(units=64, extra=()):
    lines = ["* bgr_core, extracted by Magic", ".subckt bgr_core vdd vss vref"]
    lines += [UNIT.format(index=index) for index in range(units)]
    lines += ["Cw0 e gn4 2.75e-16", "Cw1 e gp4 4.8e-17", "Cw2 e vss 1e-18", *extra, ".ends bgr_core"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# rewriting
# ----------------------------------------------------------------------------
def test_every_unit_gets_selft_off():
    text, count = extracted.without_self_heating(netlist())
    assert count == 64
    assert text.count("npn13g2 nx=1 selft=0") == 64


def test_small_couplings_go_and_the_rest_stay():
    text, _ = extracted.without_self_heating(netlist())
    assert "Cw0 e gn4 2.75e-16" in text
    assert "Cw1" not in text
    assert "Cw2 e vss 1e-18" in text


def test_shorted_dummies_go_and_still_count():
    dummies = ["X90 vss vss vss vss npn13g2 nx=1", "X91 vss vss vss rppd l=3.02u w=1u b=0",
               "X92 tail tail tail tail sg13_hv_pmos w=25u l=8u"]
    text, count = extracted.without_self_heating(netlist(units=63, extra=dummies[:1] + dummies[1:]))
    assert count == 64
    assert text.count("selft=0") == 63
    assert not any(line in text for line in dummies)


def test_a_unit_that_sets_selft_is_refused():
    with pytest.raises(extracted.ExtractedError, match="already sets selft"):
        extracted.without_self_heating(netlist(extra=["X99 a a e vss npn13g2 nx=1 selft=1"]))


def test_a_garbled_unit_or_capacitor_is_refused():
    with pytest.raises(extracted.ExtractedError, match="unknown form"):
        extracted.without_self_heating(netlist(extra=["X99 a e npn13g2"]))
    with pytest.raises(extracted.ExtractedError, match="unknown form"):
        extracted.without_self_heating(netlist(extra=["Cw9 a b tiny"]))


def test_a_missing_unit_fails(tmp_path):
    source = tmp_path / "bgr_core.spice"
    source.write_text(netlist(units=63))
    with pytest.raises(extracted.ExtractedError, match="63 npn13G2 units"):
        extracted.rewrite("bgr_core", source, tmp_path / "out.spice")
    assert not (tmp_path / "out.spice").exists()
    with pytest.raises(OSError):
        extracted.rewrite("bgr_core", tmp_path / "absent.spice", tmp_path / "out.spice")


def test_a_block_without_units_keeps_its_devices(tmp_path):
    source = tmp_path / "bgr_amp.spice"
    source.write_text("\n".join([
        "* bgr_amp, extracted by Magic", ".subckt bgr_amp vdd vss inp inn out en right",
        "X0 left inn tail tail sg13_hv_pmos ad=1p pd=2u as=1p ps=2u w=100u l=8u pre_layout=0",
        "X1 right zero vss rppd l=48u w=0.5u b=0", "X2 zero out cap_cmim w=40.8u l=40.8u",
        "C0 out vss 3.1e-14", "C1 left right 5e-17", "Rfloat0 net_1 0 1e15", ".ends bgr_amp", ""]))
    assert extracted.rewrite("bgr_amp", source, tmp_path / "out.spice") == 0
    text = (tmp_path / "out.spice").read_text()
    assert "sg13_hv_pmos" in text and "cap_cmim" in text and "C0 out vss" in text
    assert "C1 left right" not in text


def test_an_unknown_line_form_is_refused():
    for line in ("X9 a b vss nfet_unknown w=1u l=1u", "L1 a b 1n", "R9 a b", "Rfloat9 a 0 big"):
        with pytest.raises(extracted.ExtractedError, match="unknown form"):
            extracted.without_self_heating(netlist(extra=[line]))


def test_an_unknown_block_fails():
    assert extracted.main(["bgr_unknown"]) == 1


# ----------------------------------------------------------------------------
# crossing records
# ----------------------------------------------------------------------------
def test_crossing_lines_keep_the_fewest_settings():
    output = "\n".join([
        "ramp slow_cold_high tramp=1e-05: vref_v=1.2061, settle_err_mv=0, startup_ua=0.43",
        "ramp slow_cold_high code=0.0 tramp=1e-05 vdd=3.6: vref_v=1.14, settle_err_mv=0.5, startup_ua=0.4",
        "powerdown fast_hot_low code=0: off_na=5.1, off_vref_mv=0.01, wake_err_mv=0, pulse_err_mv=0",
        "powerdown fast_hot_low: off_na=5.4, off_vref_mv=0.02, wake_err_mv=0, pulse_err_mv=0",
        "loop fast_hot_low: the command of bench loop exited with 1: loop: no crossing",
        "row settling, met: 0 mV",
    ])
    found = crossings.parse(output)
    assert found["ramp", "slow_cold_high"] == ({"vref_v": "1.2061", "settle_err_mv": "0", "startup_ua": "0.43"}, "")
    assert found["powerdown", "fast_hot_low"][0]["off_na"] == "5.4"
    figures, error = found["loop", "fast_hot_low"]
    assert figures == {} and "exited with 1" in error
    assert len(found) == 3
