#!/usr/bin/env python3
"""SAR logic bench."""

import glob
import os
import re
import resource
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TESTBENCHES = os.path.join(ROOT, "benches", "logic")
MODEL = os.path.join(ROOT, "model", "lulsar_model.sv")

# Each testbench ends with one line "result NAME COUNT"
RUNS = (
    ("tb_logic", "failures"),
    ("tb_reset", "unknown_outputs"),
)
RESULT = re.compile(r"result (\w+) (\d+)")


class BenchError(RuntimeError):
    pass


def rtl_sources():
    """Return the logic's sources, without the d_cosim wrapper."""
    sources = sorted(path for path in glob.glob(os.path.join(ROOT, "rtl", "*.sv"))
                     if not path.endswith("_cosim.sv"))
    if not sources:
        raise BenchError("no RTL under rtl/")
    return sources


def read_result(text, name):
    """Return the count of the one "result NAME COUNT" line in a run's output."""
    values = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "result":
            continue
        match = RESULT.fullmatch(" ".join(words))
        if match is None:
            raise BenchError(f"garbled result line {line.strip()!r}")
        if match.group(1) == name:
            values.append(int(match.group(2)))
    if len(values) != 1:
        raise BenchError(f"{len(values)} result lines for {name}, expected one")
    return values[0]


def run_logged(command, log_path, cwd):
    """Run a command, echo its output as progress and keep it in a log."""
    lines = []
    with open(log_path, "w") as log:
        log.write(" ".join(command) + "\n")
        process = subprocess.Popen(command, cwd=cwd, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            print(f"  {line.rstrip()}", flush=True)
            log.write(line)
            lines.append(line)
        code = process.wait()
    return code, "".join(lines)


def simulate(run_dir, testbench, name):
    """Compile and run one testbench, and return its count."""
    source = os.path.join(TESTBENCHES, f"{testbench}.sv")
    binary = os.path.join(run_dir, f"{testbench}.vvp")
    print(f"compiling {testbench} with iverilog -g2012", flush=True)
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", binary,
               "-s", testbench, source, MODEL] + rtl_sources()
    code, _ = run_logged(command, os.path.join(run_dir, f"{testbench}_compile.log"),
                         run_dir)
    if code != 0 or not os.path.isfile(binary):
        raise BenchError(f"iverilog failed on {testbench} with exit code {code}")

    print(f"running {testbench}", flush=True)
    code, text = run_logged(["vvp", "-n", binary],
                            os.path.join(run_dir, f"{testbench}.log"), run_dir)
    if code != 0:
        raise BenchError(f"vvp failed on {testbench} with exit code {code}")
    return read_result(text, name)


def main():
    started = time.process_time()
    try:
        run_dir = os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            raise BenchError("SIGNOFF_DIR is not set")
        counts = {name: simulate(run_dir, testbench, name) for testbench, name in RUNS}
        for name, count in counts.items():
            print(f"{name} = {count}", flush=True)
    except (BenchError, OSError) as error:
        print(f"logic failed: {error}", file=sys.stderr, flush=True)
        return 1
    finally:
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"CPU time: iverilog and vvp {children.ru_utime + children.ru_stime:.1f} s, "
              f"bench {time.process_time() - started:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
