"""Read one .noise analysis's integrated noise from an ngspice log, split by cell.

The noise budget's deck (benches/templates/noise_budget.sp.j2) prints, after each `noise`
analysis, every vector of ngspice's integrated-noise plot between `rastel_noise_begin <tag>` and
`rastel_noise_end <tag>`, one `name = value` line each (values in V rms). ngspice names them
onoise_total (the whole output noise) and onoise_total<sep><device>[<sep><generator>]:
`.m.<path>.m<model>[.id|.1overf|...]` for a MOS, `_d.<path>.d<model>[_id|_1overf|...]` for a
diode, `_r.<path>[_thermal|_1overf]` for a resistor (seen with ngspice 45 on sky130A);
`_n.<path>.n<model>[_flicker|_idid|...]` for an OSDI (PSP 103) MOS on ihp-sg13g2, which names
two of its generators alike (`_flicker` twice: the channel's and the edge transistor's); the
inoise_total lines are the same divided by the gain. Which generator names are 1/f noise, and
which a device may print twice, the kit file says (ngspice.noise: flicker, repeated). A device's total is the root sum of squares
of its generators; the devices' totals add in power to onoise_total (checked here, tolerance
CLOSURE_TOL).

Anything else between the markers, a repeated or missing marker, a value that is not a finite
number >= 0, or a total that the devices do not add up to is a MeasurementError: a garbled
log never gives a figure.
"""
import math
import re

from benches.ngspice import MeasurementError

BEGIN, END = "rastel_noise_begin", "rastel_noise_end"
TOTAL = "onoise_total"
ENTRY = re.compile(r"^([io]noise_total\S*)\s*=\s*(\S+)$")
SEPARATORS = "._"
# ngspice prints 7 significant digits; the devices' powers must add up to the total's within
# 1e-4 of it (seen: within 2e-6 on sky130A with about 30 devices and with 228 more resistors).
CLOSURE_TOL = 1e-4
OTHER = "other"


def block(text, tag):
    """The lines between `rastel_noise_begin <tag>` and `rastel_noise_end <tag>`."""
    lines = [line.strip() for line in text.splitlines()]
    begins = [i for i, line in enumerate(lines) if line == f"{BEGIN} {tag}"]
    ends = [i for i, line in enumerate(lines) if line == f"{END} {tag}"]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise MeasurementError(f"noise block '{tag}': {len(begins)} begin and {len(ends)} end "
                               f"markers, expected one of each in order")
    return lines[begins[0] + 1:ends[0]]


def entries(lines, tag="?", repeated=()):
    """{name: value in V rms} of the onoise lines; every non-empty line must be a noise entry.
    A name printed twice is an error unless it ends in one of `repeated` (generators the kit's
    model names alike): those add in power."""
    out = {}
    seen = set()
    for line in lines:
        if not line:
            continue
        m = ENTRY.match(line)
        if not m:
            raise MeasurementError(f"noise block '{tag}': unparsed line {line!r}")
        name, raw = m.groups()
        try:
            value = float(raw)
        except ValueError:
            raise MeasurementError(f"noise block '{tag}': {name} unparsable: {raw!r}") from None
        if not math.isfinite(value) or value < 0:
            raise MeasurementError(f"noise block '{tag}': {name} is {raw}")
        if name in seen and not any(name.endswith(SEPARATORS[1] + r) or
                                    name.endswith(SEPARATORS[0] + r) for r in repeated):
            raise MeasurementError(f"noise block '{tag}': {name} printed twice")
        seen.add(name)
        if name.startswith("o"):
            out[name] = math.sqrt(out.get(name, 0.0) ** 2 + value * value)
    if TOTAL not in out:
        raise MeasurementError(f"noise block '{tag}': no {TOTAL}")
    return out


def device_totals(noise):
    """{device key: V rms}: the entries that no other entry extends by a generator suffix, each
    the root sum of squares of its generators (a device without generators: its own entry).
    The device's own entry is not used where it has generators: for an OSDI device (PSP 103 on
    ihp-sg13g2) ngspice 45 prints there a figure far above its generators' sum (0.011 V rms
    beside 1.3e-4, whose sum over the devices is onoise_total)."""
    keys = [k[len(TOTAL):].lstrip(SEPARATORS) for k in noise if k != TOTAL]
    values = {k[len(TOTAL):].lstrip(SEPARATORS): v for k, v in noise.items() if k != TOTAL}
    keyset = set(keys)

    def owner(key):
        hits = [key[:i] for i in range(1, len(key)) if key[i] in SEPARATORS and key[:i] in keyset]
        return hits[0] if hits else None

    power = {k: None for k in keys if owner(k) is None}
    for k in keys:
        dev = owner(k)
        if dev is not None:
            power[dev] = (power[dev] or 0.0) + values[k] ** 2
    return {k: math.sqrt(p) if p is not None else values[k] for k, p in power.items()}


def one_over_f(noise, flicker=("1overf",)):
    """V rms of every 1/f generator together (names ending in one of `flicker`)."""
    return math.sqrt(sum(v * v for k, v in noise.items()
                         if any(k.endswith(SEPARATORS[0] + f) or k.endswith(SEPARATORS[1] + f)
                                for f in flicker)))


def instance(device):
    """The top-level instance holding a device: 'xbuf_s' of 'm.xbuf_s.xsf.mmodel'."""
    parts = device.split(".")
    return parts[1] if len(parts) > 2 else parts[-1]


def by_group(devices, groups):
    """{group: V rms} of the devices, each under the group of its top-level instance
    (groups: {instance: group}); a device of no listed instance goes under OTHER."""
    power = {}
    for device, value in devices.items():
        group = groups.get(instance(device), OTHER)
        power[group] = power.get(group, 0.0) + value * value
    return {g: math.sqrt(p) for g, p in power.items()}


def kit_generators(kit):
    """(flicker, repeated): the kit file's ngspice.noise generator names."""
    spec = kit.get("ngspice", {}).get("noise")
    if not isinstance(spec, dict) or not isinstance(spec.get("flicker"), list) \
            or not spec["flicker"] or not isinstance(spec.get("repeated", []), list):
        raise MeasurementError(f"kit '{kit['kit']}': ngspice.noise needs a list flicker (and "
                               f"optionally repeated)")
    return tuple(spec["flicker"]), tuple(spec.get("repeated", []))


def read(text, tag, groups, kit):
    """{total, groups, one_over_f, closure} of the noise block `tag`, all V rms; raise
    MeasurementError when the block is garbled or its devices do not add up to the total."""
    flicker, repeated = kit_generators(kit)
    noise = entries(block(text, tag), tag, repeated)
    devices = device_totals(noise)
    if not devices:
        raise MeasurementError(f"noise block '{tag}': no device entries")
    total = noise[TOTAL]
    summed = math.sqrt(sum(v * v for v in devices.values()))
    rel = (summed ** 2 - total ** 2) / total ** 2 if total > 0 else math.inf
    if not abs(rel) <= CLOSURE_TOL:
        raise MeasurementError(f"noise block '{tag}': devices add up to {summed:.6g} V rms, "
                               f"{TOTAL} is {total:.6g} V rms")
    return {"total": total, "groups": by_group(devices, groups), "one_over_f": one_over_f(noise, flicker),
            "closure_rel_diff": rel, "devices": devices}
