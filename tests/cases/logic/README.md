# Logic bench and routed-netlist cases

Inputs of `tests/test_logic.py`, written by hand for this project in the formats of the tools'
outputs on this machine (cut down and edited from this project's own runs: Yosys/OpenROAD
gate-level Verilog, OpenSTA 3.1 `write_sdf`, Icarus 13 `vvp` output of
`benches/logic/tb_logic.sv`, OpenROAD `write_cdl`). They test `benches/logic.py` and
`rtl/cdl2spice.py`.

| file | what | expected |
|---|---|---|
| `netlist_escaped.v` | gate-level netlist with escaped names (`\dly[1] `, `\g_dly[0].u_dly `) | plain names `dly_1_`, `g_dly_0__u_dly`; cells found |
| `kit_cells_pp.v` | preprocessed kit Verilog: two cell modules, one using a primitive, and an unused module Icarus rejects | subset holds the used cell and its primitive only |
| `sta_clean.sdf` | OpenSTA SDF: header, the top cell's zero INTERCONNECT block, two cells (one with two IOPATHs) | 3 IOPATHs, no INTERCONNECT, typ filled, delays scaled |
| `sta_interconnect.sdf` | the same with one non-zero INTERCONNECT delay | error |
| `vvp_clean.txt` | a run that passes (summary line, an SDF-free log) | failures 0, reset_unknowns 0 |
| `vvp_failures.txt` | a run with FAIL and UNKNOWN lines and two model `$error` reports | failures 3, reset_unknowns 1, model_errors 2 |
| `vvp_no_summary.txt` | a run cut short (no summary line) | error |
| `vvp_sdf_error.txt` | a run whose SDF annotation failed | error |
| `routed.cdl` | OpenROAD CDL of a routed design: ports in alphabetical order, escaped names, a tap cell | subcircuit in the top's pin order, plain names |
| `routed_bad_port.cdl` | the same with a port renamed | error |
