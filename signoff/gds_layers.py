"""GDS layer numbers per kit, for the checks that trace nets in a GDS file (signoff/shield.py,
signoff/fill_factor.py, benches/column_line.py).

Per kit: the conducting layers in stack order, the cuts that join them, the text layers that
carry labels (and the conductor each names), the light-shield layer, the photodiode's marker
(and the layers that take area out of the photodiode), and the layers that block light. `sd` is
the source/drain diffusion: diffusion less poly, so a gate does not join the two sides of its
transistor. A layer is given either as (GDS layer, datatype) or, for a kit whose KLayout layer
properties file the table names (layer_properties, under $PDK_ROOT/<pdk_dir>), by its name in
that file ("Metal1.drawing"), read from the file whenever the table is used (kit_layers). A name
the file lacks, a file that can't be read, or an entry of the wrong form is a LayerError.
"""
from pathlib import Path

from kits import layer_properties


class LayerError(Exception):
    """The kit has no layer table here, or its table or layer file is wrong."""


LAYERS = {
    # sky130A. Every number below was compared with two of the kit's own files under
    # $PDK_ROOT/sky130A/libs.tech: the KLayout layer properties (klayout/tech/sky130A.lyp, whose
    # names read e.g. "met3.drawing - 70/20", "areaid.diode - 81/23", "capm.drawing - 89/44")
    # and Magic's GDS output style (magic/sky130A.tech, cifoutput style gdsii: its `calma`
    # lines), which writes the GDS that the flow signs off. They agree. The joins follow the
    # connectivity section of klayout/tech/sky130A.lyt (poly-licon-li, li-mcon-met1, ...,
    # met4-via4-met5); diffusion and tap join li through licon as in Magic's extraction.
    "sky130A": {
        "drawing": {
            "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
            "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
            "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
            "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
            "capm": (89, 44),           # MIM top plate: between met3 and met4
        },
        # Derived layers: name -> (layer, "-" or "&", layer): the first less or and the second.
        "derived": {
            "sd": ("diff", "-", "poly"),
            # The MIM capacitor: its top plate (capm) lies over its bottom plate (met3) and
            # joins met4 through the via3 cuts over it (Magic writes its top-plate contact as
            # via3 on capm); a via3 cut outside capm joins met3 and met4. Traced otherwise, the
            # cuts over capm would join the bottom plate (sn) to met4 (the vss shield). The
            # kit's KLayout LVS deck (libs.tech/klayout/lvs/sky130.lvs) joins capm to via3 and
            # keeps met3 under capm apart in the same way.
            "via3_capm": ("via3", "&", "capm"),
            "via3_m3": ("via3", "-", "capm"),
        },
        # Cut -> the conductors it joins.
        "cuts": {
            "licon": ("sd", "tap", "poly", "li"),
            "mcon": ("li", "met1"),
            "via": ("met1", "met2"),
            "via2": ("met2", "met3"),
            "via3_capm": ("capm", "met4"),
            "via3_m3": ("met3", "met4"),
            "via4": ("met4", "met5"),
        },
        "conductors": ("sd", "tap", "poly", "li", "met1", "met2", "met3", "capm", "met4",
                       "met5"),
        # Text layer -> the conductor its labels name (Magic writes labels on the .5 / .6
        # layers and pin boxes on .16).
        "texts": {
            (65, 6): "sd", (65, 16): "sd", (65, 5): "tap",
            (66, 5): "poly", (66, 16): "poly", (67, 5): "li", (67, 16): "li",
            (68, 5): "met1", (68, 16): "met1", (69, 5): "met2", (69, 16): "met2",
            (70, 5): "met3", (70, 16): "met3", (71, 5): "met4", (71, 16): "met4",
            (72, 5): "met5", (72, 16): "met5",
        },
        "shield": (71, 20),             # met4: drawn only as the light shield (and the MIM's
                                        # top-plate connection, which is the same plate)
        "shield_conductor": "met4",     # the traced conductor of the shield layer
        # The photodiode: the diffusion of its net inside the diode marker (areaid.diode,
        # which Magic writes over every diode device).
        "diode_marker": (81, 23),
        "diode_not": (),                # no layer takes area out of the photodiode
        # Layers taken as stopping light over the photodiode: li and every metal.
        "opaque": ("li", "met1", "met2", "met3", "met4", "met5"),
        "opaque_words": "li or metal",
    },
}


