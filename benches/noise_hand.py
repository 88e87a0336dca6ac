"""Hand formulas of the noise budget, apart from its deck (benches/noise_budget.py).

kT/C of a node is k T / C (Kuroda, Essential Principles of Image Sensors, §3.2 Circuitry
Noise (kTC Noise)). The capacitances here come from the kit's size set and its model library
alone: the MIM capacitor's area density and edge growth are read from the library's parameter
files, and C = density x (W + growth) x (L + growth), the form of the kit's MIM model. On the storage
node SN in the hold state only the MIM counts: the sample switch SH is open, so the photodiode
is not on SN, and the follower's gate and the switch's junction are parasitics the hand formula
leaves out. The gain from SN to the hold cap is the hand formula of the chain gain
(benches/handcheck.py: the pixel follower with its row select, and the buffer) from the deck's
op point; at DC the closed switch and the hold cap add nothing to it.
"""
import functools
import math

from benches import decks, handcheck as hc, loaded as ld
from kits.load import corner_sections, library_file

BOLTZMANN_J_PER_K = 1.380649e-23
ZERO_C_IN_K = 273.15
# Two samples reach the CDS output (VR - VS): the signal sample and the reset sample.
SAMPLES = 2

# The kit library's .params of the MIM model (the area density in F per um^2 and the growth of
# W and L in metres) are named in the kit file (models.mim_params).
# The library's sizes are in um (`.option scale=1.0u`); the growth parameter is in metres.
UM_PER_M = 1e6

class HandError(Exception):
    """The library can't be read, or a parameter the hand formula needs is not in it."""


def mim_param_names(kit):
    """models.mim_params: the library that holds the MIM model, its area density's .param and,
    where the model grows W and L, the growth's .param (edge_growth; without it, no growth)."""
    names = kit.get("models", {}).get("mim_params")
    if not names or not all(names.get(k) for k in ("library", "area_density")):
        raise HandError(f"kit '{kit['kit']}': no MIM model parameters (models.mim_params "
                        f"library and area_density)")
    return names


def section_params(library, section, wanted):
    """{name: value} of the .params `wanted` as the library's section sets them
    (benches/loaded.py section_params, GAUSS/AGAUSS at their mean), read once per run."""
    return dict(_section_params(str(library), section, tuple(wanted)))


@functools.lru_cache(maxsize=64)
def _section_params(library, section, wanted):
    try:
        found = ld.section_params(library, section, wanted, statistical=True)
    except ld.LibraryError as err:
        raise HandError(str(err)) from err
    return tuple((w, found[w]) for w in wanted)


def mim_density(kit, corner):
    """(area density in F/um^2, edge growth in um) of the kit's MIM at one device corner: the
    section that corner loads of the library named in models.mim_params."""
    names = mim_param_names(kit)
    pairs = {lib["name"]: (lib, section) for lib, section in corner_sections(kit, corner)}
    if names["library"] not in pairs:
        raise HandError(f"kit '{kit['kit']}': models.mim_params names library "
                        f"'{names['library']}', not one of {sorted(pairs)}")
    lib, section = pairs[names["library"]]
    return mim_density_in(kit, library_file(kit, lib), section)


def mim_density_in(kit, library, section):
    """mim_density() from one library file's section."""
    names = mim_param_names(kit)
    wanted = [names["area_density"]] + ([names["edge_growth"]] if names.get("edge_growth") else [])
    values = section_params(library, section, wanted)
    density = values[names["area_density"]]
    growth_m = values[names["edge_growth"]] if names.get("edge_growth") else 0.0
    if not (math.isfinite(density) and density > 0 and math.isfinite(growth_m)):
        raise HandError(f"MIM density {density!r} F/um^2, growth {growth_m!r} m: not usable")
    return density, growth_m * UM_PER_M


def mim_capacitance(size, density, growth_um):
    """C of one MIM of size {w, l} (um): density x (W + growth) x (L + growth)."""
    return density * (float(size["w"]) + growth_um) * (float(size["l"]) + growth_um)


_UNIT = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}


def _farads(text):
    """A SPICE capacitance value ('5.49637f', '2e-15'); ValueError if it is not one."""
    text = text.lower()
    if text and text[-1] in _UNIT:
        return float(text[:-1]) * _UNIT[text[-1]]
    return float(text)


def parasitic_on(pixel_text, net="sn"):
    """The extracted capacitors' sum (F) between the net `net` (its RC nodes net.t<k>, net.n<k>
    included) and any other net, from the C lines of an RC-extracted netlist: in the hold state
    every other net of the pixel is at AC ground or driven. The rendered pixel holds none (0).
    A C line that can't be read is an error, never a zero."""
    total = 0.0
    for raw in pixel_text.splitlines():
        words = raw.split()
        if not words or words[0][0].lower() != "c" or words[0].startswith("*"):
            continue
        if len(words) < 4:
            raise HandError(f"C line unreadable: {raw!r}")
        on = [decks.RC_NODE_SUFFIX.sub("", w.lower()) == net for w in words[1:3]]
        if on[0] != on[1]:
            try:
                total += _farads(words[3])
            except ValueError as err:
                raise HandError(f"C line unreadable: {raw!r}") from err
    return total


def kelvin(temp_c):
    return float(temp_c) + ZERO_C_IN_K


def ktc(temp_c, capacitance):
    """kT/C in V^2; a capacitance that is not positive and finite is an error, never a zero."""
    if not (isinstance(capacitance, (int, float)) and math.isfinite(capacitance)
            and capacitance > 0):
        raise HandError(f"capacitance {capacitance!r} F is not positive and finite")
    return BOLTZMANN_J_PER_K * kelvin(temp_c) / capacitance


def gain_hand(op):
    """SN to hold cap at DC, from op-point gm, gmbs and gds (benches/handcheck.py)."""
    return hc.pixel_follower_gain(op) * hc.buffer_gain(op)


def ktc_sum_hand(temp_c, c_sn, c_hold, gain_signal, gain_reset):
    """The kT/C part of the budget at the CDS output, in V^2: SN's kT/C at the signal sample and
    at the reset sample, each times its gain squared, and one hold cap's kT/C per sample."""
    return ((gain_signal ** 2 + gain_reset ** 2) * ktc(temp_c, c_sn)
            + SAMPLES * ktc(temp_c, c_hold))
