"""The R+C netlists the post-layout benches run on: reduced (no rail resistance) against
full, the connectivity check, and each coupling capacitance counted once.

The unit tests read small hand-written netlists in tests/cases/rcnet/; the others run
Magic on mirrors built here (tmp_path), and one runs the mirror benches on both networks.
"""

from __future__ import annotations

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from avidcells.cells.mirror import build_mirror, mirror_params
from avidcells.errors import ParameterError, ToolError
from avidcells.flow import default_jobs
from avidcells.magic import run_magic
from avidcells.netlist import flat_instances, spice_value, split_words
from avidcells.signoff import extract_lvs, extract_rc
from avidcells.signoff.extract import extract_rc_tcl, substrate_node
from avidcells.signoff.rcnet import (CAP_TOLERANCE, check_capacitance, check_connectivity, count_coupling_once,
                                     net_capacitance, pair_capacitance)
from avidcells.sim.mirror import run_mirror_benches
from avidcells.spec import UNITS, Figure, Row, Spec, selects

CASES = Path(__file__).resolve().parent / "cases" / "rcnet"
NOMINAL = "ngspice()"
FF = 1e-15


def case(name: str) -> Path:
    return CASES / f"{name}.spice"


# ------------------------------------------------------------ reading netlists

@pytest.mark.parametrize("text, value", [("14.0002f", 14.0002e-15), ("0.1843p", 0.1843e-12), ("0", 0.0),
                                         ("1meg", 1e6), ("2.5e-7", 2.5e-7), ("3k", 3e3), ("10", 10.0)])
def test_spice_values_read_with_their_suffix(text, value):
    assert math.isclose(spice_value(text), value, rel_tol=1e-12)


def test_spice_value_refuses_a_word():
    with pytest.raises(ParameterError, match="not a SPICE number"):
        spice_value("abc")


def test_a_quoted_expression_is_one_word():
    """xschem's simulation netlists carry geometry formulas with blanks inside quotes."""
    line = "XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 L=20 ad='int((nf+1)/2) * W/nf * 0.29' m={2 * 3} W=2"
    assert split_words(line) == ["XM1", "D", "G", "S", "B", "sky130_fd_pr__nfet_g5v0d10v5", "L=20",
                                 "ad='int((nf+1)/2) * W/nf * 0.29'", "m={2 * 3}", "W=2"]


def test_flat_instances_expand_the_hierarchy_through_pins():
    pins, leaves = flat_instances(case("mirror_lvs"), "rcmirror")
    assert pins == ["IREF", "OUT", "VSS"]
    assert [(name, nodes) for name, nodes, _, _ in leaves] == [
        ("Xunit_0/X0", ["VSS"] * 4), ("Xunit_1/X0", ["IREF", "IREF", "VSS", "VSS"]),
        ("Xunit_2/X0", ["OUT", "IREF", "VSS", "VSS"])]
    assert {model for _, _, model, _ in leaves} == {"sky130_fd_pr__nfet_g5v0d10v5"}


# ------------------------------------------------------------ connectivity check, unit

def test_connectivity_accepts_terminals_that_reach_their_pins_through_resistors():
    check_connectivity(case("mirror_rc"), case("mirror_lvs"), "rcmirror")


def test_connectivity_fails_a_terminal_cut_off_its_rail():
    with pytest.raises(ToolError, match=r"1 device terminal\(s\) do not reach their pin.*X2 terminal s "
                                        r"\(node VSS\.t6 of net VSS\)"):
        check_connectivity(case("mirror_rc_cut"), case("mirror_lvs"), "rcmirror")


def test_connectivity_fails_resistors_that_join_two_pins():
    with pytest.raises(ToolError, match="resistors join pins IREF and OUT"):
        check_connectivity(case("mirror_rc_short"), case("mirror_lvs"), "rcmirror")


def test_connectivity_matches_internal_nets_by_their_devices_not_their_names():
    check_connectivity(case("cascode_rc"), case("cascode_lvs"), "cascode")


