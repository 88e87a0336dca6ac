"""The kit loader: the real kit loads; an unknown kit or a garbled file is an error."""
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from kits.load import KitError, load_kit


def test_sky130A_loads_with_spec_devices():
    kit = load_kit("sky130A")
    assert kit["supply_v"] == 3.3
    assert kit["devices"]["nmos"] == "sky130_fd_pr__nfet_g5v0d10v5"
    assert [c["corner"] for c in kit["ci_corners"]] == ["tt", "ss", "ff"]


def test_unknown_kit_is_an_error():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        load_kit("nokit")


def test_unknown_kit_cli_exits_nonzero():
    proc = subprocess.run([sys.executable, "-m", "kits.load", "nokit"], cwd=ROOT,
                          capture_output=True, text=True)
    assert proc.returncode != 0
    assert "unknown kit" in proc.stderr


def test_garbled_file_is_an_error():
    with pytest.raises(KitError, match="not valid YAML"):
        load_kit("nokit", CASES / "kits" / "garbled.yaml")


def test_missing_key_is_an_error():
    with pytest.raises(KitError, match="missing key 'sizes'"):
        load_kit("nokit", CASES / "kits" / "missing_sizes.yaml")


def test_corner_not_in_library_is_an_error(tmp_path):
    text = (ROOT / "kits" / "sky130A.yaml").read_text().replace(
        "{corner: ff, temp_c: -20}", "{corner: xx, temp_c: -20}")
    path = tmp_path / "sky130A.yaml"
    path.write_text(text)
    with pytest.raises(KitError, match="bad ci_corners"):
        load_kit("sky130A", path)


def test_section_without_rc_corner_is_an_error(tmp_path):
    text = (ROOT / "kits" / "sky130A.yaml").read_text().replace(", fs: nominal}", "}")
    path = tmp_path / "sky130A.yaml"
    path.write_text(text)
    with pytest.raises(KitError, match="no extraction corner for 'fs'"):
        load_kit("sky130A", path)


# --- the model libraries and the corner pairing (models.libraries / models.corners) -------------

IHP_FILE = ROOT / "kits" / "ihp-sg13g2.yaml"


def ihp_with(tmp_path, change):
    """kits/ihp-sg13g2.yaml changed by `change(data)`, written to tmp_path, loaded."""
    import yaml
    data = yaml.safe_load(IHP_FILE.read_text())
    change(data)
    path = tmp_path / "ihp-sg13g2.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return load_kit("ihp-sg13g2", path)


def test_ihp_sg13g2_loads_and_unchanged_it_loads_from_a_copy(tmp_path):
    kit = load_kit("ihp-sg13g2")
    assert ihp_with(tmp_path, lambda d: None) == kit
    assert kit["devices"]["nmos"] == "sg13_hv_nmos"
    assert [c["corner"] for c in kit["ci_corners"]] == ["tt", "ss", "ff"]


def _corners(d):
    return d["models"]["corners"]


def _libs(d):
    return d["models"]["libraries"]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff", "sf", "fs"])
@pytest.mark.parametrize("lib", ["mos", "cap", "dio"])
def test_a_corner_missing_one_librarys_section_fails_alone(tmp_path, corner, lib):
    with pytest.raises(KitError, match=f"corner '{corner}' must name one section of each "
                                       f"library \\(mos, cap, dio\\)"):
        ihp_with(tmp_path, lambda d: _corners(d)[corner].pop(lib))


@pytest.mark.parametrize("change", [
    lambda d: _corners(d)["ss"].update(xyz="mos_ss"),                       # one library more
    lambda d: _corners(d)["ss"].update(xyz=_corners(d)["ss"].pop("dio")),    # one renamed
    lambda d: _corners(d)["ss"].update(dio=""),                             # an empty section
    lambda d: _corners(d)["ss"].update(dio=3),                              # not a name
    lambda d: _corners(d).update(ss=["mos_ss", "cap_wcs", "dio_ss"]),       # not a mapping
])
def test_a_corner_naming_an_unknown_library_or_a_garbled_section_fails(tmp_path, change):
    with pytest.raises(KitError, match="corner 'ss' must name one section of each library"):
        ihp_with(tmp_path, change)


