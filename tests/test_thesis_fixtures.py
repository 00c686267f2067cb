import importlib.util
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "thesis_fixtures.py")
FIXTURE = os.path.join(ROOT, "tests", "fixtures", "thesis.json")

spec = importlib.util.spec_from_file_location("thesis_fixtures", SCRIPT)
thesis_fixtures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(thesis_fixtures)

# Characters of the PDF extraction
Z = "\N{MATHEMATICAL ITALIC SMALL Z}"
S = "\N{MATHEMATICAL ITALIC SMALL S}"
E = "\N{MATHEMATICAL ITALIC SMALL E}"
LTF = "\N{MATHEMATICAL ITALIC CAPITAL L}\N{MATHEMATICAL ITALIC CAPITAL T}\N{MATHEMATICAL ITALIC CAPITAL F}"
H = "\N{MATHEMATICAL ITALIC CAPITAL H}"
MINUS = "\N{MINUS SIGN}"
OHM = "\N{OHM SIGN}"

# Snippets shaped like the extracted lines, with made-up numbers
EQUATION_Z = f"""
The corresponding loop transfer function is obtained as:

 
{LTF} =  

1.5{Z}3 {MINUS} 2.25{Z}2 + 0.75{Z} + 0.125

{Z}4 {MINUS} 3.5{Z}3 + 4.125{Z}2 {MINUS} 2.0{Z} + 0.375
 (9.1)  

as given in equation (9.1) [6]. The modified
"""

EQUATION_FACTORED = f"""
  {LTF} =  
1.5{Z}4 {MINUS} 2.25{Z}3 + 0.75{Z}2 + 0.125{Z}

{Z}4 {MINUS} 3.5{Z}3 + 4.125{Z}2 {MINUS} 2.0{Z} + 0.375
 (9.2)  
"""

EQUATION_S = f"""
 
{H} {S} =

3.25{S}3 + 6.5{E}9{S}2 + 1.25{E}18{S} + 4.5{E}27

{S}3 + 2.75{E}9{S}2 + 8.125{E}17{S} + 9.0{E}26
 (9.3)  
"""

SAMPLE_RATE = """
because of the high signal bandwidth targeted, the 

sampling frequency is a high value of 4GHz. Hence, excess delay in the loop is a real 

Table 14 Clock specifications 

Parameter Value 

Frequency 4GHz 

Jitter 0.1ps 
"""

TABLE_9 = f"""
and hence the values of the passive elements are given in Table 9. 
 Table 9 Loop delay compensation circuit parameters 

k 0.5/4 Rc 24k{OHM} 

f3dB 40.5MHz R3 3k{OHM} 

Req 1.5k{OHM} Cc 0.25pF 

Ceq 3.3pF C3 2.5pf 

 

The sizing of the transistors implementing the switches was done as a compromise 
"""


def section(text, label):
    return thesis_fixtures.parse_equation(text, label, "z")


# EQUATIONS IN Z
def test_polynomial_in_z():
    equation = section(EQUATION_Z, "9.1")
    assert equation["numerator"]["printed"] == ["1.5", "-2.25", "0.75", "0.125"]
    assert equation["denominator"]["printed"] == ["1", "-3.5", "4.125", "-2.0", "0.375"]
    assert equation["denominator"]["value"] == [1.0, -3.5, 4.125, -2.0, 0.375]


def test_absent_constant_is_zero():
    equation = section(EQUATION_FACTORED, "9.2")
    assert equation["numerator"]["printed"] == ["1.5", "-2.25", "0.75", "0.125", "0"]
    assert equation["numerator"]["value"][-1] == 0.0


def test_absent_middle_power_is_zero():
    text = EQUATION_Z.replace(f" + 0.75{Z}", "")
    assert section(text, "9.1")["numerator"]["printed"] == ["1.5", "-2.25", "0", "0.125"]


def test_reference_in_prose_is_not_a_label():
    text = EQUATION_Z + "the result of equation (9.1)\n"
    assert section(text, "9.1")["numerator"]["value"][0] == 1.5


