"""The OTA's hand analysis (avidcells/hand/ota_sym.py): Table 1 and the twin's relations
against numbers worked by hand and against their limits, the split tails' Eext' against a
nodal solution, sizes refused at the edge, the bias point and figures at the reference
sizes, and a planted fault (gm and go transposed) that a factor-of-2 check catches."""

from __future__ import annotations

import math
import re

import pytest

from avidcells.sim.characterize import card_values
from avidcells.errors import KitError, ParameterError
from avidcells.hand import ota_sym as ota
from avidcells.hand.ota_sym import (ROLES, OtaSizes, acm, ad, analyse, branch_currents, cmrr,
                                    eext, eext_split, extractor_gain, gate_cox, gm_pair, hand_figures,
                                    inversion_coefficients, kp_at, op_roles, predict, table1_from_op, twin_acm,
                                    twin_adm, vth_at)

from tests.cases.ota_faults import TRANSPOSED
from tests.cases.ota_reference import SIZES

# The spec's conditions (spec/ota_sym.yaml), the inputs and output at mid-supply.
CONDITIONS = {"iref": 150e-9, "vdd": 3.3, "vcm": 1.65, "cl": 1.0e-11}
SPEC_CONDITIONS = {"supply": 3.3, "iref": 1.5e-7, "load_buffer": 1.0e-11, "cmrr_frequency": 50}

# ngspice-45, tt 27 C, tests/cases/ota_sym_ref.spice and ota_twin_ref.spice at the
# conditions above, inputs at vcm, output held at vcm by a source: each device's gm and
# gds (@m...[gm], [gds], whole device), and the pair's gains measured by AC at node X.
# Recorded by hand for this file; the benches measure them again.
NGSPICE_OP = {
    "in_a": {"gm": 9.12288e-07, "gds": 2.88847e-09},
    "in_c": {"gm": 9.12288e-07, "gds": 2.88847e-09},
    "load_x": {"gm": 7.58066e-07, "gds": 5.37016e-10},
    "bleed_x": {"gm": 2.91574e-06, "gds": 2.23049e-09},
    "tail_ab": {"gm": 3.93492e-06, "gds": 1.66691e-08},
    "tail_cd": {"gm": 3.93492e-06, "gds": 1.66691e-08},
    "ext_13": {"gm": 5.19362e-07, "gds": 2.57293e-09},
    "ext_14": {"gm": 5.19362e-07, "gds": 2.57293e-09},
    "ext_15": {"gm": 1.03872e-06, "gds": 5.14586e-09},
    "out_n": {"gm": 2.28461e-06, "gds": 9.30730e-10},
}
# |v(X)|/vd and |v(X)|/vcm, by Table 1's names, and the OTA's Gm (output held)
NGSPICE_PAIR = {True: {"ad": 0.594939, "acm": 8.21788e-05, "gm_ota": 2.71585e-06},
                False: {"ad": 1.18988, "acm": 0.0167412, "gm_ota": 5.43170e-06}}
NGSPICE_EXT_GAIN = 0.990182
# ... and the OTA's figures there (the compensated one; the twin's margin beside it)
NGSPICE_FIGURES = {"idd": 1.62443e-06, "gm": 2.71585e-06, "adm_dc": 58.56, "ugf": 4.29137e4,
                   "phase_margin": 81.67, "cmrr_50hz_margin": 138.1 - 97.9}

# Table 1's worked example: gm1 1 uS, go1 5 nS, gm3 0.5 uS, go3 2 nS, gob 30 nS, Eext 0.01.
EX = {"gm1": 1e-6, "go1": 5e-9, "gm3": 0.5e-6, "go3": 2e-9}
GOB, EEXT = 30e-9, 0.01


def within(got: float, want: float, factor: float) -> bool:
    return want / factor <= got <= want * factor


# ------------------------------------------------------------ Table 1

