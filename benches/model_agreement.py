#!/usr/bin/env python3
"""Model against transistors on the DC inputs."""

import os
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import comp_trim  # noqa: E402
import model as model_bench  # noqa: E402
from lulsar import blocks, dcfit, model, trim  # noqa: E402
from lulsar.ngspice import NgspiceError  # noqa: E402

COSIM_LIBRARY = os.path.join(ROOT, "build", "cosim", "lulsar_sar_cosim.so")
DECK_NAME = "converter.sp"
DATA_FILE = "converter.txt"
LEVELS = 16

# The 16 inputs of adc_dc, converted one after another from the first P0.
# The supplies ramp over 1 us and reset is released once, because the
# converter must start from a defined state; the long and mid-conversion
# resets stay in adc_dc.
DECK = """\
lulsar converter, 16 DC inputs for the model's agreement
.include {header}
.include {netlist}
.include {stdcells}
.include {adc}
.include {pacer}
.model lulsar_sar_logic d_cosim simulation="{cosim}"

.param tclk=833.333n tconv={{12*tclk}} tclk0=2.5u
.param trel={{tclk0+6.75*tclk}} tp0={{tclk0+9*tclk}}
.param tend={{tp0+{levels}*tconv+0.5*tclk}}
.param vstep={{1.9/15}}
.func lvl(k) {{-0.95+k*vstep}}
.func tchg(k) {{tp0+(k-1)*tconv+8*tclk}}

VVDD vdd_src 0 pwl(0 0 1u {{vdd}})
RVDD vdd_src vdd 1
VVREF vref_src 0 pwl(0 0 1u {{vref}})
RVREF vref_src vref 100

VCLK clk_src 0 pulse(0 {{vdd}} {{tclk0}} 2n 2n {{tclk/2-2n}} {{tclk}})
RCLK clk_src clk 500
VRST rst_src 0 pwl(0 0 {{trel}} 0 {{trel+2n}} {{vdd}})
RRST rst_src rst_n 500

VINP inp_src 0 pwl(0 {{0.5+lvl(0)/2}}
{inp_steps})
VINN inn_src 0 pwl(0 {{0.5-lvl(0)/2}}
{inn_steps})
RINP inp_src vinp 500
RINN inn_src vinn 500

* trim word 0 through the pins
VTRIM trim_src 0 0
{trim_resistors}

XADC vdd 0 vref vinp vinn clk rst_n trim5 trim4 trim3 trim2 trim1 trim0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy lulsar_adc

{output_loads}

* Start from zero with uic, with the step plan, trtol and current tolerance
* of adc_dc
Xpacer step_pacer delay={{tclk0+tclk/2+2n}} window=150n period={{tclk}} fpace=15meg
.tran 10n {{tend}} 0 10n uic

.control
set num_threads=1
set xtrtol=2
option abstol=1e-11
save v(inp_src) v(inn_src) v(rst_n) v(drdy) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5)
+ v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
run
let vin = v(inp_src)-v(inn_src)
linearize vin v(rst_n) v(drdy) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
set wr_singlescale
set wr_vecnames
wrdata {data} vin v(rst_n) v(drdy) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
.endc
.end
"""


def steps(sign):
    lines = []
    for level in range(1, LEVELS):
        lines.append(f"+ {{tchg({level})}} {{0.5{sign}lvl({level - 1})/2}} "
                     f"{{tchg({level})+20n}} {{0.5{sign}lvl({level})/2}}")
    return "\n".join(lines)


def write_deck(run_dir, header, netlist, pdk_root):
    stdcells = os.path.join(
        pdk_root, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    pins = [f"trim{bit}" for bit in range(5, -1, -1)]
    outputs = [f"dout{bit}" for bit in range(9, -1, -1)] + ["drdy"]
    with open(os.path.join(run_dir, DECK_NAME), "w") as deck:
        deck.write(DECK.format(
            header=header, netlist=netlist, stdcells=stdcells,
            adc=os.path.join(ROOT, "spice", "lulsar_adc.sp"),
            pacer=os.path.join(ROOT, "benches", "step_pacer.sp"),
            cosim=COSIM_LIBRARY, levels=LEVELS, data=DATA_FILE,
            inp_steps=steps("+"), inn_steps=steps("-"),
            trim_resistors="\n".join(f"R{pin} trim_src {pin} 1k" for pin in pins),
            output_loads="\n".join(f"XL{pin} {pin} 0 cparasitic c=2f"
                                   for pin in outputs)))


def transistor_codes(run_dir, vdd):
    """Convert the 16 inputs on the transistor converter."""
    print("transistor converter, extracted comparator, 16 inputs", flush=True)
    with open(os.path.join(run_dir, "converter.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", DECK_NAME], cwd=run_dir,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise NgspiceError(f"ngspice exited with {result.returncode}, "
                           "see converter.log")
    data = dcfit.load(os.path.join(run_dir, DATA_FILE))
    results = dcfit.conversions(data, vdd)
    if len(results) != LEVELS:
        raise NgspiceError(f"{len(results)} conversions, expected {LEVELS}")
    return [vin for _, vin, _ in results], [code for _, _, code in results]


def main():
    try:
        run_dir = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        if not os.path.isfile(COSIM_LIBRARY):
            raise OSError(f"{COSIM_LIBRARY} is missing; build it with 'make cosim'")
        pdk_root = comp_trim.kit_root()
        print(f"model_agreement at {os.environ.get('SIGNOFF_CORNER', '?')}",
              flush=True)

        # Measure the blocks of this netlist for the model
        params = model_bench.comparator_runs(run_dir, header, netlist, pdk_root,
                                             vdd, temp)
        params.update(model_bench.block_runs(run_dir, header, netlist,
                                             pdk_root, vdd, temp))

        # Silence the model, since transistors are noiseless in transient
        params.update(vref=model_bench.VREF, temp_c=temp, noise_mv=0.0,
                      ktc_enabled=0, seed=1)
        params_path = os.path.join(run_dir, "model_params.txt")
        model.write_parameters(params_path, params)
        for line in model.parameter_lines(params):
            print(f"  {line}", flush=True)

        # Convert on transistors, then on the model at the same word
        write_deck(run_dir, header, netlist, pdk_root)
        inputs, codes = transistor_codes(run_dir, vdd)
        listing = os.path.join(run_dir, "inputs.txt")
        with open(listing, "w") as handle:
            handle.write("\n".join(f"{value:.9f}" for value in inputs) + "\n")
        modelled = model.run(run_dir, params_path, "codes", len(inputs),
                             inputs=listing, word=0)
        for vin, code, model_code in zip(inputs, codes, modelled):
            print(f"# vin = {vin:+.5f} V  transistors {code:4d}  "
                  f"model {model_code:4d}", flush=True)
            print(f"code_diff_lsb = {int(model_code) - code}", flush=True)
    except (NgspiceError, trim.TrimError, model.ModelError, dcfit.FitError,
            blocks.BlockError, KeyError, ValueError, OSError) as error:
        print(f"model_agreement failed: {error}", file=sys.stderr, flush=True)
        return 1
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"CPU time of ngspice and the model "
              f"{usage.ru_utime + usage.ru_stime:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
