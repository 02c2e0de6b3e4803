import os
import subprocess
from pathlib import Path

import pytest

from mustick.views import lef

ROOT = next(folder for folder in Path(__file__).resolve().parents if (folder / "Makefile").is_file())
FLOW = ROOT / "flow"
# each test fails on an unset kit or flow path; the names below stand until then
KIT = Path(os.environ.get("PDK_ROOT") or "PDK_ROOT-unset") / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
LYT = Path(os.environ.get("FLOW_HOME") or "FLOW_HOME-unset") / "platforms" / "sky130hd" / "sky130hd.lyt"
INV = "sky130_fd_sc_hd__inv_1"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
SITE = 460
ROW = 2720
CORE = (2760, 2720)     # core origin in nm: 6 sites, 1 row
ROW_SITES = 19
TAP_SITE = 3            # the tap in row 0; six inverters of 3 sites then fill the row


@pytest.fixture(scope="module", autouse=True)
def kit_and_flow():
    if unset := [name for name in ("PDK_ROOT", "FLOW_HOME") if not os.environ.get(name)]:
        pytest.fail(f"{' and '.join(unset)} not set; the flow tests read the kit and the flow's platform under them")


def tiny_verilog(count: int) -> str:
    nets = ["a"] + [f"n{k}" for k in range(count - 1)] + ["y"]
    lines = ["module tiny (a, y);", "  input a;", "  output y;"]
    lines += [f"  wire {net};" for net in nets[1:-1]]
    lines += [f"  {INV} u{k} (.A({nets[k]}), .Y({nets[k + 1]}));" for k in range(count)]
    return "\n".join(lines + ["endmodule"]) + "\n"


def openroad(folder: Path, body: str, count: int = 7) -> subprocess.CompletedProcess:
    """Runs body after a two-row floorplan of count inverters with one tap in row 0."""
    (folder / "tiny.v").write_text(tiny_verilog(count))
    width = CORE[0] * 2 + ROW_SITES * SITE
    height = CORE[1] * 2 + 2 * ROW
    script = f"""
source {FLOW / 'steps.tcl'}
read_lef {KIT / 'techlef' / 'sky130_fd_sc_hd__nom.tlef'}
read_lef {KIT / 'lef' / 'sky130_fd_sc_hd.lef'}
read_verilog {folder / 'tiny.v'}
link_design tiny
initialize_floorplan -site unithd -die_area {{0 0 {width / 1000} {height / 1000}}} \\
  -core_area {{{CORE[0] / 1000} {CORE[1] / 1000} {(CORE[0] + ROW_SITES * SITE) / 1000} {(CORE[1] + 2 * ROW) / 1000}}}
set block [ord::get_db_block]
set tap [odb::dbInst_create $block [[ord::get_db] findMaster {TAP}] tap_0]
$tap setOrient R0
$tap setLocation {CORE[0] + TAP_SITE * SITE} {CORE[1]}
$tap setPlacementStatus FIRM
proc where {{name}} {{
  set inst [[ord::get_db_block] findInst $name]
  return "[$inst getLocation] [$inst getOrient] [$inst getPlacementStatus]"
}}
{body}
"""
    (folder / "case.tcl").write_text(script)
    return subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(folder / "case.tcl")],
                          capture_output=True, text=True, timeout=120)


def placed(output: str) -> dict:
    found = {}
    for line in output.splitlines():
        words = line.split()
        if words and words[0] == "at":
            found[words[1]] = (int(words[2]), int(words[3]), words[4], words[5])
    return found


def report(names) -> str:
    return "\n".join(f'puts "at {name} [where {name}]"' for name in names)


# group placement

def test_group_steps_over_the_tap_and_fills_the_row_exactly(tmp_path):
    names = [f"u{k}" for k in range(6)]
    run = openroad(tmp_path, f"place_groups {{{{g0 0 {{{' '.join(names)}}}}} {{g1 1 {{u6}}}}}} {TAP}\n" + report(names + ["u6"]))
    assert run.returncode == 0, run.stdout + run.stderr
    found = placed(run.stdout)
    steps = [0, 4, 7, 10, 13, 16]
    for name, step in zip(names, steps):
        assert found[name] == (CORE[0] + step * SITE, CORE[1], "R0", "FIRM")
    assert found["u6"] == (CORE[0], CORE[1] + ROW, "MX", "FIRM")


