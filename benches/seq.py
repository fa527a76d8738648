#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "rtl" / "wake_seq.sv"
MODEL = ROOT / "model" / "nemwakelna_model.sv"
# testbench top, its sources, and the figure that it prints
TESTS = {
    "wake_seq_tb": ([ROOT / "tb" / "wake_seq_tb.sv", MODEL, SEQUENCER], "failures"),
    "wake_seq_reset_tb": ([ROOT / "tb" / "wake_seq_reset_tb.sv", SEQUENCER], "unknown_outputs"),
}


class BenchError(RuntimeError):
    pass


def run_test(top, sources, figure, work):
    compiled = work / f"{top}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(compiled), *map(str, sources)],
                           capture_output=True, text=True)
    (work / f"{top}.build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on {top}: {(build.stdout + build.stderr).strip()}")

    run = subprocess.run(["vvp", "-n", str(compiled)], cwd=work, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (work / f"{top}.log").write_text(log)
    values = re.findall(rf"^{figure} = (\d+)$", log, re.M)
    if run.returncode != 0 or "$finish called" not in log or len(values) != 1:
        raise BenchError(f"{top} did not finish with one '{figure} = N' line, see {work / (top + '.log')}")
    return int(values[0])


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise BenchError("SIGNOFF_DIR is not set, run the bench through signoff")
    work = Path(os.environ["SIGNOFF_DIR"])
    for top, (sources, figure) in TESTS.items():
        print(f"{figure} = {run_test(top, sources, figure, work)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
