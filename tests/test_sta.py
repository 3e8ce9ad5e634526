"""OpenSTA reads each Liberty view and times a path through every cell; the arrival equals the
hand walk through the Liberty tables over the index the file states. A Liberty copy with one
delay halved, or with another load index, shifts the arrival."""
import re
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


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_point_needs_interpolation(corner):
    """The path's input transition and output load lie off every table's index as the file
    states it (each drive has its own load index)."""
    cfg = S.spec()["views"]["sta"]
    for key, t in Lb.tables(Lb.view_path(corner).read_text()).items():
        assert cfg["input_transition"] not in t.index_1 and cfg["load"] not in t.index_2, key
        assert t.index_1[0] < cfg["input_transition"] < t.index_1[-1], key
        assert t.index_2[0] < cfg["load"] < t.index_2[-1], key


def _with_index_2(text: str, cell: str, new_index: str) -> str:
    """A copy whose cell tables all state `new_index` as index_2 (values untouched)."""
    start = text.index(f"cell (\"{cell}\")")
    end = text.find("\n    cell (", start + 1)
    end = len(text) if end < 0 else end
    body = re.sub(r'index_2\("[^"]*"\)', f'index_2("{new_index}")', text[start:end])
    return text[:start] + body + text[end:]


def test_walk_and_opensta_read_the_index_from_the_file(tmp_path):
    """inv_4's tables restated over inv_1's (unit-drive) load index: OpenSTA and the table walk
    both follow the file, and the arrival moves off the true file's walk. A walk that assumed
    the spec's index would give the same arrival for both files."""
    corner = CORNERS[0]
    text = Lb.view_path(corner).read_text()
    unit = ", ".join(Lb.fmt(c) for c in S.spec()["characterisation"]["index_load"])
    bad_text = _with_index_2(text, S.cell_name("inv_4"), unit)
    assert bad_text != text
    bad = tmp_path / Lb.view_path(corner).name
    bad.write_text(bad_text)
    got = sta.run(bad, folder=tmp_path / "sta")
    want_bad, want_good = sta.expected(bad_text), sta.expected(text)
    for edge in ("rise", "fall"):
        assert abs(got[edge] - want_bad[edge]) <= sta.tolerance(), (edge, got, want_bad)
        assert abs(got[edge] - want_good[edge]) > 10 * sta.tolerance(), (edge, got, want_good)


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
