"""python -m zapshift <step> [--kit sg13g2|sky130|sky130_5v] [--topology cross_coupled|wilson|split_input|<topology>_en]

Each step is a module of the package with a `cli(args) -> int`; without --kit or --topology a step
runs for both kits of the main study (sg13g2, sky130) and all three topologies. Operating-point
variants of a kit (sky130_5v: VDDH 5.0 V) run only when named with --kit; the enable variants
(cross_coupled_en, wilson_en, split_input_en) only when named with --topology, by the steps that
handle them (VARIANT_STEPS).

SIGINT (Ctrl-C) and SIGTERM end every tool process the run started (ngspice, KLayout, Magic,
netgen, the kit's runners, with their children), say which pids were ended, and exit 130 / 143."""
import argparse
import importlib
import sys

from . import ALL_KITS, KITS, TOPOLOGIES, VARIANT_TOPOLOGIES, ZapError, tools

STEPS = {
    "hand": "hand",           # hand analysis -> reports/milestone1.md
    "stackup": "stackup",     # stackup XML + Rs agreement with Magic
    "sim": "sim",             # benches over corners and Monte Carlo, held against the spec
    "optimise": "optimise",   # area-minimising sizing under every spec row
    "layout": "layout",       # GDS of the block, drawn areas and utilisation
    "drc": "drc",             # kit DRC decks + guard-ring rule
    "lvs": "lvs",             # LVS against the sizing record
    "pex": "pex",             # extraction and re-simulation
    "signoff": "signoff",     # DRC + LVS + extraction + every row at the full corners, one build
    "rank": "rank",           # ranking, fronts, summary.json from the sign-offs
    "views": "views",         # symbol, schematic, LEF, Verilog, Liberty, datasheet of one block
    "bank": "bank",           # four channels in one guard ring: sign-off, per-channel rows, crosstalk
    "study": "study",         # everything, in flow order
}
# Steps that take an enable variant by name (--topology <topology>_en); a default run never includes them
VARIANT_STEPS = ("sim", "layout", "drc", "lvs", "pex", "signoff", "views", "bank")


def _int_at_least(lo: int, what: str):
    def conv(text: str) -> int:
        try:
            v = int(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"must be an integer, got '{text}'") from None
        if v < lo:
            raise argparse.ArgumentTypeError(f"must be at least {lo}, got {v}")
        return v
    conv.__name__ = what
    return conv


def parser() -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(prog="python -m zapshift", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("step", choices=list(STEPS))
    ap.add_argument("--kit", choices=ALL_KITS, default=None,
                    help="default: both kits of the main study (operating points such as sky130_5v only when named)")
    ap.add_argument("--topology", choices=TOPOLOGIES + VARIANT_TOPOLOGIES, default=None,
                    help="default: the three plain topologies; an enable variant only when named "
                         f"({', '.join(VARIANT_STEPS)})")
    ap.add_argument("--corners", choices=("ci", "full"), default=None,
                    help="corner set and bench form (sim default: ci; study default: full)")
    ap.add_argument("--mc", type=_int_at_least(0, "--mc"), default=None, help="sim: Monte Carlo runs (>= 0)")
    ap.add_argument("--benchmark", action="store_true", help="sim: time the CI bench set serial vs parallel")
    ap.add_argument("--jobs", type=_int_at_least(1, "--jobs"), default=None,
                    help="parallel simulations (>= 1; default: cores)")
    ap.add_argument("--quiet", action="store_true", help="no progress display")
    ap.add_argument("--trials", type=int, default=None, help="optimise: trials per block (default spec/optimise.yaml)")
    ap.add_argument("--storage", default=None, help="optimise: Optuna storage URL (default SQLite under build/)")
    ap.add_argument("--seed", type=int, default=None, help="optimise: sampler seed (default spec/optimise.yaml)")
    return ap


def main(argv=None) -> int:
    a = parser().parse_args(argv)
    a.kits = [a.kit] if a.kit else list(KITS)
    a.topologies = [a.topology] if a.topology else list(TOPOLOGIES)
    tools.install_signal_handlers()
    try:
        if a.topology in VARIANT_TOPOLOGIES and a.step not in VARIANT_STEPS:
            raise ZapError(f"--topology {a.topology}: step '{a.step}' takes the plain topologies only "
                           f"({', '.join(TOPOLOGIES)}); the enable variants run with {', '.join(VARIANT_STEPS)} "
                           "(zapshift/__main__.py VARIANT_STEPS)")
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
    except KeyboardInterrupt as e:
        signum = getattr(e, "signum", 2)
        ended = getattr(e, "ended", None)
        if ended is None:                     # a KeyboardInterrupt raised before the handler was in
            ended = tools.kill_all()
        ended = sorted(set(ended) | set(tools.kill_all()))
        print(f"zapshift {a.step}: interrupted (signal {signum}); {tools.describe_ended(ended)}",
              file=sys.stderr)
        return 128 + signum


if __name__ == "__main__":
    sys.exit(main())
