"""python -m zapshift <step> [--kit sg13g2|sky130] [--topology cross_coupled|wilson|split_input]

Each step is a module of the package with a `cli(args) -> int`; without --kit or --topology a step
runs for both kits and all three topologies."""
import argparse
import importlib
import sys

from . import KITS, TOPOLOGIES, ZapError

STEPS = {
    "hand": "hand",           # hand analysis -> reports/milestone1.md
    "stackup": "stackup",     # stackup XML + Rs agreement with Magic
    "sim": "sim",             # benches over corners and Monte Carlo, held against the spec
    "optimise": "optimise",   # area-minimising sizing under every spec row
    "layout": "layout.report",  # GDS of the block (areas, utilisation)
    "drc": "drc",             # kit DRC decks + guard-ring rule
    "lvs": "lvs",             # LVS against the sizing record
    "pex": "pex",             # extraction and re-simulation
    "study": "study",         # everything, in flow order
}


def parser() -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(prog="python -m zapshift", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("step", choices=list(STEPS))
    ap.add_argument("--kit", choices=KITS, default=None, help="default: both kits")
    ap.add_argument("--topology", choices=TOPOLOGIES, default=None, help="default: all three")
    ap.add_argument("--corners", choices=("ci", "full"), default=None,
                    help="corner set and bench form (sim default: ci; study default: full)")
    ap.add_argument("--mc", type=int, default=None, help="sim: Monte Carlo runs")
    ap.add_argument("--benchmark", action="store_true", help="sim: time the CI bench set serial vs parallel")
    ap.add_argument("--jobs", type=int, default=None, help="parallel simulations (default: cores)")
    ap.add_argument("--quiet", action="store_true", help="no progress display")
    return ap


def main(argv=None) -> int:
    a = parser().parse_args(argv)
    a.kits = [a.kit] if a.kit else list(KITS)
    a.topologies = [a.topology] if a.topology else list(TOPOLOGIES)
    try:
        try:
            mod = importlib.import_module(f".{STEPS[a.step]}", __package__)
        except ModuleNotFoundError as e:
            if e.name == f"{__package__}.{STEPS[a.step]}":
                raise ZapError(f"step '{a.step}' is not built yet") from None
            raise
        return int(mod.cli(a) or 0)
    except ZapError as e:
        print(f"zapshift {a.step}: {e}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print(f"zapshift {a.step}: interrupted", file=sys.stderr)
        return 130


if __name__ == "__main__":
    sys.exit(main())
