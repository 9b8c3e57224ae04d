"""python -m zapshift layout: build every block the command names and print its drawn areas, and,
where the kit's backend reports them (Built.extra), the transistor footprint and the utilisation
(footprint / block boundary area)."""
from . import blocks


def line(kit_name: str, topology: str, b) -> str:
    a = b.areas
    s = (f"{kit_name:7s} {topology:14s} {b.gds}  shifter {a['shifter']:7.1f}  driver {a['driver']:7.1f}  "
         f"block {a['block']:7.1f} um^2")
    if "utilisation" in b.extra:
        s += f"  footprint {b.extra['footprint']:6.1f} um^2  utilisation {100 * b.extra['utilisation']:4.1f} %"
    return s + f"  ({b.seconds:.1f} s)"


def cli(args) -> int:
    for kit, t, _, b in blocks(args):
        print(line(kit.name, t, b))
    return 0
