"""kit.py's hand-analysis constants against a fit to the kit's models.

One ngspice run serves the whole module (the `fitted` fixture): a process spends seconds
loading the models, and the machine is shared.
"""

from __future__ import annotations

import dataclasses
import math
import shutil
import statistics
from pathlib import Path

import pytest

from avidcells.errors import KitError, ParameterError
from avidcells.kit import Kit, load_kit
from avidcells.sim.characterize import (GM_ID_STRONG_MAX, KINDS, MM_VTH0_PREFIX, NAMES, WIDTHS, Constants,
                                        characterize, disagreements, kit_constants, measure, model_a_vt, table)

# The comparison must reject a constant this far off, in either direction.
DOCTOR_FACTORS = (2.5, 1 / 2.5)
# The log-centred secant and the ac small-signal value measure the same slope at Id.
SECANT_VS_AC_RTOL = 0.01


@pytest.fixture(scope="module")
def kit() -> Kit:
    try:
        return load_kit()
    except KitError as e:
        pytest.fail(f"the kit does not load: {e}", pytrace=False)


@pytest.fixture(scope="module")
def fitted(kit: Kit, tmp_path_factory: pytest.TempPathFactory) -> dict[str, Constants]:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the characterization needs it", pytrace=False)
    return characterize(kit, tmp_path_factory.mktemp("characterize"))


# ---------------------------------------------------------------------------------------
# kit.py agrees with the fit


@pytest.mark.parametrize("kind", KINDS)
def test_kit_constants_agree_with_fit(kind: str, kit: Kit, fitted: dict[str, Constants]) -> None:
    bad = disagreements(kit_constants(kit.device(kind)), fitted[kind], kind)
    assert not bad, "\n".join(bad) + "\n\n" + table(kit, fitted)


@pytest.mark.parametrize("kind", KINDS)
def test_a_vt_is_the_model_files(kind: str, kit: Kit, fitted: dict[str, Constants]) -> None:
    from_file = model_a_vt(kit, kind)
    assert fitted[kind].a_vt == from_file
    assert kit.device(kind).a_vt == pytest.approx(from_file, rel=1e-9)


# ---------------------------------------------------------------------------------------
# the fit itself


@pytest.mark.parametrize("kind", KINDS)
def test_fit_averages_strong_inversion_only(kind: str, fitted: dict[str, Constants]) -> None:
    c = fitted[kind]
    assert [p.w for p in c.points] == list(WIDTHS)
    used = [p for p in c.points if p.gm_id < GM_ID_STRONG_MAX]
    assert len(used) >= 2, f"{kind}: only {[p.w for p in used]} in strong inversion"
    assert c.widths == tuple(p.w for p in used)
    for name in ("kp", "vth", "lambda_l"):
        assert getattr(c, name) == pytest.approx(statistics.fmean(getattr(p, name) for p in used), rel=1e-12)


@pytest.mark.parametrize("kind", KINDS)
def test_secant_gm_id_matches_small_signal(kind: str, fitted: dict[str, Constants]) -> None:
    assert [p.w for p in fitted[kind].points] == list(WIDTHS)
    for p in fitted[kind].points:
        assert p.gm_id == pytest.approx(p.gm_id_ac, rel=SECANT_VS_AC_RTOL), f"{kind} W={p.w}"


@pytest.mark.parametrize("kind", KINDS)
def test_points_are_physical(kind: str, fitted: dict[str, Constants]) -> None:
    pts = fitted[kind].points
    assert [p.w for p in pts] == list(WIDTHS)
    for p in pts:
        assert 0 < p.vth < p.vgs < p.vds_out, f"{kind} W={p.w}: Vth {p.vth}, Vgs {p.vgs}, Vds {p.vds_out}"
        # The copy sits at a larger |Vds| than the diode: it carries more current.
        assert p.iout_error > 0, f"{kind} W={p.w}: Iout/Id - 1 = {p.iout_error}"
    # A wider device needs less overdrive for the same current.
    assert all(a.vgs > b.vgs and a.gm_id < b.gm_id for a, b in zip(pts, pts[1:]))


# ---------------------------------------------------------------------------------------
# the comparison catches a wrong constant


@pytest.mark.parametrize("factor", DOCTOR_FACTORS)
@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("kind", KINDS)
def test_doctored_constant_is_caught(kind: str, name: str, factor: float, kit: Kit,
                                     fitted: dict[str, Constants]) -> None:
    stated = kit_constants(kit.device(kind))
    doctored = dataclasses.replace(stated, **{name: getattr(stated, name) * factor})
    bad = disagreements(doctored, fitted[kind], kind)
    assert len(bad) == 1 and bad[0].startswith(f"{kind}: {name} "), bad


def test_comparison_is_symmetric_in_the_factor() -> None:
    """A factor of 2 either way passes; 2.5 either way fails (no simulation needed)."""
    ref = Constants(kp=50.0, vth=0.8, lambda_l=0.1, a_vt=10.0)
    for f in (2.0, 0.5):
        assert not disagreements(dataclasses.replace(ref, kp=ref.kp * f, lambda_l=ref.lambda_l * f), ref)
    for f in DOCTOR_FACTORS:
        assert len(disagreements(dataclasses.replace(ref, kp=ref.kp * f, lambda_l=ref.lambda_l * f), ref)) == 2


# ---------------------------------------------------------------------------------------
# reading a_vt, and refusing bad input


def _fake_library(tmp: Path, definitions: list[str]) -> Path:
    """A library whose tt_mm section includes one file per definition text."""
    lines = [".lib tt_mm"]
    for n, text in enumerate(definitions):
        (tmp / f"part{n}.spice").write_text(text)
        lines.append(f".include part{n}.spice")
    lines.append(".endl tt_mm")
    lib = tmp / "fake.lib.spice"
    lib.write_text("\n".join(lines) + "\n")
    return lib


def test_a_vt_defined_twice_is_an_error(kit: Kit, tmp_path: Path) -> None:
    name = MM_VTH0_PREFIX + kit.device("nfet").cell
    lib = _fake_library(tmp_path, [f".param\n+ {name} = 1e-3 ; one\n", f".param {name}=2e-3\n"])
    fake = dataclasses.replace(kit, paths={**kit.paths, "spice_lib": lib})
    with pytest.raises(KitError, match="defined once"):
        model_a_vt(fake, "nfet")


def test_a_vt_uses_are_not_definitions(kit: Kit, tmp_path: Path) -> None:
    name = MM_VTH0_PREFIX + kit.device("nfet").cell
    lib = _fake_library(tmp_path, [f"* {name} = 9e-3 (a comment)\n+ delvto = {{{name}*2}}\n",
                                   f".param\n+ {name} = 4.5e-03 ;  note\n"])
    fake = dataclasses.replace(kit, paths={**kit.paths, "spice_lib": lib})
    assert math.isclose(model_a_vt(fake, "nfet"), 4.5)


def test_bad_widths_are_refused_before_a_run(kit: Kit, tmp_path: Path) -> None:
    with pytest.raises(ParameterError, match="three width slots"):
        measure(kit, tmp_path, widths=(1.0, 2.0))
    too_narrow = kit.device("nfet").wmin / 2
    with pytest.raises(ParameterError, match="outside"):
        measure(kit, tmp_path, widths=(too_narrow, 1.0, 2.0))
    assert not any(tmp_path.iterdir()), "a run started"
