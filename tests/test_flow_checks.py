import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CHECKS = ROOT / "flow" / "checks.tcl"
NETLIST = ROOT / "tests" / "cases" / "flow_tiny.v"
LIBERTY = (Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
           / "platforms" / "ihp-sg13g2" / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib")


def openroad(tmp_path, body, constraints=""):
    """Runs checks.tcl's procedures on the two-clock netlist in OpenSTA; returns the lines printed with 'result'."""
    script = tmp_path / "run.tcl"
    script.write_text(f"""source {{{CHECKS}}}
read_liberty {{{LIBERTY}}}
read_verilog {{{NETLIST}}}
link_design flow_tiny
create_clock -name a -period 10 [get_ports clk_a]
create_clock -name b -period 10 [get_ports clk_b]
{constraints}
{body}
""")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return [line.split(" ", 1)[1] for line in done.stdout.splitlines() if line.startswith("result ")]


def derate(tmp_path, constraints):
    printed = openroad(tmp_path, "puts \"result [measured_derate]\"", constraints)
    late, early = (float(value) for value in printed[0].split())
    return late, early


# DERATE
def test_derate_of_five_percent(tmp_path):
    late, early = derate(tmp_path, "set_timing_derate -early 0.95\nset_timing_derate -late 1.05")
    assert late == pytest.approx(5.0, abs=0.01)
    assert early == pytest.approx(5.0, abs=0.01)


def test_derate_of_ten_percent_is_not_five(tmp_path):
    late, early = derate(tmp_path, "set_timing_derate -early 0.90\nset_timing_derate -late 1.10")
    assert late == pytest.approx(10.0, abs=0.01)
    assert early == pytest.approx(10.0, abs=0.01)


def test_no_derate_measures_zero(tmp_path):
    late, early = derate(tmp_path, "")
    assert late == pytest.approx(0.0, abs=0.01)
    assert early == pytest.approx(0.0, abs=0.01)


def test_swapped_derate_is_negative(tmp_path):
    late, early = derate(tmp_path, "set_timing_derate -early 1.05\nset_timing_derate -late 0.95")
    assert late == pytest.approx(-5.0, abs=0.01)
    assert early == pytest.approx(-5.0, abs=0.01)


def test_derate_is_measured_on_one_path_when_the_worst_path_changes(tmp_path):
    # Without the derate b1_meta's constrained path is the worst (slack about 9.20 ns against a2's 9.40); the
    # derate of 3 on u1 and u2 alone makes a2's path the worst (about 9.06). a2's arrival goes from about 0.406
    # to 0.746 ns, +84 %; comparing it with b1_meta's 0.233 ns would give about +220 %.
    late, early = derate(tmp_path, "set_max_delay 9.631 -from [get_cells a2] -to [get_cells b1_meta]\n"
                                   "set_timing_derate -late 3.0 -cell_delay [get_cells {u1 u2}]")
    assert late == pytest.approx(83.6, abs=1.0)
    assert early == pytest.approx(0.0, abs=0.01)


def test_late_derate_alone_leaves_early_at_zero(tmp_path):
    late, early = derate(tmp_path, "set_timing_derate -late 1.05")
    assert late == pytest.approx(5.0, abs=0.01)
    assert early == pytest.approx(0.0, abs=0.01)


# CROSSINGS
def crossings(tmp_path, named, held=""):
    return openroad(tmp_path, f"foreach path [unnamed_crossings {{a b}} {{{named}}} {{{held}}}] "
                              f"{{ puts \"result $path\" }}")


def test_named_crossing_leaves_no_path(tmp_path):
    assert crossings(tmp_path, "a b {b1_meta}") == []


def test_unnamed_crossing_is_found(tmp_path):
    assert crossings(tmp_path, "a b {b2}") == ["a b b1_meta/D"]


def test_crossing_named_the_wrong_way_is_found(tmp_path):
    assert crossings(tmp_path, "b a {b1_meta}") == ["a b b1_meta/D"]


def test_held_data_from_its_launching_cells_leaves_no_path(tmp_path):
    assert crossings(tmp_path, "", "a2 b") == []


def test_held_data_from_other_cells_is_found(tmp_path):
    assert crossings(tmp_path, "", "a1 b") == ["a b b1_meta/D"]


def test_held_data_into_the_wrong_clock_is_found(tmp_path):
    assert crossings(tmp_path, "", "a2 a") == ["a b b1_meta/D"]


# ROUTING VIOLATIONS
def violations(tmp_path, text):
    log = tmp_path / "route.log"
    if text is not None:
        log.write_text(text)
    return openroad(tmp_path, f"""if {{[catch {{route_violations {{{log}}}}} count]}} {{
    puts "result error $count"
}} else {{
    puts "result $count"
}}""")[0]


def test_last_iteration_count_is_taken(tmp_path):
    text = ("[INFO DRT-0199]   Number of violations = 2688.\n"
            "[INFO DRT-0199]   Number of violations = 12.\n"
            "[INFO DRT-0199]   Number of violations = 0.\n")
    assert violations(tmp_path, text) == "0"
    text = ("[INFO DRT-0199]   Number of violations = 0.\n"
            "[INFO DRT-0199]   Number of violations = 7.\n")
    assert violations(tmp_path, text) == "7"


def test_log_without_count_fails(tmp_path):
    assert violations(tmp_path, "[INFO DRT-0194] Start detail routing.\n").startswith("error no violation count")


def test_missing_log_fails(tmp_path):
    assert violations(tmp_path, None).startswith("error ")


# FIGURES OF flow.sh
SLOW = """setup_slack_slow_ns = 1.234
hold_slack_slow_ns = 0.061
drc_violations = 0
derate_pct = 5.00
"""
FAST = """setup_slack_fast_ns = 4.500
hold_slack_fast_ns = -0.020
"""
COUNTS = """synth_flip_flops = 2410
synth_cells = 11873
cts_instances = 17562
"""


def figures(tmp_path, slow, fast, counts=COUNTS):
    for corner, text in (("slow", slow), ("fast", fast), ("counts", counts)):
        if text is not None:
            (tmp_path / f"report_{corner}.log").write_text(text)
    done = subprocess.run(["sh", str(ROOT / "flow" / "flow.sh"), "figures", str(tmp_path)],
                          capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout, done.stderr


def test_figures_printed_once_each(tmp_path):
    code, out, _ = figures(tmp_path, SLOW, FAST)
    assert code == 0
    assert out.splitlines() == ["drc_violations = 0", "setup_slack_slow_ns = 1.234", "hold_slack_slow_ns = 0.061",
                                "setup_slack_fast_ns = 4.500", "hold_slack_fast_ns = -0.020", "derate_pct = 5.00",
                                "synth_flip_flops = 2410", "synth_cells = 11873", "cts_instances = 17562"]


def test_missing_counts_fail(tmp_path):
    code, _, err = figures(tmp_path, SLOW, FAST, None)
    assert code != 0
    assert "synth_flip_flops printed 0 times" in err
    assert "cts_instances printed 0 times" in err


def test_missing_corner_fails(tmp_path):
    code, out, err = figures(tmp_path, SLOW, None)
    assert code != 0
    assert "setup_slack_fast_ns printed 0 times" in err


def test_figure_printed_twice_fails(tmp_path):
    code, _, err = figures(tmp_path, SLOW, FAST + "setup_slack_fast_ns = 4.600\n")
    assert code != 0
    assert "setup_slack_fast_ns printed 2 times" in err


def test_garbled_figure_fails(tmp_path):
    code, _, err = figures(tmp_path, SLOW.replace("derate_pct = 5.00", "derate_pct = nan"), FAST)
    assert code != 0
    assert "derate_pct" in err


# SIZE
PLATFORM = LIBERTY.parent.parent
COUNTS_NETLIST = ROOT / "tests" / "cases" / "flow_counts.v"


def database(tmp_path, netlist, top):
    """Writes a database of the netlist, as the flow's stages write theirs."""
    path = tmp_path / f"{top}.odb"
    script = tmp_path / "write.tcl"
    script.write_text(f"""read_lef {{{PLATFORM / 'lef' / 'sg13g2_tech.lef'}}}
read_lef {{{PLATFORM / 'lef' / 'sg13g2_stdcell.lef'}}}
read_liberty {{{LIBERTY}}}
read_verilog {{{netlist}}}
link_design {top}
write_db {{{path}}}
""")
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(script)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return path


def counts(tmp_path, netlist, top, cts_database):
    """Runs counts.tcl on a results folder holding the netlist as 1_2_yosys.v and the database as 4_cts.odb."""
    results = tmp_path / "results"
    results.mkdir(exist_ok=True)
    if netlist is not None:
        (results / "1_2_yosys.v").write_text(netlist.read_text() if isinstance(netlist, Path) else netlist)
    if cts_database is not None:
        (results / "4_cts.odb").write_bytes(cts_database.read_bytes() if isinstance(cts_database, Path)
                                            else cts_database)
    env = dict(os.environ, FLOW_RESULTS=str(results), FLOW_TOP=top, PLATFORM_DIR=str(PLATFORM))
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1",
                           str(ROOT / "flow" / "counts.tcl")], capture_output=True, text=True, timeout=120, env=env)
    printed = [line for line in done.stdout.splitlines() if " = " in line]
    return done.returncode, printed, done.stdout + done.stderr


