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
which a device may print twice, the kit file says (ngspice.noise: flicker, repeated). A
device's total is the root sum of squares of its generators; the devices' totals add in power
to onoise_total (checked here, tolerance CLOSURE_TOL).

Anything else between the markers, a repeated or missing marker, a value that is not a finite
number >= 0, or a total that the devices do not add up to is a MeasurementError: a garbled
log never gives a figure.

The spectra (read_spectrum): after each band the deck runs the same .noise again at the band's
two highest frequencies only and writes that analysis's spectral-density plot with `write` in
ngspice's ASCII raw form (noise_<tag>.raw, about 50 kB). Its vectors are named as the
integrated ones with `onoise` for `onoise_total` (onoise_spectrum the total density, V/sqrt(Hz)):
`onoise_n.xbuf_s.xsf.nsg13_hv_pmos_flicker` (twice, as above) and `onoise_r.xsh_s.xcs.r1` on
ihp-sg13g2, `onoise.m.xpix_s.xsf.msky130_fd_pr__nfet_g5v0d10v5.id` on sky130A. Devices and
groups are formed as for the integrated block, point by point. A missing, cut or garbled file (a header count that the
lines do not hold, a value that is not a finite number >= 0, a repeated name the kit does not
list, devices that do not add up to onoise_spectrum) is a MeasurementError, never a zero.
"""
import math
import re

from benches.ngspice import MeasurementError

BEGIN, END = "rastel_noise_begin", "rastel_noise_end"
TOTAL = "onoise_total"
# The spectral plot: its vectors' prefix and its total density.
SPECTRUM_PREFIX, SPECTRUM = "onoise", "onoise_spectrum"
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


def _value(raw, what):
    """A finite number >= 0 from its text; anything else raises MeasurementError."""
    try:
        value = float(raw)
    except ValueError:
        raise MeasurementError(f"{what}: unparsable value {raw!r}") from None
    if not math.isfinite(value) or value < 0:
        raise MeasurementError(f"{what}: value {raw!r} is not a finite number >= 0")
    return value


def _ends_in(name, words):
    """Whether the entry's last part (after . or _) is one of `words`."""
    return any(name.endswith(sep + w) for w in words for sep in SEPARATORS)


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
        value = _value(raw, f"noise block '{tag}': {name}")
        if name in seen and not _ends_in(name, repeated):
            raise MeasurementError(f"noise block '{tag}': {name} printed twice")
        seen.add(name)
        if name.startswith("o"):
            out[name] = math.sqrt(out.get(name, 0.0) ** 2 + value * value)
    if TOTAL not in out:
        raise MeasurementError(f"noise block '{tag}': no {TOTAL}")
    return out


def device_totals(noise, prefix=TOTAL, total=TOTAL):
    """{device key: V rms}: the entries that no other entry extends by a generator suffix, each
    the root sum of squares of its generators (a device without generators: its own entry).
    The device's own entry is not used where it has generators: for an OSDI device (PSP 103 on
    ihp-sg13g2) ngspice 45 prints there a figure far above its generators' sum (0.011 V rms
    beside 1.3e-4, whose sum over the devices is onoise_total). The keys are the names less
    `prefix` (onoise_total, or onoise for a spectrum, whose total is onoise_spectrum)."""
    keys = [k[len(prefix):].lstrip(SEPARATORS) for k in noise if k != total]
    values = {k[len(prefix):].lstrip(SEPARATORS): v for k, v in noise.items() if k != total}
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
    return math.sqrt(sum(v * v for k, v in noise.items() if _ends_in(k, flicker)))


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
    return {"total": total, "groups": by_group(devices, groups),
            "one_over_f": one_over_f(noise, flicker), "closure_rel_diff": rel, "devices": devices}


# ---------------------------------------------------------------------- the spectra (raw file)

RAW_PLOTNAME = "Noise Spectral Density Curves"


