import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
CORNERS = ("tt", "ss", "ff")

# cases that fail on the present design and stay in as listed misses, each with its cause: they run,
# print as misses and are counted apart from the failures, and one that passes is printed as such
LISTED_MISSES = {
    "band_tracking_temperature_and_supply":
        "the logic has no sense of vctrl, and with the comparator's dead band symmetric about zero error the "
        "locked error at 125 C stays inside it, so tracking leaves vctrl above the lock window "
        "(doc/failures/ctrl-band-tracking-pump-range.md)",
}


def model_cases(build, only=None):
    """Runs the cocotb cases, or those named in only, and returns {name: passed}."""
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl/mdll_ctrl.sv"], hdl_toplevel="mdll_ctrl", build_dir=build,
                 timescale=("1ps", "1ps"), always=True, log_file=build / "build.log")
    results = build / "results.xml"
    results.unlink(missing_ok=True)
    runner.test(test_module="test_mdll_ctrl", hdl_toplevel="mdll_ctrl", build_dir=build, test_dir=build, testcase=only,
                results_xml=str(results), seed=1, log_file=build / "test.log",
                extra_env={"PYTHONPATH": f"{HERE}:{ROOT}"})
    if not results.is_file():
        raise RuntimeError(f"cocotb wrote no {results}")
    cases = {}
    for case in ElementTree.parse(results).iter("testcase"):
        cases[case.get("name")] = not any(child.tag in ("failure", "error") for child in case)
    return cases


def icarus_test():
    """Runs the port-level Icarus test of the RTL and returns {name: passed}."""
    run = subprocess.run(["bash", str(ROOT / "tests/logic/run.sh")], capture_output=True, text=True)
    cases = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"case (\w+): (pass|fail)", line)
        if match:
            cases["icarus_" + match.group(1)] = match.group(2) == "pass"
    if not re.search(r"^\d+ passed, \d+ failed$", run.stdout, re.MULTILINE):
        sys.stderr.write(run.stdout[-3000:] + run.stderr[-3000:])
        raise RuntimeError("the Icarus logic test gave no result")
    return cases


def main():
    build = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    build.mkdir(parents=True, exist_ok=True)

    # named cases run alone while working, and give no figure
    only = sys.argv[1:]
    if only:
        for name, passed in model_cases(build, only).items():
            print(f"case {name}: {'pass' if passed else 'fail'}")
        return

    expected = re.findall(r"^async def (\w+)\(dut\):", (HERE / "test_mdll_ctrl.py").read_text(), re.MULTILINE)
    cases = icarus_test()
    model = model_cases(build)
    missing = sorted(set(expected) - set(model))
    if missing:
        raise RuntimeError("cocotb ran no result for " + ", ".join(missing))
    cases.update(model)

    for name, passed in cases.items():
        if name in LISTED_MISSES:
            note = "listed miss" if not passed else "listed as a miss, and passes"
            print(f"case {name}: {'pass' if passed else 'fail'} ({note}: {LISTED_MISSES[name]})")
        else:
            print(f"case {name}: {'pass' if passed else 'fail'}")
    unknown = sorted(set(LISTED_MISSES) - set(cases))
    if unknown:
        raise RuntimeError("listed misses with no case: " + ", ".join(unknown))
    absent = [path for path in ["model/loop.py"] + [f"tests/cases/model_{corner}.json" for corner in CORNERS]
              if not (ROOT / path).is_file()]
    if absent:
        print("missing: " + ", ".join(absent))
    print(f"listed_misses = {sum(not passed for name, passed in cases.items() if name in LISTED_MISSES)}")
    print(f"failures = {sum(not passed for name, passed in cases.items() if name not in LISTED_MISSES)}")
    if absent:
        sys.exit(1)


if __name__ == "__main__":
    main()