# ihp-sg13g2. No layer number is typed here: each layer is named as in the kit's KLayout layer
# properties, $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp (<name>Metal1.drawing</name>
# <source>8/0</source>), and its number read from that file when the table is used.
# tests/test_signoff_shield_ihp.py compares every number so read with the kit's LVS deck
# (tech/lvs/rule_decks/layers_definitions.lvs: metal1_drw = get_polygons(8, 0), metal1_text =
# labels(8, 25), ...), its DRC deck (tech/drc/rule_decks/layers_def.drc) and its stream map
# (tech/sg13g2.map).
# What is traced follows the LVS deck (tech/lvs/rule_decks/, files named at each entry):
# - metals (general_derivations.lvs and layers_definitions.lvs): metalN = drawing + filler less
#   slit (the metal that is there, which stops light); metalN_con = metalN less the metal
#   resistor marker (.res), TopMetal1/2 also less IND.drawing (the traced conductor, named here
#   by the kit's layer name: Metal1 ... TopMetal2);
# - GatPoly: poly_con = gatpoly (drawing + filler) less PolyRes.drawing and RES.drawing;
# - diffusion: the deck's nsd_fet, psd_fet, ntap, ptap and the dantenna cathode all join Cont;
#   here they are one layer, `sd` = activ (drawing + filler) less gatpoly, as for sky130A. The
#   deck also joins ptap to the substrate and ntap to the n-well; neither is traced here, so two
#   nets joined only through a well stay apart (a shield tied to vss only through the substrate
#   reads as not tied);
# - general_connections.lvs: Cont joins diffusion, poly and Metal1; Via1..Via4 join Metal1..5;
#   topvia1_n_cap joins Metal5 and TopMetal1; TopVia2 joins TopMetal1 and TopMetal2; labels on
#   the .text layers (datatype 25, `labels(8, 25)`) name the metal they sit on: the deck reads no
#   label from the .pin (2) or .label (1) datatypes, so neither does this check;
# - the MIM (cap_derivations.lvs, cap_connections.lvs): mim_via = (Vmim + TopVia1) and MIM;
#   topvia1_n_cap = TopVia1 less mim_via. The top plate (MIM) joins TopMetal1 through mim_via
#   only; the bottom plate is Metal5 (the deck's cmim_btm is Metal5 under MIM, joined to
#   metal5_con). A cut over the MIM never joins Metal5: traced otherwise, the Vmim cuts would
#   join the bottom plate (sn) to TopMetal1 (the vss shield);
# - the photodiode (diode_derivations.lvs): dantenna_n = (Recog.diode less the deck's
#   exclusions) and activ, less pSD, less NWell: the diffusion of the net under the marker, less
#   pSD and NWell (diode_not). The marker's other exclusions (gatpoly, nSD, SalBlock, ...) make
#   LVS miss the device altogether; they are LVS's to judge.
_IHP_METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
_IHP_TOP = ("TopMetal1", "TopMetal2")          # less IND.drawing as well (the inductor)


def _ihp_metal_layers():
    """(drawing, derived) entries of the seven metals: metalN (physical), metalN_con (traced)."""
    drawing, derived = {}, {}
    for name in _IHP_METALS:
        for purpose in ("drawing", "filler", "slit", "res"):
            drawing[f"{name}.{purpose}"] = f"{name}.{purpose}"
        low = name.lower()
        derived[f"{low}_all"] = (f"{name}.drawing", "+", f"{name}.filler")
        derived[low] = (f"{low}_all", "-", f"{name}.slit")
        if name in _IHP_TOP:
            derived[f"{low}_nores"] = (low, "-", f"{name}.res")
            derived[name] = (f"{low}_nores", "-", "IND.drawing")
        else:
            derived[name] = (low, "-", f"{name}.res")
    return drawing, derived


_IHP_METAL_DRAWING, _IHP_METAL_DERIVED = _ihp_metal_layers()

