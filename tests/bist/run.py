import argparse
import os
import signal
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
BUILD = ROOT / "build" / "bist"
RESULTS = BUILD / "results.xml"
LOG = BUILD / "sim.log"
SOURCE = ROOT / "rtl" / "outread_march.sv"
TOP = "outread_march"
MODULE = "march_bench"
TIMEOUT_S = 300

# A test missing from this list, or from the results, counts as failed.
TESTS = (
    "reset_outputs_known",
    "reset_during_run",
    "fault_free_passes",
    "fault_free_random_contents_pass",
    "element_order",
    "start_as_level_runs_once",
    "second_run_clears_status",
    "stuck_at_0",
    "stuck_at_1",
    "stuck_at_1_read_as_0",
    "transition_up",
    "transition_down",
    "coupling_aggressor_above",
    "coupling_aggressor_above_clears",
    "coupling_aggressor_below",
    "decoder_other_word",
    "decoder_other_word_same_stripe",
    "decoder_no_word",
    "held_rbl_one_column",
    "held_rbl_whole_row",
    "coupling_seen_by_down_r1_w0",
    "coupling_seen_by_last_r0",
    "bridge_between_outputs",
    "unknown_q_fails",
    "unknown_bit_fails",
)


def simulate():
    from cocotb_tools.runner import get_runner

    # the runner hands this process's sys.path to the simulator's Python
    sys.path[:0] = [str(ROOT), str(HERE)]
    runner = get_runner("icarus")
    runner.build(sources=[SOURCE], hdl_toplevel=TOP, build_dir=BUILD / "sim", always=True,
                 timescale=("1ns", "1ps"))
    runner.test(test_module=MODULE, hdl_toplevel=TOP, build_dir=BUILD / "sim", test_dir=BUILD,
                results_xml=str(RESULTS))


def outcomes(results):
    """Test name to None for a pass, or the reason it did not pass."""
    found = {}
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        name = case.get("name", "")
        reason = None
        for child in case:
            if child.tag in ("failure", "error", "skipped"):
                reason = f"{child.tag}: {child.get('message') or (child.text or '').strip()}"
                break
        if name in found:
            reason = reason or "reported twice"
        found[name] = reason
    return found


def judge(results=RESULTS):
    """Returns the tests that did not pass, with their reasons, and whether every listed test
    was reported."""
    try:
        found = outcomes(results)
    except (OSError, ElementTree.ParseError) as error:
        print(f"bist: {results} not read ({error})", file=sys.stderr)
        found = {}
    failed = {}
    for name in TESTS:
        if name not in found:
            failed[name] = "did not run"
        elif found[name] is not None:
            failed[name] = found[name]
    for name in found:
        if name not in TESTS:
            failed[name] = "ran but is not in the list of tests"
    return failed, all(name in found for name in TESTS)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--simulate", action="store_true", help=argparse.SUPPRESS)
    parser.add_argument("--list", action="store_true", help="print every test's result")
    parser.add_argument("--check", action="store_true", help="exit 1 when any test failed")
    options = parser.parse_args()
    if options.simulate:
        simulate()
        return 0

    BUILD.mkdir(parents=True, exist_ok=True)
    RESULTS.unlink(missing_ok=True)
    broke = False
    problem = ""
    with open(LOG, "w") as log:
        child = subprocess.Popen([sys.executable, str(Path(__file__).resolve()), "--simulate"],
                                 cwd=ROOT, stdin=subprocess.DEVNULL, stdout=log,
                                 stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = child.wait(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            # vvp runs under the child, so its whole session is ended
            os.killpg(child.pid, signal.SIGKILL)
            child.wait()
            code = None
    if code is None:
        broke = True
        problem = f"the simulation ran past {TIMEOUT_S} s"
    elif code != 0:
        broke = True
        problem = f"the simulation exited {code}"

    failed, complete = judge()
    if not complete:
        broke = True
        problem = problem or "a listed test is missing from the results"
    if options.list:
        for name in TESTS:
            print(f"{'FAIL' if name in failed else 'pass'}  {name}")
    for name, reason in failed.items():
        print(f"bist: {name}: {reason}", file=sys.stderr)
    if broke:
        print(f"bist: {problem}; the log is {LOG}", file=sys.stderr)
    print(f"failures = {len(failed)}")
    return 1 if broke or (options.check and failed) else 0


if __name__ == "__main__":
    sys.exit(main())