def test_table1_by_hand():
    # go1 + go3 + gm3 = 507 nS, go3 + gm3 = 502 nS
    assert ad(**EX) == pytest.approx(-1e-6 / (2 * 507e-9), rel=1e-12)          # -0.98619
    assert ad(**EX) == pytest.approx(-0.986193, rel=1e-6)
    # 30n 1u 0.01 / (2 30n 507n + 4 1u 502n) = 3e-16 / 2.03842e-12
    assert acm(**EX, gob=GOB, eext=EEXT) == pytest.approx(1.471728e-4, rel=1e-6)
    # (1/0.01) (1 + 2 1u 502n / (30n 507n)) = 100 (1 + 66.00920)
    assert cmrr(**EX, gob=GOB, eext=EEXT) == pytest.approx(6700.920, rel=1e-6)
    # 1u 502n / 507n
    assert gm_pair(**EX) == pytest.approx(0.9901381e-6, rel=1e-6)


def test_cmrr_is_ad_over_acm():
    assert cmrr(**EX, gob=GOB, eext=EEXT) == pytest.approx(abs(ad(**EX)) / acm(**EX, gob=GOB, eext=EEXT), rel=1e-12)


def test_cmrr_limits():
    # eq 3.5: without a tail source (gob without bound) only the extractor's error is left
    assert cmrr(**EX, gob=1e3, eext=EEXT) == pytest.approx(1 / EEXT, rel=1e-6)
    # eq 3.4: uncompensated (Eext = 1) it is 1 + 2 gm1 (go3+gm3) / (gob (go1+go3+gm3)), and 1 in the limit
    assert cmrr(**EX, gob=GOB, eext=1.0) == pytest.approx(1 + 2 * 1e-6 * 502e-9 / (GOB * 507e-9), rel=1e-12)
    assert cmrr(**EX, gob=1e3, eext=1.0) == pytest.approx(1.0, rel=1e-6)
    # an ideal tail or a perfect extractor: no common-mode gain at all
    assert cmrr(**EX, gob=0.0, eext=EEXT) == math.inf and cmrr(**EX, gob=GOB, eext=0.0) == math.inf
    assert acm(**EX, gob=GOB, eext=0.0) == 0.0
    # CMRR grows as the extractor improves and as the tail's conductance falls
    assert cmrr(**EX, gob=GOB, eext=0.001) == pytest.approx(10 * cmrr(**EX, gob=GOB, eext=0.01), rel=1e-12)
    assert cmrr(**EX, gob=GOB / 2, eext=EEXT) > cmrr(**EX, gob=GOB, eext=EEXT)


@pytest.mark.parametrize("kw, what", [
    ({"gm1": -1e-6}, "gm1"), ({"gm1": 0.0}, "gm1"), ({"go1": float("nan")}, "go1"), ({"gm3": True}, "gm3"),
    ({"go3": "2n"}, "go3"), ({"gob": -1e-9}, "gob"), ({"eext": -0.1}, "eext"),
])
def test_table1_refuses_bad_quantities(kw, what):
    args = EX | {"gob": GOB, "eext": EEXT} | kw
    with pytest.raises(ParameterError, match=what):
        acm(**args)


# ------------------------------------------------------------ the twin, the extractor, Eext'

def test_twin_equations_by_hand():
    assert twin_adm(gm1=2.7e-6, go10=1e-9, go12=2.8e-9) == pytest.approx(-2.7e-6 / 3.8e-9, rel=1e-12)   # -710.5
    # eq 3.9: 30n 1u / (0.5u (2u - 30n)) = 3e-14 / 9.85e-13
    assert twin_acm(gm1=1e-6, gm3a=0.5e-6, go7=30e-9) == pytest.approx(0.0304569, rel=1e-5)
    with pytest.raises(ParameterError, match="go7 < 2 gm1"):
        twin_acm(gm1=1e-6, gm3a=0.5e-6, go7=3e-6)


def test_extractor_gain_and_its_error():
    # -(0.5u + 0.5u) / (1u + 4n + 2n + 2n) = -1 / 1.008
    g = extractor_gain(gm13=0.5e-6, gm14=0.5e-6, go13=2e-9, go14=2e-9, gm15=1e-6, go15=4e-9)
    assert g == pytest.approx(-1 / 1.008, rel=1e-12)
    assert eext(g, relation=-1) == pytest.approx(1 - 1 / 1.008, rel=1e-9)       # 0.0079365
    assert eext(1.02, relation=1) == pytest.approx(0.02, rel=1e-9)              # eq 3.3 as printed
    # equal tails: the split tails' error is the extractor's
    assert eext_split(g, 10e-9, 10e-9) == pytest.approx(eext(g, relation=-1), rel=1e-12)
    # 10 % more conductance on the compensation tail: |1 - 1.1 / 1.008|
    assert eext_split(g, 10e-9, 11e-9) == pytest.approx(1.1 / 1.008 - 1, rel=1e-9)
    # the twin: C's gate on the input, both tails push the same way
    assert eext_split(1.0, 10e-9, 10e-9) == 2.0
    with pytest.raises(ParameterError, match="relation"):
        eext(g, relation=0)