LAYERS["ihp-sg13g2"] = {
    "layer_properties": "libs.tech/klayout/tech/sg13g2.lyp",    # under $PDK_ROOT/<pdk_dir>
    # key used here -> the layer's name in the layer properties file
    "drawing": {
        "Activ.drawing": "Activ.drawing", "Activ.filler": "Activ.filler",
        "GatPoly.drawing": "GatPoly.drawing", "GatPoly.filler": "GatPoly.filler",
        "PolyRes.drawing": "PolyRes.drawing", "RES.drawing": "RES.drawing",
        "pSD.drawing": "pSD.drawing", "NWell.drawing": "NWell.drawing",
        "Cont": "Cont.drawing", "Via1": "Via1.drawing", "Via2": "Via2.drawing",
        "Via3": "Via3.drawing", "Via4": "Via4.drawing", "TopVia1.drawing": "TopVia1.drawing",
        "TopVia2": "TopVia2.drawing",
        "MIM": "MIM.drawing",           # the MIM's top plate
        "Vmim.drawing": "Vmim.drawing",
        "IND.drawing": "IND.drawing",
        **_IHP_METAL_DRAWING,
    },
    "derived": {
        "activ": ("Activ.drawing", "+", "Activ.filler"),
        "gatpoly": ("GatPoly.drawing", "+", "GatPoly.filler"),
        "res_mk": ("PolyRes.drawing", "+", "RES.drawing"),
        "GatPoly": ("gatpoly", "-", "res_mk"),              # the deck's poly_con
        "sd": ("activ", "-", "gatpoly"),
        **_IHP_METAL_DERIVED,
        "vmim_topvia1": ("Vmim.drawing", "+", "TopVia1.drawing"),
        "mim_via": ("vmim_topvia1", "&", "MIM"),
        "TopVia1_n_cap": ("TopVia1.drawing", "-", "mim_via"),
    },
    "cuts": {
        "Cont": ("sd", "GatPoly", "Metal1"),
        "Via1": ("Metal1", "Metal2"),
        "Via2": ("Metal2", "Metal3"),
        "Via3": ("Metal3", "Metal4"),
        "Via4": ("Metal4", "Metal5"),
        "TopVia1_n_cap": ("Metal5", "TopMetal1"),
        "mim_via": ("MIM", "TopMetal1"),
        "TopVia2": ("TopMetal1", "TopMetal2"),
    },
    "conductors": ("sd", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "MIM",
                   "TopMetal1", "TopMetal2"),
    "texts": {f"{name}.text": name for name in _IHP_METALS},
    "shield": "TopMetal1.drawing",      # drawn only as the light shield (and the MIM's
                                        # top-plate connection, which is the same plate)
    "shield_conductor": "TopMetal1",
    "diode_marker": "Recog.diode",      # dantenna's recognition marker (the PCell draws it)
    "diode_not": ("pSD.drawing", "NWell.drawing"),
    # Every metal stops light, and the MIM's top plate (a metal plate, always over Metal5).
    "opaque": ("metal1", "metal2", "metal3", "metal4", "metal5", "MIM", "topmetal1",
               "topmetal2"),
    "opaque_words": "metal",
}

# Keys every table has; the places that hold a GDS layer.
TABLE_KEYS = ("drawing", "derived", "cuts", "conductors", "texts", "shield", "shield_conductor",
              "diode_marker", "diode_not", "opaque", "opaque_words")
OPS = ("-", "&", "+")                   # less, and, or
def read_layer_properties(path, shown=None):
    """{name: (layer, datatype)} of a KLayout layer properties file (kits/layer_properties.py);
    its faults as LayerError."""
    try:
        return layer_properties.read_layer_properties(path, shown)
    except layer_properties.LayerPropertiesError as err:
        raise LayerError(str(err)) from err


def properties_file(kit, rel):
    """(path, the same written from $PDK_ROOT) of the kit's layer properties file:
    $PDK_ROOT/<pdk_dir of the kit file>/rel."""
    from kits.load import KitError, load_kit, pdk_root
    try:
        pdk_dir = load_kit(kit)["pdk_dir"]
        return Path(pdk_root()) / pdk_dir / rel, f"$PDK_ROOT/{pdk_dir}/{rel}"
    except KitError as err:
        raise LayerError(str(err)) from err


def kit_layers(kit):
    """The kit's table with every layer as (GDS layer, datatype); LayerError if it can't be."""
    if kit not in LAYERS:
        raise LayerError(f"no GDS layer table for kit '{kit}' (known: {', '.join(sorted(LAYERS))})")
    table = LAYERS[kit]
    names, source = None, "signoff/gds_layers.py"
    if isinstance(table, dict) and table.get("layer_properties") is not None:
        rel = table["layer_properties"]
        if not isinstance(rel, str) or not rel.strip():
            raise LayerError(f"layer table of {kit}: layer_properties {rel!r} is not a file name")
        path, source = properties_file(kit, rel)
        names = read_layer_properties(path, source)
    return resolve(kit, table, names, source)


