"""python -m gurpa {build} ...: the command line under the Makefile.

`gurpa build` writes the SPICE netlists only. The GDS needs the kit's PCells, which load only inside the klayout
binary: `make layout` writes it with gurpa/layout/build.py under `klayout -zz -r`.
"""

from __future__ import annotations

import argparse
import sys

from gurpa.design import DesignError, load_design


def _build(args: argparse.Namespace) -> int:
    from gurpa.netlist.caparray_spice import write_caparray

    design = load_design(args.design)
    out = write_caparray(design, args.spice_dir)
    print(f"wrote {out}")
    return 0


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="gurpa")
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="write the SPICE netlists of a design (SPICE only; make layout writes the GDS)")
    b.add_argument("design", help="designs/NAME.toml")
    b.add_argument("--spice-dir", default="build/spice")
    b.set_defaults(func=_build)
    args = ap.parse_args(argv)
    try:
        return args.func(args)
    except DesignError as exc:
        print(f"gurpa: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
