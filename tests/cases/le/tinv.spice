* A clocked (tristate) inverter, a plain subcircuit kept apart from the Hdl21 netlister, for the
* chain bench's tests: drives Y = !A while
* CLK = 1 and CLKB = 0, floats otherwise. Widths and lengths in um, as the Hdl21 netlists.
.subckt le_tinv A CLK CLKB Y VPWR VGND VPB VNB
XMPA pm A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
XMPC Y CLKB pm VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
XMNC Y CLK nm VNB sky130_fd_pr__nfet_01v8 w=1.1 l=0.15
XMNA nm A VGND VNB sky130_fd_pr__nfet_01v8 w=1.1 l=0.15
.ends le_tinv