def test_two_corners_with_the_same_sections_fail_and_one_section_apart_pass(tmp_path):
    with pytest.raises(KitError, match="corners 'sf' and 'fs' load the same sections"):
        ihp_with(tmp_path, lambda d: _corners(d)["fs"].update(mos="mos_sf"))
    with pytest.raises(KitError, match="corners 'tt' and 'ss' load the same sections"):
        ihp_with(tmp_path, lambda d: _corners(d).update(ss=dict(_corners(d)["tt"])))
    # sf and fs share their cap and dio sections and differ in mos only: just inside.
    kit = ihp_with(tmp_path, lambda d: None)
    assert kit["models"]["corners"]["sf"]["cap"] == kit["models"]["corners"]["fs"]["cap"]
    # Only the MIM's section apart is apart enough too.
    def add_ts(d):
        _corners(d).update(ts={"mos": "mos_tt", "cap": "cap_wcs", "dio": "dio_tt"})
        d["rc_corners"]["ts"] = "nominal"
    assert "ts" in ihp_with(tmp_path, add_ts)["models"]["corners"]


@pytest.mark.parametrize("i", [0, 1, 2])
@pytest.mark.parametrize("change", [
    lambda e: e.pop("marker"), lambda e: e.pop("file"), lambda e: e.pop("name"),
    lambda e: e.update(marker=""), lambda e: e.update(file=None), lambda e: e.update(marker=7),
])
def test_a_library_entry_without_marker_file_or_name_fails(tmp_path, i, change):
    with pytest.raises(KitError, match="models.libraries entry .* needs name, file, marker"):
        ihp_with(tmp_path, lambda d: change(_libs(d)[i]))


@pytest.mark.parametrize("value", [
    {"mos": {"file": "x", "marker": "y"}}, "cornerMOShv.lib", [], None])
def test_libraries_not_a_non_empty_list_fail(tmp_path, value):
    with pytest.raises(KitError, match="models.libraries must be a non-empty list"):
        ihp_with(tmp_path, lambda d: d["models"].update(libraries=value))


@pytest.mark.parametrize("change", [
    lambda d: d["models"].pop("libraries"),
    lambda d: _libs(d).append("cornerRES.lib"),
])
def test_libraries_removed_or_an_entry_not_a_mapping_fails(tmp_path, change):
    with pytest.raises(KitError, match="models.libraries"):
        ihp_with(tmp_path, change)


@pytest.mark.parametrize("name", ["Mos", "mos lib", "", "cap"])
def test_a_library_name_not_a_word_or_used_twice_fails(tmp_path, name):
    with pytest.raises(KitError, match="library name|needs name"):
        ihp_with(tmp_path, lambda d: _libs(d)[0].update(name=name))


@pytest.mark.parametrize("value", [{}, None, [["tt", "mos_tt"]]])
def test_corners_missing_empty_or_not_a_mapping_fail(tmp_path, value):
    with pytest.raises(KitError, match="models.corners must map each corner"):
        ihp_with(tmp_path, lambda d: d["models"].update(corners=value))


@pytest.mark.parametrize("i", [0, 1, 2])
def test_a_ci_corner_not_in_models_corners_fails_alone(tmp_path, i):
    with pytest.raises(KitError, match="bad ci_corners entry .*'xx'"):
        ihp_with(tmp_path, lambda d: d["ci_corners"][i].update(corner="xx"))


@pytest.mark.parametrize("i", [0, 2, 4])
def test_an_all_points_corner_not_in_models_corners_fails_alone(tmp_path, i):
    with pytest.raises(KitError, match="all_points corner 'xx' is not one of models.corners"):
        ihp_with(tmp_path, lambda d: d["all_points"]["corners"].__setitem__(i, "xx"))


def test_a_corner_removed_from_models_corners_fails_where_it_is_used(tmp_path):
    # ff is a CI corner and a corner of all_points: without its sections the file fails.
    with pytest.raises(KitError, match="'ff'"):
        ihp_with(tmp_path, lambda d: _corners(d).pop("ff"))


@pytest.mark.parametrize("key, value", [("spiceinit", "set num_threads=1"),
                                        ("spiceinit", {"a": 1}), ("env", ["PDK=ihp-sg13g2"]),
                                        ("env", "ihp-sg13g2")])
def test_spiceinit_or_env_of_the_wrong_type_fails(tmp_path, key, value):
    with pytest.raises(KitError, match=f"models.{key} has the wrong type"):
        ihp_with(tmp_path, lambda d: d["models"].update({key: value}))
