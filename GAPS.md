# Figures not yet met

Every figure the project has not met yet is a row here, and nowhere else. `.ci/run` prints this file.
No release is cut while a row remains.

| area | figure not met | why / plan |
|---|---|---|
| Verilog view | specify delays are the tt Liberty value at one slew/load point; no per-corner or slew/load-dependent delays in the Verilog model | a behavioural model carries one delay set; corner timing is read from the Liberty files (OpenSTA). Plan: write an SDF per corner from the Liberty tables for gate-level simulation when the sequential cells land (issue 8) |
| Liberty internal power | `fall_power` of an inverting cell is negative (inv_4 about -0.46 pJ at 0.28 pF): each edge's supply energy minus C·V²/2, while the falling output draws almost nothing from VPWR; the kit's tables are small and positive on both edges | split the energy per edge by measuring VPWR and VGND separately (the chapter's separate-supply energy, issue 8), then compare with the kit's convention on the same bench |
| Liberty leakage | a leakage figure below 1e-5 nW is not resolved: the input-low leakage of inv_1 and inv_4 at ss_cold (a few fA through the narrow special_nfet_01v8 the engine chose) comes out 2.5e-6 nW with ngspice's KLU solver and 8.5e-6 nW with its Sparse one; the independent check compares it only within that floor (`indep_match.leakage.abs`), so a factor of 2 there goes uncaught | read leakage from the off devices' own terminal currents (model-evaluated, not a source's branch current in the MNA solve), then tighten the floor |
| Latch Liberty and block | `es_sc_hd__lat_p_1` and `es_sc_hd__lat_n_1` have no Liberty view (no clock-to-Q, D-to-Q, setup, hold, min pulse width, power), so OpenSTA does not time them from `views/`; their Verilog models carry no specify block. The routed block instantiates both latches, so `make block` and `tests/test_block.py` cannot pass until their Liberty is in `views/`; the block's sign-off (DRC, LVS, latch setup/hold, time borrowing, pulse widths at every corner) has run only on a rough provisional latch Liberty, and its timing figures are that Liberty's | issue 8: the chapter's clocked-storage bench, sequential NLDM Liberty at every corner; then the block's sign-off and its gate tests on that Liberty |
