import os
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
