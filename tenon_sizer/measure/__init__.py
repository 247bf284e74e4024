import os
import re
import subprocess
import sys


def run(name, report, error):
    """Print a bench's figures from the run folder, or one line on stderr and status 1."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        lines = report(folder)
    except error as failure:
        print(f"{name}: {failure}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def numeric(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def run_deck(folder, deck="run.sp"):
    """Run a command bench's deck in batch ngspice with one thread and keep its output in
    ngspice.log; returns None, or why the run failed."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)
    errors = [line for line in output.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        return f"ngspice failed (exit {result.returncode}): " + "; ".join(errors[:3])
    return None
