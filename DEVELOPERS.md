# Working on Rastel

Rastel builds one image-sensor pixel column slice and carries it from templates to extracted
sign-off on the open kits sky130A and ihp-sg13g2, in Python that drives the field's tools. The
specification (rows, limits, faults, sign-off, views) is the read-only file
../shared/specification/column-slice.yaml (and line-memory.yaml for the next release);
spec/table.yaml is the project's copy, held equal to it by a test. A limit never changes.

## Where things are (a folder per stage of the flow)
| folder | stage |
|---|---|
| kits/ | one YAML file per kit (devices, supply, model library and corners, size set, layout, sign-off decks, RC extraction) and its loader; layer_properties.py reads a kit's KLayout layer map |
| cells/ | Jinja2 SPICE templates of the four cells, shared by the kits, and the renderer |
| benches/ | ngspice benches (Jinja2 control decks) and their hand checks: chain gain and bias current (run.py, with the independent deck), the CDS readout and cds_swing (readout.py, swing_check.py), settling on the 256-pixel column line (settling.py), the noise budget (noise_budget.py); the model section and temperature read from each log |
| layout/ | the pixel's generators, one per kit file's layout.tool: Python that writes Magic Tcl (sky130A: pixel.py, devices.py, rules.py), KLayout Python with the kit's PCells (ihp-sg13g2: klayout_pixel.py, klayout_devices.py, kit_layers.py: layer map and rule figures read from the kit's files); floorplan.py what both draw alike; `make layout` builds the GDS |
| signoff/ | DRC (the kit's specification deck, kit file drc.deck: Magic's full deck on sky130A, the kit's KLayout deck through run_drc.py on ihp-sg13g2; the second deck named by drc.second_deck: the KLayout deck on sky130A, Magic's on ihp-sg13g2), LVS (netgen on sky130A, the kit's KLayout deck through run_lvs.py on ihp-sg13g2; with the port-order check), the light shield (coverage, its tie to vss, the photodiode's open area), RC extraction with its connectivity check (Magic on sky130A, klayout-pex on ihp-sg13g2 with a capacitance check against Magic's C-only extraction); each reads the GDS that make delivers |
| spec/ | the specification table, the plan of what is built, the verdict engine (it names the points it judged: `make` all 15, CI the three CI points), the unmet list, spec/met.yaml |
| docs/ | the traps found here (flow-notes.md), design notes with each attempt and the run that made it (design-readout.md) |
| flow/ | the tool runner (fails on a missing tool, a non-zero exit or a time-out), provenance, and kpex_env.py (klayout-pex's Python 3.12 venv, the kit file's pinned release) |
| views/ | handover views (none built yet) |
| tests/ | pytest; tests/cases/ self-written inputs and fault patches, tests/fixtures/ files taken from elsewhere |

## Rules the code keeps
- A check that can't run fails: a missing tool, file or report section, an unparsed line, a crash or a
  time-out is never a pass, a zero or a silent skip.
- Each gate has a case just past its limit on each side and a case with its input removed or garbled.
- Faults are patches under tests/cases/faults/, listed in faults.yaml with the reason their check
  must give, applied to a copy by tests/test_faults.py; a check that fails for another reason is
  not a catch. The product holds no fault switch. CI runs the whole list every time.
- A bench whose hand formula or independent deck disagrees still writes its figure; the verdict
  judges the row on its values and fails on the disagreement as a check of its own.
- Every result records the command, the commit and the kit's version (flow/provenance.py).
- One run folder per tool run, one thread per ngspice run, fixed seeds.
- No ideal element in a cell; ideal sources live in benches only.
- Reference documents are cited by title and section (see ../shared/references/INDEX.md).

## Traps found on this machine
../shared/notes/flow-on-this-machine.md (read-only) lists the tool traps found before this repo
existed; docs/flow-notes.md adds the ones found while building it.
