import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from .bench import environment

SOURCES = ["rtl/tanphi_encoder.sv", "rtl/tanphi_cal.sv", "rtl/tanphi_digital.sv"]
TESTS = ["encoder", "calibration", "stuck", "reset", "time"]


def run(command, log, cwd=None):
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=cwd)
    return done.returncode


def cocotb_bench(root, folder):
    """The self-checking bench in Icarus under cocotb. Returns (failed checks, figures of the tests)."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = folder / "cocotb"
    runner.build(sources=[root / name for name in SOURCES], hdl_toplevel="tanphi_digital", build_dir=build,
                 build_args=["-g2012"], always=True, log_file=folder / "cocotb_build.log")
    # The runner hands the simulator this process's import path
    sys.path[:0] = [str(root / "src"), str(root / "benches")]
    results = runner.test(test_module="logic_tb", hdl_toplevel="tanphi_digital", build_dir=build, test_dir=folder,
                          extra_env={"LOGIC_OUT": str(folder)}, seed=1, log_file=folder / "cocotb.log")
    if not Path(results).is_file():
        raise SystemExit(f"logic: the cocotb bench wrote no results, see {folder / 'cocotb.log'}")
    failed, figures = 0, {}
    cases = ElementTree.parse(results).getroot().iter("testcase")
    ran = {case.get("name"): case.find("failure") is None and case.find("error") is None for case in cases}
    if len(ran) != len(TESTS):
        print(f"logic: {len(ran)} cocotb tests ran, not {len(TESTS)}", file=sys.stderr)
        failed += 1
    for name in TESTS:
        path = folder / f"{name}.json"
        if not path.is_file():
            print(f"logic: test {name} wrote no result", file=sys.stderr)
            failed += 1
            continue
        result = json.loads(path.read_text())
        failed += result["failed"]
        figures.update({key: value for key, value in result.items() if key not in ("checks", "failed")})
        print(f"logic: {name}: {result['failed']} of {result['checks']} checks failed", file=sys.stderr)
    return failed, figures


def reset_test(root, folder):
    """Unknown output bits in the Icarus reset test; a test that does not finish counts as failed."""
    image = folder / "logic_reset.vvp"
    status = run(["iverilog", "-g2012", "-o", str(image), str(root / "benches/logic_reset.sv"),
                  *[str(root / name) for name in SOURCES]], folder / "reset_build.log")
    if status:
        raise SystemExit(f"logic: the reset test does not compile, see {folder / 'reset_build.log'}")
    run(["vvp", "-n", str(image)], folder / "reset.log")
    text = (folder / "reset.log").read_text()
    found = re.search(r"^unknown_outputs = (\d+)$", text, re.M)
    if not found:
        raise SystemExit(f"logic: the reset test printed no count, see {folder / 'reset.log'}")
    return int(found.group(1))


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    root = Path.cwd()
    failed, figures = cocotb_bench(root, folder)
    unknown = reset_test(root, folder)
    if "cal_time_ms" not in figures:
        raise SystemExit("logic: no calibration time was measured")
    print(f"failures = {failed}")
    print(f"unknown_outputs = {unknown}")
    print(f"cal_time_ms = {figures['cal_time_ms']:.4f}")


if __name__ == "__main__":
    main()
