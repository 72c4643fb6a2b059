"""Kit facts: the one known kit loads; an unknown kit or a missing PDK is named."""

from __future__ import annotations

import pytest

from avidcells.errors import KitError
from avidcells.kit import known_kits, load_kit


def test_unknown_kit_is_named():
    with pytest.raises(KitError, match="unknown kit 'nokit'") as e:
        load_kit("nokit")
    assert "sky130A" in str(e.value)


def test_missing_pdk_root_is_named(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        load_kit("sky130A")


def test_kit_not_under_pdk_root_is_named(tmp_path):
    with pytest.raises(KitError, match="not installed") as e:
        load_kit("sky130A", pdk_root=tmp_path)
    assert str(tmp_path) in str(e.value)


def test_a_kit_missing_its_files_is_named(tmp_path):
    (tmp_path / "sky130A" / "libs.tech").mkdir(parents=True)
    with pytest.raises(KitError, match="lacks") as e:
        load_kit("sky130A", pdk_root=tmp_path)
    assert "sky130A_mr.drc" in str(e.value) and "sky130A.magicrc" in str(e.value)


def test_known_kit_paths_layers_devices(kit):
    assert known_kits() == ("sky130A",)
    for key in ("magicrc", "magic_tech", "klayout_drc", "netgen_setup", "xschemrc", "spice_lib", "spinit"):
        assert kit.path(key).is_file()
    pairs = [(l.layer, l.datatype) for l in kit.layers.values()]
    assert len(pairs) == len(set(pairs)), "two layer names share one GDS layer"
    assert kit.layer("met1").drawing == (68, 20) and kit.layer("met2").pin_purpose == (69, 16)
    assert kit.device("nfet").cell == "sky130_fd_pr__nfet_g5v0d10v5"
    assert kit.device("pfet").cell == "sky130_fd_pr__pfet_g5v0d10v5"
    with pytest.raises(KitError, match="no device 'nfet_lv'"):
        kit.device("nfet_lv")
    with pytest.raises(KitError, match="no layer"):
        kit.layer("met9")
    with pytest.raises(KitError, match="no corner 'xx'"):
        kit.spice_lib("xx")
    assert kit.spice_lib("tt", mismatch=True)[1] == "tt_mm"


def test_every_rule_is_on_the_grid(kit):
    from dataclasses import fields
    g = kit.rules.grid
    for f in fields(kit.rules):
        v = getattr(kit.rules, f.name)
        # areas and currents (the em_ limits) are no lengths
        if f.name.endswith("area") or f.name == "grid" or f.name.startswith("em_"):
            continue
        assert abs(round(v / g) * g - v) < 1e-9, f.name
