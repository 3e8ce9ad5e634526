"""The rail-anchored stick drawer on small sticks: what it draws (split gates, levels, jogs, breaks,
single-row gates, jumpers), the column pitches its compaction gives, and the StickError of a stick
that cannot be drawn. Both kit decks pass the small sticks as drawn (every DRC run of the module through
one pool, tests/pooled.py)."""
from dataclasses import replace

import pytest

from etchsizer import spec as S
from etchsizer.cell import Cell, Contact, Device, Jog, Stick, Wire
from etchsizer.layout import compact as P
from etchsizer.layout import levels as V
from etchsizer.layout import rowcell as R
from etchsizer.layout import stick as L
from etchsizer.signoff import drc

import pooled

RU = S.spec()["rules"]
W_N, W_P = S.spec()["devices"]["nfet"]["w_min"], S.spec()["devices"]["pfet"]["w_min"]


def clocked_inverter(wn=W_N, wp=W_P, **stick) -> Cell:
    """Y = ~A while CK = 1 and CKB = 0: series stacks, the clock pair on one split column."""
    devices = (Device("MNA", "n", d="n1", g="A", s="VGND", w=wn), Device("MNC", "n", d="Y", g="CK", s="n1", w=wn),
               Device("MPA", "p", d="p1", g="A", s="VPWR", w=wp), Device("MPC", "p", d="Y", g="CKB", s="p1", w=wp))
    fields = dict(n_row=("VGND", "MNA", "n1", "MNC", "Y"), p_row=("VPWR", "MPA", "p1", "MPC", "Y"), anchor="rail",
                  levels=("a", "b"),
                  contacts=(Contact("A", 1, "a"), Contact("CK", 3, "a", "n"), Contact("CKB", 3, "b", "p")),
                  wires=(Wire("Y", ((4, "n"), (4, "p"))),))
    fields.update(stick)
    return Cell(func="t_tinv", inputs=("A", "CK", "CKB"), outputs=("Y",), logic={}, devices=devices,
                stick=Stick(**fields))


def broken_pair() -> Cell:
    """Two inverters on separate diffusion islands (a break), the second one's input on a single-row
    gate column fed by a met1 jumper from the first one's output."""
    devices = (Device("MN1", "n", d="Y1", g="A", s="VGND", w=W_N), Device("MP1", "p", d="Y1", g="A", s="VPWR", w=W_P),
               Device("MN2", "n", d="Y", g="Y1", s="VGND", w=W_N))
    return Cell(func="t_pair", inputs=("A",), outputs=("Y", "Y1"), logic={}, devices=devices,
                stick=Stick(n_row=("VGND", "MN1", "Y1", None, "VGND", "MN2", "Y"),
                            p_row=("VPWR", "MP1", "Y1", None, None, None, None), anchor="rail", levels=("a",),
                            contacts=(Contact("A", 1, "a"), Contact("Y1", 5, "a", "n")),
                            wires=(Wire("Y1", ((2, "n"), (2, "p"))),
                                   Wire("Y1", ((2, "a"), (5, "a")), layer="met1"),
                                   Wire("Y", ((6, "n"), (6, "a"))))))


def series_pair() -> Cell:
    """Two series nfets (n row only) whose gate pads sit two levels apart: a track between them holds
    the levels apart, so the gates close to the gate pitch over their shared node."""
    devices = (Device("MNA", "n", d="n1", g="A", s="VGND", w=W_N), Device("MNB", "n", d="Y", g="B", s="n1", w=W_N))
    return Cell(func="t_series", inputs=("A", "B"), outputs=("Y",), logic={}, devices=devices,
                stick=Stick(n_row=("VGND", "MNA", "n1", "MNB", "Y"), p_row=(None,) * 5, anchor="rail",
                            levels=("a", "b", "c"),
                            contacts=(Contact("A", 1, "c", "n"), Contact("B", 3, "a", "n")),
                            wires=(Wire("Y", ((4, "n"), (4, "b"), (1, "b"))),)))


def test_levels_follow_the_rules():
    """Level a: licon.14 above the n diffusion; level b: the split column's two pads a poly space apart."""
    cell = clocked_inverter()
    y = V.solve_levels(cell, V.channel_items(cell, R.diff_contacts(cell)))
    pad = RU["licon_size"] / 2 + RU["licon_poly_enclosure"]
    assert y["a"] == pytest.approx(R.n_bottom() + W_N + RU["polylicon_diff_space"] + RU["licon_size"] / 2)
    assert y["b"] == pytest.approx(y["a"] + 2 * pad + RU["poly_space"])


def _columns(cell):
    dcs = R.diff_contacts(cell)
    y = V.solve_levels(cell, V.channel_items(cell, dcs))
    return dcs, P.compact(cell, P.build_shapes(cell, dcs, y))