def test_group_one_cell_past_the_row_fails(tmp_path):
    names = [f"u{k}" for k in range(7)]
    run = openroad(tmp_path, f"place_groups {{{{g0 0 {{{' '.join(names)}}}}}}} {TAP}")
    assert run.returncode != 0
    assert "u6 ends 1.38 um past the end of row 0" in run.stdout + run.stderr


@pytest.mark.parametrize("groups, message", [
    ("{{g0 0 {u0 u1}} {g1 1 {u1}}}", "group g1: u1 is placed already"),
    ("{{g0 0 {u0 nothing}}}", "group g0: no instance nothing"),
    ("{{g0 2 {u0}}}", "group g0: row '2' is not one of the 2 rows"),
    ("{{g0 -1 {u0}}}", "group g0: row '-1' is not one of the 2 rows"),
    ("{{g0 x {u0}}}", "group g0: row 'x' is not one of the 2 rows"),
    ("{{g0 {u0}}}", "is not {name row {instances}}"),
])
def test_bad_groups_fail(tmp_path, groups, message):
    run = openroad(tmp_path, f"place_groups {groups} {TAP}")
    assert run.returncode != 0
    assert message in run.stdout + run.stderr


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_rows_sort_upward_from_either_order(tmp_path, order):
    body = """
proc box {y x} {
  set name box_[incr ::boxes]
  proc $name {method} "return \\[expr {\\$method eq \\"yMin\\" ? $y : $x}\\]"
  return $name
}
proc fake_row {name y x} {
  proc $name {method} "return \\[box $y $x\\]"
  return $name
}
set rows [dict create low [fake_row low 2720 0] high [fake_row high 5440 0]]
puts "sorted [lsort -command compare_rows [list [dict get $rows %s] [dict get $rows %s]]]"
""" % order
    run = openroad(tmp_path, body)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "sorted low high" in run.stdout


# netlist check at the end of the flow

PLACE = f"set placed [place_groups {{{{g0 0 {{u0 u1 u2}}}}}} {TAP}]\nset masters [netlist_masters]\n"
EXTRAS = f"[list {TAP} sky130_fd_sc_hd__fill_1]"


@pytest.mark.parametrize("change, message", [
    ("", None),
    (f"odb::dbInst_create $block [[ord::get_db] findMaster sky130_fd_sc_hd__fill_1] fill_0", None),
    ("[$block findInst u1] setPlacementStatus PLACED\n"
     "[$block findInst u1] setLocation [expr {[lindex [[$block findInst u1] getLocation] 0] + 460}] 2720",
     "u1 moved from"),
    ("[$block findInst u2] setPlacementStatus PLACED\n[$block findInst u2] setOrient MX", "u2 moved from"),
    ("[$block findInst u0] setPlacementStatus PLACED", "u0 moved from"),
    ("odb::dbInst_destroy [$block findInst u5]", "u5 was removed"),
    ("odb::dbInst_create $block [[ord::get_db] findMaster sky130_fd_sc_hd__buf_1] buffer_0",
     "buffer_0 (sky130_fd_sc_hd__buf_1) was inserted"),
    ("[$block findInst u4] swapMaster [[ord::get_db] findMaster sky130_fd_sc_hd__inv_2]",
     "u4 is now a sky130_fd_sc_hd__inv_2, not a sky130_fd_sc_hd__inv_1"),
])
def test_check_unchanged(tmp_path, change, message):
    run = openroad(tmp_path, PLACE + change + f"\ncheck_unchanged $placed $masters {EXTRAS}\nputs unchanged\n")
    if message is None:
        assert run.returncode == 0, run.stdout + run.stderr
        assert "unchanged" in run.stdout.split()
    else:
        assert run.returncode != 0
        assert message in run.stdout + run.stderr


