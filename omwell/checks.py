"""Test layouts and the kit's decks: rows, arrays, wrappers, DRC and LVS runs."""
from __future__ import annotations

import os
import re
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as kdb

from . import tool
from .canvas import canvas

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_PYTHON = os.environ.get("KIT_PYTHON", "/opt/eda/bin/python")
# the block's DRC takes under two minutes here, its flat LVS one
DECK_TIMEOUT = 900
DRC = PDK / "libs.tech/klayout/tech/drc/run_drc.py"
LVS = PDK / "libs.tech/klayout/tech/lvs/run_lvs.py"


def _load(layout: kdb.Layout, gds_dir: Path, name: str) -> kdb.Cell:
    cell = layout.cell(name)
    if cell is None:
        layout.read(str(gds_dir / f"{name}.gds"))
        cell = layout.cell(name)
    return cell


def place_row(layout: kdb.Layout, top: kdb.Cell, gds_dir: Path, names: list[str],
              y: int, flipped: bool = False) -> int:
    """Abut cells left to right; a trailing omw_end is mirrored to face the row. Returns width."""
    x = 0
    for k, name in enumerate(names):
        cell = _load(layout, gds_dir, name)
        w = cell.bbox_per_layer(layout.layer(189, 4)).width()
        mirror_x = name.startswith("omw_end") and k == len(names) - 1 and k > 0
        if flipped:
            # MX row: mirror about the row's own bottom edge, placed at y .. y + height
            rot = kdb.Trans.M0
            disp = kdb.Vector(x, y + canvas.height)
        else:
            rot, disp = kdb.Trans.R0, kdb.Vector(x, y)
        trans = kdb.Trans(rot, disp)
        if mirror_x:
            # right end: mirror about the y axis (R180 of the X-mirror)
            trans = kdb.Trans(kdb.Trans.M90 if not flipped else kdb.Trans.R180, disp + kdb.Vector(w, 0))
        top.insert(kdb.CellInstArray(cell.cell_index(), trans))
        x += w
    return x


