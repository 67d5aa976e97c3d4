import argparse
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTS = ROOT / "tests" / "logic"
SOURCES = [ROOT / "rtl" / name for name in (
    "omelock_pkg.sv", "omelock_tdc_decode.sv", "omelock_seq_settings.sv", "omelock_divider.sv",
    "omelock_sequencer.sv", "omelock_loop_filter.sv", "omelock_lock_detect.sv", "omelock_dither.sv",
    "omelock_logic.sv")]
SEED = 20261
ICARUS_VERSION = "version 13"
PROCESSES = 4

# Every case the bench must report, as module.test.
CORNERS = ("nominal", "scaled_ss", "scaled_ff", "tt", "ss", "ff")
FAST_CORNERS = ("nominal", "scaled_ff", "ff")


def cases_over(name, corners):
    return [f"{name}/corner={corner}" for corner in corners]


TOPLEVELS = {
    "test_omelock_logic": "omelock_logic",
    "test_loop_cases": "omelock_logic",
    "test_loop_filter_unit": "omelock_loop_filter",
    "test_dither_unit": "omelock_dither",
    "test_shared_products": "omelock_logic",
}

CASES = {
    "test_omelock_logic": ["reset_leaves_no_unknown", "random_tdc_matches_model"],
    "test_loop_cases": [
        *cases_over("track_from_stored_codes", CORNERS),
        "latency_is_one_cycle", "phase_hit_gives_loss_of_lock", "gear_shift_during_transient",
        "ramp_into_rail", "relock_after_power_down", *cases_over("residual_beyond_tdc_range", FAST_CORNERS),
        "garbled_and_refused_writes", "reset_in_lock",
        *cases_over("cold_start", CORNERS),
        *cases_over("relock_after_power_down_sequenced", CORNERS),
        "relock_from_stored_codes", *cases_over("relock_beyond_tdc_range", FAST_CORNERS),
        "phase_hit_relocks", "cal_fail_when_dco_cannot_reach", "cal_fail_when_gain_out_of_range",
        "normalisation_ramp_repeats_after_rail", "cal_fail_when_ramps_clip", "drift_in_lock_steps_acq",
        "drift_past_acq_rail_steps_pvt", "fast_drift_steps_acq_from_the_rail",
        "sequencer_settings_clamped", "owned_codes_refused_while_running",
    ],
    "test_loop_filter_unit": ["filter_matches_copy"],
    "test_dither_unit": ["dither_matches_copy"],
    "test_shared_products": [f"ctrl_write_during_the_ramps/case={case}"
                             for case in ("out_end", "out_middle", "out_stop", "back_end")],
}

# Seconds a case took in one serial run, used only to share the cases out among the processes
CASE_SECONDS = {
    "drift_past_acq_rail_steps_pvt": 10, "random_tdc_matches_model": 6.5, "relock_after_power_down_sequenced": 5.3,
    "filter_matches_copy": 5, "drift_in_lock_steps_acq": 4.2, "fast_drift_steps_acq_from_the_rail": 3.7,
    "cold_start": 3, "track_from_stored_codes": 1.4, "phase_hit_relocks": 1.2, "ramp_into_rail": 1,
    "relock_beyond_tdc_range": 1, "normalisation_ramp_repeats_after_rail": 1, "cal_fail_when_ramps_clip": 1,
}
OTHER_CASE_SECONDS = 0.5

MODEL_CORNERS = ("tt", "ss", "ff")
PARAMETER_FILE = ROOT / "tests" / "cases" / "model_{corner}.json"


def listed_misses(cases=CASES):
    """Failing cases that stay in the bench, with the reason; printed but not counted.

    A case at a corner of the model is listed only while that corner's parameter file is
    missing, so it counts again as soon as make model has written the file.
    """
    misses = {}
    for corner in MODEL_CORNERS:
        path = Path(str(PARAMETER_FILE).format(corner=corner))
        if path.is_file():
            continue
        reason = f"{path.relative_to(ROOT)} is not written yet (make model), so the case cannot run"
        for key in case_names(cases):
            if key.endswith(f"/corner={corner}"):
                misses[key] = reason
    return misses


class BenchError(RuntimeError):
    """The bench could not run or its result could not be read."""


def case_names(cases=CASES):
    return [f"{module}.{name}" for module, names in cases.items() for name in names]


