#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

LOGIC = Path(__file__).resolve().parent
ROOT = LOGIC.parent
BUILD = ROOT / "build" / "flow"
CONFIG = LOGIC / "qr_ctrl.mk"
SDC = LOGIC / "qr_ctrl.sdc"
THREADS = 2

# The extraction rules are nominal, so the wiring is scaled by 11 % either side, where
# signoff puts its own RC corners for this kit.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}

TRACKS = """\
make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""

# every stage reads the SDC that the one before wrote, which drops this setting
STAGES = """\
set ::sta_preset_clear_arcs_enabled 1
"""

FASTROUTE = """\
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
"""

# one corner in each session, so that clock latencies never mix corners
STA = """\
read_liberty {library}
read_db {results}/6_final.odb
read_sdc {sdc}
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
adjust_rc -res_factor {factor} -cc_factor {factor} -gndc_factor {factor}
write_spef {spef}
read_spef {spef}

check_setup -verbose -no_output_delay -multiple_clock -no_clock -unconstrained_endpoints \\
    -loops -generated_clocks > {checks}
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_checks -path_delay min -from [get_ports csb] -through [get_pins -hierarchical {{edges*/Q}}] \\
    -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "figure setup [format %.4f [sta::worst_slack -max]]"
puts "figure hold [format %.4f [sta::worst_slack -min]]"
puts "figure slew [sta::max_slew_violation_count]"
puts "figure capacitance [sta::max_capacitance_violation_count]"
puts "figure fanout [sta::max_fanout_violation_count]"
"""

ANTENNA = """\
read_db {results}/6_final.odb
puts "figure antenna [check_antennas -verbose]"
set cells 0
foreach inst [[ord::get_db_block] getInsts] {{
    if {{![[$inst getMaster] isFiller]}} {{ incr cells }}
}}
puts "figure cells $cells"
set die [ord::get_die_area]
puts "figure die [format %.2fx%.2f [expr {{[lindex $die 2] - [lindex $die 0]}}] [expr {{[lindex $die 3] - [lindex $die 1]}}]]"
"""


class FlowError(Exception):
    pass


def run(command, log, cwd, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")
    return Path(log).read_text(errors="replace")


def figures(text, log):
    found = {}
    for name, value in re.findall(r"^figure (\w+) (\S+)$", text, re.M):
        found[name] = value
    if not found:
        raise FlowError(f"no figures in {log}")
    return found


def number(found, name, log, kind=float):
    try:
        return kind(found[name])
    except (KeyError, ValueError):
        raise FlowError(f"{name} missing or unreadable in {log}")


def openroad(script, log):
    path = BUILD / (Path(log).stem + ".tcl")
    path.write_text(script)
    return run(["openroad", "-no_init", "-no_splash", "-exit", str(path)], log, BUILD)


def route_violations(reports):
    path = reports / "5_route_drc.rpt"
    if not path.is_file():
        raise FlowError(f"{path} missing")
    return len(re.findall(r"^\s*violation type:", path.read_text(), re.M)), path


# The global and 800 um window density rules are left out, because the chip's fill meets them
# and a block this small can never meet them alone.
def klayout_violations(platform, results):
    report = BUILD / "drc.lyrdb"
    command = [
        "klayout", "-b",
        "-rd", f"in_gds={results / '6_final.gds'}",
        "-rd", f"report_file={report}",
        "-rd", "densityRules=false",
        "-r", str(platform / "drc" / "sg13g2_minimal.lydrc"),
    ]
    run(command, BUILD / "drc.log", BUILD)
    if not report.is_file():
        raise FlowError(f"{report} missing")
    text = report.read_text()
    if "<categories>" not in text:
        raise FlowError(f"{report} unreadable")
    return len(re.findall(r"<item>", text)), report


def main():
    flow_home = os.environ.get("FLOW_HOME", "")
    makefile = Path(flow_home) / "Makefile"
    if not flow_home or not makefile.is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} not on PATH")
    for path in (CONFIG, SDC, LOGIC / "qr_ctrl.sv"):
        if not path.is_file():
            raise FlowError(f"{path} missing")

    if BUILD.exists():
        shutil.rmtree(BUILD)
    BUILD.mkdir(parents=True)
    (BUILD / "tracks.tcl").write_text(TRACKS)
    (BUILD / "fastroute.tcl").write_text(FASTROUTE)
    (BUILD / "stages.tcl").write_text(STAGES)

    folders = {name: BUILD / name for name in ("objects", "logs", "reports", "results")}
    variables = [
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={BUILD}",
        f"OBJECTS_DIR={folders['objects']}",
        f"LOG_DIR={folders['logs']}",
        f"REPORTS_DIR={folders['reports']}",
        f"RESULTS_DIR={folders['results']}",
        f"MAKE_TRACKS={BUILD / 'tracks.tcl'}",
        f"FASTROUTE_TCL={BUILD / 'fastroute.tcl'}",
        f"PLATFORM_TCL={BUILD / 'stages.tcl'}",
        f"NUM_CORES={THREADS}",
    ]
    env = dict(os.environ, OMP_NUM_THREADS=str(THREADS))

    # make runs from the build folder with -f, not -C: the final report's extraction writes a
    # scratch file into the current folder, which would otherwise be the flow's installation
    start = time.monotonic()
    run(["make", "-f", str(makefile), *variables, "finish"], BUILD / "make.log", BUILD, env)
    elapsed = time.monotonic() - start

    results = folders["results"]
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"{results / name} missing")

    routed, route_report = route_violations(folders["reports"])
    platform = Path(flow_home) / "platforms" / "ihp-sg13g2"
    drawn, drc_report = klayout_violations(platform, results)

    log = BUILD / "antenna.log"
    block = figures(openroad(ANTENNA.format(results=results), log), log)
    antennas = number(block, "antenna", log, int)
    cells = number(block, "cells", log, int)

    setup = {}
    hold = {}
    electrical = 0
    for corner, (library, factor) in CORNERS.items():
        log = BUILD / f"sta_{corner}.log"
        checks = BUILD / f"check_setup_{corner}.txt"
        script = STA.format(
            library=platform / "lib" / library,
            results=results,
            sdc=SDC,
            rules=platform / "rcx_patterns.rules",
            factor=factor,
            spef=BUILD / f"6_final_{corner}.spef",
            checks=checks,
        )
        text = openroad(script, log)
        if re.search(r"^(Warning|\[WARNING)", text, re.M):
            raise FlowError(f"warnings at {corner}, see {log}")
        found = figures(text, log)
        if not checks.is_file() or checks.read_text().strip():
            raise FlowError(f"check_setup at {corner} is not clean, see {checks}")
        setup[corner] = number(found, "setup", log)
        hold[corner] = number(found, "hold", log)
        # a group with no path reports an infinite slack
        if max(abs(setup[corner]), abs(hold[corner])) > 1e3:
            raise FlowError(f"no timed path at {corner}, see {log}")
        limits = sum(number(found, name, log, int) for name in ("slew", "capacitance", "fanout"))
        electrical += limits
        print(f"source: {corner} setup {setup[corner]:.3f} ns, hold {hold[corner]:.3f} ns, "
              f"slew/capacitance/fanout {limits} ({log})")

    violations = routed + antennas + drawn + electrical
    print(f"source: route drc {routed} ({route_report}), antenna {antennas} ({BUILD / 'antenna.log'}), "
          f"klayout drc {drawn} ({drc_report}), slew/capacitance/fanout {electrical}")
    print(f"source: die {block.get('die')} um, {cells} instances, flow {elapsed:.0f} s")
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.stderr.write(f"flow: {error}\n")
        sys.exit(1)
