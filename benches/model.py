#!/usr/bin/env python3
"""Real-number model bench."""

import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import comp_trim  # noqa: E402
from lulsar import blocks, model, sfdr, trim  # noqa: E402
from lulsar.ngspice import NgspiceError  # noqa: E402

TRIM_VDD = comp_trim.TRIM_VDD
TRIM_TEMP = comp_trim.TRIM_TEMP
TRIM_CM = comp_trim.TRIM_CM
STEP_WORDS = comp_trim.STEP_WORDS
NOMINAL_STEP_MV = comp_trim.NOMINAL_STEP_MV
VREF = 1.0

# A noiseless search leaves the offset within one step below zero
RESIDUAL_GUESS_MV = -0.2
RESIDUAL_BRACKET_MV = 0.4
TABLE_BRACKET_MV = 0.4
CORNER_BRACKET_MV = 0.8
TABLE_RESOLUTION_MV = 0.1
END_BRACKET_MV = comp_trim.STEP_BRACKET_MV
END_RESOLUTION_MV = comp_trim.STEP_RESOLUTION_MV

# Expected offsets, which only order the decisions of each bisection. The
# offset at an end of the range strays from the mean step by up to 0.5 mV,
# more the more units lie between it and the held word.
RANGE_STEP_MV = comp_trim.RANGE_STEP_MV
RESIDUAL_SPREAD_MV = 0.15
FIRST_END_SPREAD_MV = 0.1
END_SPREAD_PER_WORD_MV = 0.01
SECOND_END_SPREAD_MV = 0.3
CORNER_SPREAD_MV = 0.2
FIRST_CM_SPREAD_MV = comp_trim.FIRST_CM_SPREAD_MV
CM_SPREAD_MV = comp_trim.CM_SPREAD_MV

NOISE_COMMON_MODES = (0.5, 0.0)
BENCH_VOTES = 1


def say(text):
    print(f"  {text}", flush=True)


def threshold(bench, cm, guess_mv, bracket_mv, resolution_mv, expect=None):
    return trim.find_threshold(
        lambda mv: bench.decide(cm, mv * 1e-3),
        guess_mv - bracket_mv, guess_mv + bracket_mv, resolution_mv,
        report=say, expect=expect)


def expected_end(trimmed, word, ends, end_word):
    """Return (centre, spread) of the offset at an end word of the range."""
    if not ends:
        distance = abs(end_word - word)
        return (trimmed + RANGE_STEP_MV * (end_word - word),
                FIRST_END_SPREAD_MV + END_SPREAD_PER_WORD_MV * distance)
    (other, offset), = ends.items()
    return offset + RANGE_STEP_MV * (end_word - other), SECOND_END_SPREAD_MV


