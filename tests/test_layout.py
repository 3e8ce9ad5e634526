"""Stick drawer: template edges, grid, pins, regression geometry, and clear errors on bad input."""
import dataclasses

import pytest

from etchsizer import cells as C
from etchsizer.layout import geometry
from etchsizer.layout import stick as L
from etchsizer import spec as S
from etchsizer.cell import Device
from variants import inv_at


@pytest.fixture(params=sorted(C.CATALOGUE))
def cell(request):
    return C.get(request.param)


def test_geometry_matches_reference(cell):
    """gdsfactory-style: every cell regenerates to the committed geometry digest."""
    assert geometry.digest(cell) == geometry.reference(cell).read_text()


def test_width_is_whole_sites(cell):
    site = S.spec()["template"]["site"]["width"]
    d = L.draw(cell)
    assert abs(d.width / site - round(d.width / site)) < 1e-9


def test_every_vertex_on_grid(cell):
    for r in L.draw(cell).rects:
        for v in (r.x0, r.y0, r.x1, r.y1):
            assert S.on_grid(v), (r, v)


def test_template_layers_follow_spec(cell):
    tpl = S.spec()["template"]
    d = L.draw(cell)
    one = lambda name: [(r.x0, r.y0, r.x1, r.y1) for r in d.on(name)]
    w, ov = d.width, tpl["nwell"]["x_overhang"]
    assert one("nwell") == [(-ov, tpl["nwell"]["y"][0], S.snap(w + ov), tpl["nwell"]["y"][1])]
    assert one("nsdm") == [(0, tpl["nsdm"]["y"][0], w, tpl["nsdm"]["y"][1])]
    assert one("psdm") == [(0, tpl["psdm"]["y"][0], w, tpl["psdm"]["y"][1])]
    assert one("hvtp") == [(0, tpl["hvtp"]["y"][0], w, tpl["hvtp"]["y"][1])]
    assert one("areaid_sc") == one("boundary") == [(0, 0, w, tpl["row_height"])]
    rails = sorted(one("met1_pin"), key=lambda r: r[1])
    assert rails == [(0, tpl["rail_met1"]["VGND"][0], w, tpl["rail_met1"]["VGND"][1]),
                     (0, tpl["rail_met1"]["VPWR"][0], w, tpl["rail_met1"]["VPWR"][1])]


def test_pin_labels_on_routing_grid_inside_pin(cell):
    """A pin that covers a routing-grid point is labelled there. The latches' channel levels are packed by
    the rules, so some of their pins cover none (GAPS.md): those are labelled inside the pin, and every
    pin holds an mcon's landing."""
    g = S.spec()["template"]["pin_grid"]
    ru = S.spec()["rules"]
    hw = ru["li_width"] / 2
    d = L.draw(cell)
    for lay, net, x, y in d.labels:
        if lay != "li1_label":
            continue
        pins = [r for r in d.on("li1_pin") if r.net == net]
        on_grid = S.on_grid(x - g["x0"], g["dx"]) and S.on_grid(y - g["y0"], g["dy"])
        xs = [g["x0"] + k * g["dx"] for k in range(int(d.width / g["dx"]) + 1)]
        ys = [g["y0"] + k * g["dy"] for k in range(int(S.spec()["template"]["row_height"] / g["dy"]) + 1)]
        covered = any(r.contains(px, py, hw) for r in pins for px in xs for py in ys)
        assert on_grid or (not covered and cell.stick.anchor == "rail"), (net, x, y)
        assert any(r.contains(x, y, hw) for r in pins), net
        assert any(r.x1 - r.x0 >= ru["mcon_size"] - 1e-9 and r.y1 - r.y0 >= ru["mcon_size"] - 1e-9 for r in pins)


def test_signal_pins_are_inputs_and_outputs(cell):
    labels = {net for lay, net, *_ in L.draw(cell).labels if lay == "li1_label"}
    assert labels == set(cell.inputs) | set(cell.outputs)


