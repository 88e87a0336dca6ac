"""GDS layer numbers per kit, for the checks that trace nets in a GDS file (signoff/shield.py).

Per kit: the conducting layers in stack order, the cuts that join them, the text layers that
carry labels (and the conductor each names), the light-shield layer, the photodiode's marker
and the layers that block light. `sd` is the source/drain diffusion: diffusion less poly, so a
gate does not join the two sides of its transistor.
"""


class LayerError(Exception):
    """The kit has no layer table here."""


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
        # Layers taken as stopping light over the photodiode: li and every metal.
        "opaque": ("li", "met1", "met2", "met3", "met4", "met5"),
    },
}


def kit_layers(kit):
    if kit not in LAYERS:
        raise LayerError(f"no GDS layer table for kit '{kit}' (known: {', '.join(sorted(LAYERS))})")
    return LAYERS[kit]
