#!/usr/bin/env python3
"""Trim search through the converter pins."""

import os
import resource
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import comp_trim  # noqa: E402
from lulsar import trim  # noqa: E402
from lulsar.converter import (  # noqa: E402
    CLOCK_PERIOD, COMMON_MODE, EDGE, SEARCH_VECTORS, SUPPLY_RAMP, TRIM_PINS,
    ConverterSearch, PausedTransient, Timing)
from lulsar.ngspice import NgspiceError, Session  # noqa: E402

COSIM_LIBRARY = os.path.join(ROOT, "build", "cosim", "lulsar_sar_cosim.so")
DECK_NAME = "trim_pins.sp"
OUTPUT_STEP = 10e-9
# Pace the step during the decisions, take 10 pA as the absolute current
# tolerance and set trtol to 2 in place of the 1 that XSPICE forces, as
# adc_dc does, so that the kit's models converge on every decision whatever
# the input does
MAX_STEP = 10e-9
PACER = os.path.join(ROOT, "benches", "step_pacer.sp")

# The differential input offset comes from the row's offset_mv parameter,
# one run for each. The row's two offsets lie about half a step inside the
# words +21 (010101) and -22 (101010), so every trim bit is found set for one
# offset and clear for the other.
OFFSET_VARIABLE = "SIGNOFF_OFFSET_MV"

# ngspice is noiseless in transient, so one conversion decides a trial word.
BENCH_VOTES = 1

DECK = """\
* converter trim search through the pins
.include {header}
.include {netlist}
.include {stdcells}
.include {adc}
.include {pacer}
.model lulsar_sar_logic d_cosim simulation="{cosim}"

* timing
.param tclk={clock_period} tclk0={clock_start} trel={release}

* step at most 2 ns in each decision, as in adc_dc
Xpacer step_pacer delay={{tclk0+tclk/2+2n}} window=150n period={{tclk}} fpace=15meg

* supplies, ramped from zero
VVDD vdd_src 0 pwl(0 0 {ramp} {{vdd}})
RVDD vdd_src vdd 1
VVREF vref_src 0 pwl(0 0 {ramp} {{vref}})
RVREF vref_src vref 100

* clock and reset
VCLK clk_src 0 pulse(0 {{vdd}} {{tclk0}} {edge} {edge} {{tclk/2-{edge}}} {{tclk}})
RCLK clk_src clk 500
VRST rst_src 0 pwl(0 0 {{trel}} 0 {{trel+{edge}}} {{vdd}})
RRST rst_src rst_n 500

* differential input, set between conversions
VINP inp_src 0 dc {common_mode}
VINN inn_src 0 dc {common_mode}
RINP inp_src vinp 500
RINN inn_src vinn 500

* trim pins, set between conversions
{trim_sources}

XADC vdd 0 vref vinp vinn clk rst_n trim5 trim4 trim3 trim2 trim1 trim0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy lulsar_adc

* output loads, one gate input and its wire each, estimates
{output_loads}

.save {saved}
.end
"""


def say(text):
    print(f"  {text}", flush=True)


def trim_sources():
    lines = []
    for pin in TRIM_PINS:
        lines.append(f"V{pin} {pin}_src 0 dc 0")
        lines.append(f"R{pin} {pin}_src {pin} 1k")
    return "\n".join(lines)


def output_loads():
    pins = [f"dout{bit}" for bit in range(9, -1, -1)] + ["drdy"]
    return "\n".join(f"XL{pin} {pin} 0 cparasitic c=2f" for pin in pins)


