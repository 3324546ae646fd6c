# Omwell

A small open standard-cell library for IHP SG13G2 (130 nm BiCMOS) whose NMOS sit in
**isolated p-wells** with their own back-gate bias net `VPW` (PMOS n-wells carry `VNW`),
so a block can trade leakage for speed at run time by moving the well biases.

## Two commands

    make          # builds the library: venv, every cell's layout (build/gds), lef/omwell.lef
    make test     # runs every check: unit tests, then the kit's DRC and LVS on cells and rows

`make` creates `.venv` with the pinned packages of `requirements.txt` (PDKMaster,
c4m-flexcell, c4m-pdk-ihpsg13g2, pdkmaster-io-klayout, klayout, pytest). The kit's DRC and
LVS decks run under `/opt/eda/bin/python` (override with `KIT_PYTHON=`), from
`$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`). `.ci/run` calls `make test`.

## How a cell is made

    cells/<cell>/<cell>.cdl    hand-written CDL (xschem style) — the source and the LVS schematic
        │  omwell/cdl.py          reader: .subckt/.ends, X/M lines, w l ng m with SPICE suffixes
        │  omwell/converter.py    metres -> micrometres, devices -> fingers, column order search
        │  omwell/layout.py       draws the placement on the canvas (klayout.db)
        ▼
    build/gds/<cell>.gds       generated layout, top cell <cell> (never committed)
    build/cdl/<cell>.cdl       the same circuit as M lines for the kit's LVS reader
    lef/omwell.lef             SITE OmwellSite and a MACRO per cell (committed, generated)

`omwell/canvas.py` is the Omwell canvas, a subclass of flexcell's `StdCellCanvas`: it takes
its rule values from the PDKMaster technology of `c4m-pdk-ihpsg13g2` (plus the isolated-well
rules `nmosi.*`, which that technology lacks) and fixes the double-height frame.
`omwell/checks.py` assembles test rows and runs the kit's `run_drc.py --no_density` and
`run_lvs.py`.

### The canvas (7.56 um, two 3.78 um halves, the upper one mirrored)

| y (um) | what |
|---|---|
| 0 and 7.56 | `VSS` rails (Metal1, 0.30) over the NWell ring stripes that close the p-wells |
| 0.70–1.00 | NMOS source pads; Activ strips carry the source under the bias track |
| 1.11–1.41 | `VPW` track (Metal1, centred on the 0.42 track at 1.26); `VNW` mirrored at 6.30 |
| ≤ 1.87 | NMOS channels (top-aligned, up to 0.62 per half), in the isolated p-well |
| 2.26 | NWell (PMOS well) starts: nmosi.c from the NMOS |
| 3.78 | `VDD` rail over one tall PMOS per gate column (1.12 to 2.42 um) |

Every NMOS finger is folded into both p-well halves (W/2 each); the PMOS is one device
across the middle. nBuLay lies under every cell; the NWell ring is closed at row ends by
`omw_end` (an NWell column over nBuLay; a Metal2 strap there joins the two VSS rails).
`omw_tap` ties both p-well halves to `VPW` through p+ taps (the upper one by a Metal2
jumper) and the NWell to `VNW` through an n+ tap. Site: `OmwellSite`, 0.48 x 7.56; pins
sit on Metal1 tracks (pitch 0.42) and cover a Metal2 track (pitch 0.48).

## Checks (`make test`)

- `tests/unit`: CDL reader and converter (parsing, suffixes, scaling, mapping, ordering,
  errors naming file and line, and a run with the unit scaling dropped, which must fail).
- `tests/cells`: the kit DRC on END|TAP|INV|TAP|END and on three such rows with the middle
  one flipped; the kit LVS (flat, `--combine_devices` since each NMOS finger is drawn as two
  halves) of each cell inside END|TAP|cell|TAP|END against its hand-written CDL, with every
  NMOS body on `VPW`; negative cases that must fail LVS: no tap, and a broken NWell ring
  (the test layout has a substrate tie on VSS, as a chip does, so a leaking p-well shows up
  as `VPW|VSS`).

## Sizes

| cell | size (um) | area (um²) | kit equivalent |
|---|---|---|---|
| omw_inv_1 | 1.44 x 7.56 | 10.89 | sg13g2_inv_1 1.44 x 3.78 = 5.44 (ratio 2.0) |
| omw_tap | 0.96 x 7.56 | 7.26 | — |
| omw_end | 1.44 x 7.56 | 10.89 | — |