def make_layout(gds_dir: Path, top_name: str, rows: list[list[str]], out: Path,
                flatten: bool = False) -> Path:
    """Rows stacked bottom to top; every second row is flipped (MX), as a placer does."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(top_name)
    for r, names in enumerate(rows):
        place_row(layout, top, gds_dir, names, r * canvas.height, flipped=bool(r % 2))
    if flatten:
        top.flatten(-1, True)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out


def run_drc(gds: Path, top: str, run_dir: Path) -> dict[str, int]:
    """Kit DRC (run_drc.py --no_density). Returns {rule: count}; empty means clean."""
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [KIT_PYTHON, str(DRC), f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}",
           "--no_density"]
    proc = tool.run(cmd, DECK_TIMEOUT, log=run_dir / "drc.log", retries=1)
    reports = sorted(run_dir.glob("*.lyrdb"))
    if proc.returncode != 0 and not reports:
        raise RuntimeError(f"kit DRC did not run on {gds}: see {run_dir / 'drc.log'}")
    counts: dict[str, int] = {}
    for rep in reports:
        root = ET.parse(rep).getroot()
        for item in root.iter("item"):
            rule = item.findtext("category", "").strip("'")
            counts[rule] = counts.get(rule, 0) + 1
    return counts


def run_lvs(gds: Path, netlist: Path, top: str, run_dir: Path) -> tuple[bool, str]:
    """Kit LVS (flat). Returns (match, log text)."""
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [KIT_PYTHON, str(LVS), f"--layout={gds}", f"--netlist={netlist}", f"--topcell={top}",
           f"--run_dir={run_dir}", "--run_mode=flat", "--combine_devices"]
    proc = tool.run(cmd, DECK_TIMEOUT, log=run_dir / "lvs.log", retries=1)
    log = proc.stdout + proc.stderr
    match = bool(re.search(r"Congratulations! Netlists match", log))
    return match, log


def _substrate_tie(layout: kdb.Layout, top: kdb.Cell) -> None:
    """A p+ substrate tie left of the row, on Metal1 to the bottom VSS rail.

    In a chip the substrate sits at VSS; with this tie a leak of any p-well into
    the substrate shorts VPW to VSS, so the kit's LVS can see broken isolation.
    """
    x1 = -canvas.NMOSI_B_NBL_ENC_ACTIV * 1000  # well clear of nBuLay (NBL.f) and NWell
    x1 = int(x1)
    act = kdb.Box(x1 - 300, canvas.nsrc_act_bottom, x1, canvas.nsrc_act_bottom + 440)
    top.shapes(layout.layer(1, 0)).insert(act)
    top.shapes(layout.layer(14, 0)).insert(act.enlarged(30, 30))
    cx, cy = act.center().x, act.center().y
    top.shapes(layout.layer(6, 0)).insert(kdb.Box(cx - 80, cy - 80, cx + 80, cy + 80))
    top.shapes(layout.layer(8, 0)).insert(kdb.Box(cx - 80, 0, cx + 80, cy + 130))
    top.shapes(layout.layer(8, 0)).insert(kdb.Box(cx - 80, -canvas.rail_half, 0, canvas.rail_half))


def lvs_wrapper(gds_dir: Path, cell: str, out: Path, names: list[str] | None = None) -> Path:
    """END | TAP | cell | TAP | END, flattened, with the cell's own name as top.

    A lone cell's p-wells are open at its left and right edges; the end cells close
    them and the taps tie them, so the kit's LVS sees each NMOS body on VPW.
    """
    names = names or ["omw_end", "omw_tap", cell, "omw_tap", "omw_end"]
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(f"{cell}__wrap")
    place_row(layout, top, gds_dir, names, 0)
    _substrate_tie(layout, top)
    top.flatten(-1, True)
    for c in list(layout.each_cell()):
        if c.cell_index() != top.cell_index():
            layout.delete_cell(c.cell_index())
    top.name = cell
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out


POWER_NETS = ("VDD", "VSS", "VPW", "VNW")
FRAME = ("omw_tap", "omw_end")
TAP_PITCH = 15000  # nm between taps: LU.a/LU.b allow 20 um from any Activ to a tap


def pair_walk(cells: list[str]) -> list[str]:
    """A sequence in which every two cells stand side by side at least once (and each
    cell beside itself): an Euler circuit of the complete graph with loops, after
    doubling a perfect matching when the number of cells is even."""
    n = len(cells)
    edges: dict[int, list[int]] = {i: [] for i in range(n)}
    for i in range(n):
        for j in range(i, n):
            edges[i].append(j)
            if j != i:
                edges[j].append(i)
    if n % 2 == 0:  # every degree odd: add a matching
        for i in range(0, n, 2):
            edges[i].append(i + 1)
            edges[i + 1].append(i)
    for i in edges:
        edges[i].sort(reverse=True)
    stack, walk = [0], []
    while stack:  # Hierholzer
        v = stack[-1]
        if edges[v]:
            u = edges[v].pop()
            if u != v:
                edges[u].remove(v)
            else:
                pass  # a loop: once is enough
            stack.append(u)
        else:
            walk.append(stack.pop())
    return [cells[i] for i in walk[::-1]]


def array_rows(cells: list[str], widths: dict[str, int], row_width: int = 60000) -> list[list[str]]:
    """Rows holding the pair walk: every two cells abut left to right somewhere, and the
    rows alternate flipped, so cells meet cells above and below. A tap goes in at least
    every TAP_PITCH, with the cell before it repeated after it so that no pair is lost;
    a row that ends repeats its last cell at the start of the next. At least three rows."""
    walk = pair_walk(cells)
    rows, row, run, width = [], ["omw_end", "omw_tap"], 0, 0
    for k, name in enumerate(walk):
        if run + widths[name] > TAP_PITCH and k:
            row.append("omw_tap")
            if width > row_width:
                rows.append(row + ["omw_end"])
                row, width = ["omw_end", "omw_tap"], 0
            row.append(walk[k - 1])
            run, width = widths[walk[k - 1]], width + widths[walk[k - 1]]
        row.append(name)
        run += widths[name]
        width += widths[name]
    rows.append(row + ["omw_tap", "omw_end"])
    while len(rows) < 3:
        rows.append(list(rows[len(rows) % len(rows)]))
    return rows


def array_layout(gds_dir: Path, rows: list[list[str]], out: Path, top_name: str = "omw_array") -> Path:
    """The abutment array, flat, with only the power and bias labels kept (the signal
    pins are inner nets here) and the substrate tie on VSS."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(top_name)
    for r, names in enumerate(rows):
        place_row(layout, top, gds_dir, names, r * canvas.height, flipped=bool(r % 2))
    _substrate_tie(layout, top)
    _power_spine(layout, top, len(rows))
    top.flatten(-1, True)
    for c in list(layout.each_cell()):
        if c.cell_index() != top.cell_index():
            layout.delete_cell(c.cell_index())
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        for shape in list(shapes.each(kdb.Shapes.STexts)):
            if shape.text_string not in POWER_NETS:
                shapes.erase(shape)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out