def read_raw(text, what="raw file"):
    """(plotname, [vector names], [[values per vector] per point]) of one plot in ngspice's
    ASCII raw form (`set filetype=ascii`, `write`), real values only. The header's counts must
    match the lines exactly; anything else raises MeasurementError."""
    lines = text.splitlines()
    head, i = {}, 0
    while i < len(lines) and lines[i].strip() != "Variables:":
        key, sep, value = lines[i].partition(":")
        if not sep:
            raise MeasurementError(f"{what}: header line {lines[i]!r}")
        head[key.strip()] = value.strip()
        i += 1
    try:
        n_vars, n_points = int(head["No. Variables"]), int(head["No. Points"])
        plotname, flags = head["Plotname"], head["Flags"]
    except (KeyError, ValueError) as err:
        raise MeasurementError(f"{what}: header garbled or cut ({err!r})") from None
    if flags != "real" or n_vars < 2 or n_points < 1:
        raise MeasurementError(f"{what}: flags {flags!r}, {n_vars} variables, {n_points} points")
    names = []
    for k in range(n_vars):
        i += 1
        parts = lines[i].split() if i < len(lines) else []
        if len(parts) < 3 or parts[0] != str(k):
            raise MeasurementError(f"{what}: variable {k} line garbled or missing")
        names.append(parts[1])
    i += 1
    if i >= len(lines) or lines[i].strip() != "Values:":
        raise MeasurementError(f"{what}: no 'Values:' after {n_vars} variables")
    rows = []
    for point in range(n_points):
        row = []
        for k in range(n_vars):
            i += 1
            while k == 0 and i < len(lines) and not lines[i].strip():
                i += 1                                # ngspice ends each point with a blank line
            parts = lines[i].split() if i < len(lines) else []
            if k == 0 and (len(parts) != 2 or parts[0] != str(point)):
                raise MeasurementError(f"{what}: point {point} garbled or missing")
            if k > 0 and len(parts) != 1:
                raise MeasurementError(f"{what}: point {point} {names[k]} garbled or missing")
            row.append(_value(parts[-1], f"{what}: point {point} {names[k]}"))
        rows.append(row)
    if any(line.strip() for line in lines[i + 1:]):
        raise MeasurementError(f"{what}: more lines than its {n_points} points")
    return plotname, names, rows


def read_spectrum(text, tag, groups, kit, points=2):
    """{freq_hz, total, groups, devices, closure_rel_diff} of the spectrum file of copy `tag`
    (text None: the file is missing), each a list over its points, densities in V/sqrt(Hz);
    raise MeasurementError when it is missing, cut or garbled, has not `points` points at
    rising frequencies, or its devices do not add up to onoise_spectrum."""
    what = f"noise spectrum '{tag}'"
    if text is None:
        raise MeasurementError(f"{what}: file missing")
    _, repeated = kit_generators(kit)
    plotname, names, rows = read_raw(text, what)
    if plotname != RAW_PLOTNAME or names[0] != "frequency" or len(rows) != points:
        raise MeasurementError(f"{what}: plot {plotname!r} scale {names[0]!r} with {len(rows)} "
                               f"points, expected {RAW_PLOTNAME!r} over frequency, {points}")
    freq = [row[0] for row in rows]
    if not all(f > 0 for f in freq) or any(b <= a for a, b in zip(freq, freq[1:])):
        raise MeasurementError(f"{what}: frequencies {freq} not positive and rising")
    power, seen = {}, set()
    for k, name in enumerate(names[1:], start=1):
        if name in seen and not _ends_in(name, repeated):
            raise MeasurementError(f"{what}: {name} written twice")
        seen.add(name)
        if name == SPECTRUM or name.startswith(SPECTRUM_PREFIX + SEPARATORS[0]) \
                or name.startswith(SPECTRUM_PREFIX + SEPARATORS[1]):
            old = power.get(name, [0.0] * len(rows))
            power[name] = [p + row[k] ** 2 for p, row in zip(old, rows)]
    if SPECTRUM not in power:
        raise MeasurementError(f"{what}: no {SPECTRUM}")
    out = {"freq_hz": freq, "total": [], "groups": {}, "devices": {}, "closure_rel_diff": []}
    for j in range(len(rows)):
        noise = {name: math.sqrt(p[j]) for name, p in power.items()}
        devices = device_totals(noise, SPECTRUM_PREFIX, SPECTRUM)
        if not devices:
            raise MeasurementError(f"{what}: no device vectors")
        total = noise[SPECTRUM]
        summed = sum(v * v for v in devices.values())
        rel = (summed - total ** 2) / total ** 2 if total > 0 else \
            (0.0 if summed == 0 else math.inf)
        if not abs(rel) <= CLOSURE_TOL:
            raise MeasurementError(f"{what}: devices add up to {math.sqrt(summed):.6g} V/rtHz "
                                   f"at {freq[j]:.6g} Hz, {SPECTRUM} is {total:.6g}")
        out["total"].append(total)
        out["closure_rel_diff"].append(rel)
        for dev, v in devices.items():
            out["devices"].setdefault(dev, []).append(v)
        # The same vectors at every point: the same devices, the same groups.
        for g, v in by_group(devices, groups).items():
            out["groups"].setdefault(g, []).append(v)
    return out
