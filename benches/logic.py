"""Search logic bench"""

import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from navrell.bench import ROOT, BenchError, environment, progress, report  # noqa: E402

RTL = ROOT / "rtl" / "cal_search.sv"
BENCHES = ROOT / "benches" / "logic"
RANDOM_PROFILES = 400
SEARCH_RESETS = 60
RECEIVE_RESETS = 20

SEARCH_LINE = re.compile(r"^search_tb profiles (\d+) clocks (\d+) searches (\d+) failures (\d+)$", re.MULTILINE)
RESET_LINE = re.compile(r"^reset_tb search_resets (\d+) receive_resets (\d+) searches (\d+) clocks (\d+) "
                        r"unknown_outputs (\d+)$", re.MULTILINE)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on the PATH")
    return path


def run(command, folder, log_name):
    """Run one build or simulation step in the run folder, and fail on a non-zero exit.

    The bench's own time-out in the sign-off configuration bounds the run."""
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log = folder / log_name
    log.write_text(text)
    if done.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with code {done.returncode}; see {log}")
    return text


def failure_lines(text):
    for line in text.splitlines():
        if line.startswith("FAIL "):
            progress(line)


def search_bench(folder):
    sources = [str(RTL), str(BENCHES / "harness.sv"), str(BENCHES / "search_tb.sv")]

    # build with Verilator
    progress("building the search bench with Verilator")
    started = time.time()
    run([tool("verilator"), "--binary", "--timing", "-j", "2", "--Mdir", str(folder / "search_obj"),
         "--top-module", "search_tb", f"-GRANDOM_PROFILES={RANDOM_PROFILES}", *sources], folder, "search_build.log")
    progress(f"built in {time.time() - started:.0f} s")

    # run and read the count
    text = run([str(folder / "search_obj" / "Vsearch_tb")], folder, "search.log")
    failure_lines(text)
    found = SEARCH_LINE.findall(text)
    if len(found) != 1:
        raise BenchError(f"the search bench printed no count line; see {folder / 'search.log'}")
    profiles, clocks, searches, failures = (int(value) for value in found[0])
    progress(f"search bench: {profiles} profiles, {clocks} clocks, {searches} searches, {failures} failures")
    if profiles <= RANDOM_PROFILES:
        raise BenchError(f"the search bench ran {profiles} profiles, fewer than its {RANDOM_PROFILES} random ones")
    if failures == 0 and searches != profiles:
        raise BenchError(f"the search bench saw done rise {searches} times in {profiles} profiles without a failure")
    return failures


def reset_test(folder):
    sources = [str(RTL), str(BENCHES / "harness.sv"), str(BENCHES / "reset_tb.sv")]

    # build with Icarus
    progress("building the reset test with Icarus")
    image = folder / "reset_tb.vvp"
    run([tool("iverilog"), "-g2012", "-Wall", "-s", "reset_tb", "-o", str(image),
         f"-Preset_tb.SEARCH_RESETS={SEARCH_RESETS}", f"-Preset_tb.RECEIVE_RESETS={RECEIVE_RESETS}", *sources],
        folder, "reset_build.log")

    # run and read the count
    text = run([tool("vvp"), "-n", str(image)], folder, "reset.log")
    failure_lines(text)
    found = RESET_LINE.findall(text)
    if len(found) != 1:
        raise BenchError(f"the reset test printed no count line; see {folder / 'reset.log'}")
    search_resets, receive_resets, searches, clocks, unknown = (int(value) for value in found[0])
    progress(f"reset test: {search_resets} resets in the search, {receive_resets} in receive mode, "
             f"{searches} whole searches, {clocks} clocks, {unknown} unknown or wrong outputs")
    if search_resets != SEARCH_RESETS or receive_resets < RECEIVE_RESETS:
        raise BenchError(f"the reset test struck {search_resets} times in the search and {receive_resets} in receive mode")
    return unknown


def main():
    folder, _, _ = environment()
    if not RTL.is_file():
        raise BenchError(f"{RTL} is missing")
    failures = search_bench(folder)
    unknown = reset_test(folder)

    # figures
    report("failures", failures)
    report("unknown_outputs", unknown)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic failed: {error}", file=sys.stderr)
        sys.exit(1)
