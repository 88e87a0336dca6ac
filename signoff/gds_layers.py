"""GDS layer numbers per kit, for checks that trace nets in a GDS file (the light-shield gate).

Per kit: the conducting layers in stack order, the cuts that join them, the text layers that
carry labels (and the conductor each names) and the light-shield layer. `sd` is the source/drain
diffusion: diffusion less poly, so a gate does not join the two sides of its transistor.
"""


class LayerError(Exception):
    """The kit has no layer table here."""


LAYERS = {
    # sky130A: the kit's GDS layer map (Magic's sky130A.tech cifoutput style gdsii writes the same).
    "sky130A": {
        "drawing": {
            "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
            "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
            "met2": (69, 20), "via2": (69, 44),
        },
        # Derived conductor: name -> (layer, minus layer).
        "derived": {"sd": ("diff", "poly")},
        # Cut -> the conductors it joins.
        "cuts": {
            "licon": ("sd", "tap", "poly", "li"),
            "mcon": ("li", "met1"),
            "via": ("met1", "met2"),
            "via2": ("met2",),          # met3 above is the shield: not traced
        },
        "conductors": ("sd", "tap", "poly", "li", "met1", "met2"),
        # Text layer -> the conductor its labels name (label and pin texts).
        "texts": {
            (65, 6): "sd", (65, 16): "sd", (65, 5): "tap", (65, 44): "tap",
            (66, 5): "poly", (66, 16): "poly", (67, 5): "li", (67, 16): "li",
            (68, 5): "met1", (68, 16): "met1", (69, 5): "met2", (69, 16): "met2",
        },
        "shield": (70, 20),             # met3: drawn only as the light shield
    },
}


def kit_layers(kit):
    if kit not in LAYERS:
        raise LayerError(f"no GDS layer table for kit '{kit}' (known: {', '.join(sorted(LAYERS))})")
    return LAYERS[kit]