def test_connectivity_fails_internal_nets_crossed_between_stacks():
    with pytest.raises(ToolError, match="internal nets join the devices otherwise"):
        check_connectivity(case("cascode_rc_crossed"), case("cascode_lvs"), "cascode")


def test_connectivity_fails_a_device_of_another_size(tmp_path):
    bad = tmp_path / "wide.spice"
    bad.write_text(case("mirror_rc").read_text().replace("w=5 l=2\nX2", "w=6 l=2\nX2"))
    with pytest.raises(ToolError, match=r"1 of its 3 devices have no match .* first X1 "
                                        r"sky130_fd_pr__nfet_g5v0d10v5 w=6\.0 l=2\.0 on VSS IREF IREF VSS"):
        check_connectivity(bad, case("mirror_lvs"), "rcmirror")


# ------------------------------------------------------------ capacitance check, unit

def test_capacitance_check_accepts_each_coupling_counted_once():
    check_capacitance(case("mirror_rc"), case("mirror_c"), "rcmirror")


def test_capacitance_check_fails_coupling_counted_twice():
    with pytest.raises(ToolError, match=r"net VSS has 7\.9 fF against 5\.5 fF .*\+44 %.*counted twice"):
        check_capacitance(case("mirror_rc_double"), case("mirror_c"), "rcmirror")


def test_capacitance_check_fails_capacitance_lost(tmp_path):
    lost = tmp_path / "lost.spice"
    lost.write_text(case("mirror_rc").read_text().replace("C2 OUT VSS 2.1f", "C2 OUT VSS 1.0f"))
    with pytest.raises(ToolError, match="net OUT .* capacitance is missing"):
        check_capacitance(lost, case("mirror_c"), "rcmirror")


def test_count_coupling_once_leaves_the_c_only_totals_and_the_network(tmp_path):
    rc = tmp_path / "rc.spice"
    rc.write_text(case("mirror_rc_double").read_text())
    removed = count_coupling_once(rc, case("mirror_c"), "rcmirror", "VSS")
    assert math.isclose(removed, 2 * 1.2 * FF, rel_tol=1e-9)
    assert pair_capacitance(rc, "rcmirror") == pytest.approx(pair_capacitance(case("mirror_c"), "rcmirror"))
    check_capacitance(rc, case("mirror_c"), "rcmirror")
    check_connectivity(rc, case("mirror_lvs"), "rcmirror")
    # the coupling capacitor and every resistor are Magic's, untouched
    kept = [ln for ln in rc.read_text().splitlines() if ln[:1] in "RX" or ln.startswith("C0 ")]
    assert kept == [ln for ln in case("mirror_rc").read_text().splitlines() if ln[:1] in "RX" or ln.startswith("C0 ")]


# ------------------------------------------------------------ Magic's own netlists

@pytest.fixture(scope="module")
def small(kit, tmp_path_factory) -> dict[str, Path]:
    """Two small 1:2 mirrors (NMOS: substrate = VSS; PMOS: substrate VSUBS)."""
    work = tmp_path_factory.mktemp("small")
    out = {}
    for kind in ("nfet", "pfet"):
        p = mirror_params(kit, f"mirror_{kind[0]}small", kind, 1.0, 1.0, nf=1, n=2)
        out[kind] = build_mirror(kit, p, work, work / "devices").gds
    return out


def magic_rc(kit, gds: Path, top: str, work: Path, extra: str = "", ignore: tuple[str, ...] = ()) -> tuple[Path, Path]:
    """Magic's own R+C and C-only netlists, as extract_rc's script writes them, before any
    check or repair; `extra` goes in before `extresist all`."""
    work.mkdir(parents=True, exist_ok=True)
    out, c_out = work / f"{top}_rc.spice", work / f"{top}_c.spice"
    tcl = extract_rc_tcl(gds, top, NOMINAL, work, out, c_out, ignore)
    assert tcl.count("extresist all") == 1
    run_magic(kit, tcl.replace("extresist all", f"{extra}\nextresist all"), work, "magic_rc", outputs=[out, c_out])
    return out, c_out


