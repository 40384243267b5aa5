import pytest

from crossings import cf_variants, report

NETWORK = """.subckt sense_gain_network sensep sensen sump sumn outp outn vss
xrinp sensep sump vss rppd w=2u l=77.11u b=0
xcfp sump outn cap_cmim w=14u l=14u
xcfn sumn outp cap_cmim w=14u l=14u
.ends sense_gain_network
"""


def cf_sizes(text):
    sizes = []
    for line in text.splitlines():
        if line.startswith("xcf"):
            fields = dict(field.split("=") for field in line.split()[4:])
            sizes.append((float(fields["w"].rstrip("u")), float(fields["l"].rstrip("u"))))
    return sizes


# CF VARIANTS
@pytest.mark.parametrize("factor", [1.1, 0.9])
def test_cf_scaled_in_capacitance(factor):
    text = cf_variants.variant(NETWORK, factor)
    sizes = cf_sizes(text)
    assert len(sizes) == 2
    for width, length in sizes:
        ratio = cf_variants.capacitance(width, length) / cf_variants.capacitance(14, 14)
        assert ratio == pytest.approx(factor, abs=1e-3)
    assert "xrinp sensep sump vss rppd w=2u l=77.11u b=0" in text


def test_cf_plate_dominates():
    # 14 um x 14 um of cmim is about 296 fF
    assert cf_variants.capacitance(14, 14) == pytest.approx(296.24e-15, rel=1e-3)


def test_cf_missing_fails():
    with pytest.raises(ValueError):
        cf_variants.variant(NETWORK.replace("xcfn sumn outp cap_cmim w=14u l=14u\n", ""), 1.1)
    with pytest.raises(ValueError):
        cf_variants.variant("", 0.9)


# REPORT
def test_worst_point_either_order():
    spec = {"min": 55}
    assert report.worst([("a", 59.0, "deg"), ("b", 57.0, "deg")], spec)[0] == "b"
    assert report.worst([("b", 57.0, "deg"), ("a", 59.0, "deg")], spec)[0] == "b"
    spec = {"min": 9.8, "max": 10.2}
    assert report.worst([("lo", 9.85, ""), ("hi", 10.19, "")], spec)[0] == "hi"
    assert report.worst([("hi", 10.19, ""), ("lo", 9.85, "")], spec)[0] == "hi"


def test_values_read_and_bad_files_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,sf_hot,9.81,V/V,schematic\n")
    assert report.read_values(path) == {"gain": [("sf_hot", 9.81, "V/V")]}
    with pytest.raises(ValueError):
        report.read_values(tmp_path / "absent.csv")
    path.write_text("row,where\ngain,sf_hot\n")
    with pytest.raises(ValueError):
        report.read_values(path)
    path.write_text("row,where,value,unit,netlist\ngain,sf_hot,lots,V/V,schematic\n")
    with pytest.raises(ValueError):
        report.read_values(path)


def test_statuses_bad_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit |\n|---|---|\n| Loop | at least 55 |\n")
    with pytest.raises(ValueError):
        report.read_statuses(path, {"phase_margin": "Loop"})
    with pytest.raises(ValueError):
        report.read_report(tmp_path / "report.json")


def test_spread_either_order():
    points = [("typical", -3.01, "mV"), ("typical", 3.0, "mV")]
    assert report.spread(points) == (-3.01, 3.0)
    assert report.spread(points[::-1]) == (-3.01, 3.0)
