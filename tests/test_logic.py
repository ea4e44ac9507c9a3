"""Tests of the logic bench's readers (benches/logic.py) and of the routed-netlist converter
(rtl/cdl2spice.py). Inputs in tests/cases/logic/ (its README says what each holds)."""

import importlib.util
import os
import re

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "logic")
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


logic = _load("logic_bench", os.path.join(ROOT, "benches", "logic.py"))
cdl2spice = _load("cdl2spice", os.path.join(ROOT, "rtl", "cdl2spice.py"))


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


# ---- gate-level netlist and kit text ---------------------------------------------------------

def test_plain_names():
    out = logic.plain_names(case("netlist_escaped.v"))
    assert "\\" not in out
    assert "g_dly_0__u_dly" in out and "g_dly_1__u_dly" in out
    assert "wire dly_1_ ;" in out and ".A(dly_2_ )" in out
    assert logic.cells_used(out) == ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__clkdlybuf4s50_1",
                                     "sky130_fd_sc_hd__nor2b_1"]


def test_plain_names_collision():
    text = "wire \\a[1] ;\n wire a_1_ ;\n"
    with pytest.raises(logic.BenchError):
        logic.plain_names(text)


def test_kit_subset_takes_used_cells_and_their_primitives():
    mods = logic.verilog_modules(case("kit_cells_pp.v"))
    assert set(mods) == {"sky130_fd_sc_hd__udp_test$P", "sky130_fd_sc_hd__buf_8",
                         "sky130_fd_sc_hd__a21boi_1", "sky130_fd_sc_hd__lpflow_bleeder_1"}
    text, order = logic.kit_subset(mods, {"sky130_fd_sc_hd__buf_8"})
    assert order == ["sky130_fd_sc_hd__udp_test$P", "sky130_fd_sc_hd__buf_8"]
    assert "lpflow_bleeder" not in text and "a21boi" not in text
    assert text.count("`celldefine") == 2


def test_kit_subset_unknown_cell_fails():
    mods = logic.verilog_modules(case("kit_cells_pp.v"))
    with pytest.raises(logic.BenchError):
        logic.kit_subset(mods, {"sky130_fd_sc_hd__nand2_1"})


def test_count_arcs_merges_conditional_paths():
    mods = logic.verilog_modules(case("kit_cells_pp.v"))
    net = ("sky130_fd_sc_hd__a21boi_1 _1_ (.A1(a), .A2(b), .B1_N(c), .Y(y));\n"
           "sky130_fd_sc_hd__buf_8 u (.A(y), .X(z));\n")
    assert logic.count_arcs(net, mods) == 3 + 1


# ---- SDF ------------------------------------------------------------------------------------

def test_sdf_for_icarus():
    text, n = logic.sdf_for_icarus(case("sta_clean.sdf"), 1.05)
    assert n == 3
    assert "INTERCONNECT" not in text and '"lewlock_ctrl")' not in text.replace('(DESIGN "lewlock_ctrl")', "")
    assert "::" not in text.replace('"1.000::1.000"', "")
    assert "(VOLTAGE 1.760:1.760:1.760)" in text
    # 0.6047 ns x 1.05; an empty typ filled with the mean of min and max (here equal)
    assert "(0.63494:0.63494:0.63494)" in text
    assert "(IOPATH A1 Y (0.37107:0.37107:0.37107) (0.12075:0.12075:0.12075))" in text
    assert len(re.findall(r"\(CELL\s", text)) == 2
    assert text.count("(") == text.count(")")


def test_sdf_nonzero_interconnect_fails():
    with pytest.raises(logic.BenchError):
        logic.sdf_for_icarus(case("sta_interconnect.sdf"), 1.0)


def test_sdf_truncated_fails():
    text = case("sta_clean.sdf")
    with pytest.raises(logic.BenchError):
        logic.sdf_for_icarus(text[: len(text) // 2], 1.0)


# ---- vvp output -----------------------------------------------------------------------------

def test_parse_clean_run():
    fig = logic.parse_tb(case("vvp_clean.txt"))
    assert fig["label"] == "slow"
    assert fig["failures"] == 0 and fig["reset_unknowns"] == 0 and fig["checks"] == 182
    assert fig["boost_min_ns"] == pytest.approx(5.391)
    assert fig["model_errors"] == 0


def test_parse_failing_run():
    fig = logic.parse_tb(case("vvp_failures.txt"))
    assert fig["failures"] == 3 and fig["reset_unknowns"] == 1
    assert fig["model_errors"] == 2


@pytest.mark.parametrize("name", ["vvp_no_summary.txt", "vvp_sdf_error.txt"])
def test_parse_broken_runs_fail(name):
    with pytest.raises(logic.BenchError):
        logic.parse_tb(case(name))


def test_parse_summary_under_counting_fails():
    text = case("vvp_failures.txt").replace("failures=3", "failures=0")
    with pytest.raises(logic.BenchError):
        logic.parse_tb(text)


# ---- routed CDL -> SPICE --------------------------------------------------------------------

KIT_SPICE = os.path.join(PDK, cdl2spice.KIT_SPICE)
KIT_CDL = os.path.join(PDK, cdl2spice.KIT_CDL)
# The kit under PDK_ROOT is required (a missing kit fails these tests, never skips them).


def test_plain_cdl_names():
    assert cdl2spice.plain("dly\\[9\\]") == "dly_9"
    assert cdl2spice.plain("g_dly\\[0\\].u_dly") == "g_dly_0__u_dly"


def test_cdl_to_spice(tmp_path):
    out = tmp_path / "ctrl.spice"
    ports, insts = cdl2spice.read_routed(os.path.join(CASES, "routed.cdl"))
    text, n, lib = cdl2spice.convert(ports, insts, cdl2spice.read_subckts(KIT_SPICE, True),
                                     cdl2spice.read_subckts(KIT_CDL, False), "routed.cdl",
                                     KIT_SPICE)
    out.write_text(text)
    assert n == 12
    sub = re.search(r"^\.subckt lewlock_ctrl (.*)$", text, re.M).group(1).split()
    assert sub == cdl2spice.PIN_ORDER
    assert "Xg_dly_0__u_dly EN VSS VSS VDD VDD dly_1 sky130_fd_sc_hd__clkdlybuf4s50_1" in text
    assert "X_6 dly_1 EN VSS VSS VDD VDD boost_g sky130_fd_sc_hd__nor2b_1" in text
    assert "\\" not in text
    assert ".subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR" in text
    assert text.count(".ends lewlock_ctrl") == 1


def test_cdl_bad_port_fails():
    ports, insts = cdl2spice.read_routed(os.path.join(CASES, "routed_bad_port.cdl"))
    with pytest.raises(cdl2spice.Fail):
        cdl2spice.convert(ports, insts, cdl2spice.read_subckts(KIT_SPICE, True),
                          cdl2spice.read_subckts(KIT_CDL, False), "x", KIT_SPICE)


def test_cdl_unreadable_line_fails(tmp_path):
    p = tmp_path / "bad.cdl"
    p.write_text(case("routed.cdl").replace("X_0_ EN", "M0 EN"))
    with pytest.raises(cdl2spice.Fail):
        cdl2spice.read_routed(str(p))