def read_results(path, expected):
    """Outcome of every expected case from a cocotb results file: name -> (passed, message)."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no results file")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"{path}: {error}") from None
    outcomes = {}
    for case in tree.iter("testcase"):
        module, name = case.get("classname"), case.get("name")
        if not module or not name:
            raise BenchError(f"{path}: a test case without a name")
        key = f"{module}.{name}"
        if key in outcomes:
            raise BenchError(f"{path}: {key} reported twice")
        problems = [child for child in case if child.tag in ("failure", "error")]
        skipped = [child for child in case if child.tag == "skipped"]
        if skipped:
            problems.extend(skipped)
        message = "; ".join((child.get("message") or child.tag).strip().splitlines()[0] for child in problems)
        outcomes[key] = (not problems, message)
    missing = [key for key in expected if key not in outcomes]
    unknown = [key for key in outcomes if key not in expected]
    if missing:
        raise BenchError(f"{path}: no result for {', '.join(missing)}")
    if unknown:
        raise BenchError(f"{path}: cases the bench does not list: {', '.join(unknown)}")
    return outcomes


def count_failures(outcomes, listed):
    """Report lines and the number of failed cases that are not listed misses."""
    lines, failures = [], 0
    for key, (passed, message) in outcomes.items():
        if passed:
            note = "passed, listed as a miss" if key in listed else "passed"
        elif key in listed:
            note = f"failed, listed miss: {listed[key]}"
        else:
            note = f"FAILED: {message}"
            failures += 1
        lines.append(f"case {key}: {note}")
    return lines, failures


def check_icarus():
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise BenchError("iverilog is not on PATH")
    version = subprocess.run([iverilog, "-V"], capture_output=True, text=True).stdout.splitlines()
    if not version or ICARUS_VERSION not in version[0]:
        raise BenchError(f"iverilog is not Icarus 13: {version[:1]}")


def case_seconds(name):
    return CASE_SECONDS.get(name.split("/")[0], OTHER_CASE_SECONDS)


def share_cases(cases=CASES, count=PROCESSES):
    """Splits the cases into at most count shares of about equal run time, longest case first."""
    loads = [0.0] * count
    chosen = [set() for _ in range(count)]
    pairs = [(module, name) for module, names in cases.items() for name in names]
    for module, name in sorted(pairs, key=lambda pair: -case_seconds(pair[1])):
        index = loads.index(min(loads))
        chosen[index].add((module, name))
        loads[index] += case_seconds(name)
    shares = []
    for picked in chosen:
        share = {module: [name for name in names if (module, name) in picked] for module, names in cases.items()}
        share = {module: names for module, names in share.items() if names}
        if share:
            shares.append(share)
    return shares


def processes(share):
    """One (top level, cases) pair for each top level the share needs."""
    toplevels = dict.fromkeys(TOPLEVELS[module] for module in share)
    return [(toplevel, {module: names for module, names in share.items() if TOPLEVELS[module] == toplevel})
            for toplevel in toplevels]


def exact_filter(cases):
    names = "|".join(re.escape(key) for key in case_names(cases))
    return f"^({names})$"


def icarus_runner():
    from cocotb_tools.runner import get_runner

    return get_runner("icarus")


def run_process(folder, index, toplevel, cases):
    """Builds and runs the cases in one Icarus process in folder/run_<index>; returns its results file."""
    run_folder = folder / f"run_{index}"
    run_folder.mkdir(parents=True, exist_ok=True)
    build_log = run_folder / f"{toplevel}_build.log"
    log = run_folder / f"{toplevel}_cases.log"
    results = run_folder / f"{toplevel}_results.xml"
    results.unlink(missing_ok=True)

    # The runner exits the process when the simulator fails, so that is caught here.
    runner = icarus_runner()
    build = run_folder / f"sim_{toplevel}"
    try:
        runner.build(sources=SOURCES, hdl_toplevel=toplevel, build_dir=build, always=True, timescale=("1ns", "1ps"),
                     log_file=build_log)
        runner.test(test_module=list(cases), hdl_toplevel=toplevel, build_dir=build, test_dir=run_folder,
                    results_xml=str(results), seed=SEED, test_filter=exact_filter(cases), log_file=log)
    except subprocess.CalledProcessError as error:
        raise BenchError(f"{toplevel} did not compile ({error.returncode}), see {build_log}") from None
    except SystemExit as error:
        raise BenchError(f"the simulator failed ({error.code}), see {log}") from None
    except Exception as error:
        raise BenchError(f"{toplevel} could not run in {run_folder}: {error!r}") from None
    return results


def run_shares(folder, shares):
    """Runs the shares side by side, each its processes in turn; returns (expected cases, results or error)."""
    def run_share(index, share):
        runs = []
        for toplevel, cases in processes(share):
            try:
                runs.append((case_names(cases), run_process(folder, index, toplevel, cases)))
            except BenchError as error:
                runs.append((case_names(cases), error))
        return runs

    with ThreadPoolExecutor(max_workers=max(1, len(shares))) as pool:
        done = list(pool.map(run_share, range(len(shares)), shares))
    return [entry for runs in done for entry in runs]


def merge_results(runs, expected):
    """Outcome of every expected case over all processes, and what kept any case from a result."""
    found, problems = {}, []
    for names, results in runs:
        if isinstance(results, BenchError):
            outcomes, problem = {}, str(results)
        else:
            try:
                outcomes, problem = read_results(results, names), None
            except BenchError as error:
                outcomes, problem = {}, str(error)
        if problem:
            problems.append(problem)
            outcomes = {key: (False, f"no result, {problem}") for key in names}
        for key, outcome in outcomes.items():
            if key in found:
                problems.append(f"{key} reported by two processes")
                outcome = (False, "reported by two processes")
            found[key] = outcome

    unknown = [key for key in found if key not in expected]
    if unknown:
        problems.append(f"cases the bench does not list: {', '.join(unknown)}")
    merged = {}
    for key in expected:
        if key not in found:
            problems.append(f"no process ran {key}")
        merged[key] = found.get(key, (False, "no result, run by no process"))
    return merged, problems


def main():
    parser = argparse.ArgumentParser(description="run the logic bench in Icarus and print its failures")
    parser.add_argument("--folder", type=Path, default=None, help="build folder (default $SIGNOFF_DIR)")
    parser.add_argument("--jobs", type=int, default=PROCESSES,
                        help=f"Icarus processes side by side (default {PROCESSES})")
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    folder = (args.folder or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench")).resolve()

    start = time.monotonic()
    for entry in (str(TESTS), str(ROOT)):
        if entry not in sys.path:
            sys.path.insert(0, entry)
    try:
        check_icarus()
    except BenchError as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 1
    runs = run_shares(folder, share_cases(CASES, args.jobs))
    outcomes, problems = merge_results(runs, case_names())

    # A case without a result is printed as failed, and the bench then gives no figure.
    lines, failures = count_failures(outcomes, listed_misses())
    for line in lines:
        print(line)
    if problems:
        for problem in problems:
            print(f"logic bench could not run: {problem}", file=sys.stderr)
        return 1
    print(f"run time {time.monotonic() - start:.0f} s")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