@pytest.mark.parametrize("kind, rail", [("nfet", "VSS"), ("pfet", "VDD")])
def test_magic_extresist_copies_each_coupling_capacitor_onto_both_nets(kit, small, tmp_path, kind, rail):
    # What count_coupling_once undoes, read off Magic itself: in its R+C netlist each net
    # has, above the C-only extraction, its coupling capacitors to the other nets once more
    # (to the substrate); the coupling capacitors themselves are unchanged.
    top = f"mirror_{kind[0]}small"
    rc, c_only = magic_rc(kit, small[kind], top, tmp_path)
    sub = substrate_node(tmp_path / f"{top}.ext")
    assert sub == ("VSS" if kind == "nfet" else "VSUBS")
    got, want = pair_capacitance(rc, top), pair_capacitance(c_only, top)
    coupling = {p: c for p, c in want.items() if sub not in p}
    assert coupling and all(math.isclose(got[p], c, rel_tol=1e-4) for p, c in coupling.items())
    for net in {n for p in coupling for n in p}:
        copies = sum(c for p, c in coupling.items() if net in p)
        excess = got.get(frozenset((net, sub)), 0.0) - want.get(frozenset((net, sub)), 0.0)
        # ext2spice writes resistor-node capacitors under about 1 aF as 0
        assert excess == pytest.approx(copies, rel=0.05, abs=0.01 * FF), net
    with pytest.raises(ToolError, match="counted twice"):
        check_capacitance(rc, c_only, top)


def test_extresist_threshold_cuts_the_rail_and_fails_connectivity(kit, small, tmp_path):
    # The planted case of the notes (section 8): `extresist threshold` leaves device nodes
    # off the rail pin, and the netlist still looks like an R+C netlist.  Which values cut
    # depends on the layout (here 100 and 1000 ohm do, 1 and 10 do not).
    top = "mirror_nsmall"
    rc, _ = magic_rc(kit, small["nfet"], top, tmp_path / "cut", extra="extresist threshold 1000")
    assert re.search(r"^R\S* ", rc.read_text(), re.M)
    ref = extract_lvs(kit, small["nfet"], top, tmp_path / "lvs")
    with pytest.raises(ToolError, match=r"do not reach their pin through the resistors, first \S+ terminal \w "
                                        r"\(node VSS\.t\d+ of net VSS\)"):
        check_connectivity(rc, ref, top)
    whole, _ = magic_rc(kit, small["nfet"], top, tmp_path / "whole")
    check_connectivity(whole, ref, top)


@pytest.mark.parametrize("kind, rail", [("nfet", "VSS"), ("pfet", "VDD")])
def test_reduced_network_has_no_rail_resistor_and_passes_both_checks(kit, small, tmp_path, kind, rail):
    top = f"mirror_{kind[0]}small"
    red = extract_rc(kit, small[kind], top, NOMINAL, tmp_path, rails=(rail,))
    full = extract_rc(kit, small[kind], top, NOMINAL, tmp_path, full=True)
    assert red.name == f"{top}_ngspice.spice" and full.name == f"{top}_ngspice_full.spice"

    def resistor_nets(path: Path) -> set[str]:
        return {w.split(".")[0] for ln in path.read_text().splitlines() if ln[:1] == "R" for w in ln.split()[1:3]}

    assert rail in resistor_nets(full) and rail not in resistor_nets(red)
    assert {"IREF", "OUT"} <= resistor_nets(red)
    # both carry the C-only extraction's capacitance per net, every coupling once
    c_only = tmp_path / "pex_ngspice" / f"{top}_c.spice"
    want = net_capacitance(pair_capacitance(c_only, top))
    assert {"IREF", "OUT", rail} <= want.keys(), sorted(want)
    for net_list in (red, full):
        got = net_capacitance(pair_capacitance(net_list, top))
        assert got.keys() == want.keys()
        assert all(abs(got[n] - want[n]) <= CAP_TOLERANCE * want[n] for n in want)


# ------------------------------------------------------------ the benches on both networks

