"""Static inverter, the FO4 reference. Drive k = k parallel fingers of the unit sizes."""
from ..cell import Cell, Device, Stick

UNIT_WN = 0.55   # unit finger widths (um); the logical-effort engine will seed these later
UNIT_WP = 1.00


def inv(drive: int = 1, wn: float = UNIT_WN, wp: float = UNIT_WP) -> Cell:
    devices = (
        Device("MN", "n", d="Y", g="A", s="VGND", w=wn, nf=drive),
        Device("MP", "p", d="Y", g="A", s="VPWR", w=wp, nf=drive),
    )
    # Fingers alternate source/drain so neighbours share diffusion: S g D g S g D ...
    n_row, p_row = ["VGND"], ["VPWR"]
    for k in range(drive):
        drain = k % 2 == 0
        n_row += ["MN", "Y" if drain else "VGND"]
        p_row += ["MP", "Y" if drain else "VPWR"]
    y_cols = [i // 2 for i, net in enumerate(n_row) if net == "Y"]
    tracks = (("Y", y_cols[0], y_cols[-1]),) if len(y_cols) > 1 else ()
    stick = Stick(n_row=tuple(n_row), p_row=tuple(p_row), gate_contacts={"A": 0},
                  channel_tracks=tracks)
    return Cell(func=f"inv_{drive}", inputs=("A",), outputs=("Y",), logic={"Y": "~A"},
                devices=devices, stick=stick)
