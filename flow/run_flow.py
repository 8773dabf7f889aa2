#!/usr/bin/env python3
"""Stock OpenROAD flow on the SAR logic."""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.dont_write_bytecode = True  # nothing is written into the project

from lulsar import flow_reports  # noqa: E402

FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "lulsar_sar"
NUM_CORES = 2
MIN_ANNOTATED = 0.95
STAGE_LINE = re.compile(r"^Running (\S+)\.tcl, stage (\S+)")

# The platform's Liberty, as its config.mk gives SLOW_, FAST_ and TYP_LIB_FILES
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TYPICAL_LIB = "sg13g2_stdcell_typ_1p20V_25C.lib"


class FlowError(Exception):
    pass


def say(message):
    print(message, flush=True)


def run(command, log_path, cwd, env=None, stage_lines=False):
    """Run a command with its output in log_path; raise FlowError if it fails."""
    started = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in process.stdout:
            log.write(line)
            match = STAGE_LINE.match(line) if stage_lines else None
            if match:
                say(f"  {time.monotonic() - started:6.0f} s  {match.group(2)}")
        status = process.wait()
    if status != 0:
        with open(log_path, errors="replace") as log:
            tail = "".join(log.readlines()[-30:])
        raise FlowError(f"{command[0]} exited with {status}; the end of {log_path}:\n{tail}")


def need_file(path):
    if not Path(path).is_file() or Path(path).stat().st_size == 0:
        raise FlowError(f"missing or empty: {path}")
    return Path(path)


def read(path):
    return need_file(path).read_text(errors="replace")


def read_drc(path):
    """The final DRC report, which the router leaves empty when it is clean."""
    if not Path(path).is_file():
        raise FlowError(f"missing: {path}")
    return Path(path).read_text(errors="replace")


def strip_specify(source):
    """The kit's cell models with each specify block replaced by plain wires.

    Icarus stops at their 'ifnone' edge paths. The timing checks' delayed
    copies of the inputs (delayed_CLK and so on) become the inputs
    themselves, which is what a zero-delay simulation wants.
    """
    def module(match):
        text = match.group(0)
        names = sorted(set(re.findall(r"\bdelayed_(\w+)", text)))
        wires = "".join(f"\tassign delayed_{name} = {name};\n" for name in names)
        return re.sub(r"\bspecify\b.*?\bendspecify\b", wires, text, flags=re.S)

    result = re.sub(r"\bmodule\b.*?\bendmodule\b", module, source, flags=re.S)
    if re.search(r"\bspecify\b", result):
        raise FlowError("a specify block is left in the cell models")
    return result


def run_orfs(work, env):
    say(f"ORFS flow on {DESIGN} ({PLATFORM}), {NUM_CORES} cores, in {work}")
    command = ["make", f"--file={env['FLOW_HOME']}/Makefile",
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
               f"NUM_CORES={NUM_CORES}"]
    run(command, work / "flow.log", cwd=work, env=env, stage_lines=True)


def simulate_netlist(netlist, sim, env):
    """Simulate the routed netlist through 20 conversions; return the VCD."""
    say("simulating the routed netlist (tb_power, Icarus) for switching activity")
    models = Path(env["PDK_ROOT"]) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "verilog"
    cells = sim / "sg13g2_stdcell_nospecify.v"
    cells.write_text(strip_specify(read(models / "sg13g2_stdcell.v")))
    binary = sim / "tb_power.vvp"
    run(["iverilog", "-g2012", "-o", str(binary), "-s", "tb_power",
         str(FLOW / "tb_power.sv"), str(netlist), str(cells), str(need_file(models / "sg13g2_udp.v"))],
        sim / "iverilog.log", cwd=sim, env=env)
    run(["vvp", "-n", str(binary)], sim / "vvp.log", cwd=sim, env=env)
    log = read(sim / "vvp.log")
    summary = [line for line in log.splitlines() if line.startswith("tb_power")]
    for line in summary:
        say(f"  {line}")
    if "tb_power PASS" not in log:
        raise FlowError(f"the routed netlist failed its simulation: {sim / 'vvp.log'}")
    return need_file(sim / "power.vcd")


