"""Test layouts and the kit's decks: rows, arrays, wrappers, DRC and LVS runs."""
from __future__ import annotations

import fcntl
import json
import os
import re
import shutil
import xml.etree.ElementTree as ET
from pathlib import Path
from typing import Callable

import klayout.db as kdb

from . import tool
from .canvas import canvas

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_PYTHON = os.environ.get("KIT_PYTHON", "/opt/eda/bin/python")
DRC = PDK / "libs.tech/klayout/tech/drc/run_drc.py"
LVS = PDK / "libs.tech/klayout/tech/lvs/run_lvs.py"


def gds_options() -> kdb.SaveLayoutOptions:
    """GDS without time stamps (KLayout writes the time of writing into every library and
    cell header by default): the same layout gives the same bytes whenever it is written."""
    options = kdb.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    return options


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


def place_rows(layout: kdb.Layout, top: kdb.Cell, gds_dir: Path, rows: list[list[str]]) -> None:
    """Rows stacked bottom to top; every second row is flipped (MX), as a placer does."""
    for r, names in enumerate(rows):
        place_row(layout, top, gds_dir, names, r * canvas.height, flipped=bool(r % 2))


def make_layout(gds_dir: Path, top_name: str, rows: list[list[str]], out: Path,
                flatten: bool = False) -> Path:
    """Rows stacked bottom to top; every second row is flipped (MX), as a placer does."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(top_name)
    place_rows(layout, top, gds_dir, rows)
    if flatten:
        top.flatten(-1, True)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out), gds_options())
    return out


def run_drc(gds: Path, top: str, run_dir: Path) -> dict[str, int]:
    """Kit DRC (run_drc.py --no_density). Returns {rule: count}; empty means clean: a report
    of this run that lists the deck's rules and no marker. No report, a report without rules,
    or a failed run whose report has no marker (run_drc.py exits 1 on markers) is an error."""
    run_dir.mkdir(parents=True, exist_ok=True)
    for stale in run_dir.glob("*.lyrdb"):  # only this run's reports count
        stale.unlink()
    cmd = [KIT_PYTHON, str(DRC), f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}",
           "--no_density"]
    from . import bounds  # here: the build imports this module, and a hang guard is no input of it
    proc = tool.run(cmd, bounds.KIT_DECK_HANG_S, log=run_dir / "drc.log")
    log = run_dir / "drc.log"
    reports = sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        raise RuntimeError(f"kit DRC on {gds} wrote no report (.lyrdb) in {run_dir} "
                           f"(exit {proc.returncode}): see {log}")
    counts: dict[str, int] = {}
    for rep in reports:
        root = ET.parse(rep).getroot()
        if root.find("categories/category") is None:
            raise RuntimeError(f"kit DRC report {rep} lists no rule (the deck checked nothing): see {log}")
        for item in root.iter("item"):
            rule = item.findtext("category", "").strip("'")
            counts[rule] = counts.get(rule, 0) + 1
    if proc.returncode != 0 and not counts:
        raise RuntimeError(f"kit DRC on {gds} failed (exit {proc.returncode}) with no marker in its "
                           f"report: see {log}")
    return counts


def run_lvs(gds: Path, netlist: Path, top: str, run_dir: Path, run_mode: str = "flat") -> tuple[bool, str]:
    """Kit LVS (flat, or deep: a circuit per cell). Returns (match, log text)."""
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [KIT_PYTHON, str(LVS), f"--layout={gds}", f"--netlist={netlist}", f"--topcell={top}",
           f"--run_dir={run_dir}", f"--run_mode={run_mode}", "--combine_devices"]
    from . import bounds  # here: the build imports this module, and a hang guard is no input of it
    proc = tool.run(cmd, bounds.KIT_DECK_HANG_S, log=run_dir / "lvs.log")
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
    layout = wrapper_layout(gds_dir, cell, names)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out), gds_options())
    return out


def wrapper_layout(gds_dir: Path, cell: str, names: list[str] | None = None) -> kdb.Layout:
    """The layout lvs_wrapper writes: one flat cell named after the cell."""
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
    return layout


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
    layout.write(str(out), gds_options())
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
    """(Omwell cell, kit cell) pairs whose Activ, GatPoly and Metal1 are equal (XOR empty).
    No cell to compare, no kit cell, or a cell with none of the three layers is an error."""
    layers = [(1, 0), (5, 0), (8, 0)]
    if not cells:
        raise ValueError("kit_twins: no Omwell cell to compare")
    kit = kdb.Layout()
    kit.read(str(kit_gds))
    if not kit.cells():
        raise ValueError(f"kit_twins: no cell in {kit_gds}")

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
        if all(r.is_empty() for r in ours):
            raise ValueError(f"kit_twins: {name} has no Activ, GatPoly or Metal1 in {gds_dir / f'{name}.gds'}")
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
    pins = lef_pins(lef_text)
    if not pins:
        raise ValueError("lef_pin_faults: no pin shape (PIN ... PORT ... RECT) in the LEF text")
    # a macro whose pins are not read has nothing checked: a fault, not a pass
    faults = [f"{m}: no pin shape in the LEF" for m in re.findall(r"^\s*MACRO\s+(\S+)", lef_text, re.M)
              if not any(p[0] == m for p in pins)]
    cache: dict = {}
    for macro, pin, layer, rect in pins:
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
    if not pins:
        raise ValueError("pin_access_faults: no pin shape (PIN ... PORT ... RECT) in the LEF text")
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


# ----------------------------------------------------------------------------- batches
# Most of a kit deck's 11-19 s per run is its start: the tests put every item (a cell's test
# row, an array, a damaged copy) into one layout, each item a cell of its own, out of the
# deck's reach from the others, run the deck once and map its results back to the items.

DRC_BATCH = "omw_drc_batch"
LVS_BATCH = "omw_lvs_batch"
# ihp-sg13g2.drc tiles some tables (en_tiles) above 1 mm2; a batch stays below, so the deck
# runs on it as it runs on one item
DRC_UNTILED_AREA = 1_000_000 * 1000 * 1000  # nm2


def item_gap() -> int:
    """nm between two items' boxes: out of reach of every rule between layers the items draw.

    The farthest of those is latch-up's: LU.b grows every pSD-PWell tie by LU_b (20 um) and takes
    any N+Activ it reaches as tied, LU.a (sg13g2_maximal) grows the n-ties inside their NWell by
    20 um; a neighbour's tap nearer than that would pass an item that has none (at 2 um, an
    END|INV|END beside a tapped row lost its LU.b and both gained NBL.c). Rules reaching farther
    (LBE.c/LBE.d 100/150 um, pads and pillars to Activ 25-50 um, the seal ring) need LBE,
    Passiv, pad or EdgeSeal shapes, which no item has. 5 um more cover LU.b's growth in 40
    octagonal steps, each rounded to the grid."""
    rules = json.loads((DRC.parent / "rule_decks" / "sg13g2_tech_default.json").read_text())["drc_rules"]
    # ihp-sg13g2.drc merges the tech JSON under this one: its values win
    reach = max(float(rules["LU_a"]), float(rules["LU_b"]))
    return int(round(reach * 1000)) + 5000


def pack(top: kdb.Cell, items: dict[str, kdb.Cell], gap: int) -> dict[str, kdb.Box]:
    """Places the item cells in shelves about as wide as the whole is high, every two items'
    boxes at least `gap` apart. Returns each item's box in the top cell."""
    boxes = {name: cell.bbox() for name, cell in items.items()}
    area = sum((b.width() + gap) * (b.height() + gap) for b in boxes.values())
    shelf_width = max(int(area ** 0.5), *(b.width() for b in boxes.values()))
    placed, x, y, shelf_height = {}, 0, 0, 0
    for name, box in boxes.items():
        if x and x + box.width() > shelf_width:
            x, y, shelf_height = 0, y + shelf_height + gap, 0
        move = kdb.Vector(x - box.left, y - box.bottom)
        top.insert(kdb.CellInstArray(items[name].cell_index(), kdb.Trans(move)))
        placed[name] = box.moved(move)
        x += box.width() + gap
        shelf_height = max(shelf_height, box.height())
    return placed


