"""signoff sim runs of the budget, and the figures each run printed in its log."""

import re
import subprocess
import time
from pathlib import Path

from budget.values import BudgetInputError, log_figures

ROOT = Path(__file__).resolve().parent.parent
ERROR_LINE = re.compile(r"^[ \t]*error\b", re.IGNORECASE | re.MULTILINE)


def signoff_sim(config, benches, out, corners="tt", samples=0, jobs=2, schematic=False):
    """Runs signoff sim and keeps its output in OUT.log beside the run folder.

    signoff exits 1 when a locked row misses, which the budget's variants and corners often
    do on purpose, so the exit code is logged and each run's figures decide instead.
    """
    out = Path(out)
    command = ["signoff", "sim", str(config), *benches, "--corner", corners, "--samples", str(samples),
               "-j", str(jobs), "--out", str(out)]
    if schematic:
        command.append("--schematic")
    started = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    Path(f"{out}.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr
                                  + f"\nexit {done.returncode}, {time.monotonic() - started:.0f} s\n")
    if done.returncode not in (0, 1):
        raise BudgetInputError(f"{' '.join(command)}: exit {done.returncode}, log {out}.log")
    return done


def run_figures(out, bench, corner, names, sample=None):
    """The named figures of one run: OUT/spec/BENCH/CORNER[_sample_N]/run.log."""
    folder = f"{corner}_sample_{sample}" if sample is not None else corner
    log = Path(out) / "spec" / bench / folder / "run.log"
    if not log.is_file():
        raise BudgetInputError(f"missing run log {log}")
    text = log.read_text()
    error = ERROR_LINE.search(text)
    if error:
        line = text[error.start():].splitlines()[0]
        raise BudgetInputError(f"{log}: {line.strip()}")
    return log_figures(text, names, str(log))


def seed_figures(out, bench, corner, name, samples):
    """One figure of every seed 1..samples, in seed order."""
    return [run_figures(out, bench, corner, [name], sample)[name] for sample in range(1, samples + 1)]