def _split_tail_acm(gm: float, go: float, go_bleed: float, gm3: float, go3: float, gob_ab: float, gob_cd: float,
                    gain: float) -> float:
    """|v(X)| / vcm of the split-tail pair by nodal analysis (no body effect): unknowns
    the two tails and X; the common mode makes X and Y equal, so each tail feeds two
    equal devices.  A device passes gm (vtail - vgate) + go (vtail - vx) into X."""
    a = [[gob_ab + 2 * gm + 2 * go, 0.0, -2 * go],
         [0.0, gob_cd + 2 * gm + 2 * go, -2 * go],
         [gm + go, gm + go, -(2 * go + gm3 + go3 + go_bleed)]]
    b = [2 * gm, 2 * gm * gain, gm * (1 + gain)]
    for i in range(3):                       # Gauss-Jordan, pivoting on the largest
        p = max(range(i, 3), key=lambda r: abs(a[r][i]))
        a[i], a[p], b[i], b[p] = a[p], a[i], b[p], b[i]
        for r in range(3):
            if r != i:
                f = a[r][i] / a[i][i]
                a[r] = [x - f * y for x, y in zip(a[r], a[i])]
                b[r] -= f * b[i]
    return abs(b[2] / a[2][2])


@pytest.mark.parametrize("gob_cd, gain, driven", [
    (16.7e-9, -0.9902, 1),    # the reference point: equal tails, the extractor's gain
    (20.0e-9, -0.9902, 1),    # the compensation tail's conductance 20 % above the main one's
    (12.0e-9, -0.95, 1),      # a poorer extractor and a lighter tail
    (16.7e-9, 1.0, 2),        # the twin: C on the input, both devices driven
])
def test_split_tails_obey_table1_with_eext_prime(gob_cd, gain, driven):
    gm, go, go_bleed, gm3, go3, gob_ab = 0.912e-6, 2.89e-9, 2.23e-9, 0.758e-6, 0.54e-9, 16.7e-9
    exact = _split_tail_acm(gm, go, go_bleed, gm3, go3, gob_ab, gob_cd, gain)
    table1 = acm(gm1=driven * gm, go1=2 * go + go_bleed, gm3=gm3, go3=go3, gob=2 * gob_ab,
                 eext=eext_split(gain, gob_ab, gob_cd))
    assert table1 == pytest.approx(exact, rel=0.02)


def test_twin_by_table1_is_two_tails_of_eq_3_9():
    op = {k: v for k, v in NGSPICE_OP.items() if not k.startswith("ext")}
    twin = table1_from_op(op, compensated=False)
    per_tail = twin_acm(gm1=op["in_a"]["gm"], gm3a=op["load_x"]["gm"], go7=op["tail_ab"]["gds"])
    assert twin["acm"] == pytest.approx(2 * per_tail, rel=0.03)


# ------------------------------------------------------------ Table 1 at an operating point

def test_table1_from_op_sums_the_conductances_at_x():
    t = table1_from_op(NGSPICE_OP, compensated=True)
    assert t["go1"] == pytest.approx(2 * 2.88847e-09 + 2.23049e-09, rel=1e-12)
    assert t["gm1"] == 9.12288e-07 and t["gob"] == pytest.approx(2 * 1.66691e-08, rel=1e-12)
    assert t["ad"] == pytest.approx(-9.12288e-07 / (2 * (t["go1"] + 7.58066e-07 + 5.37016e-10)), rel=1e-12)
    assert t["gm_ota"] == pytest.approx(t["gm_pair"] * 2.28461e-06 / (7.58066e-07 + 5.37016e-10), rel=1e-12)
    twin = table1_from_op(NGSPICE_OP, compensated=False)
    assert twin["gm1"] == 2 * 9.12288e-07 and twin["eext"] == 2.0 and twin["ext_gain"] == 1.0
    assert twin["gm_pair"] == pytest.approx(2 * t["gm_pair"], rel=1e-12)
    assert "gm_ota" not in table1_from_op({k: v for k, v in NGSPICE_OP.items() if k != "out_n"}, True)


