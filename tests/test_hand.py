"""Hand analysis against direct ngspice checks of the same circuits."""
import math

import pytest

from zapshift import KITS, build_dir
from zapshift.netlist import render
from zapshift.ngspice import prepare_dir, require_ok, run

from .conftest import CASES


def _nf(kit, role, w):
    return max(1, math.ceil(w / kit.device(role)["wfmax"]))


@pytest.mark.parametrize("kit_name", KITS)
def test_contention_ratio_matches_a_direct_fight(hand_results, kit_name):
    """At the hand's minimum pull-down width the node sits at VDDH/2 (+-10 % of VDDH); with the
    margin applied it is pulled well below; with half the minimum it is not pulled past VDDH/2."""
    a = hand_results[kit_name]
    kit, con = a.kit, a.con
    p, t = con["corner"].split()[0], int(con["corner"].split()[1])
    vddh = kit.vddh * 1.1
    d = prepare_dir(kit, build_dir(kit_name) / "test_hand")
    decks = []
    for tag, w in (("min", con["w_pd_min"]), ("margin", con["w_pd"]), ("half", 0.5 * con["w_pd_min"])):
        deck = d / f"fight_{tag}.cir"
        render(kit, "check_fight.cir.j2", deck, extra_dirs=[CASES], corner=p, temp=t, vddh=vddh,
               vg=0.8 * kit.vddl, pu_w=con["pu_w"], pu_l=con["pu_l"], w_pd=w,
               l_pd=kit.device("hv_nmos")["lmin"], nf=_nf(kit, "hv_nmos", w))
        decks.append(deck)
    vmin, vmargin, vhalf = (r["vx"] for r in require_ok(run(kit, decks, expect=["vx"], quiet=True)))
    assert abs(vmin - vddh / 2) < 0.10 * vddh
    assert vmargin < vmin - 0.05 * vddh
    assert vhalf > vddh / 2


@pytest.mark.parametrize("kit_name", KITS)
def test_output_stage_edges_match_a_direct_transient(hand_results, kit_name):
    """The hand's last stage gives the predicted 10-90 % edges within 20 % (step input)."""
    a = hand_results[kit_name]
    kit, drv = a.kit, a.drv
    d = prepare_dir(kit, build_dir(kit_name) / "test_hand")
    deck = d / "edge.cir"
    render(kit, "check_edge.cir.j2", deck, extra_dirs=[CASES], vddh=kit.vddh,
           wn=drv["wn_last"], wp=drv["wp_last"], l_n=kit.device("hv_nmos")["lmin"],
           l_p=kit.device("hv_pmos")["lmin"], nfn=_nf(kit, "hv_nmos", drv["wn_last"]),
           nfp=_nf(kit, "hv_pmos", drv["wp_last"]))
    r = require_ok(run(kit, [deck], expect=["tr", "tf"], quiet=True))[0]
    assert r["tf"] == pytest.approx(drv["t_fall"], rel=0.20)
    assert r["tr"] == pytest.approx(drv["t_rise"], rel=0.20)


@pytest.mark.parametrize("kit_name", KITS)
def test_taper_and_stage_count_follow_logical_effort(hand_results, kit_name):
    drv = hand_results[kit_name].drv
    f = drv["taper"]
    n = drv["stages"]
    assert drv["widths"][-1] == pytest.approx(drv["wn_last"])
    assert drv["widths"][0] * f ** (n - 1) == pytest.approx(drv["wn_last"])
    assert 2.0 < f < 8.0                      # near the optimum effort of ~4
    # one stage more or less than the chosen count is not faster by more than 10 %
    for o in drv["options"].values():
        assert o["delay"] >= 0.9 * drv["t_delay"]


@pytest.mark.parametrize("kit_name", KITS)
def test_strap_width_from_peak_current(hand_results, kit_name):
    s = hand_results[kit_name].strap
    assert s["i_peak"] == pytest.approx(2e-12 * 0.8 * 3.3 / 1e-9)
    assert s["width"] >= s["w_j"] and s["width"] >= s["w_ir"]
    assert s["r_strap"] * s["i_peak"] <= 0.02 * 3.3 + 1e-12


def test_milestone_report_lists_every_row(hand_results, tmp_path):
    from zapshift.hand import milestone, summary
    from zapshift.spec import load_spec
    spec = load_spec()
    text = milestone(spec, {k: summary(a) for k, a in hand_results.items()})
    for r in spec.rows:
        assert f"| {r.id} |" in text
    assert "CONFIRM" in text