def comparator_runs(run_dir, header, netlist, pdk_root, corner_vdd, corner_temp):
    """Find the word as production does, then measure what the model holds."""
    comp_trim.write_run_files(run_dir, header, netlist, pdk_root)
    started = blocks.cpu_seconds()
    bench = comp_trim.ComparatorBench(run_dir)
    figures = {}
    try:
        # Find the word at 27 C and 1.2 V with the inputs shorted at 0.5 V
        print("trim search on the transistors, 27 C, 1.2 V, inputs shorted "
              "at 0.5 V", flush=True)
        bench.configure(temp=TRIM_TEMP, vdd=TRIM_VDD, word=0)

        def decide_word(word):
            bench.configure(word=word)
            return bench.decide(TRIM_CM, 0.0)

        word = trim.trim_search(decide_word, votes=BENCH_VOTES, report=say)
        figures["word_held"] = word
        print(f"trim_word_transistor = {word}", flush=True)

        # Measure the held word's offset where production trims. The search
        # ends on its last trial word, which need not be the word found.
        print(f"offset at word {word:+d}, 27 C, 1.2 V, 0.5 V", flush=True)
        bench.configure(word=word)
        trimmed = threshold(bench, TRIM_CM, RESIDUAL_GUESS_MV,
                            RESIDUAL_BRACKET_MV, TABLE_RESOLUTION_MV,
                            expect=(RESIDUAL_GUESS_MV, RESIDUAL_SPREAD_MV))
        figures["offset_trim_mv"] = trimmed
        print(f"offset_trim_mv = {trimmed:.4f}", flush=True)

        # Measure the step between the ends of the range, the end nearer the
        # held word first
        ends = {}
        for end_word in sorted(STEP_WORDS, key=lambda end: abs(end - word)):
            print(f"offset at word {end_word:+d}, 27 C, 1.2 V, 0.5 V", flush=True)
            bench.configure(word=end_word)
            ends[end_word] = threshold(
                bench, TRIM_CM, trimmed + NOMINAL_STEP_MV * (end_word - word),
                END_BRACKET_MV, END_RESOLUTION_MV,
                expect=expected_end(trimmed, word, ends, end_word))
        low, high = STEP_WORDS
        step = (ends[high] - ends[low]) / (high - low)
        if step <= 0.0:
            raise trim.TrimError(f"trim step {step:.4f} mV is not positive")
        figures["trim_step_mv"] = step
        print(f"trim_step_mv = {step:.4f}", flush=True)

        # Hold the word over common mode at the corner's supply and temperature
        bench.configure(temp=corner_temp, vdd=corner_vdd, word=word)
        at_trim = (corner_temp, corner_vdd) == (TRIM_TEMP, TRIM_VDD)
        table = []
        guess, bracket, spread = trimmed, CORNER_BRACKET_MV, CORNER_SPREAD_MV
        for cm in model.COMMON_MODES:
            if at_trim and cm == TRIM_CM:
                offset = trimmed
            else:
                print(f"offset at word {word:+d}, {corner_temp:g} C, "
                      f"{corner_vdd} V, {cm} V", flush=True)
                offset = threshold(bench, cm, guess, bracket, TABLE_RESOLUTION_MV,
                                   expect=(guess, spread))
            table.append(offset)
            print(f"offset_cm_mv = {offset:.4f}", flush=True)
            guess, bracket = offset, TABLE_BRACKET_MV
            spread = FIRST_CM_SPREAD_MV if len(table) == 1 else CM_SPREAD_MV
        figures["offset_table_mv"] = table
    finally:
        print(f"comparator: {bench.summary()}", flush=True)
        code = bench.close()
        print(f"comparator CPU time {blocks.cpu_seconds() - started:.1f} s", flush=True)
    if code != 0:
        raise NgspiceError(f"ngspice exited with {code}")
    return figures


def block_runs(run_dir, header, netlist, pdk_root, vdd, temp):
    """Measure the arrays and the comparator's noise at this corner and seed."""
    figures = {}
    print("array capacitances and top-plate parasitics", flush=True)
    caps = blocks.measure_capacitances(run_dir, header, netlist, pdk_root, vdd, VREF)
    for side in "pn":
        for bit, value in zip(reversed(range(model.BITS)), caps[f"cap_{side}"]):
            print(f"cap_{side}{bit}_ff = {value:.4f}", flush=True)
        print(f"cap_{side}d_ff = {caps[f'cap_{side}d']:.4f}", flush=True)
        print(f"par_{side}_ff = {caps[f'par_{side}']:.4f}", flush=True)
        array = sum(caps[f"cap_{side}"]) + caps[f"cap_{side}d"]
        print(f"parasitic_{side}_pct = {100.0 * caps[f'par_{side}'] / array:.3f}",
              flush=True)
    figures.update(caps)

    # Bias the pair as in an evaluation, over the integration time just measured
    noise = []
    for cm in NOISE_COMMON_MODES:
        print(f"comparator noise at {cm} V common mode, estimate from .noise",
              flush=True)
        integration = blocks.measure_integration(run_dir, header, netlist,
                                                 pdk_root, vdd, temp, cm)
        print(f"integration_ns = {integration['integration_ns']:.3f}", flush=True)
        result = blocks.measure_noise(
            run_dir, header, netlist, pdk_root, vdd, temp, cm,
            0.5 * integration["decision_level_v"], integration["integration_ns"])
        print(f"noise_estimate_mv_rms = {result['noise_mv_rms']:.4f}", flush=True)
        noise.append(result["noise_mv_rms"])
    figures["noise_mv"] = max(noise)
    return figures