@pytest.mark.parametrize("compensated", [True, False])
def test_table1_from_op_within_a_factor_of_2_of_ngspice(compensated):
    t = table1_from_op(NGSPICE_OP, compensated)
    for key, want in NGSPICE_PAIR[compensated].items():
        assert within(abs(t[key]), want, 2.0), (key, t[key], want)
    assert within(t["cmrr"], NGSPICE_PAIR[compensated]["ad"] / NGSPICE_PAIR[compensated]["acm"], 2.0)
    if compensated:
        assert abs(t["ext_gain"]) == pytest.approx(NGSPICE_EXT_GAIN, rel=1e-4)


def test_table1_from_op_names_what_is_missing():
    op = {k: v for k, v in NGSPICE_OP.items() if k != "ext_15"}
    with pytest.raises(ParameterError, match=re.escape("ext_15[gm]")):
        table1_from_op(op, compensated=True)
    table1_from_op(op, compensated=False)               # the twin has no extractor
    with pytest.raises(ParameterError, match=re.escape("bleed_x[gds]")):
        table1_from_op(NGSPICE_OP | {"bleed_x": {"gm": 1e-6}}, compensated=True)
    with pytest.raises(ParameterError, match="compensated"):
        table1_from_op(NGSPICE_OP, compensated="yes")


def test_op_roles_rekeys_by_path():
    op = {"xinput.xma": {"gm": 1e-6}, "xm13": {"gm": 2e-6}}
    assert op_roles(op, {"in_a": "xinput.xma", "ext_13": "xm13"}) == {"in_a": {"gm": 1e-6}, "ext_13": {"gm": 2e-6}}
    # the twin has no extractor: its roles are left out, and Table 1 names them if it needs them
    assert op_roles(op, {"in_a": "xinput.xma", "ext_15": "xm15"}) == {"in_a": {"gm": 1e-6}}
    with pytest.raises(ParameterError, match="none of the paths"):
        op_roles(op, {"in_a": "xa"})
    paths = {role: f"x{role}" for role in NGSPICE_OP}
    by_path = {f"x{role}": v for role, v in NGSPICE_OP.items() if not role.startswith("ext")}
    with pytest.raises(ParameterError, match=re.escape("ext_13[gm]")):
        table1_from_op(op_roles(by_path, paths), compensated=True)
    assert table1_from_op(op_roles(by_path, paths), compensated=False)["eext"] == 2.0


# ------------------------------------------------------------ sizes

def _sizes(**kw) -> OtaSizes:
    return OtaSizes(**({f: getattr(SIZES, f) for f in SIZES.__dataclass_fields__} | kw))


@pytest.mark.parametrize("kw, what", [
    ({"in_w": 0.0}, "in_w"), ({"load_w": -2.0}, "load_w"), ({"ext_l": float("inf")}, "ext_l"),
    ({"pout_w": True}, "pout_w"), ({"out_ratio": 2.5}, "out_ratio"), ({"tail_ratio": 0}, "tail_ratio"),
    ({"in_units": True}, "in_units"), ({"nb_ratio": "3"}, "nb_ratio"),
    ({"bleed_ratio": 4}, "the loads would carry nothing"),
])
def test_bad_sizes_are_named_in_one_line(kw, what):
    with pytest.raises(ParameterError, match=re.escape(what)) as e:
        _sizes(**kw)
    assert "\n" not in str(e.value)


@pytest.mark.parametrize("kw, what", [({"in_l": 25.0}, "in_l=25"), ({"load_w": 0.3}, "load_w=0.3"),
                                      ({"ext_l": 0.2}, "ext_l=0.2")])
def test_sizes_outside_the_kit_are_named_in_one_line(kit, kw, what):
    sizes = _sizes(**kw)
    for call in (lambda: sizes.check(kit),
                 lambda: predict(kit, sizes, compensated=True, temp=27.0, **CONDITIONS)):
        with pytest.raises(ParameterError, match=re.escape(what)) as e:
            call()
        assert "\n" not in str(e.value)


