"""Static inverter, the FO4 reference. Drive k = k fingers of the unit widths, which the
logical-effort engine seeds (etchsizer.le.seed): no width is typed here."""
from ..cell import Cell, Device, Stick

def inverter(wn: float, wp: float, nf: int = 1, func: str = "inv") -> Cell:
    """An inverter of `nf` fingers of n width wn and p width wp (um)."""
    devices = (
        Device("MN", "n", d="Y", g="A", s="VGND", w=wn, nf=nf),
        Device("MP", "p", d="Y", g="A", s="VPWR", w=wp, nf=nf),
    )
    # Fingers alternate source/drain so neighbours share diffusion: S g D g S g D ...
    n_row, p_row = ["VGND"], ["VPWR"]
    for k in range(nf):
        drain = k % 2 == 0
        n_row += ["MN", "Y" if drain else "VGND"]
        p_row += ["MP", "Y" if drain else "VPWR"]
    y_cols = [i // 2 for i, net in enumerate(n_row) if net == "Y"]
    tracks = (("Y", y_cols[0], y_cols[-1]),) if len(y_cols) > 1 else ()
    stick = Stick(n_row=tuple(n_row), p_row=tuple(p_row), gate_contacts={"A": 0},
                  channel_tracks=tracks)
    return Cell(func=func, inputs=("A",), outputs=("Y",), logic={"Y": "~A"},
                devices=devices, stick=stick)


def inv(drive: int = 1) -> Cell:
    """Library inverter of drive k: its widths from the engine, for a data-input capacitance of k
    unit inverters and an FO4 load (a one-stage cell)."""
    from ..le import seed
    widths = seed.library_widths("inv", drive)
    (wn, nf), (wp, _) = widths["MN"], widths["MP"]
    return inverter(wn, wp, nf=nf, func=f"inv_{drive}")
