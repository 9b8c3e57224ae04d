"""python -m zapshift <step> --kit sg13g2|sky130 --topology cross_coupled|wilson|split_input"""
import argparse
import sys

from . import KITS, TOPOLOGIES, ZapError

STEPS = ("hand", "stackup", "sim", "optimise", "layout", "drc", "lvs", "pex", "study")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m zapshift", description=__doc__)
    ap.add_argument("step", choices=STEPS)
    ap.add_argument("--kit", choices=KITS, default=None, help="default: both kits")
    ap.add_argument("--topology", choices=TOPOLOGIES, default=None, help="default: all three")
    ap.add_argument("--corners", choices=("ci", "full"), default="ci")
    ap.add_argument("--mc", type=int, default=None, help="Monte Carlo runs (sim step)")
    ap.add_argument("--quiet", action="store_true", help="no progress display")
    a = ap.parse_args(argv)
    kits = [a.kit] if a.kit else list(KITS)
    try:
        if a.step == "hand":
            from . import hand
            for k in kits:
                hand.main(k, quiet=a.quiet)
        else:
            raise ZapError(f"step '{a.step}' is not built yet")
    except ZapError as e:
        print(f"zapshift: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