# EQUATIONS IN S
def test_polynomial_in_s_with_exponents():
    equation = thesis_fixtures.parse_equation(EQUATION_S, "9.3", "s")
    assert equation["numerator"]["printed"] == ["3.25", "6.5e9", "1.25e18", "4.5e27"]
    assert equation["numerator"]["value"] == [3.25, 6.5e9, 1.25e18, 4.5e27]
    assert equation["denominator"]["printed"] == ["1", "2.75e9", "8.125e17", "9.0e26"]


# EQUATION ERRORS
@pytest.mark.parametrize("garbled", [
    f"1.5{Z}3 {MINUS} 2.2.5{Z}2",
    f"1.5{Z}3 {MINUS} 2,25{Z}2",
    f"1.5{Z}3 {MINUS} 2.25{S}2",
    f"1.5{Z}3 {MINUS} {MINUS} 2.25{Z}2",
    f"1.5{Z}3 {MINUS} 2.25{Z}3",
    f"1.5{Z}3 {MINUS} 2.25{Z}2 +",
])
def test_garbled_number_raises(garbled):
    text = EQUATION_Z.replace(f"1.5{Z}3 {MINUS} 2.25{Z}2", garbled)
    with pytest.raises(ValueError, match=r"equation \(9\.1\) numerator"):
        section(text, "9.1")


def test_missing_equation_raises():
    with pytest.raises(ValueError, match=r"equation \(9\.4\) was not found"):
        section(EQUATION_Z, "9.4")


def test_equation_without_denominator_raises():
    text = EQUATION_Z.replace(f"{Z}4 {MINUS} 3.5{Z}3 + 4.125{Z}2 {MINUS} 2.0{Z} + 0.375", "")
    with pytest.raises(ValueError, match=r"equation \(9\.1\): expected a numerator and a denominator"):
        section(text, "9.1")


def test_twice_labelled_equation_raises():
    with pytest.raises(ValueError, match=r"labelled 2 times"):
        section(EQUATION_Z + EQUATION_Z, "9.1")


# SAMPLE RATE
def test_sample_rate():
    assert thesis_fixtures.parse_sample_rate(SAMPLE_RATE) == (4e9, "4GHz")


def test_sample_rate_sources_must_agree():
    with pytest.raises(ValueError, match="Table 14 gives"):
        thesis_fixtures.parse_sample_rate(SAMPLE_RATE.replace("Frequency 4GHz", "Frequency 3GHz"))


@pytest.mark.parametrize("old, new, message", [
    ("is a high value of", "is set to", "sampling frequency is a high value of"),
    ("Table 14 Clock", "Clock", "Table 14 was not found"),
    ("Frequency 4GHz", "Rate 4GHz", "no Frequency row"),
    ("Frequency 4GHz", "Frequency 4G", "Table 14"),
])
def test_sample_rate_missing_raises(old, new, message):
    with pytest.raises(ValueError, match=message):
        thesis_fixtures.parse_sample_rate(SAMPLE_RATE.replace(old, new))


# TABLE 9
def test_table_9():
    table = thesis_fixtures.parse_table_9(TABLE_9)
    assert table["k"] == {"printed": "0.5/4", "value": 0.125, "unit": ""}
    assert table["f3db"]["value"] == pytest.approx(40.5e6, rel=1e-15)
    assert table["req"]["value"] == pytest.approx(1.5e3, rel=1e-15)
    assert table["rc"]["printed"] == f"24k{OHM}"
    assert table["rc"]["value"] == pytest.approx(24e3, rel=1e-15)
    assert table["r3"]["value"] == pytest.approx(3e3, rel=1e-15)
    assert table["ceq"]["value"] == pytest.approx(3.3e-12, rel=1e-15)
    assert table["cc"]["value"] == pytest.approx(0.25e-12, rel=1e-15)
    assert table["c3"]["value"] == pytest.approx(2.5e-12, rel=1e-15)


