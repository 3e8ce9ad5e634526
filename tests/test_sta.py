"""OpenSTA reads each Liberty view and times a path through every cell; the arrival equals the
hand walk through the Liberty tables. A Liberty copy with one delay halved shifts the arrival."""
from pathlib import Path

import pytest

from etchsizer.views import liberty as Lb
from etchsizer import spec as S
from etchsizer.views import sta

CORNERS = sorted(S.spec()["corners"])


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_arrival_equals_table_walk(tmp_path, corner):
    lib = Lb.view_path(corner)
    got = sta.run(lib, folder=tmp_path)
    want = sta.expected(lib.read_text())
    for edge in ("rise", "fall"):
        assert got[edge] > 0
        assert abs(got[edge] - want[edge]) <= sta.tolerance(), (edge, got, want)


def test_sta_point_needs_interpolation():
    ch = S.spec()["characterisation"]
    cfg = S.spec()["views"]["sta"]
    assert cfg["input_transition"] not in ch["index_slew"] and cfg["load"] not in ch["index_load"]


def test_halved_delay_shifts_the_arrival(tmp_path):
    """Damaged copy: the last cell's cell_rise halved throughout; OpenSTA and the walk both see
    it, and the rise arrival no longer equals the undamaged walk."""
    corner = CORNERS[0]
    text = Lb.view_path(corner).read_text()
    figs = Lb.read(text)
    last = sorted({k[0] for k in figs if len(k) == 5})[-1]
    start = text.index("cell_rise", text.index(f"cell (\"{last}\")"))
    start = text.index("values(", start)
    end = text.index(");", start)
    nums = [float(t) for t in text[start + len("values("):end].replace("\\\n", " ")
            .replace('"', " ").split(",")]
    rows = len(S.spec()["characterisation"]["index_slew"])
    per = len(nums) // rows
    halved = "values(" + ", ".join(
        '"' + ", ".join(Lb.fmt(v / 2) for v in nums[r * per:(r + 1) * per]) + '"' for r in range(rows))
    bad_text = text[:start] + halved + text[end:]
    bad = tmp_path / Lb.view_path(corner).name
    bad.write_text(bad_text)
    got = sta.run(bad, folder=tmp_path / "sta")
    want_bad = sta.expected(bad_text)
    want_good = sta.expected(text)
    assert abs(got["rise"] - want_bad["rise"]) <= sta.tolerance()
    assert abs(got["rise"] - want_good["rise"]) > 10 * sta.tolerance()


def test_opensta_failure_is_reported(tmp_path):
    bad = tmp_path / "broken.lib"
    bad.write_text("library (broken) {\n  cell (x) {\n")
    with pytest.raises(sta.StaError):
        sta.run(bad, folder=tmp_path / "sta")


def test_power_table_axis_is_checked(tmp_path):
    """OpenSTA refuses an internal-power table indexed by the delay tables' axis name (the flow's
    floorplan step then crashes): the power report in our check must trip on it."""
    good = Path(Lb.view_path("tt")).read_text()
    head, tail = good.split("power_lut_template", 1)
    bad = tmp_path / "bad_axis.lib"
    bad.write_text(head + "power_lut_template" + tail.replace("input_transition_time", "input_net_transition", 1))
    with pytest.raises(sta.StaError, match="Critical"):
        sta.run(bad, folder=tmp_path / "sta")