SUPPLY = """
proc supply {name placed} {
  set net [odb::dbNet_create $::block $name]
  set bpin [odb::dbBPin_create [odb::dbBTerm_create $net $name]]
  odb::dbBox_create $bpin [[ord::get_db_tech] findLayer met4] 0 0 1600 10000
  if {$placed} {
    $bpin setPlacementStatus FIRM
  }
}
"""


@pytest.mark.parametrize("supplies, message", [
    ("supply VPWR 1\nsupply VGND 1", None),
    ("supply VPWR 1\nsupply VGND 0", "VGND is no block pin"),
    ("supply VPWR 0\nsupply VGND 1", "VPWR is no block pin"),
    ("supply VPWR 1\nodb::dbNet_create $block VGND", "VGND is no block pin"),
    ("supply VPWR 1", "no net VGND"),
])
def test_supply_pins(tmp_path, supplies, message):
    run = openroad(tmp_path, SUPPLY + supplies + "\ncheck_supply_pins {VPWR VGND}\nputs supplied\n")
    if message is None:
        assert run.returncode == 0, run.stdout + run.stderr
        assert "supplied" in run.stdout.split()
    else:
        assert run.returncode != 0
        assert message in run.stdout + run.stderr


# antenna check

def antenna_pin(pin, side, flag=""):
    return (f"  Pin:   {pin} (sky130_fd_sc_hd__inv_1)\n"
            "    Layer: met1\n"
            "      Partial area ratio:  113.38\n"
            "      Required ratio:    0.00 (Gate area) \n"
            f"      Partial area ratio:  {side}\n"
            f"      Required ratio:  400.00 (Side area) {flag}\n"
            "      Cumulative area ratio:  567.00\n"
            "      Required ratio:    0.00 (Cumulative side area) \n\n\n")


def antenna_net(net, pin, side, flag=""):
    return f"Net: {net}\n" + antenna_pin(pin, side, flag)


CLEAN = antenna_net("n0", "u1/A", "99.00") + antenna_net("n1", "u2/A", "399.99")
VIOLATED = antenna_net("n0", "u1/A", "99.00") + antenna_net("n1", "u2/A", "400.01", "(VIOLATED)")


def check_report(folder: Path, text, count, gates) -> subprocess.CompletedProcess:
    path = folder / "antenna.rpt"
    if text is not None:
        path.write_text(text)
    return openroad(folder, f"puts [check_antenna_report {path} {{{count}}} {gates}]")


@pytest.mark.parametrize("text, count, gates, message", [
    (CLEAN, 0, 2, None),
    (VIOLATED, 1, 2, "the antenna check found 1 violating nets"),
    (antenna_net("n0", "u1/A", "400.01", "(VIOLATED)") + antenna_pin("u2/A", "400.01", "(VIOLATED)"), 1, 2,
     "the antenna check found 1 violating nets"),
    (CLEAN, 1, 2, "check_antennas counted '1' violating nets, but its report"),
    (VIOLATED, 0, 2, "check_antennas counted '0' violating nets, but its report"),
    (CLEAN, "", 2, "check_antennas counted '' violating nets"),
    (CLEAN, 0, 3, "checks 2 of 3 gate pins"),
    (CLEAN, 0, 1, "checks 2 of 1 gate pins"),
    ("", 0, 2, "checks 0 of 2 gate pins"),
    ("Net: n0\n\n", 0, 0, "no routed gate pin for the antenna check"),
    (None, 0, 2, "no antenna report"),
    (CLEAN.replace("99.00", "inf"), 0, 2, "cannot read '      Partial area ratio:  inf'"),
    (CLEAN.replace("(Gate area) ", "(Gate area"), 0, 2, "cannot read '      Required ratio:    0.00 (Gate area'"),
    (CLEAN.replace("Net: n1\n  Pin:   u2/A (sky130_fd_sc_hd__inv_1)\n", "Net: n1\n"), 0, 2, "cannot read '    Layer: met1'"),
    (CLEAN + "Found 1 net violations.\n", 0, 2, "cannot read 'Found 1 net violations.'"),
])
def test_antenna_report(tmp_path, text, count, gates, message):
    run = check_report(tmp_path, text, count, gates)
    if message is None:
        assert run.returncode == 0, run.stdout + run.stderr
        assert "antenna check: 0 violations, 2 gate pins on 2 nets" in run.stdout
    else:
        assert run.returncode != 0
        assert message in run.stdout + run.stderr