def test_counts_of_known_netlist_and_tree(tmp_path):
    # flow_counts: five flip-flops (one in a submodule, one with scan), a latch and a delay cell, eleven leaf cells
    tree = database(tmp_path, NETLIST, "flow_tiny")
    code, printed, log = counts(tmp_path, COUNTS_NETLIST, "flow_counts", tree)
    assert code == 0, log
    assert printed == ["synth_flip_flops = 5", "synth_cells = 11", "cts_instances = 6"]


def test_counts_in_the_other_order(tmp_path):
    tree = database(tmp_path, COUNTS_NETLIST, "flow_counts")
    code, printed, log = counts(tmp_path, NETLIST, "flow_tiny", tree)
    assert code == 0, log
    assert printed == ["synth_flip_flops = 4", "synth_cells = 6", "cts_instances = 11"]


def test_missing_tree_database_fails(tmp_path):
    code, _, log = counts(tmp_path, NETLIST, "flow_tiny", None)
    assert code != 0
    assert "4_cts.odb is missing" in log
    assert "cts_instances =" not in log


def test_garbled_tree_database_fails(tmp_path):
    code, _, log = counts(tmp_path, NETLIST, "flow_tiny", b"not a database\n")
    assert code != 0
    assert "not an OpenDB Database" in log
    assert "cts_instances =" not in log


