"""Two-input NOR stage of the logical-effort engine (a stage, not a library cell).

The p stack is in series: MPA at VPWR, MPB at Y, joined by the inner node p1; the nfets MNA and
MNB sit in parallel from VGND to Y. One finger each; every width comes from the arguments.
"""
from ..cell import Cell, Device, Stick


def nor2(wn: float, wp: float, func: str = "le_nor2") -> Cell:
    devices = (
        Device("MNA", "n", d="Y", g="A", s="VGND", w=wn),
        Device("MNB", "n", d="Y", g="B", s="VGND", w=wn),
        Device("MPA", "p", d="p1", g="A", s="VPWR", w=wp),
        Device("MPB", "p", d="Y", g="B", s="p1", w=wp),
    )
    # The NAND2's stick mirrored between the rows: p1 is shared diffusion (no contact); Y joins the
    # n drain at column 1 to the p drain at column 2 through the channel; B's contact takes column 3.
    stick = Stick(n_row=("VGND", "MNA", "Y", "MNB", "VGND", None, None),
                  p_row=("VPWR", "MPA", "p1", "MPB", "Y", None, None),
                  gate_contacts={"A": 0, "B": 3},
                  channel_tracks=(("Y", 1, 2),))
    return Cell(func=func, inputs=("A", "B"), outputs=("Y",), logic={"Y": "~(A|B)"},
                devices=devices, stick=stick)
