import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import crossings  # noqa: E402

HEADER = """\
* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1
.temp 27
.param vdd=1.2
"""


def test_sections_supply_and_temperature_swapped():
    text = crossings.swap_header(HEADER, "sf", "bcs", 1.08, 105, {"vref": 0.55})
    lines = text.splitlines()
    assert ".lib /kit/models/cornerMOSlv.lib mos_sf" in lines
    assert ".lib /kit/models/cornerMOShv.lib mos_sf" in lines
    assert ".lib /kit/models/cornerRES.lib res_bcs" in lines
    assert ".lib /kit/models/cornerCAP.lib cap_bcs" in lines
    assert ".lib /kit/models/cornerHBT.lib hbt_typ" in lines
    assert ".temp 105" in lines and ".temp 27" not in lines
    assert ".param vdd=1.08" in lines and ".param vdd=1.2" not in lines
    assert lines[-1] == ".param vref=0.55"


def test_passives_do_not_follow_the_process():
    text = crossings.swap_header(HEADER, "ff", "wcs", 1.32, -20)
    assert "mos_ff" in text and "res_wcs" in text and "cap_wcs" in text and "bcs" not in text


@pytest.mark.parametrize("broken", [
    HEADER.replace(".lib /kit/models/cornerRES.lib res_typ\n", ""),
    HEADER.replace("cornerCAP.lib cap_typ", "cornerCAP.lib cap_typ_mismatch"),
    HEADER.replace(".temp 27\n", ""),
    HEADER.replace(".param vdd=1.2\n", ""),
])
def test_header_without_the_expected_lines_fails(broken):
    with pytest.raises(crossings.HeaderError):
        crossings.swap_header(broken, "ss", "wcs", 1.08, 105)


def test_forty_points():
    points = crossings.points()
    assert len(points) == len(set(points)) == 40
    assert ("ff", "wcs", 1.08, 105) in points and ("ss", "bcs", 1.08, 105) in points