def test_branch_currents_of_the_reference():
    b = branch_currents(SIZES, 150e-9)
    got = (b.bias_diode, b.tail, b.input, b.nb, b.bleed_diode, b.bleed, b.load, b.out)
    # Iref/3 per diode; tails 1:6; NB 1:3 split over two diodes; bleeders 1:3 take 1.5 Iref
    # of the 2 Iref a node carries; the load keeps a quarter and is copied 1:3
    assert got == pytest.approx((50e-9, 300e-9, 150e-9, 150e-9, 75e-9, 225e-9, 75e-9, 225e-9), rel=1e-12)
    with pytest.raises(ParameterError, match="iref"):
        branch_currents(SIZES, 0.0)


# ------------------------------------------------------------ the kit and the temperature

def test_cox_read_from_the_models(kit):
    # A 5 V gate oxide is 10..13 nm thick: 2.6..3.5 fF/um2.
    for kind in ("nfet", "pfet"):
        assert 2.6e-15 < gate_cox(kit, kind) < 3.5e-15


def test_a_model_with_disagreeing_bins_is_refused(tmp_path):
    f = tmp_path / "m.spice"
    f.write_text(".subckt dev d g s b\nMdev d g s b dev_model l=1 w=1\n.ends dev\n"
                 ".model dev_model.1 pmos\n+ epsrox = 3.9 toxe = 1.1e-8\n"
                 ".model dev_model.2 pmos\n+ epsrox = 3.9 toxe = 1.2e-8\n")
    with pytest.raises(KitError, match="one toxe"):
        card_values((str(f),), "dev", ("toxe", "epsrox"))


def test_temperature_scaling(kit):
    p = kit.device("pfet")
    assert kp_at(p, 27.0) == pytest.approx(p.kp * 1e-6, rel=1e-12)
    assert kp_at(p, 100.0) == pytest.approx(p.kp * 1e-6 * (373.15 / 300.15) ** -1.5, rel=1e-12)
    assert vth_at(p, -40.0) == pytest.approx(p.vth + 0.067, rel=1e-12)


def test_inputs_in_strong_inversion_at_every_temperature(kit):
    ic = inversion_coefficients(kit, SIZES, 150e-9)
    assert set(ic) == {-40.0, 27.0, 100.0}
    assert all(v > 10 for v in ic.values())
    # IC ~ Id / (kp Ut^2) ~ T^1.5 / T^2: it falls as the die warms
    assert ic[-40.0] > ic[27.0] > ic[100.0]


# ------------------------------------------------------------ the OTA

def test_twin_gm_is_twice_the_compensated(kit):
    comp = predict(kit, SIZES, compensated=True, temp=27.0, **CONDITIONS)
    twin = predict(kit, SIZES, compensated=False, temp=27.0, **CONDITIONS)
    assert twin.gm == pytest.approx(2 * comp.gm, rel=1e-12)
    assert comp.gm == pytest.approx(SIZES.out_ratio * comp.devices["in_a"].gm, rel=0.01)   # Gm ~ B gm1
    # the extractor draws twice T13's current, all the difference in supply current
    assert comp.idd - twin.idd == pytest.approx(2 * comp.devices["ext_13"].id, rel=1e-12)
    assert comp.vc == pytest.approx(CONDITIONS["vdd"] - CONDITIONS["vcm"]) and twin.vc is None


def test_every_role_of_the_cell_has_a_hand_operating_point(kit):
    comp = analyse(kit, SIZES, SPEC_CONDITIONS, "tt", 27.0)
    assert set(comp.devices) == set(ROLES) | {"ext_13", "ext_14", "ext_15"}
    assert comp.devices["out_n"]["id"] == pytest.approx(225e-9, rel=1e-12)
    with pytest.raises(KeyError, match="vdsat"):
        comp.devices["in_a"]["vdsat"]
    twin = analyse(kit, SIZES, SPEC_CONDITIONS, compensated=False)
    assert set(twin.devices) == set(ROLES)