def resolve(kit, table, names=None, source="signoff/gds_layers.py"):
    """The table checked, each layer given as (layer, datatype) or by its name in `names`
    ({name: (layer, datatype)}) turned into (layer, datatype); `source` says where the numbers
    came from. Any wrong entry is a LayerError that names it."""
    where = f"layer table of {kit}"
    if not isinstance(table, dict):
        raise LayerError(f"{where}: not a table")
    missing = [k for k in TABLE_KEYS if k not in table]
    if missing:
        raise LayerError(f"{where}: lacks {', '.join(missing)}")

    def gds(value, what):
        if isinstance(value, str):
            if names is None:
                raise LayerError(f"{where}: {what} names layer {value!r} but the table names "
                                 "no layer properties file")
            if value not in names:
                raise LayerError(f"{where}: {what}: no layer named {value!r} in {source}")
            return names[value]
        if (isinstance(value, (tuple, list)) and len(value) == 2
                and all(isinstance(v, int) and not isinstance(v, bool) and v >= 0
                        for v in value)):
            return tuple(value)
        raise LayerError(f"{where}: {what} {value!r} is neither a layer name nor a "
                         "(layer, datatype) pair")

    def keys(value, known, what):
        if not isinstance(value, (tuple, list)) or not all(isinstance(k, str) for k in value):
            raise LayerError(f"{where}: {what} {value!r} is not a list of layer keys")
        unknown = [k for k in value if k not in known]
        if unknown:
            raise LayerError(f"{where}: {what} names unknown layer(s) {', '.join(unknown)}")
        return tuple(value)

    if not isinstance(table["drawing"], dict) or not table["drawing"]:
        raise LayerError(f"{where}: drawing is not a table of layers")
    drawing = {key: gds(value, f"drawing {key}") for key, value in table["drawing"].items()}
    known = set(drawing)
    derived = {}
    if not isinstance(table["derived"], dict):
        raise LayerError(f"{where}: derived is not a table")
    for key, entry in table["derived"].items():
        if (not isinstance(entry, (tuple, list)) or len(entry) != 3 or entry[1] not in OPS):
            raise LayerError(f"{where}: derived {key} {entry!r} is not (layer, one of "
                             f"{' '.join(OPS)}, layer)")
        if key in known:
            raise LayerError(f"{where}: derived {key} is defined twice")
        keys((entry[0], entry[2]), known, f"derived {key}")
        derived[key] = tuple(entry)
        known.add(key)
    conductors = keys(table["conductors"], known, "conductors")
    if not conductors:
        raise LayerError(f"{where}: no conductors")
    if not isinstance(table["cuts"], dict):
        raise LayerError(f"{where}: cuts is not a table")
    cuts = {}
    for cut, joined in table["cuts"].items():
        keys((cut,), known, "cut")
        cuts[cut] = keys(joined, set(conductors), f"cut {cut}")
        if len(cuts[cut]) < 2:
            raise LayerError(f"{where}: cut {cut} joins fewer than two conductors")
    texts = {}
    if not isinstance(table["texts"], dict) or not table["texts"]:
        raise LayerError(f"{where}: texts is not a table of text layers")
    for layer, key in table["texts"].items():
        pair = gds(layer, "text layer")
        keys((key,), set(conductors), f"text layer {layer}")
        if pair in texts:
            raise LayerError(f"{where}: text layer {pair} given twice")
        texts[pair] = key
    shield_conductor = table["shield_conductor"]
    keys((shield_conductor,), set(conductors), "shield_conductor")
    words = table["opaque_words"]
    if not isinstance(words, str) or not words.strip():
        raise LayerError(f"{where}: opaque_words {words!r} is not a phrase")
    opaque = keys(table["opaque"], known, "opaque")
    if not opaque:
        raise LayerError(f"{where}: no opaque layer")
    return {"drawing": drawing, "derived": derived, "cuts": cuts, "conductors": conductors,
            "texts": texts, "shield": gds(table["shield"], "shield"),
            "shield_conductor": shield_conductor,
            "diode_marker": gds(table["diode_marker"], "diode_marker"),
            "diode_not": keys(table["diode_not"], known, "diode_not"),
            "opaque": opaque, "opaque_words": words.strip(), "source": source}