# A met1 wire of the given length rises from u0's A at the centre of its li1 pin
ANTENNA = """
set tech [ord::get_db_tech]
set encoder [odb::dbWireEncoder]
$encoder begin [odb::dbWire_create [$block findNet a]]
$encoder newPath [$tech findLayer li1] ROUTED
$encoder addPoint 3245 3915
$encoder addTechVia [$tech findVia L1M1_PR_MR]
$encoder addPoint 3245 [expr {3915 + %d}]
$encoder end
set found [check_antennas -verbose -report_file %s]
puts [check_antenna_report %s $found [routed_gate_pins]]
"""


@pytest.mark.parametrize("length, message", [(20000, None), (200000, "the antenna check found 1 violating nets")])
def test_antenna_check_of_a_wire(tmp_path, length, message):
    path = tmp_path / "antenna.rpt"
    run = openroad(tmp_path, PLACE + ANTENNA % (length, path, path))
    if message is None:
        assert run.returncode == 0, run.stdout + run.stderr
        assert "antenna check: 0 violations, 1 gate pins on 1 nets" in run.stdout
    else:
        assert run.returncode != 0
        assert message in run.stdout + run.stderr


# the whole flow on a small macro of our cells

SMALL = """module mustick_macro (a, y);
  input a;
  output y;
  wire n0;
  wire n1;
  mustick_cm_inv_1 u0 (.A(a), .Y(n0));
  mustick_cm_nand2_1 u1 (.A(n0), .B(a), .Y(n1));
  mustick_pn_inv_1 u2 (.A(n1), .Y(y));
endmodule
"""


GOOD_PLAN = "set plan(rows) 2\nset plan(sites) 64\nset plan(edge_pins) {{a 0}}\nset plan(groups) {{g0 1 {u0 u1}}}\n"


def flow(folder: Path, plan: str, without_gates: str = "") -> subprocess.CompletedProcess:
    """Runs the flow on SMALL with LEFs from the sticks, without_gates naming a cell whose
    LEF loses its ANTENNAGATEAREA lines."""
    (folder / "mustick_macro.v").write_text(SMALL)
    (folder / "plan.tcl").write_text(plan)
    lefs = []
    for stick in sorted((ROOT / "cells").glob("mustick_*/mustick_*.stick")):
        lefs.append(folder / f"{stick.stem}.lef")
        assert lef.main([str(stick), str(lefs[-1])]) == 0
        if stick.stem == without_gates:
            text = lefs[-1].read_text()
            lefs[-1].write_text("".join(line for line in text.splitlines(True) if "ANTENNAGATEAREA" not in line))
    lefs = " ".join(map(str, lefs))
    return subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "macro.tcl")],
                          capture_output=True, text=True, timeout=300,
                          env=os.environ | {"BLOCK_DIR": str(folder), "OWN_LEFS": lefs})


def test_flow_routes_a_small_macro(tmp_path):
    run = flow(tmp_path, GOOD_PLAN)
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr
    assert "die 40.48 x 16.32 um" in run.stdout
    assert "antenna check: 0 violations" in run.stdout
    assert (tmp_path / "antenna.rpt").stat().st_size > 0
    for suffix in ("odb", "def", "spef"):
        assert (tmp_path / f"mustick_macro.{suffix}").stat().st_size > 0
    text = (tmp_path / "mustick_macro.def").read_text()
    assert "- VPWR + NET VPWR + SPECIAL + DIRECTION INOUT + USE POWER" in text
    assert "- VGND + NET VGND + SPECIAL + DIRECTION INOUT + USE GROUND" in text
    assert "- u0 mustick_cm_inv_1 + FIXED ( 5520 8160 ) FS ;" in text
    assert "- u1 mustick_cm_nand2_1 + FIXED ( 6900 8160 ) FS ;" in text
    # a on the left edge, on the lower of the two met3 tracks nearest the middle of row 0
    assert "+ LAYER met3 ( -400 -150 ) ( 400 150 )\n        + FIXED ( 400 6460 ) N ;" in text.split("- a + NET a ", 1)[1]
    assert "decap" not in text