def test_missing_netlist_fails(tmp_path):
    tree = database(tmp_path, NETLIST, "flow_tiny")
    code, _, log = counts(tmp_path, None, "flow_tiny", tree)
    assert code != 0
    assert "1_2_yosys.v is missing" in log


def test_garbled_netlist_fails(tmp_path):
    tree = database(tmp_path, NETLIST, "flow_tiny")
    garbled = NETLIST.read_text().replace("sg13g2_buf_1 u2", "sg13g2_buf_1 u2 u3")
    code, _, log = counts(tmp_path, garbled, "flow_tiny", tree)
    assert code != 0
    assert "syntax error" in log
    assert "synth_flip_flops =" not in log


def test_empty_netlist_fails(tmp_path):
    tree = database(tmp_path, NETLIST, "flow_tiny")
    code, _, log = counts(tmp_path, "module flow_tiny (input clk_a);\nendmodule\n", "flow_tiny", tree)
    assert code != 0
    assert "no cells" in log


# SYNTHESIS
TYPICAL = PLATFORM / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
SYNTH_CASE = """// Counter with an enable and a register kept apart in a submodule.
module flow_synth_leaf (input logic clk, rst_n, d, output logic q);
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) q <= 1'b0;
        else q <= d;
endmodule

module flow_synth_top (input logic clk, rst_n, en, output logic [3:0] count, output logic held);
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) count <= '0;
        else if (en) count <= count + 4'd1;
    flow_synth_leaf u_leaf (.clk, .rst_n, .d(count[3]), .q(held));
endmodule
"""


def synthesise(tmp_path, drop=None, case=SYNTH_CASE):
    (tmp_path / "rtl").mkdir(exist_ok=True)
    if case is not None:
        (tmp_path / "rtl" / "flow_synth.sv").write_text(case)
    netlist = tmp_path / "net.v"
    env = dict(os.environ, FLOW_ROOT=str(tmp_path), FLOW_TOP="flow_synth_top", FLOW_NETLIST=str(netlist),
               FLOW_LIBERTY=str(TYPICAL), FLOW_LATCH_MAP=str(PLATFORM / "cells_latch.v"),
               FLOW_DONT_USE="sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2",
               FLOW_TIEHI="sg13g2_tiehi L_HI", FLOW_TIELO="sg13g2_tielo L_LO")
    if drop:
        env.pop(drop)
    done = subprocess.run(["yosys", "-q", "-c", str(ROOT / "flow" / "synth.tcl")], capture_output=True, text=True,
                          timeout=120, env=env, cwd=tmp_path)
    return done.returncode, done.stdout + done.stderr, netlist


def test_synthesis_maps_flat_with_register_names(tmp_path):
    code, log, netlist = synthesise(tmp_path)
    assert code == 0, log
    text = netlist.read_text()
    assert text.count("sg13g2_dfrbpq_1 ") == 5
    assert "\\count[3]$_DFFE_PN0P_" in text
    assert "\\u_leaf.q$_DFF_PN0_" in text
    assert "module flow_synth_leaf" not in text
    assert "sg13g2_dfrbp_2" not in text


def test_synthesis_without_liberty_fails(tmp_path):
    code, log, netlist = synthesise(tmp_path, drop="FLOW_LIBERTY")
    assert code != 0
    assert "FLOW_LIBERTY is not set" in log
    assert not netlist.exists()


def test_synthesis_without_rtl_fails(tmp_path):
    code, log, netlist = synthesise(tmp_path, case=None)
    assert code != 0
    assert "no rtl/*.sv" in log
    assert not netlist.exists()
