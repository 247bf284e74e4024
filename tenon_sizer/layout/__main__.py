import argparse
import sys

from ..design import DesignError
from .magic import LayoutError, MagicError
from .transconductor import build_cell


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tenon_sizer.layout",
                                     description="Build the transconductor layout with Magic.")
    parser.add_argument("design", nargs="?", default="designs/biquad.json")
    parser.add_argument("--root", default="build", help="build folder (default: build)")
    options = parser.parse_args(argv)
    try:
        built = build_cell(options.design, options.root)
    except (DesignError, LayoutError, MagicError) as error:
        print(f"tenon-sizer layout: {error}", file=sys.stderr)
        return 1
    print(f"wrote {built.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
