import cmath

import pytest

from test_spectrum import mixer_waveform, write_record
from txmix.lo_split import (
    ROOT, SplitError, draw_order, group_names, main, parse_cells, patch_cell, phasors, read_cells)

CELLS = {
    "txmix.sp": ".subckt txmix a b\nxbias a b txmix_bias\nxcore a b txmix_core\n.ends txmix\n",
    "txmix_bias.sp": ".subckt txmix_bias a b\nxsink a b b b sg13_lv_nmos w=1u l=1u ; unit\n.ends txmix_bias\n",
    "txmix_core.sp": (
        ".subckt txmix_core a b\n"
        "xmp1 a b a a sg13_lv_pmos w=300u l=0.5u ng=20\n"
        "xq1 a b a a sg13_lv_pmos w=48u l=0.2u ng=8\n"
        "xrbp a b b rhigh w=0.5u l=72u mm_ok=0\n"
        ".ends txmix_core\n"),
}


def lines_of(patched, name):
    return [line for line in patched[name].splitlines() if line and not line.startswith(".")]


def test_every_kit_device_of_the_ip_falls_in_one_group():
    parsed = parse_cells(read_cells(ROOT))
    order = draw_order(parsed)
    assert len(order) > 200
    patched = patch_cell(read_cells(ROOT), set(), twins=False)
    for name, text in patched.items():
        for line in text.splitlines():
            kit = ("sg13_lv_pmos", "sg13_lv_nmos", "rppd", "rsil", "rhigh", "cap_cmim")
            if line.startswith("x") and any(f" {model} " in f" {line} " for model in kit):
                assert "mm_ok=0" in line, f"{name}: {line}"


def test_disabled_devices_drawn_ahead_get_a_twin():
    patched = patch_cell(CELLS, {"quad"})
    # the bias device and the pair are drawn ahead of the quad, so each gets a twin
    assert lines_of(patched, "txmix_bias.sp") == [
        "xsink a b b b sg13_lv_nmos w=1u l=1u mm_ok=0",
        "xsinkdraw 0 0 0 0 sg13_lv_nmos w=1u l=1u",
    ]
    core = lines_of(patched, "txmix_core.sp")
    assert core[:3] == [
        "xmp1 a b a a sg13_lv_pmos w=300u l=0.5u ng=20 mm_ok=0",
        "xmp1draw 0 0 0 0 sg13_lv_pmos w=300u l=0.5u ng=20",
        "xq1 a b a a sg13_lv_pmos w=48u l=0.2u ng=8",
    ]
    # a resistor that never draws needs neither
    assert core[3] == "xrbp a b b rhigh w=0.5u l=72u mm_ok=0"


def test_devices_drawn_after_the_enabled_group_get_no_twin():
    core = lines_of(patch_cell(CELLS, {"pair"}), "txmix_core.sp")
    assert core == [
        "xmp1 a b a a sg13_lv_pmos w=300u l=0.5u ng=20",
        "xq1 a b a a sg13_lv_pmos w=48u l=0.2u ng=8 mm_ok=0",
        "xrbp a b b rhigh w=0.5u l=72u mm_ok=0",
    ]


def test_device_outside_every_group_fails():
    cells = dict(CELLS, **{"txmix_core.sp": ".subckt txmix_core a b\nxodd a b a a sg13_lv_pmos w=1u l=1u\n.ends txmix_core\n"})
    with pytest.raises(SplitError, match="xodd"):
        patch_cell(cells, {"pair"})


def test_wrong_node_count_fails():
    cells = dict(CELLS, **{"txmix_bias.sp": ".subckt txmix_bias a b\nxsink a b b sg13_lv_nmos w=1u l=1u\n.ends txmix_bias\n"})
    with pytest.raises(SplitError, match="3 nodes"):
        parse_cells(cells)


def test_groups_are_unique():
    assert len(set(group_names())) == len(group_names())


def test_phasor_gives_the_input_offset(tmp_path):
    # LO 21.94 dB below the wanted sideband is an input offset of 0.8 mV
    folder = tmp_path / "run"
    folder.mkdir()
    write_record(folder / "conv.dat", mixer_waveform(-11.5, -60.0, -11.5 - 21.938, stop=600e-9))
    wanted, lo, offset = phasors(folder)
    assert abs(offset) == pytest.approx(0.8, rel=2e-3)
    assert cmath.phase(offset) == pytest.approx(cmath.phase(lo))


def test_truncated_or_missing_record_fails(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    with pytest.raises(SplitError):
        phasors(folder)
    write_record(folder / "conv.dat", mixer_waveform(-11.5, -60.0, -40.0, stop=450e-9))
    with pytest.raises(SplitError, match="truncated"):
        phasors(folder)


def test_quad_units_fall_in_the_quad_group():
    cells = dict(CELLS)
    cells["txmix_core.sp"] = cells["txmix_core.sp"].replace("xq1 ", "xq1u12 ")
    patched = patch_cell(cells, {"quad"})
    assert "xq1u12 a b a a sg13_lv_pmos w=48u l=0.2u ng=8" in lines_of(patched, "txmix_core.sp")


def test_partial_split_may_not_replace_the_full_csv(capsys):
    assert main(["--partial", "--runs", "quad", "--collect-only"]) == 1
    assert "partial" in capsys.readouterr().err