# Figures the sweep measures again by another method: the spec's limit on the quantity is
# theirs too.  This matters for the ratio error, a difference of two nearly equal numbers:
# the rail's resistance, which only the full network has, moves it by 2e-5 (0.002 % of
# the ratio, as it moves the ratio itself), which is 0.2-0.6 % of the error's own value
# but a thousandth of its 2 % limit.
SAME_QUANTITY = {"ratio_error_sweep": "ratio_error", "rout_sweep": "rout_ac"}


def tolerance(rows: tuple[Row, ...], f: Figure) -> float:
    """How far (SI) the reduced network may move figure `f` of the full one: a tenth of
    its margin to its tightest spec limit at its conditions, at least 0.1 % of it."""
    floor = 1e-3 * abs(f.value)
    quantity = SAME_QUANTITY.get(f.figure, f.figure)
    margins = []
    for row in rows:
        if row.figure != quantity or not selects(row.conditions, f):
            continue
        v = row.to_unit(abs(f.value) if row.use_abs else f.value)
        for limit, side in ((row.max, 1), (row.min, -1)):
            if limit is not None:
                margins.append(side * (limit - v) / UNITS[row.unit])
    margin = min(margins, default=0.0)
    return max(margin / 10, floor)


def bench_key(f: Figure) -> tuple:
    return (f.figure, f.corner, round(f.temp, 6), f.seed)


def test_reduced_network_moves_no_mirror_figure_beyond_a_tenth_of_its_margin(kit, mirror_spec: Spec, tmp_path):
    # tt 27 C, nominal RC, the spec's conditions and its 40-run Monte Carlo, for both
    # default cells; the four networks' benches share the cores this run may use.
    c = mirror_spec.conditions
    mc = c["monte_carlo"]
    assert (mc["corners"], [float(t) for t in mc["temps"]], c["rc"]["tt"]) == (["tt"], [27.0], NOMINAL)
    nets = {}
    assert mirror_spec.variants, "the spec names no mirror"
    for name, v in mirror_spec.variants.items():
        p = mirror_params(kit, name, v["kind"], v["w"], v["l"], nf=v["nf"], n=v["n"])
        gds = build_mirror(kit, p, tmp_path / "layout", tmp_path / "devices").gds
        pex = tmp_path / name / "pex"
        nets[(name, "full")] = (p, extract_rc(kit, gds, name, NOMINAL, pex, full=True))
        nets[(name, "reduced")] = (p, extract_rc(kit, gds, name, NOMINAL, pex, rails=(p.rail,)))

    def benches(key) -> list[Figure]:
        p, dut = nets[key]
        return run_mirror_benches(
            kit, dut, p.name, p.n, p.kind, ["tt"], [27.0], tmp_path / "sim" / key[1], rail=p.rail, view="post",
            rc=NOMINAL, vdd=c["supply"], iref=c["iref"], vout=c["vout"], mc_runs=mc["runs"],
            seed_base=mc["seed_base"], jobs=inner, vstep=c["sweep_step"], compliance_drop=c["compliance_drop"],
            mc_corner="tt", mc_temps=(27.0,))

    # the full networks first: they take longest
    order = sorted(nets, key=lambda k: k[1] != "full")
    workers = min(len(order), default_jobs())
    inner = max(1, min(3, default_jobs() // workers))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        figs = dict(zip(order, pool.map(benches, order)))
    moved = []
    for name in mirror_spec.variants:
        full = {bench_key(f): f for f in figs[(name, "full")]}
        red = {bench_key(f): f for f in figs[(name, "reduced")]}
        assert full.keys() == red.keys() and len(full) > 40
        for k, f in full.items():
            tol = tolerance(mirror_spec.rows, f)
            if abs(red[k].value - f.value) > tol:
                moved.append(f"{name} {k[0]}{'' if k[3] is None else f' seed {k[3]}'}: full {f.value:.6g}, "
                             f"reduced {red[k].value:.6g} (allowed {tol:.3g})")
    assert not moved, "\n".join(moved)