def write_deck(run_dir, header, netlist, pdk_root, timing):
    stdcells = os.path.join(
        pdk_root, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    with open(os.path.join(run_dir, DECK_NAME), "w") as deck:
        deck.write(DECK.format(
            header=header, netlist=netlist, stdcells=stdcells,
            adc=os.path.join(ROOT, "spice", "lulsar_adc.sp"), pacer=PACER,
            cosim=COSIM_LIBRARY, clock_period=f"{CLOCK_PERIOD:.6e}",
            clock_start=f"{timing.clock_start:.6e}",
            release=f"{timing.release:.6e}", ramp=f"{SUPPLY_RAMP:.3e}",
            edge=f"{EDGE:.1e}", common_mode=COMMON_MODE,
            trim_sources=trim_sources(), output_loads=output_loads(),
            saved=" ".join(SEARCH_VECTORS)))


def offsets_mv():
    """Return the input offset of this run, from the row's parameter."""
    text = os.environ.get(OFFSET_VARIABLE)
    if text is None:
        raise KeyError(f"{OFFSET_VARIABLE} is not set")
    return [float(text)]


def comparator_words(run_dir, temp, vdd, offsets):
    """Run the production search on the comparator alone at each offset."""
    bench = comp_trim.ComparatorBench(run_dir)
    words = {}
    try:
        bench.configure(temp=temp, vdd=vdd, word=0)
        for offset_mv in offsets:
            print(f"comparator alone, input offset {offset_mv:+.2f} mV", flush=True)

            def decide(word, offset=offset_mv * 1e-3):
                bench.configure(word=word)
                return bench.decide(COMMON_MODE, offset)

            words[offset_mv] = trim.trim_search(decide, votes=BENCH_VOTES, report=say)
            print(f"  comparator word {words[offset_mv]:+d}", flush=True)
    finally:
        code = bench.close()
    if code != 0:
        raise NgspiceError(f"ngspice exited with {code} on the comparator")
    return words


def converter_words(run_dir, vdd, timing, offsets):
    """Run the production search through TRIM[5:0] and DOUT[9]."""
    # Allow every offset its six trials and the check at word -32
    conversions = len(offsets) * (trim.BITS + 1)
    session = Session(DECK_NAME, run_dir, os.path.join(run_dir, "converter.log"))
    words = {}
    try:
        session.command("set num_threads=1", "set norefvalue", "set xtrtol=2",
                        "option abstol=1e-11")
        run = PausedTransient(session, OUTPUT_STEP, timing.end(conversions),
                              SEARCH_VECTORS, MAX_STEP)
        search = ConverterSearch(run, vdd, timing, report=say)
        for offset_mv in offsets:
            print(f"converter, input offset {offset_mv:+.2f} mV from conversion "
                  f"{search.conversion}", flush=True)
            search.set_offset(offset_mv * 1e-3)
            words[offset_mv] = trim.trim_search(search.decide, votes=BENCH_VOTES,
                                                report=say)
            print(f"  converter word {words[offset_mv]:+d}", flush=True)
    finally:
        code = session.close()
    if code != 0:
        raise NgspiceError(f"ngspice exited with {code} on the converter")
    return words


def run():
    run_dir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    if not os.path.isfile(COSIM_LIBRARY):
        raise OSError(f"{COSIM_LIBRARY} is missing; build it with 'make cosim'")
    pdk_root = comp_trim.kit_root()
    offsets = offsets_mv()
    print(f"trim_pins at {os.environ.get('SIGNOFF_CORNER', '?')}, "
          f"{vdd} V, {temp:g} C", flush=True)

    # Write both decks
    timing = Timing()
    comp_trim.write_run_files(run_dir, os.environ["SIGNOFF_HEADER"],
                              os.environ["SIGNOFF_NETLIST"], pdk_root)
    write_deck(run_dir, os.environ["SIGNOFF_HEADER"],
               os.environ["SIGNOFF_NETLIST"], pdk_root, timing)

    # Search both ways
    alone = comparator_words(run_dir, temp, vdd, offsets)
    through_pins = converter_words(run_dir, vdd, timing, offsets)

    # Compare the words
    for offset_mv in offsets:
        print(f"input offset {offset_mv:+.2f} mV", flush=True)
        print(f"trim_pins_word = {through_pins[offset_mv]}", flush=True)
        print(f"trim_pins_comparator_word = {alone[offset_mv]}", flush=True)
        print(f"trim_pins_word_difference = "
              f"{through_pins[offset_mv] - alone[offset_mv]}", flush=True)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time {usage.ru_utime + usage.ru_stime:.0f} s", flush=True)


def main():
    try:
        run()
    except (NgspiceError, trim.TrimError, KeyError, ValueError, OSError) as error:
        print(f"trim_pins failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