def test_flow_with_a_cell_lef_without_gate_areas_fails(tmp_path):
    run = flow(tmp_path, GOOD_PLAN, "mustick_cm_nand2_1")
    assert run.returncode != 0
    # u1's two inputs drop out of the four gate pins on routed nets
    assert "checks 2 of 4 gate pins: a cell LEF may lack ANTENNAGATEAREA" in run.stdout + run.stderr
    assert not (tmp_path / "mustick_macro.odb").exists()


@pytest.mark.parametrize("plan, message", [
    ("set plan(rows) 2\nset plan(sites) 64\nset plan(edge_pins) {}\n", 'can\'t read "plan(groups)"'),
    ("set plan(rows) 2\nset plan(sites) 64\nset plan(groups) {}\n", 'can\'t read "plan(edge_pins)"'),
    ("set plan(rows) 2\nset plan(sites) 64\nset plan(edge_pins) {}\nset plan(groups) {{g0 1 {u0 u9}}}\n", "group g0: no instance u9"),
    ("set plan(rows) 2\nset plan(sites) 62\nset plan(edge_pins) {}\nset plan(groups) {}\n", "Insufficient width"),
    ("set plan(rows) 2\nset plan(sites) 64\nset plan(edge_pins) {{z 1}}\nset plan(groups) {}\n", "edge pin z: no such pin"),
    ("set plan(rows) 2\nset plan(sites) 64\nset plan(edge_pins) {{y 2}}\nset plan(groups) {}\n", "edge pin y: row '2' is not one of the 2 rows"),
    ("set plan(rows) 2\nset plan(sites) 64\nset plan(edge_pins) {y}\nset plan(groups) {}\n", "edge pin 'y' is not {pin row}"),
])
def test_flow_with_a_bad_plan_fails(tmp_path, plan, message):
    run = flow(tmp_path, plan)
    assert run.returncode != 0
    assert message in run.stdout + run.stderr
    assert not (tmp_path / "mustick_macro.odb").exists()


@pytest.mark.parametrize("changes, message", [
    ({"BLOCK_DIR": None, "OWN_LEFS": None}, "BLOCK_DIR is not set"),
    ({"PDK_ROOT": None}, "PDK_ROOT is not set"),
    ({"PDK_ROOT": ""}, "PDK_ROOT is not set"),
])
def test_flow_without_its_settings_fails(tmp_path, changes, message):
    environment = os.environ | {"BLOCK_DIR": str(tmp_path), "OWN_LEFS": "none.lef"} | changes
    environment = {key: value for key, value in environment.items() if value is not None}
    run = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "macro.tcl")],
                         capture_output=True, text=True, timeout=60, env=environment, cwd=tmp_path)
    assert run.returncode != 0
    assert message in run.stdout + run.stderr


# stream