def once_per_session(run_dir: Path, session: str, run: Callable[[], dict]) -> dict:
    """run() once per test session (pytest-xdist's testrun_uid), its result kept in
    run_dir/results.json: the first worker to ask runs it under a lock, the others wait and read.
    A run that raised is kept as its error, so that every item's test fails with it (not
    each starting the deck again)."""
    run_dir.mkdir(parents=True, exist_ok=True)
    with open(run_dir / "batch.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        kept = run_dir / "results.json"
        if kept.exists():
            data = json.loads(kept.read_text())
            if data.get("session") == session:
                if "error" in data:
                    raise RuntimeError(data["error"])
                return data
        try:
            data = run()
        except Exception as failure:  # noqa: BLE001 - kept for the other items, then raised
            kept.write_text(json.dumps({"session": session, "error": f"{type(failure).__name__}: {failure}"}))
            raise
        data["session"] = session
        kept.write_text(json.dumps(data, indent=1))
        return data


def row_widths(gds_dir: Path, cells: list[str]) -> dict[str, int]:
    """Each cell's width (its prBoundary), for array_rows."""
    widths = {}
    for c in cells:
        lay = kdb.Layout()
        lay.read(str(gds_dir / f"{c}.gds"))
        widths[c] = lay.top_cell().bbox_per_layer(lay.layer(189, 4)).width()
    return widths


# --- damages: each must be caught by the check meant for it (tests/cells/test_damage.py)

def metal1_squeeze(layout: kdb.Layout, top: kdb.Cell) -> None:
    """A Metal1 bar 0.10 um below the VPW track of the first row (M1.b asks 0.18)."""
    t0 = 1110
    top.shapes(layout.layer(8, 0)).insert(kdb.Box(2600, t0 - 100 - 160, 3200, t0 - 100))


def drop_poly_contacts(layout: kdb.Layout, top: kdb.Cell) -> None:
    """Every Cont on GatPoly removed: the gates float."""
    poly = kdb.Region(top.shapes(layout.layer(5, 0)))
    cont = top.shapes(layout.layer(6, 0))
    keep = kdb.Region(cont) - kdb.Region(cont).interacting(poly)
    cont.clear()
    cont.insert(keep)


def swap_a1_b1(layout: kdb.Layout, top: kdb.Cell) -> None:
    """The labels A1 and B1 exchanged (the AOI21 is not symmetric in them)."""
    texts = top.shapes(layout.layer(8, 25))
    for shape in list(texts.each(kdb.Shapes.STexts)):
        name = {"A1": "B1", "B1": "A1"}.get(shape.text_string)
        if name:
            shape.text_string = name


def cut_inner_node(layout: kdb.Layout, top: kdb.Cell) -> None:
    """The Metal1 of every unlabelled signal net removed (buf_1: net1, the first inverter's output)."""
    metal1 = kdb.Region(top.shapes(layout.layer(8, 0))).merged()
    labels = [s.text_pos for s in top.shapes(layout.layer(8, 25)).each(kdb.Shapes.STexts)]
    unlabelled = [p for p in metal1.each()
                  if not any(p.inside(kdb.Point(t.x, t.y)) for t in labels)
                  and p.bbox().height() > 1000]  # signal wiring, not a source stub
    if not unlabelled:
        raise ValueError("no inner-node Metal1 to cut")
    shapes = top.shapes(layout.layer(8, 0))
    rest = metal1 - kdb.Region(unlabelled)
    shapes.clear()
    shapes.insert(rest)


def nwell_ring_gap(layout: kdb.Layout, top: kdb.Cell) -> None:
    """A gap in the left end cell's NWell column: the p-well meets the substrate."""
    nwell = top.shapes(layout.layer(31, 0))
    region = kdb.Region(nwell) - kdb.Region(kdb.Box(-10000, 500, 1300, 2100))
    nwell.clear()
    nwell.insert(region)


def nwell_gap_at_edge(layout: kdb.Layout, top: kdb.Cell) -> None:
    """A gap in the right end cell's NWell column, where the column is the item's edge: the
    p-well opens past the item, onto the substrate that surrounds it in a batch (and in a
    chip) but not in a flat run of the item alone."""
    right = top.bbox().right
    nwell = top.shapes(layout.layer(31, 0))
    region = kdb.Region(nwell) - kdb.Region(kdb.Box(right - 1300, 500, right + 10000, 2100))
    nwell.clear()
    nwell.insert(region)


# --- DRC

def drc_items(cells: list[str], widths: dict[str, int]) -> dict[str, tuple[list[list[str]], Callable | None]]:
    """name: (rows, damage) of every DRC item of tests/cells."""
    row_cells = [c for c in cells if c not in FRAME]
    inv = ["omw_end", "omw_tap", "omw_inv_1", "omw_tap", "omw_end"]
    items: dict[str, tuple[list[list[str]], Callable | None]] = {}
    for cell in row_cells:  # END | TAP | cell | TAP | END, the same row flipped above it
        row = ["omw_end", "omw_tap", cell, "omw_tap", "omw_end"]
        items[f"row_{cell}"] = ([row, row], None)
    items["test_array"] = ([inv] * 3, None)  # the foundation array
    items["omw_array"] = (array_rows(row_cells, widths), None)  # every two row cells side by side
    items["damaged_row"] = ([inv], metal1_squeeze)
    return items


def drc_batch_layout(gds_dir: Path, items: dict, out: Path) -> tuple[kdb.Layout, dict[str, kdb.Box]]:
    """The DRC items in one layout, each a cell of rows of placed (not flattened) cells, as
    make_layout makes them. Returns the layout and each item's box."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(DRC_BATCH)
    cells = {}
    for name, (rows, damage) in items.items():
        cells[name] = layout.create_cell(name)
        place_rows(layout, cells[name], gds_dir, rows)
        if damage:
            damage(layout, cells[name])
    boxes = pack(top, cells, item_gap())
    if top.bbox().area() >= DRC_UNTILED_AREA:
        raise ValueError(f"the DRC batch is {top.bbox()}: 1 mm2 or more, where the deck tiles")
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out), gds_options())
    return layout, boxes


_POINT = re.compile(r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?),(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)")


def placements(layout: kdb.Layout, cell: kdb.Cell, top: kdb.Cell) -> list[kdb.ICplxTrans]:
    """Every placement of cell in top (through every instance and array element)."""
    if cell.cell_index() == top.cell_index():
        return [kdb.ICplxTrans()]
    found = []
    for parent in cell.each_parent_inst():
        above = placements(layout, layout.cell(parent.parent_cell_index()), top)
        for trans in parent.child_inst().cell_inst.each_cplx_trans():
            found += [a * trans for a in above]
    return found


def drc_markers(reports: list[Path], layout: kdb.Layout, top: kdb.Cell) -> list[tuple[str, kdb.Box | None]]:
    """(rule, box in top) of every marker in the kit's reports, once for every placement of the
    cell it is in: a deep run reports a marker inside a cell once for all its instances (and
    names one of them as an example), so the placements come from the layout. A variant
    ("omw_inv_2:m0") holds the placements of its orientation. A marker without geometry, or
    in a cell not placed in top, comes with None."""
    found = []
    for rep in reports:
        for item in ET.parse(rep).getroot().iter("item"):
            rule = item.findtext("category", "").strip("'")
            name, _, variant = item.findtext("cell", "").partition(":")
            points = [kdb.Point(round(float(x) / layout.dbu), round(float(y) / layout.dbu))
                      for value in item.iter("value") for x, y in _POINT.findall(value.text or "")]
            cell = layout.cell(name)
            paths = placements(layout, cell, top) if cell and points else []
            if variant and variant != "org":  # run_drc.py's merge names a cell that has variants "<cell>:org"
                paths = [p for p in paths if p.to_s().split()[:len(variant.split())] == variant.split()]
            if not paths:
                found.append((rule, None))
            for path in paths:
                box = kdb.Box()
                for point in points:
                    box += path * point
                found.append((rule, box))
    return found


def run_drc_batch(gds_dir: Path, cells: list[str], run_dir: Path) -> dict:
    """The kit DRC once on every DRC item. Returns {"items": {item: {rule: count}},
    "outside": [[rule, where], ...]} (markers in no item's box)."""
    items = drc_items(cells, row_widths(gds_dir, [c for c in cells if c not in FRAME]))
    gds = run_dir / f"{DRC_BATCH}.gds"
    layout, boxes = drc_batch_layout(gds_dir, items, gds)
    shutil.rmtree(run_dir / "drc", ignore_errors=True)  # no report of an earlier run counts
    run_drc(gds, DRC_BATCH, run_dir / "drc")
    faults: dict[str, dict[str, int]] = {name: {} for name in items}
    outside = []
    reports = sorted((run_dir / "drc").glob("*.lyrdb"))
    for rule, box in drc_markers(reports, layout, layout.cell(DRC_BATCH)):
        owners = [name for name, b in boxes.items() if box is not None and b.touches(box)]
        for name in owners:
            faults[name][rule] = faults[name].get(rule, 0) + 1
        if not owners:
            outside.append([rule, str(box)])
    return {"items": faults, "outside": outside,
            "boxes": {name: str(b) for name, b in boxes.items()}}


def drc_batch(gds_dir: Path, cells: list[str], run_dir: Path, session: str) -> dict:
    """run_drc_batch once per test session."""
    return once_per_session(run_dir, session, lambda: run_drc_batch(gds_dir, cells, run_dir))


# --- LVS

INV_ROW = ["omw_end", "omw_tap", "omw_inv_1", "omw_tap", "omw_end"]


def lvs_items(cells: list[str]) -> dict[str, tuple[str, list[str] | None, Callable | None]]:
    """name: (cell judged against its CDL, the row around it or None for END|TAP|cell|TAP|END,
    damage) of every per-cell LVS item of tests/cells; each name is a circuit of its own."""
    deviceless = [c for c in cells if c in FRAME or c.startswith("omw_fill_")]
    items: dict[str, tuple[str, list[str] | None, Callable | None]] = {
        c: (c, None, None) for c in cells if c not in deviceless}
    for c in deviceless:  # beside an inverter, which must still match
        items[f"omw_inv_1__beside_{c}"] = ("omw_inv_1", ["omw_end", "omw_tap", c, "omw_inv_1", "omw_tap", "omw_end"], None)
    items["omw_inv_1__one_tap"] = ("omw_inv_1", ["omw_end", "omw_tap", "omw_inv_1", "omw_end"], None)
    # must fail
    items["omw_inv_1__no_tap"] = ("omw_inv_1", ["omw_end", "omw_inv_1", "omw_end"], None)
    items["omw_inv_1__broken_ring"] = ("omw_inv_1", None, nwell_ring_gap)
    items["omw_inv_1__no_gate_contact"] = ("omw_inv_1", None, drop_poly_contacts)
    items["omw_aoi21_1__swapped_inputs"] = ("omw_aoi21_1", None, swap_a1_b1)
    items["omw_buf_1__cut_inner_node"] = ("omw_buf_1", None, cut_inner_node)
    items["omw_inv_1__ring_open_at_edge"] = ("omw_inv_1", None, nwell_gap_at_edge)
    return items


def _subckt_ports(cdl_text: str) -> tuple[str, list[str]]:
    head = next(line for line in cdl_text.splitlines() if line.upper().startswith(".SUBCKT"))
    return head.split()[1], head.split()[2:]


def lvs_batch_inputs(gds_dir: Path, netlist_dir: Path, items: dict, gds: Path, netlist: Path) -> dict[str, kdb.Box]:
    """The LVS items in one layout, each the flat wrapper of lvs_wrapper (damaged where asked)
    as a cell named after the item, and the schematic: each item's CDL under the item's name,
    and a top circuit placing them all, their VSS on one net (every item's substrate tie puts
    its VSS on the one substrate)."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(LVS_BATCH)
    cells, parts = {}, []
    lines = [f".SUBCKT {LVS_BATCH}"]
    for k, (name, (cell, names, damage)) in enumerate(items.items()):
        wrapper = wrapper_layout(gds_dir, cell, names)
        if damage:
            damage(wrapper, wrapper.top_cell())
        cells[name] = layout.create_cell(name)
        cells[name].copy_tree(wrapper.top_cell())
        text = (netlist_dir / f"{cell}.cdl").read_text()
        subckt, ports = _subckt_ports(text)
        parts.append(re.sub(rf"(?im)^(\.SUBCKT\s+){re.escape(subckt)}(?=\s)", rf"\g<1>{name}", text, count=1))
        nets = [p if p == "VSS" else f"{name}.{p}" for p in ports]
        lines.append(f"X{k} {' '.join(nets)} {name}")
    lines.append(".ENDS")
    boxes = pack(top, cells, item_gap())
    for name, cell in cells.items():
        _ports_at_top(layout, top, cell, boxes[name].p1 - cell.bbox().p1, name)
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds), gds_options())
    netlist.write_text("\n".join(parts + lines) + "\n")
    return boxes


def _ports_at_top(layout: kdb.Layout, top: kdb.Cell, item: kdb.Cell, move: kdb.Vector, name: str) -> None:
    """Every label of the item (the kit's x/25 label layers) once more in the top cell, on the
    item's shape, as "<item>.<label>" ("VSS": the one substrate).

    In a deep run a cell's net is a pin of its circuit only if something above connects to
    it; these labels make every labelled net a pin, as the item's ports are when it is the top
    cell of a flat run. A label only names the shape under it: nothing is joined."""
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != 25:
            continue
        for shape in item.shapes(index).each(kdb.Shapes.STexts):
            text = shape.text.moved(move)
            text.string = "VSS" if shape.text_string == "VSS" else f"{name}.{shape.text_string}"
            top.shapes(index).insert(text)


def _status_name(status) -> str:
    return next((n for n in ("Match", "MatchWithWarning", "Mismatch", "NoMatch", "Skipped", "None_")
                 if status == getattr(kdb.NetlistCrossReference, n)), str(status))


def _name(obj) -> str:
    if obj is None:
        return "-"
    return obj.expanded_name() if hasattr(obj, "expanded_name") else (obj.name() or "-")


def lvs_verdicts(lvsdb: Path, items: list[str]) -> dict:
    """Each item's verdict out of the LVS database of a deep run: {"items": {item: {"status",
    "faults", "nmos_bulks"}}, "outside": [...]} (circuits of no item that do not match).

    An item matches as a flat run of its wrapper does: its circuit pair matches (Match or
    MatchWithWarning, as the kit's compare passes), and the kit's strict port rule
    (flag_missing_ports, which the deck applies to its top circuit) holds for it; and none of its
    nets is joined to another of its nets or to another item's outside it, but every item's VSS
    to the one substrate."""
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref, layout = lvs.xref(), lvs.netlist()
    pairs = {}
    for pair in xref.each_circuit_pair():
        name = pair.first().name if pair.first() else pair.second().name
        pairs[name.casefold()] = pair
    verdicts, wanted = {}, {i.casefold() for i in items}
    for item in items:
        pair = pairs.get(item.casefold())
        if pair is None or pair.first() is None or pair.second() is None:
            verdicts[item] = {"status": "absent", "faults": [f"no circuit {item} on both sides"], "nmos_bulks": []}
            continue
        status = _status_name(pair.status())
        faults = [] if status in ("Match", "MatchWithWarning") else [f"circuit {status}"]
        for kind, each in (("pin", xref.each_pin_pair), ("net", xref.each_net_pair),
                           ("device", xref.each_device_pair)):
            for p in each(pair):
                if _status_name(p.status()) not in ("Match", "MatchWithWarning"):
                    faults.append(f"{kind} {_name(p.first())} (layout) / {_name(p.second())} (schematic): "
                                  f"{_status_name(p.status())}")
        if not lvs.flag_missing_ports(pair.first()):
            named = [f"port {_name(p.second())} is net {_name(p.first())} in the layout"
                     for p in xref.each_net_pair(pair)
                     if p.first() and p.second() and p.second().pin_count()
                     and p.first().name.casefold() != p.second().name.casefold()]
            faults += named or ["a port mismatch (flag_missing_ports)"]
        circuit = layout.circuit_by_name(pair.first().name)  # the xref's is const: no terminal nets
        bulks = [_name(d.net_for_terminal(d.device_class().terminal_id("B")))
                 for d in circuit.each_device() if "nmos" in d.device_class().name]
        verdicts[item] = {"status": status, "faults": faults, "nmos_bulks": bulks}
    outside = [f"{_name(p.first())} / {_name(p.second())}: {_status_name(p.status())}"
               for name, p in pairs.items()
               if name not in wanted and name != LVS_BATCH.casefold()
               and _status_name(p.status()) not in ("Match", "MatchWithWarning", "Skipped")]
    top = layout.circuit_by_name(LVS_BATCH)
    outside += [f"circuit {c.name} (layout) is no item" for c in layout.each_circuit()
                if c.name.casefold() not in wanted and c.name != LVS_BATCH]
    loose = sum(1 for _ in top.each_device())
    if loose:
        outside.append(f"{loose} devices in the top cell, in no item")
    for circuit, fault in _joined_outside(top):
        if circuit in verdicts:
            verdicts[circuit]["faults"].append(fault)
        else:
            outside.append(f"{circuit}: {fault}")
    return {"items": verdicts, "outside": outside}


def _joined_outside(top: kdb.Circuit) -> list[tuple[str, str]]:
    """(item, fault) for every item net that the batch's top level joins to another net: a top
    net may reach one net of one item, or the VSS of many (the substrate they all stand on)."""
    faults = []
    for net in top.each_net():
        pins = []
        for ref in net.each_subcircuit_pin():
            circuit = ref.subcircuit().circuit_ref()
            inner = circuit.net_for_pin(ref.pin().id())
            pins.append((circuit.name, _name(inner) if inner else ref.pin().name()))
        items = [c for c, _ in pins]
        if len(pins) < 2 or all(n == "VSS" for _, n in pins) and len(set(items)) == len(items):
            continue
        for k, (circuit, inner) in enumerate(pins):
            if inner == "VSS" and items.count(circuit) == 1:
                continue
            others = pins[:k] + pins[k + 1:]
            own = [n for c, n in others if c == circuit]
            substrate = [c for c, n in others if c != circuit and n == "VSS"]
            odd = [f"{n} of {c}" for c, n in others if c != circuit and n != "VSS"]
            what = ([f"its own {', '.join(own)}"] if own else []) + \
                ([f"the substrate (the VSS of {len(substrate)} other items)"] if substrate else []) + odd[:6]
            faults.append((circuit, f"net {inner} joined outside the item to {' and '.join(what)}"))
    return faults


def run_lvs_batch(gds_dir: Path, netlist_dir: Path, cells: list[str], run_dir: Path) -> dict:
    """The kit LVS once (deep: a circuit per item, --combine_devices) on every per-cell LVS
    item. Returns lvs_verdicts' result."""
    items = lvs_items(cells)
    gds, netlist = run_dir / f"{LVS_BATCH}.gds", run_dir / f"{LVS_BATCH}.cdl"
    lvs_batch_inputs(gds_dir, netlist_dir, items, gds, netlist)
    deck = run_dir / "lvs"
    shutil.rmtree(deck, ignore_errors=True)  # no database of an earlier run counts
    run_lvs(gds, netlist, LVS_BATCH, deck, run_mode="deep")
    lvsdb = deck / f"{LVS_BATCH}.lvsdb"
    if not lvsdb.exists():
        raise RuntimeError(f"kit LVS did not run on {gds}: see {deck / 'lvs.log'}")
    return lvs_verdicts(lvsdb, list(items))


def lvs_batch(gds_dir: Path, netlist_dir: Path, cells: list[str], run_dir: Path, session: str) -> dict:
    """run_lvs_batch once per test session."""
    return once_per_session(run_dir, session, lambda: run_lvs_batch(gds_dir, netlist_dir, cells, run_dir))
