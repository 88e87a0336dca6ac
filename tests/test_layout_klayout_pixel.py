"""ihp-sg13g2 pixel drawing (KLayout Python and the kit's PCells), checked on the drawing itself
without the kit's DRC deck: the kit's sizes are drawn, the photodiode is 25 um^2 and open to
light, the TopMetal1 shield covers every shape of the storage node grown by the kit file's margin
and is the only TopMetal1, each port is labelled on its net, and sizes that cannot be drawn are
refused with their reason."""
import copy

import pytest

from kits.load import load_kit
from layout.floorplan import DEVICES, PORTS, SN
from layout.geometry import LayoutError, Rect, to_nm
from layout.klayout_devices import KDrawing, place_cmim
from layout.klayout_pixel import Env, pixel_layout

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")


@pytest.fixture(scope="module")
def kit():
    return load_kit("ihp-sg13g2")


@pytest.fixture(scope="module")
def built(kit):
    return pixel_layout(kit)


def _db():
    import klayout.db as db
    return db


def photodiode_rect(d):
    rects = [s.rect for s in d.shapes if s.role == "photodiode (N+ Activ)"]
    assert len(rects) == 1
    return rects[0]


def shield_rect(d):
    rects = [s.rect for s in d.shapes if s.layer == "TopMetal1.drawing"]
    assert len(rects) == 1, "TopMetal1 is drawn for the shield only"
    return rects[0]


def all_metal(d):
    """Every metal shape of the cell: the project's and the PCells' (pixel coordinates)."""
    rects = [s.rect for s in d.shapes if s.layer.split(".")[0] in METALS
             and s.layer.endswith(".drawing")]
    for placed in d.devices:
        for layer, shapes in placed.shapes.items():
            if layer.split(".")[0] in METALS and layer.endswith(".drawing"):
                rects += shapes
    return rects


def covered_fraction(pd, rects):
    db = _db()
    region = db.Region()
    for r in rects:
        region.insert(db.Box(r.x0, r.y0, r.x1, r.y1))
    diode = db.Region(db.Box(pd.x0, pd.y0, pd.x1, pd.y1))
    return (diode & region.merged()).area() / diode.area()


def test_photodiode_is_the_kits_size(kit, built):
    _, d, _ = built
    pd = photodiode_rect(d)
    size = kit["sizes"]["pixel"]["pd"]
    assert (pd.w, pd.h) == (to_nm(size["w"]), to_nm(size["l"]))
    assert pd.area_um2() == pytest.approx(25.0)
    marker = [s.rect for s in d.shapes if s.layer == "Recog.diode"]
    assert marker == [pd.grow(20)]        # techParams dantenna_dov 0.02u


def test_photodiode_open_to_light(kit, built):
    _, d, _ = built
    fraction = covered_fraction(photodiode_rect(d), all_metal(d))
    assert 0 < fraction <= kit["layout"]["photodiode"]["max_covered_fraction"]
    assert fraction < 0.004          # its contact pad and the start of its wire only


def test_shield_covers_every_storage_node_shape(kit, built):
    _, d, _ = built
    margin = to_nm(kit["layout"]["shield"]["margin_um"])
    shield = shield_rect(d)
    shapes = d.all_on_net(SN)
    roles = {s.role for s in shapes}
    assert {"XSH right diffusion", "XSH right strip", "XSF gate", "XCSN bottom plate",
            "sn wire", "sn up to the MIM Via4"} <= roles
    for s in shapes:
        assert shield.contains(s.rect.grow(margin)), s.role


def test_a_shield_a_little_short_would_miss_sn(kit, built):
    """The margin is met with no slack to spare on at least one side: the plate's."""
    _, d, _ = built
    margin = to_nm(kit["layout"]["shield"]["margin_um"])
    shield = shield_rect(d)
    short = Rect(shield.x0 + 5, shield.y0, shield.x1, shield.y1)
    assert any(not short.contains(s.rect.grow(margin)) for s in d.all_on_net(SN))


def test_shield_off_the_photodiode_and_tied_to_vss(built):
    _, d, _ = built
    shield, pd = shield_rect(d), photodiode_rect(d)
    assert shield.x0 > pd.x1
    ties = [s for s in d.shapes if s.layer == "TopVia1.drawing"]
    assert len(ties) == 1 and ties[0].net == "vss" and shield.contains(ties[0].rect)
    for placed in d.devices:
        for r in placed.shapes.get("TopMetal1.drawing", []):
            assert shield.contains(r)        # the cmim's own top-plate TopMetal1