def model_runs(run_dir, params, seed):
    """Trim the model with its noise, then convert a sine and a ramp."""
    params_path = os.path.join(run_dir, "model_params.txt")
    model.write_parameters(params_path, params)
    print(f"model parameters in {params_path}:", flush=True)
    for line in model.parameter_lines(params):
        say(line)

    # Search the word on the model with its noise, 63 votes a step
    print(f"trim search on the model, {trim.SILICON_VOTES} votes a step, "
          "noise enabled", flush=True)
    votes = model.ModelVotes(run_dir, params_path, trim.SILICON_VOTES, seed)
    word = trim.trim_search(votes.decide, votes=trim.SILICON_VOTES, report=say)
    residual = (params["offset_trim_mv"]
                + params["trim_step_mv"] * (word - params["word_held"]))
    print(f"trim_word_model = {word}", flush=True)
    print(f"trim_residual_mv = {residual:.4f}", flush=True)

    # Convert a coherent sine
    print(f"sine of {2 * model.SINE_AMPLITUDE_V} Vpp differential, "
          f"{model.SINE_RECORD} samples, bin {model.SINE_BIN}", flush=True)
    codes = model.run(run_dir, params_path, "sine", model.SINE_RECORD,
                      record=model.SINE_RECORD, bin=model.SINE_BIN,
                      amplitude=model.SINE_AMPLITUDE_V, word=word)
    print(f"sndr_db = {sfdr.sndr_db(codes, model.SINE_BIN):.3f}", flush=True)
    print(f"sfdr_db = {sfdr.sfdr_db(codes, model.SINE_BIN):.3f}", flush=True)
    with open(os.path.join(run_dir, "sine_codes.txt"), "w") as handle:
        handle.write("\n".join(str(code) for code in codes) + "\n")

    # Convert a slow ramp for the histogram
    count, start, step = model.ramp_settings()
    print(f"ramp from {start} V in {step * 1e6:.3f} uV steps, {count} "
          "conversions", flush=True)
    codes = model.run(run_dir, params_path, "ramp", count, conversions=count,
                      step=f"{step:.9e}", word=word, **{"from": start})
    dnl, mean = model.dnl(codes)
    with open(os.path.join(run_dir, "ramp_dnl.txt"), "w") as handle:
        handle.write("\n".join(f"{value:.5f}" for value in dnl) + "\n")
    print(f"ramp_hits_mean = {mean:.2f}", flush=True)
    print(f"missing_codes = {int((dnl <= -1.0).sum())}", flush=True)
    print(f"monotonic = {int(model.monotonic(codes))}", flush=True)
    print(f"dnl_lsb = {dnl.min():.4f}", flush=True)
    print(f"dnl_lsb = {dnl.max():.4f}", flush=True)


def main():
    started = time.process_time()
    try:
        run_dir = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner_vdd = float(os.environ["SIGNOFF_VDD"])
        corner_temp = float(os.environ["SIGNOFF_TEMP"])
        seed = int(os.environ.get("SIGNOFF_SEED") or 0)
        pdk_root = comp_trim.kit_root()
        print(f"model at {os.environ.get('SIGNOFF_CORNER', '?')}, seed {seed}",
              flush=True)

        params = comparator_runs(run_dir, header, netlist, pdk_root,
                                 corner_vdd, corner_temp)
        params.update(block_runs(run_dir, header, netlist, pdk_root,
                                 corner_vdd, corner_temp))
        params.update(vref=VREF, temp_c=corner_temp, ktc_enabled=1,
                      seed=1000 + seed)
        model_runs(run_dir, params, 1000 + seed)
    except (NgspiceError, trim.TrimError, model.ModelError, sfdr.SpectrumError,
            blocks.BlockError, KeyError, ValueError, OSError) as error:
        print(f"model failed: {error}", file=sys.stderr, flush=True)
        return 1
    finally:
        print(f"CPU time: ngspice and model {blocks.cpu_seconds():.1f} s, "
              f"bench {time.process_time() - started:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
