"""Extraction (python -m zapshift pex): Magic extracts the whole built block on both kits; the
extracted transistors match the schematic (fingers merged); the extracted view runs in the same
benches and carries more capacitance on OUT than the schematic."""
import re
import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

from zapshift import KITS, TOPOLOGIES, build_dir
from zapshift.kit import load_kit
from zapshift.layout import build
from zapshift.netlist import load_record, render_block
from zapshift.pex import PINS, compare, extract, merge_fingers, net_caps, parse_devices

pytestmark = pytest.mark.skipif(not all(shutil.which(t) for t in ("magic", "klayout")),
                                reason="extraction needs magic and klayout on PATH")


@pytest.fixture(scope="module")
def extracted():
    """Every block of both kits, built and extracted (C only), once per module."""
    def one(k, t):
        kit = load_kit(k)
        rec = load_record(kit, t)
        b = build(kit, t, rec=rec, outdir=build_dir(k, t) / "test_pex" / "layout")
        return (k, t), (kit, rec, b, extract(kit, b, "c", build_dir(k, t) / "test_pex"))
    with ThreadPoolExecutor(1) as ex:          # klayout.db PCells: one build at a time
        return dict(ex.map(lambda kt: one(*kt), [(k, t) for k in KITS for t in TOPOLOGIES]))


@pytest.mark.parametrize("kt", [(k, t) for k in KITS for t in TOPOLOGIES], ids=lambda kt: "-".join(kt))
def test_extraction_matches_schematic_devices_and_nets(extracted, kt):
    kit, rec, b, ext = extracted[kt]
    head = next(ln for ln in ext.text.splitlines() if ln.lower().startswith(".subckt"))
    assert head.split()[1:] == [kt[1]] + PINS                       # name and pin order kept
    agr = compare(kit, render_block(kit, rec), ext.text)
    assert agr.ok, agr.problems
    sch = merge_fingers(parse_devices(kit, render_block(kit, rec)))
    assert agr.extracted == agr.schematic == len(sch)
    assert agr.fingers == sum(m.nf for m in sch)                     # one extracted device per finger
    # every schematic net found in the extraction (ports by name, internal nets by connection)
    nets = {n for m in sch for n in (m.d, m.g, m.s, m.b)}
    assert nets == set(agr.netmap.values())


@pytest.mark.parametrize("k", KITS)
def test_compare_catches_a_wrong_width_and_a_wrong_net(extracted, k):
    kit, rec, b, ext = extracted[k, "cross_coupled"]
    sch = render_block(kit, rec)
    unit = "u" if kit["spice"]["unit"] == "u" else ""
    lines = ext.text.splitlines()
    i = next(i for i, ln in enumerate(lines) if ln.startswith("X") and " OUT " in f" {ln} ")
    f = lines[i].split()
    w = float(re.search(r"\bw=([0-9.]+)", lines[i]).group(1))
    wider = lines[:i] + [re.sub(r"\bw=[0-9.]+" + unit, f"w={w * 1.2:.3f}{unit}", lines[i])] + lines[i + 1:]
    bad = compare(kit, sch, "\n".join(wider))
    assert not bad.ok and any("W=" in p for p in bad.problems)
    # the same finger with its gate moved to IN: devices agree, connectivity does not
    f[2] = "IN"
    moved = lines[:i] + [" ".join(f)] + lines[i + 1:]
    bad = compare(kit, sch, "\n".join(moved))
    assert not bad.ok


@pytest.mark.parametrize("k", KITS)
def test_out_carries_parasitic_capacitance_and_rc_mode_adds_it_again(extracted, k):
    kit, rec, b, ext = extracted[k, "cross_coupled"]
    assert "C" not in {ln[:1] for ln in render_block(kit, rec).splitlines()}   # schematic: no wiring C
    assert ext.caps["OUT"] > 1e-15                                   # extraction: fF of wiring on OUT
    rc = extract(kit, b, "rc", build_dir(k, "cross_coupled") / "test_pex")
    assert rc.resistors > 0
    assert rc.caps["OUT"] > ext.caps["OUT"]                          # Magic RC mode: coupling to ground again
    # the per-net sums of an RC netlist collect the sub-nodes of a net under its name
    caps = net_caps("R1 OUT.n0 OUT.n1 1\nC1 OUT.n0 0 1f\nC2 OUT.n1 X 2f\n")
    assert caps["OUT"] == pytest.approx(3e-15) and caps["X"] == pytest.approx(2e-15)


@pytest.mark.parametrize("k", KITS)
def test_extracted_view_runs_in_the_same_benches_and_is_slower(extracted, k):
    """Typical transient on both views: the extracted block switches OUT, and its energy exceeds the
    schematic's by at least the OUT wiring capacitance's C V^2."""
    from zapshift.sim import simulate
    kit, rec, b, ext = extracted[k, "cross_coupled"]
    out = {}
    for view in ("schematic", "extracted"):
        res = simulate(kit, "cross_coupled", rec=rec, ci=True, mc_runs=0, rows=["tpd_typ", "energy"],
                       quiet=True, outdir=build_dir(k, "cross_coupled") / "test_pex" / f"sim_{view}", view=view,
                       block_text=ext.text if view == "extracted" else None,
                       keep=lambda r, c: c.process == "tt" and c.temp == 27 and c.supply == "nom")
        assert not res.failures, res.failures
        out[view] = {rr.row.id: rr.worst()[1] for rr in res.rows}
    assert out["extracted"]["tpd_typ"] > out["schematic"]["tpd_typ"]
    assert out["extracted"]["energy"] - out["schematic"]["energy"] >= ext.caps["OUT"] * kit.vddh ** 2 * 1e12 * 0.5


def test_extracted_view_needs_a_netlist():
    from zapshift import ZapError
    from zapshift.sim import simulate
    kit = load_kit("sg13g2")
    with pytest.raises(ZapError, match="extracted view needs"):
        simulate(kit, "cross_coupled", view="extracted", mc_runs=0, quiet=True,
                 outdir=build_dir("sg13g2", "cross_coupled") / "test_pex" / "noview")


def test_schematic_view_runs_at_the_ci_corners_unless_asked(tmp_path):
    """The sign-off's schematic view is the CI set without Monte Carlo (pex.SCHEMATIC_CORNERS); the
    scope printed in pex.md, sim.txt and the datasheet says which; a bad choice stops before any run."""
    from types import SimpleNamespace
    from zapshift import ZapError
    from zapshift.pex import PexResult, SCHEMATIC_CORNERS, run_block
    assert SCHEMATIC_CORNERS == "ci"
    mk = lambda corners, mc, sch: PexResult("sky130", "wilson", corners, mc, None, None, None, None, None,  # noqa: E731
                                           None, None, None, None, sch)
    assert mk("full", 40, "ci").sch_scope == "ci corners, no Monte Carlo"
    assert mk("full", 40, "same").sch_scope == "full corners, 40-run Monte Carlo"
    assert mk("ci", 40, "ci").sch_scope == "ci corners, 0-run Monte Carlo"
    kit = load_kit("sky130")
    built = SimpleNamespace()
    with pytest.raises(ZapError, match="schematic corners 'all'"):
        run_block(kit, "wilson", "full", 40, built=built, schematic="all", with_rc=False, outdir=tmp_path)