def test_every_port_labelled_on_its_net(built):
    _, d, _ = built
    labels = {lab.text: lab for lab in d.labels}
    assert set(labels) == set(PORTS) | {SN}
    assert [lab.text for lab in sorted(d.labels, key=lambda x: x.port) if lab.port] \
        == list(PORTS)
    for net, lab in labels.items():
        metal, purpose = lab.layer.split(".")
        assert purpose == "text"
        under = [s for s in d.all_on_net(net) if s.layer == f"{metal}.drawing"
                 and s.rect.contains(lab.at)]
        assert under, net
        pins = [s for s in d.shapes if s.layer == f"{metal}.pin" and s.net == net]
        assert (len(pins) == 1 and pins[0].rect.contains(lab.at)) == (net != SN), net


def test_kit_sizes_are_drawn(kit, built):
    _, d, _ = built
    placed = {p.name: p for p in d.devices}
    for name in DEVICES:
        size = kit["sizes"]["pixel"][name]
        m = placed[f"X{name.upper()}"]
        assert (m.shapes["activ"].h, m.shapes["gate"].w) == (to_nm(size["w"]), to_nm(size["l"]))
        # The PCell draws the thick gate oxide over the gate (an HV device for the LVS deck).
        assert any(r.contains(m.shapes["gate"]) for r in m.shapes["ThickGateOx.drawing"])
    csn = kit["sizes"]["pixel"]["csn"]
    mim = placed["XCSN"].shapes["mim"]
    assert (mim.w, mim.h) == (to_nm(csn["w"]), to_nm(csn["l"]))


def _with(kit, device, **sizes):
    changed = copy.deepcopy(kit)
    changed["sizes"]["pixel"][device].update(sizes)
    return changed


def test_a_changed_size_is_drawn(kit):
    _, d, _ = pixel_layout(_with(kit, "sf", w=2.0))
    sf = next(p for p in d.devices if p.name == "XSF")
    assert sf.shapes["activ"].h == 2000


@pytest.mark.parametrize("device,sizes,reason", [
    ("sf", {"w": 0.295}, r"nmosHV W = 295 nm is below the kit's minimum \(300 nm, techParams "
                         r"nmosHV_minW\)"),
    ("sel", {"l": 0.445}, r"nmosHV L = 445 nm is below the kit's minimum \(450 nm"),
    ("rst", {"l": 0.395}, r"pmosHV L = 395 nm is below the kit's minimum \(400 nm"),
    ("csn", {"w": 1.135}, r"cmim 1135 x 7000 nm is below the kit's minimum side \(1140 nm"),
    ("csn", {"w": 1.5, "l": 1.5}, r"the sn via stack .* is not under the MIM's bottom plate"),
    ("pd", {"w": 0.475}, r"photodiode W = 475 nm is below the kit's minimum \(480 nm"),
    ("pd", {"l": 1.0}, r"the pd wire at \d+ nm misses the photodiode"),
    ("sh", {"nf": 2}, r"sizes.pixel.sh: nf=2; this generator draws one finger"),
    ("sh", {"w": 1.0001}, r"sizes.pixel.sh.w: 1.0001 um is not on the 5 nm grid"),
])
def test_sizes_that_cannot_be_drawn_are_refused(kit, device, sizes, reason):
    with pytest.raises(LayoutError, match=reason):
        pixel_layout(_with(kit, device, **sizes))


@pytest.mark.parametrize("device,sizes", [("sf", {"w": 0.3}), ("sel", {"l": 0.45}),
                                          ("rst", {"l": 0.4}), ("csn", {"w": 2.0, "l": 2.0})])
def test_sizes_at_the_kits_minimum_are_drawn(kit, device, sizes):
    pixel_layout(_with(kit, device, **sizes))


@pytest.mark.parametrize("side,ok", [(1140, True), (1135, False)])
def test_mim_at_and_below_the_kits_minimum(kit, side, ok):
    env, d = Env(kit), KDrawing("scratch")
    if ok:
        placed = place_cmim(env, d, "XC", 0, 0, side, side, "vss", SN)
        assert (placed.shapes["mim"].w, placed.shapes["mim"].h) == (side, side)
    else:
        with pytest.raises(LayoutError, match="below the kit's minimum side"):
            place_cmim(env, d, "XC", 0, 0, side, side, "vss", SN)