@pytest.mark.parametrize("old, new, message", [
    (f"Rc 24k{OHM}", f"Rc 2x4k{OHM}", "Table 9 Rc"),
    ("C3 2.5pf", "C3 2.5pH", "Table 9 C3"),
    ("f3dB 40.5MHz", f"f3dB 40.5M{OHM}", "Table 9 f3dB"),
    ("k 0.5/4", "k 0.5/", "Table 9 k"),
    ("k 0.5/4", "k 0.5/0", "divides by zero"),
    (" C3 2.5pf", "", "no value for C3"),
    (" Table 9 Loop", " Loop", "Table 9 was not found"),
])
def test_table_9_errors(old, new, message):
    with pytest.raises(ValueError, match=message):
        thesis_fixtures.parse_table_9(TABLE_9.replace(old, new))


# WHOLE TEXT
def test_script_writes_fixture(tmp_path):
    text = EQUATION_Z.replace("9.1", "3.3") + EQUATION_FACTORED.replace("9.2", "3.4")
    text += EQUATION_S.replace("9.3", "3.8") + SAMPLE_RATE + TABLE_9
    (tmp_path / "thesis.txt").write_text(text, encoding="utf-8")
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "thesis.txt"), "--out", str(tmp_path / "out.json")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    fixture = json.loads((tmp_path / "out.json").read_text(encoding="utf-8"))
    assert fixture["eq_3_4"]["numerator"]["printed"][-1] == "0"
    assert fixture["eq_3_8"]["denominator"]["value"][-1] == 9.0e26
    assert fixture["sample_rate_hz"] == 4e9
    assert fixture["table_9"]["c3"]["value"] == pytest.approx(2.5e-12, rel=1e-15)


def test_script_fails_on_missing_equation(tmp_path):
    (tmp_path / "thesis.txt").write_text(EQUATION_Z + SAMPLE_RATE + TABLE_9, encoding="utf-8")
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "thesis.txt"), "--out", str(tmp_path / "out.json")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "equation (3.3) was not found" in result.stderr
    assert not (tmp_path / "out.json").exists()


# COMMITTED FIXTURE
@pytest.fixture(scope="module")
def fixture():
    with open(FIXTURE, encoding="utf-8") as source:
        return json.load(source)


def polynomials(fixture):
    for name in ("eq_3_3", "eq_3_4", "eq_3_8"):
        for part in ("numerator", "denominator"):
            yield f"{name} {part}", fixture[name][part]


def test_fixture_is_marked_generated(fixture):
    assert "scripts/thesis_fixtures.py" in fixture["generated_by"]
    assert "must not be edited" in fixture["generated_by"]


def test_fixture_floats_match_strings(fixture):
    for where, polynomial in polynomials(fixture):
        assert len(polynomial["printed"]) == len(polynomial["value"]), where
        for printed, value in zip(polynomial["printed"], polynomial["value"]):
            assert value == float(printed), where
    for key, entry in fixture["table_9"].items():
        if key == "k":
            assert entry["value"] == thesis_fixtures.parse_ratio(entry["printed"], key)
        else:
            assert entry["value"] == thesis_fixtures.parse_quantity(entry["printed"], entry["unit"], key)
    assert fixture["sample_rate_hz"] == thesis_fixtures.parse_quantity(fixture["sample_rate_printed"], "Hz", "rate")


def test_fixture_equation_3_4_is_3_3_shifted(fixture):
    before, after = fixture["eq_3_3"], fixture["eq_3_4"]
    assert after["numerator"]["printed"] == before["numerator"]["printed"] + ["0"]
    assert after["numerator"]["value"] == before["numerator"]["value"] + [0.0]
    assert after["denominator"] == before["denominator"]


def test_fixture_degrees_and_monic_denominators(fixture):
    for name in ("eq_3_4", "eq_3_8"):
        numerator, denominator = fixture[name]["numerator"], fixture[name]["denominator"]
        assert len(numerator["value"]) == len(denominator["value"]), name
        assert denominator["printed"][0] == "1", name


def test_fixture_table_9_units(fixture):
    units = {key: entry["unit"] for key, entry in fixture["table_9"].items()}
    assert units == {"k": "", "f3db": "Hz", "req": "ohm", "ceq": "F", "rc": "ohm", "r3": "ohm", "cc": "F", "c3": "F"}
    assert all(entry["value"] > 0 for entry in fixture["table_9"].values())