@pytest.fixture(scope="module")
def tiny_def(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tiny")
    run = openroad(folder, f"place_groups {{{{g0 0 {{u0 u1 u2 u3 u4 u5}}}} {{g1 1 {{u6}}}}}} {TAP}\n"
                           f"write_def {folder / 'tiny.def'}")
    assert run.returncode == 0, run.stdout + run.stderr
    return folder / "tiny.def"


def klayout_python(script: str, *args) -> subprocess.CompletedProcess:
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE (a Python with klayout.db) is not set"
    return subprocess.run([python, "-c", script, *map(str, args)], capture_output=True, text=True, timeout=120)


def stream(tiny_def, out, layouts, def_file=None):
    lefs = [KIT / "techlef" / "sky130_fd_sc_hd__nom.tlef", KIT / "lef" / "sky130_fd_sc_hd.lef"]
    words = [str(def_file or tiny_def), str(out), "--tech", str(LYT)]
    words += [word for lef in lefs for word in ("--lef", str(lef))]
    words += [word for path in layouts for word in ("--gds", str(path))]
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE (a Python with klayout.db) is not set"
    return subprocess.run([python, str(FLOW / "stream.py"), *words], capture_output=True, text=True, timeout=120)


CELLS = """
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cells()
print("tops", *[cell.name for cell in top])
for index in top[0].called_cells():
    cell = layout.cell(index)
    print("cell", cell.name, cell.is_ghost_cell(), cell.bbox().width(), cell.bbox().height())
"""


BOX = """
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
box = layout.cell(sys.argv[2]).bbox()
print(box.width(), box.height())
"""


def cells_of(path) -> dict:
    run = klayout_python(CELLS, path)
    assert run.returncode == 0, run.stderr
    lines = [line.split() for line in run.stdout.splitlines()]
    assert [line for line in lines if line[0] == "tops"] == [["tops", "tiny"]]
    names = [line[1] for line in lines if line[0] == "cell"]
    assert len(names) == len(set(names))
    return {line[1]: (line[2], int(line[3]), int(line[4])) for line in lines if line[0] == "cell"}


def test_stream_takes_each_cell_from_its_gds(tiny_def, tmp_path):
    run = stream(tiny_def, tmp_path / "tiny.gds", [KIT / "gds" / "sky130_fd_sc_hd.gds"])
    assert run.returncode == 0, run.stdout + run.stderr
    found = cells_of(tmp_path / "tiny.gds")
    kit = klayout_python(BOX, KIT / "gds" / "sky130_fd_sc_hd.gds", INV)
    assert kit.returncode == 0, kit.stderr
    assert found[INV] == ("False", *map(int, kit.stdout.split()))
    assert found[TAP][0] == "False"
    assert not [name for name in found if name.startswith("sky130_fd_sc_hd__") and name not in (INV, TAP)]


MARKED = """
import sys, klayout.db as db
layout = db.Layout()
cell = layout.create_cell(sys.argv[2])
cell.shapes(layout.layer(235, 4)).insert(db.Box(0, 0, int(sys.argv[3]), 2720))
layout.write(sys.argv[1])
"""


@pytest.mark.parametrize("first, second", [(1000, 2000), (2000, 1000)])
def test_stream_takes_the_first_gds_that_holds_a_cell(tiny_def, tmp_path, first, second):
    for width in (first, second):
        assert klayout_python(MARKED, tmp_path / f"inv_{width}.gds", INV, width).returncode == 0
    run = stream(tiny_def, tmp_path / "tiny.gds",
                 [tmp_path / f"inv_{first}.gds", tmp_path / f"inv_{second}.gds", KIT / "gds" / "sky130_fd_sc_hd.gds"])
    assert run.returncode == 0, run.stdout + run.stderr
    assert cells_of(tmp_path / "tiny.gds")[INV] == ("False", first, 2720)


def test_stream_without_a_cell_fails(tiny_def, tmp_path):
    assert klayout_python(MARKED, tmp_path / "tap.gds", TAP, 460).returncode == 0
    run = stream(tiny_def, tmp_path / "tiny.gds", [tmp_path / "tap.gds"])
    assert run.returncode != 0
    assert f"no GDS holds {INV}" in run.stderr
    assert not (tmp_path / "tiny.gds").exists()


def test_stream_of_a_cut_def_fails(tiny_def, tmp_path):
    text = tiny_def.read_text()
    cut = tmp_path / "cut.def"
    # cut between sections, where KLayout's own reader sees no fault
    cut.write_text(text[:text.index("END COMPONENTS")] + "END COMPONENTS\n")
    run = stream(tiny_def, tmp_path / "tiny.gds", [KIT / "gds" / "sky130_fd_sc_hd.gds"], def_file=cut)
    assert run.returncode != 0
    assert "does not end with END DESIGN" in run.stderr


def test_stream_of_a_missing_file_fails(tiny_def, tmp_path):
    run = stream(tiny_def, tmp_path / "tiny.gds", [tmp_path / "nothing.gds"])
    assert run.returncode != 0
    assert "nothing.gds: no such file" in run.stderr