def test_inv4_shares_diffusion_between_fingers():
    d = L.draw(C.get("inv_4"))
    n_diff = [r for r in d.on("diff") if r.y1 < 1.0]
    xs = sorted((r.x0, r.x1) for r in n_diff)
    assert len(xs) == 4 and all(a[1] > b[0] for a, b in zip(xs, xs[1:]))   # neighbours overlap


def test_unknown_kit_says_nokit(monkeypatch):
    monkeypatch.setenv("ES_KIT", "nokit")
    with pytest.raises(S.SpecError, match="nokit"):
        S.kit()


@pytest.mark.parametrize("device,width,message", [
    (0, 0.355, r"device MN \(nfet\).*below the minimum 0.36"),
    (1, 0.415, r"device MP \(pfet\).*below the minimum 0.42"),
    (0, 0.552, r"device MN \(nfet\).*off the 0.005 um grid"),
])
def test_bad_width_names_device(device, width, message):
    base = C.get("inv_1")
    devices = list(base.devices)
    devices[device] = dataclasses.replace(devices[device], w=width)
    with pytest.raises(S.SpecError, match=message):
        dataclasses.replace(base, devices=tuple(devices)).validate()


def test_minimum_width_passes():
    base = C.get("inv_1")
    ok = dataclasses.replace(base, devices=(dataclasses.replace(base.devices[0], w=0.36), base.devices[1]))
    ok.validate()


def test_finger_too_wide_for_row():
    limit = L.finger_limits()["p"]
    base = C.get("inv_1")
    wide = dataclasses.replace(base, devices=(base.devices[0], dataclasses.replace(base.devices[1], w=limit + 0.005)))
    with pytest.raises(L.StickError, match="exceeds"):
        L.draw(wide)
    fits = dataclasses.replace(base, devices=(base.devices[0], dataclasses.replace(base.devices[1], w=limit)))
    L.draw(fits)


def test_stick_must_realise_topology():
    base = C.get("inv_1")
    wrong = dataclasses.replace(base, devices=(Device("MN", "n", d="Y", g="A", s="VPWR", w=0.55), base.devices[1]))
    with pytest.raises(L.StickError, match="joins"):
        L.draw(wrong)
    fewer = dataclasses.replace(base, devices=(dataclasses.replace(base.devices[0], nf=2), base.devices[1]))
    with pytest.raises(L.StickError, match="nf=2"):
        L.draw(fewer)


# ------------------------------------------------------------------ widths validated where a cell is drawn
def test_draw_refuses_off_grid_width(tmp_path):
    """inv(wn=0.552) must not be drawn at 0.55 while its schematic says 0.552."""
    cell = inv_at(wn=0.552)
    with pytest.raises(S.SpecError, match=r"es_sc_hd__inv_1: device MN \(nfet\) width 0.552 um is off the 0.005 um grid"):
        L.draw(cell)
    with pytest.raises(S.SpecError, match=r"device MN"):
        L.write_gds(cell, tmp_path / "off.gds")
    assert not (tmp_path / "off.gds").exists()


def test_draw_refuses_width_below_minimum():
    with pytest.raises(S.SpecError, match=r"es_sc_hd__inv_1: device MP \(pfet\).*below the minimum"):
        L.draw(inv_at(wp=round(S.spec()["devices"]["pfet"]["w_min"] - S.spec()["devices"]["width_grid"], 6)))


def test_draw_keeps_on_grid_width():
    """0.555 is on the grid: drawn, with the n diffusion exactly that tall."""
    d = L.draw(inv_at(wn=0.555))
    n_diff = [r for r in d.on("diff") if r.y1 <= S.spec()["stick"]["ndiff_top"]]
    assert [round(r.y1 - r.y0, 6) for r in n_diff] == [0.555]


def test_committed_picture_regenerates(cell, tmp_path):
    """reports/cells/<cell>.png is the cell as drawn now (`python -m etchsizer pictures` rewrites it)."""
    from etchsizer.layout import picture
    fresh = picture.plot(cell, tmp_path / "fresh.png")
    assert fresh.read_bytes() == (picture.FOLDER / f"{cell.name}.png").read_bytes()
