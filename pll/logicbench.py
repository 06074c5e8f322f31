"""Logic bench: the self-checking testbench of larkpll_ctrl and its reset test, both in Icarus."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["larkpll_sync.sv", "larkpll_regs.sv", "larkpll_lock.sv", "larkpll_seq.sv", "larkpll_ctrl.sv"]
BENCH = ["larkpll_analog.sv", "larkpll_ctrl_tb.sv"]
RESET = ["larkpll_ctrl_reset_tb.sv"]
FIGURE = re.compile(r"^(\w+) = (\d+)$")


class BenchError(RuntimeError):
    pass


def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {folder / log}")
    return result.stdout


def figures(text, names, finished):
    """The named figures of a simulation log, which must have run to its last line."""
    if finished not in text:
        raise BenchError(f"the simulation stopped before '{finished}'")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} is printed twice")
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the log")
    return found


def failed_cases(text):
    return [line.split(":", 1)[1].strip() for line in text.splitlines() if line.startswith("failed case:")]


def summary(text):
    """Failures and cases of a testbench log, with the name of every failed case."""
    found = figures(text, ["failures", "cases"], "bench finished")
    names = failed_cases(text)
    if len(names) != found["failures"]:
        raise BenchError(f"{found['failures']} failures but {len(names)} failed cases named")
    if found["cases"] == 0:
        raise BenchError("no case ran")
    return found, names


def lint(folder):
    run(["verilator", "--lint-only", "-Wall", "--top-module", "larkpll_ctrl"]
        + [str(ROOT / "rtl" / name) for name in RTL], folder, "lint.log")


def bench(folder, only=None):
    sources = [str(ROOT / "rtl" / name) for name in RTL] + [str(ROOT / "rtl" / "tb" / name) for name in BENCH]
    run(["iverilog", "-g2012", "-I", str(ROOT / "rtl" / "tb"), "-o", "bench.vvp"] + sources, folder, "compile.log")
    command = ["vvp", "-n", "bench.vvp"] + ([f"+only={only}"] if only else [])
    text = run(command, folder, "bench.log")
    for line in text.splitlines():
        if line.startswith(("FAIL ", "worst lock", "most measurements")):
            print(line, file=sys.stderr)
    return summary(text)


def reset_test(folder):
    sources = [str(ROOT / "rtl" / name) for name in RTL] + [str(ROOT / "rtl" / "tb" / name) for name in RESET]
    run(["iverilog", "-g2012", "-o", "reset.vvp"] + sources, folder, "reset_compile.log")
    text = run(["vvp", "-n", "reset.vvp"], folder, "reset.log")
    return figures(text, ["reset_unknowns"], "reset test finished")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="work folder (default: $SIGNOFF_DIR, else build/logic/bench)")
    parser.add_argument("--only", help="run only the cases whose names start with this")
    arguments = parser.parse_args()
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "bench")
    folder.mkdir(parents=True, exist_ok=True)

    try:
        lint(folder)
        found, names = bench(folder, arguments.only)
        reset = reset_test(folder)
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    print(f"failures = {found['failures']}")
    print(f"cases = {found['cases']}")
    print(f"reset_unknowns = {reset['reset_unknowns']}")
    for name in names:
        print(f"failed case: {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