def final_session(sta, name, libs, results, env, vcd=None):
    """One openroad session on the routed design with one corner loaded."""
    report = sta / f"{name}.rpt"
    session_env = dict(env,
                       LULSAR_LIBS=" ".join(str(lib) for lib in libs),
                       LULSAR_ODB=str(need_file(results / "6_final.odb")),
                       LULSAR_SPEF=str(need_file(results / "6_final.spef")),
                       LULSAR_SDC=str(FLOW / "lulsar_sar.sdc"),
                       LULSAR_REPORT=str(report))
    if vcd is not None:
        session_env.update(LULSAR_VCD=str(vcd), LULSAR_SCOPE="tb_power/dut")
    run(["openroad", "-exit", "-no_init", "-no_splash", str(FLOW / "final_sta.tcl")],
        sta / f"{name}.log", cwd=sta, env=session_env)
    return read(report)


def main():
    started = time.monotonic()
    for name in ("SIGNOFF_DIR", "FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    for tool in ("make", "yosys", "openroad", "klayout", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    base = Path(os.environ["SIGNOFF_DIR"]).resolve()
    if not base.is_dir():
        raise FlowError(f"SIGNOFF_DIR {base} is not a folder")
    env = dict(os.environ)
    lib_dir = Path(env["FLOW_HOME"]) / "platforms" / PLATFORM / "lib"

    work = base / "orfs"
    sim = base / "sim"
    sta = base / "sta"
    for folder in (work, sim, sta):
        folder.mkdir(parents=True, exist_ok=True)

    run_orfs(work, env)
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    netlist = need_file(results / "6_final.v")
    gates = len(re.findall(r"^\s*sg13g2_lgcp_1\s", read(netlist), flags=re.M))
    if gates != 1:
        raise FlowError(f"{gates} sg13g2_lgcp_1 in {netlist}, expected the one of DOUT")

    violations = flow_reports.route_violations(read(logs / "5_2_route.log"),
                                               read_drc(reports / "5_route_drc.rpt"))
    say(f"detailed routing: {violations} violations left")

    timing = {}
    for corner, lib in CORNER_LIBS.items():
        say(f"timing the routed design at {corner} ({lib})")
        timing[corner] = final_session(sta, f"timing_{corner}", [need_file(lib_dir / lib)],
                                       results, env)
    for check in ("setup", "hold"):
        each = ", ".join(f"{corner} {flow_reports.worst_slack_ns(text, check, corner):.4f} ns"
                         for corner, text in timing.items())
        say(f"# {check} slack: {each}")
    setup, setup_corner = flow_reports.worst_over_corners(timing, "setup")
    hold, hold_corner = flow_reports.worst_over_corners(timing, "hold")

    vcd = simulate_netlist(netlist, sim, env)
    say(f"power of the routed design at typical ({TYPICAL_LIB}) with the simulated activity")
    power_report = final_session(sta, "power_typ", [need_file(lib_dir / TYPICAL_LIB)],
                                 results, env, vcd=vcd)
    fraction = flow_reports.annotated_fraction(power_report, "power_typ")
    say(f"# activity from the simulation on {100 * fraction:.1f}% of the pins")
    if fraction < MIN_ANNOTATED:
        raise FlowError(f"only {100 * fraction:.1f}% of the pins annotated from the VCD "
                        f"(at least {100 * MIN_ANNOTATED:.0f}% needed)")
    power = flow_reports.total_power_uw(power_report, "power_typ")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"# worst setup at {setup_corner}, worst hold at {hold_corner}; reports in {sta}")
    say(f"setup_slack_ns = {setup:.4f}")
    say(f"hold_slack_ns = {hold:.4f}")
    say(f"route_violations = {violations}")
    say(f"logic_power_uw = {power:.4f}")
    say(f"# CPU time {usage.ru_utime + usage.ru_stime:.1f} s in child processes, "
        f"wall time {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, flow_reports.FlowReportError) as error:
        print(f"run_flow: FAILED: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
