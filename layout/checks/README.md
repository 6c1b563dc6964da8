# Matching check

`matching.py` reads a block's GDS and tells whether its matched devices are drawn as the block needs them: every listed pair common-centroid, with a dummy at each end of its rows and inside its own closed guard ring, and every listed mirror in rows that alternate between its two devices. `make check-matching` runs it on every block in `MATCHING_BLOCKS` of the Makefile, each against its description `layout/checks/BLOCK.toml`. The last line is `matching of BLOCK: PASS` or `FAIL`. Faults are printed on lines that begin with `fault:` and the exit code is 1. A check that cannot run (a missing or unreadable file, a device name that the block does not have, an unknown ring kind or layer) prints `cannot check` and exits with 2.

## How devices are found

We extract the layout with KLayout's own device recognition, on the flattened top cell, with the layer derivations of the kit's LVS deck: gates are GatPoly over Activ, pSD makes them PMOS, ThickGateOx makes them HV. Every gate finger becomes one device with its drain, gate and source nets and its centre. Nets take their names from the text labels of the metals (`Metal1.text` to `TopMetal2.text`). Layer numbers are looked up by name in the kit's `sg13g2.lyp`, so a name that is missing there stops the check.

A unit is one Activ island with the fingers on it, which is what `layout::row` places. Each finger is mapped to a schematic device by its nets. We start from the labelled nets, map a finger when exactly one device of its model agrees with the nets known so far, and bind the finger's unlabelled nets to that device's nets. This repeats until nothing changes, so internal nets such as `tail` and `nd` are found through the devices around them. A finger whose drain, gate and source are on one net is a dummy and is never mapped.

## What is checked

| group | check |
| --- | --- |
| pair, array | the centroids of the two devices' units, weighted by gate area, lie within one grid step of each other in x and in y |
| pair, array, mirror | every row (units whose Activ overlaps in height) with units of the group has a dummy at each end and no other unit between its own |
| mirror | along each row the two devices alternate (ABAB) |
| pair, and an array or a mirror with a ring | a closed ring of the given kind surrounds all units of the group, and the innermost such ring holds no unit of any other schematic device |
| any | the units of a device add up to its schematic width and are drawn at its length |

The grid step is 0.005 um, the placement grid of `layout/lib/geometry.tcl`. A dummy is a unit whose terminals are all tied to one net (as `layout::tie_dummies` draws them), or a unit that belongs to no schematic device and touches none of the group's nets. Rows are read within the group's ring, so a row beside it in another ring does not count. A row is printed as a string such as `dABBAABBAd`, with A and B for the two devices, d for a dummy, x for any other unit and `-` where the row ends without a unit.

Ring kinds follow `rings.tcl`:

| kind | ring |
| --- | --- |
| p | substrate ties, Activ under pSD outside NWell (`hvpsd` and `psd` rings) |
| n | n-well ties, Activ without pSD inside NWell (`hvnsd` rings) |

## Description

A TOML file per block:

```toml
cell = "cmfb_amp"
layout = "build/layout/cmfb_amp.gds"
schematic = "build/xschem/cmfb_amp.spice"

[[pair]]
devices = ["M1", "M2"]
ring = "p"

[[mirror]]
devices = ["M3", "M4"]
ring = "n"
```

| key | meaning |
| --- | --- |
| `cell` | the top cell, and the subcircuit of the schematic netlist; without it the GDS must have one top cell |
| `layout` | the GDS, from the top of the repository; `--layout` overrides it |
| `schematic` | the SPICE netlist whose MOS calls (`XM1 d g s b sg13_hv_nmos w=... l=...`) give each device's nets and size |
| `devices` | instead of `schematic`, a table per device with `model`, `d`, `g`, `s` and optionally `w` and `l` in um |
| `pair` | a common-centroid pair: `devices`, `ring` (required) and optionally `units`, the unit count of each device |
| `array` | a common-centroid array whose rows need not share one ring (the tails of gm_cell): `devices`, and optionally `ring` and `units` |
| `mirror` | an interdigitated mirror: `devices`, and optionally `ring` and `units` |

The planted layouts of `tests/matching.test` are drawn by `tests/cases/matching_layouts.py` and described by `tests/cases/matching_planted.toml`.
