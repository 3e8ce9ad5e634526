* A two-input NAND, a plain subcircuit kept apart from the Hdl21 netlister, for the chain bench's tests (tests/test_le_bench.py):
* Y = !(A & B), A's nfet next to the output. Widths and lengths in um, as the Hdl21 netlists.
.subckt le_nand2 A B Y VPWR VGND VPB VNB
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMNA Y A mid VNB sky130_fd_pr__nfet_01v8 w=1.1 l=0.15
XMNB mid B VGND VNB sky130_fd_pr__nfet_01v8 w=1.1 l=0.15
.ends le_nand2
