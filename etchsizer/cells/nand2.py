"""Two-input NAND stage of the logical-effort engine (a stage, not a library cell).

The n stack is in series: MNA at VGND, MNB at Y, joined by the inner node n1; the pfets MPA and
MPB sit in parallel from VPWR to Y. One finger each; every width comes from the arguments.
"""
from ..cell import Cell, Device, Stick


def nand2(wn: float, wp: float, func: str = "le_nand2") -> Cell:
    devices = (
        Device("MNA", "n", d="n1", g="A", s="VGND", w=wn),
        Device("MNB", "n", d="Y", g="B", s="n1", w=wn),
        Device("MPA", "p", d="Y", g="A", s="VPWR", w=wp),
        Device("MPB", "p", d="Y", g="B", s="VPWR", w=wp),
    )
    # Euler order A, B in both rows; n1 is shared diffusion (no contact). Y joins the p drain at
    # column 1 to the n drain at column 2 through the channel; B's contact takes the empty column 3.
    stick = Stick(n_row=("VGND", "MNA", "n1", "MNB", "Y", None, None),
                  p_row=("VPWR", "MPA", "Y", "MPB", "VPWR", None, None),
                  gate_contacts={"A": 0, "B": 3},
                  channel_tracks=(("Y", 1, 2),))
    return Cell(func=func, inputs=("A", "B"), outputs=("Y",), logic={"Y": "~(A&B)"},
                devices=devices, stick=stick)