def test_spec_conditions_are_read_and_checked(kit):
    by_spec = analyse(kit, SIZES, SPEC_CONDITIONS)
    explicit = predict(kit, SIZES, compensated=True, temp=27.0, **CONDITIONS)
    assert by_spec == explicit
    for bad, what in (({k: v for k, v in SPEC_CONDITIONS.items() if k != "load_buffer"}, "load_buffer"),
                      (SPEC_CONDITIONS | {"iref": "150n"}, "iref"), (["supply"], "mapping")):
        with pytest.raises(ParameterError, match=what):
            analyse(kit, SIZES, bad)
    with pytest.raises(ParameterError, match="corner 'ss'"):
        hand_figures(kit, SIZES, SPEC_CONDITIONS, "ss", -40.0)


def test_hand_figures_within_a_factor_of_2_of_ngspice(kit):
    hand = hand_figures(kit, SIZES, SPEC_CONDITIONS)
    assert set(hand) == {"idd", "gm", "adm_dc", "ugf", "phase_margin", "cmrr_50hz", "ic_in", "cmrr_50hz_margin"}
    for key in ("idd", "gm", "ugf"):
        assert within(hand[key], NGSPICE_FIGURES[key], 2.0), key
    # a factor of 2 in dB and degrees, as the spec revises its limits
    assert abs(hand["adm_dc"] - NGSPICE_FIGURES["adm_dc"]) <= 6.0
    assert abs(hand["cmrr_50hz_margin"] - NGSPICE_FIGURES["cmrr_50hz_margin"]) <= 6.0
    assert abs(hand["phase_margin"] - NGSPICE_FIGURES["phase_margin"]) <= 10.0


def test_mirror_poles_and_phase_margin(kit):
    h = predict(kit, SIZES, compensated=True, temp=27.0, **CONDITIONS)
    # X: the load diode and its 1:3 copy, 4 units of 2 x 20 um; X2: two PMOS gates of 1 x 20 um
    assert h.c_x == pytest.approx(gate_cox(kit, "nfet") * 160.0, rel=1e-12)
    assert h.c_x2 == pytest.approx(gate_cox(kit, "pfet") * 40.0, rel=1e-12)
    g_x = h.devices["load_x"].gm + h.devices["load_x"].gds + 2 * h.devices["in_a"].gds + h.devices["bleed_x"].gds
    assert h.f_x == pytest.approx(g_x / (2 * math.pi * h.c_x), rel=1e-12)
    assert h.ugf == pytest.approx(h.gm / (2 * math.pi * 1e-11), rel=1e-12)
    fu, fx, fx2 = h.ugf, h.f_x, h.f_x2
    pm = 90 - math.degrees(math.atan(fu / fx) + math.atan(fu / fx2) - math.atan(fu / (2 * fx2)))
    assert h.phase_margin == pytest.approx(pm, rel=1e-12)
    # the poles lie well above the UGF: the output pole dominates
    assert fx > 5 * fu and fx2 > 5 * fu


def test_analysis_refuses_bad_conditions(kit):
    for kw, what in (({"vcm": 3.3}, "vcm"), ({"vdd": 6.0}, "vdd"), ({"cl": 0.0}, "cl"),
                     ({"vcm": 2.5}, "extractor is off")):
        with pytest.raises(ParameterError, match=what):
            predict(kit, SIZES, compensated=True, temp=27.0, **(CONDITIONS | kw))


# ------------------------------------------------------------ planted fault: gm and go transposed

@pytest.fixture
def transposed(monkeypatch):
    for name, fn in TRANSPOSED.items():
        monkeypatch.setattr(ota, name, fn)


@pytest.fixture(scope="module")
def reference_op(kit) -> dict:
    h = predict(kit, SIZES, compensated=True, temp=27.0, **CONDITIONS)
    return {k: d.op() for k, d in h.devices.items()}


@pytest.mark.parametrize("source", ["hand", "ngspice"])
def test_transposed_table1_is_off_by_more_than_2(request, source, reference_op):
    op = reference_op if source == "hand" else NGSPICE_OP
    right = table1_from_op(op, compensated=True)
    request.getfixturevalue("transposed")
    wrong = table1_from_op(op, compensated=True)
    for key in ("ad", "acm", "cmrr", "gm_pair", "gm_ota"):
        assert not within(abs(wrong[key]), abs(right[key]), 2.0), (key, wrong[key], right[key])


def test_transposed_table1_fails_the_check_against_ngspice(transposed):
    wrong = table1_from_op(NGSPICE_OP, compensated=True)
    for key, want in NGSPICE_PAIR[True].items():
        assert not within(abs(wrong[key]), want, 2.0), key