def test_compaction_pitches():
    """Contact to gate: licon half + licon.11 + poly half. Two gates across a shared (contactless) node:
    the gate pitch, unless their contact pads face each other on one level: then poly.2 between pads."""
    dcs, x = _columns(clocked_inverter())
    assert ("n", 2) not in dcs and ("p", 2) not in dcs                 # n1 and p1 are shared diffusion
    pad_x = RU["licon_size"] / 2 + RU["licon_poly_enclosure_dir"]
    assert x[3] - x[1] == pytest.approx(2 * pad_x + RU["poly_space"])  # A and CK pads both on level a
    assert x[1] - x[0] == pytest.approx(RU["licon_size"] / 2 + RU["licon_gate_space"] + RU["poly_width"] / 2)
    li_x = RU["licon_size"] / 2 + RU["li_licon_enclosure_dir"]         # CK's li1 pad beside Y's strap (li.3)
    assert x[4] - x[3] == pytest.approx(li_x + RU["li_space"] + RU["li_width"] / 2)
    _, x = _columns(series_pair())                   # B's pad beside A's gate line: poly.2 from line to pad
    assert x[3] - x[1] == pytest.approx(RU["poly_width"] / 2 + RU["poly_space"] + pad_x)
    assert x[2] - x[1] == pytest.approx(RU["poly_width"] / 2 + RU["poly_space"] / 2)   # the shared node: gate
    no_pads = replace(series_pair(), inputs=("B",), stick=replace(                       # pitch from A's side
        series_pair().stick, contacts=(Contact("B", 3, "b", "n"),), wires=(Wire("Y", ((4, "n"), (4, "a"), (3, "a"))),),
        levels=("a", "b")))
    _, x = _columns(no_pads)                         # A without a pad: the gate pitch over the shared node
    assert x[3] - x[1] == pytest.approx(RU["poly_width"] + RU["poly_space"])


SMALL_STICKS = [clocked_inverter, broken_pair, series_pair]


@pytest.fixture(scope="module")
def small_sticks_drc(tmp_path_factory):
    """Each small stick between kit taps through every DRC tool, all runs through one pool."""
    jobs = {}
    for make in SMALL_STICKS:
        cell = make()
        work = tmp_path_factory.mktemp(make.__name__)
        gds = L.write_gds(cell, work / f"{cell.name}.gds")
        jobs.update(pooled.drc_jobs((make.__name__,), {cell.name: gds}, work, contexts=("taps",)))
    return pooled.run(jobs)


@pytest.mark.parametrize("make", SMALL_STICKS)
def test_small_sticks_are_drc_clean(small_sticks_drc, make):
    res = [pooled.result(small_sticks_drc, (make.__name__, "taps", tool)) for tool in drc.TOOLS]
    assert [r.count for r in res] == [0] * len(drc.TOOLS), [r.line() for r in res]


def test_break_keeps_islands_apart():
    d = L.draw(broken_pair())
    n_diff = sorted((r for r in d.on("diff") if r.y1 < 1.36), key=lambda r: r.x0)
    gaps = [b.x0 - a.x1 for a, b in zip(n_diff, n_diff[1:]) if b.x0 > a.x1 + 1e-9]
    assert gaps and min(gaps) >= RU["diff_space"] - 1e-9


def test_jumper_lands_on_mcons():
    d = L.draw(broken_pair())
    mcons = [r for r in d.on("mcon") if r.net == "Y1"]
    assert len(mcons) == 2
    for m in mcons:
        assert any(r.contains(m.x0, m.y0) and r.contains(m.x1, m.y1) for r in d.on("li1") if r.net == "Y1")
        assert any(r.contains(m.x0, m.y0) and r.contains(m.x1, m.y1) for r in d.on("met1") if r.net == "Y1")


@pytest.mark.parametrize("change, words", [
    (dict(levels=("a", "a")), "must be distinct"),
    (dict(contacts=(Contact("A", 1, "z"), Contact("CK", 3, "a", "n"), Contact("CKB", 3, "b", "p"))), "unknown level"),
    (dict(contacts=(Contact("A", 1, "a"), Contact("CK", 3, "a", "p"), Contact("CKB", 3, "b", "p"))), "lands on gates"),
    (dict(wires=(Wire("Y", ((4, "n"), (2, "b"))),)), "diagonally"),
    (dict(wires=(Wire("Y", ((4, "n"), (4, "p"))), Wire("Y", ((0, "n"), (0, "a"))))), "ends on the n diffusion"),
    (dict(levels=("a", "b", "c")), "carries nothing"),
    (dict(wires=(Wire("Y", ((4, "n"), (4, "p"))), Wire("CK", ((3, "a"), (3, "b"))))), "cannot stack"),
])
def test_bad_sticks_name_the_fault(change, words):
    with pytest.raises(L.StickError, match=words):
        L.draw(clocked_inverter(**change))


def test_channel_too_narrow_names_the_rule():
    """Wide p devices leave no room for the split column's p contact: the level and the rule are named."""
    with pytest.raises(L.StickError, match=r"poly contact to p diffusion.*level 'b'"):
        L.draw(clocked_inverter(wp=1.0))


def test_jog_across_a_full_gate_is_refused():
    cell = clocked_inverter()
    bad = replace(cell.stick, jogs=(Jog("CK", 3, 1, "b"),))
    with pytest.raises(L.StickError):
        L.draw(replace(cell, stick=bad))


def _n_only(anchor: str) -> Cell:
    """One nfet whose output's li1 never reaches the channel (nothing in the p row)."""
    devices = (Device("MN", "n", d="Y", g="A", s="VGND", w=W_N),)
    if anchor == "rail":
        stick = Stick(n_row=("VGND", "MN", "Y"), p_row=(None,) * 3, anchor="rail", levels=("a",),
                      contacts=(Contact("A", 1, "a", "n"),))
    else:
        stick = Stick(n_row=("VGND", "MN", "Y", None, None), p_row=(None,) * 5, gate_contacts={"A": 2})
    return Cell(func=f"t_nonly_{anchor}", inputs=("A",), outputs=("Y",), logic={}, devices=devices, stick=stick)


@pytest.mark.parametrize("anchor", ["rail", "channel"])
def test_pin_off_the_channel_gets_a_label(anchor):
    """A pin whose li1 stays over its diffusion (once a crash in the channel drawer's pin tab) is labelled
    inside its li1 by both drawers."""
    d = L.draw(_n_only(anchor))
    (x, y), = [(x, y) for layer, net, x, y in d.labels if net == "Y"]
    assert any(r.contains(x, y) for r in d.on("li1_pin") if r.net == "Y")