def _power_spine(layout: kdb.Layout, top: kdb.Cell, rows: int) -> None:
    """What a block's power grid does for its rows: Metal2 spines left of the array join
    each row's VDD rail, VPW track and VNW track (VSS rails already meet at row edges)."""
    h, t0, t1 = canvas.height, *canvas.bias_track
    r = canvas.rail_half
    m1, via, m2 = layout.layer(8, 0), layout.layer(19, 0), layout.layer(10, 0)
    spans = {"VDD": lambda y0: (y0 + canvas.mid - r, y0 + canvas.mid + r),
             "VPW": lambda y0: (y0 + t0, y0 + t1), "VNW": lambda y0: (y0 + h - t1, y0 + h - t0)}
    for k, (net, span) in enumerate(spans.items()):
        x = -4000 - 700 * k
        ys = []
        for row in range(rows):
            y0 = row * h
            lo, hi = span(y0)
            if row % 2:  # a flipped row mirrors its shapes about its own middle
                lo, hi = 2 * y0 + h - hi, 2 * y0 + h - lo
            top.shapes(m1).insert(kdb.Box(x - 150, lo, 0, hi))
            yc = (lo + hi) // 2
            top.shapes(via).insert(kdb.Box(x - 95, yc - 95, x + 95, yc + 95))
            ys.append(yc)
        top.shapes(m2).insert(kdb.Box(x - 150, min(ys) - 150, x + 150, max(ys) + 150))


def array_netlist(netlist_dir: Path, rows: list[list[str]], out: Path, top_name: str = "omw_array") -> Path:
    """The schematic of the array: every cell's hand-written CDL (as M lines) and a top
    circuit that instantiates them, with a net of its own for each signal pin."""
    names = sorted({n for row in rows for n in row})
    parts = [(netlist_dir / f"{n}.cdl").read_text() for n in names]
    ports = {}
    for text in parts:
        head = text.splitlines()[0].split()
        ports[head[1]] = head[2:]
    lines = [f".SUBCKT {top_name} {' '.join(POWER_NETS)}"]
    k = 0
    for row in rows:
        for name in row:
            k += 1
            nets = [p if p in POWER_NETS else f"i{k}_{p}" for p in ports[name]]
            lines.append(f"X{k} {' '.join(nets)} {name}")
    lines.append(".ENDS")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(parts + lines) + "\n")
    return out


def kit_twins(gds_dir: Path, cells: list[str], kit_gds: Path) -> list[tuple[str, str]]:
    """(Omwell cell, kit cell) pairs whose Activ, GatPoly and Metal1 are equal (XOR empty)."""
    layers = [(1, 0), (5, 0), (8, 0)]
    kit = kdb.Layout()
    kit.read(str(kit_gds))

    def regions(layout: kdb.Layout, cell: kdb.Cell) -> list[kdb.Region]:
        out = []
        for ln, dt in layers:
            index = layout.find_layer(ln, dt)
            r = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))
            out.append(r.merged())
        return out

    kit_regions = {c.name: regions(kit, c) for c in kit.each_cell()}
    twins = []
    for name in cells:
        lay = kdb.Layout()
        lay.read(str(gds_dir / f"{name}.gds"))
        ours = regions(lay, lay.cell(name))
        for kit_name, theirs in kit_regions.items():
            if all((a ^ b).is_empty() for a, b in zip(ours, theirs)):
                twins.append((name, kit_name))
    return twins


def _lef_shapes(lef_text: str) -> list[tuple[str, str | None, str, kdb.Box]]:
    """(macro, pin or None for an OBS, layer, rect) of every PIN PORT and OBS rect."""
    out, macro, pin, layer, section = [], None, None, None, None
    for raw in lef_text.splitlines():
        words = raw.split()
        if not words:
            continue
        if words[0] == "MACRO":
            macro = words[1]
        elif words[0] == "PIN":
            pin = words[1]
        elif words[0] in ("PORT", "OBS"):
            section = words[0]
        elif words[0] == "END" and section and len(words) == 1:
            section = None
        elif words[0] == "LAYER" and section:
            layer = words[1]
        elif words[0] == "RECT" and section:
            x0, y0, x1, y1 = (int(round(float(v) * 1000)) for v in words[1:5])
            out.append((macro, pin if section == "PORT" else None, layer, kdb.Box(x0, y0, x1, y1)))
    return out


def lef_pins(lef_text: str) -> list[tuple[str, str, str, kdb.Box]]:
    """(macro, pin, layer, rect) of every pin shape in a LEF text."""
    return [shape for shape in _lef_shapes(lef_text) if shape[1] is not None]


def lef_obstructions(lef_text: str) -> list[tuple[str, str, kdb.Box]]:
    """(macro, layer, rect) of every OBS shape in a LEF text."""
    return [(m, layer, r) for m, pin, layer, r in _lef_shapes(lef_text) if pin is None]


def lef_pin_faults(lef_text: str, gds_dir: Path) -> list[str]:
    """Every LEF pin rectangle must lie inside one layout shape of its layer that carries
    the pin's label: the pin is where the cell's own net is."""
    layer_numbers = {"Metal1": ((8, 0), (8, 25)), "Metal2": ((10, 0), (10, 25))}
    faults = []
    cache: dict = {}
    for macro, pin, layer, rect in lef_pins(lef_text):
        if macro not in cache:
            lay = kdb.Layout()
            lay.read(str(gds_dir / f"{macro}.gds"))
            cache[macro] = lay
        lay = cache[macro]
        cell = lay.cell(macro)
        (draw, text) = layer_numbers[layer]
        polys = kdb.Region(cell.begin_shapes_rec(lay.layer(*draw))).merged()
        labels = [(s.text_string, s.text_pos) for s in cell.shapes(lay.layer(*text)).each(kdb.Shapes.STexts)]
        home = [p for p in polys.each() if kdb.Region(p).covering(kdb.Region(rect)).count() == 1
                or (kdb.Region(rect) - kdb.Region(p)).is_empty()]
        if not home:
            faults.append(f"{macro} pin {pin}: {layer} rect {rect} lies on no {layer} shape")
            continue
        nets = {t for t, pos in labels if home[0].inside(kdb.Point(pos.x, pos.y))}
        if pin not in nets:
            faults.append(f"{macro} pin {pin}: {layer} rect {rect} lies on a shape of "
                          f"{', '.join(sorted(nets)) or 'no labelled net'}")
    return faults


def via_lands(rects: list[kdb.Box], metal2: kdb.Region) -> bool:
    """True if a Via1's Metal2 pad fits on a Metal2 track inside one of the Metal1 rects,
    at the Metal2 space from the given Metal2 (other nets')."""
    pitch = int(round(canvas.M2_PITCH * 1000))
    pad_w, pad_h = canvas.m2_width, canvas.via1 + 2 * canvas.via1_m2_enc
    grown = metal2.sized(canvas.m2_space - 1)
    for rect in rects:
        x = -(-(rect.left + pad_w // 2) // pitch) * pitch  # first track inside
        for xt in range(x, rect.right - pad_w // 2 + 1, pitch):
            for y in range(rect.bottom, rect.top - pad_h + 1, 10):
                pad = kdb.Box(xt - pad_w // 2, y, xt + pad_w // 2, y + pad_h)
                if grown.interacting(kdb.Region(pad)).is_empty():
                    return True
    return False


def pin_access_faults(lef_text: str) -> list[str]:
    """A block router reaches a Metal1-only pin with a Via1 from Metal2: some Metal1 rect of
    the pin must hold a Via1's Metal2 pad on a Metal2 track, clear of every other net's
    Metal2 (the OBS and the other pins)."""
    pins = lef_pins(lef_text)
    metal2: dict = {}
    for macro, pin, layer, rect in pins:
        if layer == "Metal2":
            metal2.setdefault(macro, []).append((pin, rect))
    for macro, layer, rect in lef_obstructions(lef_text):
        if layer == "Metal2":
            metal2.setdefault(macro, []).append((None, rect))
    faults = []
    signal = {(m, p) for m, p, _, _ in pins if p not in POWER_NETS}
    for macro, pin in sorted(signal):
        if any(m == macro and p == pin and lay == "Metal2" for m, p, lay, _ in pins):
            continue  # the pin is on Metal2 already
        rects = [r for m, p, lay, r in pins if (m, p) == (macro, pin) and lay == "Metal1"]
        others = kdb.Region([r for p, r in metal2.get(macro, []) if p != pin])
        if not via_lands(rects, others):
            faults.append(f"{macro} pin {pin}: no Via1 landing on its Metal1 free of other "
                          "nets' Metal2")
    return faults
