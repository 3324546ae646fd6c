"""Draw Omwell cells with klayout.db on the canvas frame (all coordinates in nm)."""
from __future__ import annotations

import klayout.db as kdb

from .canvas import OmwellCanvas, canvas as default_canvas
from . import checks
from .converter import FRAME_NETS, ConversionError, Placement, SUPPLY, convert
from .route import WIRE, Hub, Router, RoutingError, finish

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25), "NWell": (31, 0), "nBuLay": (32, 0),
    "prBoundary": (189, 4),
}


class Drawing:
    """Shapes per layer, merged on export; labels for pins."""

    def __init__(self, name: str, width: int, cv: OmwellCanvas):
        self.name, self.width, self.cv = name, width, cv
        self.shapes = {layer: kdb.Region() for layer in LAYERS}
        self.pins: list[tuple[str, kdb.Box, str]] = []  # net, box, layer

    def box(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> kdb.Box:
        b = kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.shapes[layer].insert(b)
        return b

    def mirror_box(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> None:
        """A shape in the lower half and its mirror in the upper half."""
        h = self.cv.height
        self.box(layer, x0, y0, x1, y1)
        self.box(layer, x0, h - y0, x1, h - y1)

    def pin(self, net: str, box: kdb.Box, layer: str = "Metal1") -> None:
        self.shapes[f"{layer}.pin"].insert(box)
        self.pins.append((net, box, layer))

    def to_cell(self, layout: kdb.Layout) -> kdb.Cell:
        cell = layout.create_cell(self.name)
        for layer, region in self.shapes.items():
            if region.is_empty():
                continue
            index = layout.layer(*LAYERS[layer])
            cell.shapes(index).insert(region.merged())
        for net, box, layer in self.pins:
            text = layout.layer(*LAYERS[f"{layer}.text"])
            cell.shapes(text).insert(kdb.Text(net, kdb.Trans(box.center())))
        return cell


def draw_frame(d: Drawing, psd_gaps: tuple[tuple[int, int], ...] = ()) -> None:
    """Rails, bias tracks, NWell ring stripes and PMOS well, nBuLay, pSD band, boundary."""
    cv, w, h = d.cv, d.width, d.cv.height
    r = cv.rail_half
    d.pin("VSS", d.box("Metal1", 0, -r, w, r))
    d.pin("VSS", d.box("Metal1", 0, h - r, w, h + r))
    d.pin("VDD", d.box("Metal1", 0, cv.mid - r, w, cv.mid + r))
    t0, t1 = cv.bias_track
    d.pin("VPW", d.box("Metal1", 0, t0, w, t1))
    d.pin("VNW", d.box("Metal1", 0, h - t1, w, h - t0))
    d.box("NWell", 0, -cv.ring_half, w, cv.ring_half)
    d.box("NWell", 0, h - cv.ring_half, w, h + cv.ring_half)
    d.box("NWell", 0, cv.nwell_bottom, w, h - cv.nwell_bottom)
    d.box("nBuLay", 0, -cv.nbl_overhang, w, h + cv.nbl_overhang)
    band = kdb.Region(kdb.Box(0, cv.nwell_bottom, w, h - cv.nwell_bottom))
    for x0, x1 in psd_gaps:
        band -= kdb.Region(kdb.Box(x0, cv.nwell_bottom, x1, h - cv.nwell_bottom))
    d.shapes["pSD"] += band
    d.box("prBoundary", 0, 0, w, h)


def _contact(d: Drawing, cx: int, y0: int) -> None:
    c = d.cv.cont
    d.box("Cont", cx - c // 2, y0, cx + c // 2, y0 + c)


def _columns_x(p: Placement, cv: OmwellCanvas, spread: int = 0) -> tuple[list[int], list[dict], int]:
    """x of each gate column, each source/drain column's span and contact, and the width.

    `spread` widens the source/drain columns between gates to make room for routing.
    """
    c = cv.cont
    x = cv.edge_margin
    gates: list[int] = []
    sds: list[dict] = []
    for i, col in enumerate(p.columns):
        if i == 0 or i in p.breaks:
            if i:
                x = sds[-1]["x1"] + cv.act_space
            sds.append({"x0": x, "x1": x + cv.sd_width_end,
                        "cx": x + cv.sd_width_end - cv.cont_gate_space - c // 2,
                        "n": col.nmos.left, "p": col.pmos.left, "left": None, "right": i})
            x += cv.sd_width_end
        gates.append(x)
        x += cv.gate_l
        last = i == len(p.columns) - 1 or (i + 1) in p.breaks
        width = cv.sd_width_end if last else cv.sd_width_inner + spread
        cx = x + cv.cont_gate_space + c // 2 if last else x + width // 2
        sds.append({"x0": x, "x1": x + width, "cx": cx,
                    "n": col.nmos.right, "p": col.pmos.right,
                    "left": i, "right": None if last else i + 1})
        x += width
    return gates, sds, cv.snap_up(x + cv.edge_margin, int(round(cv.SITE_WIDTH * 1000)))


def _needs_contact(p: Placement, net: str, sds: list[dict]) -> bool:
    """A source/drain net needs a contact unless it is a series node inside one column."""
    if net in SUPPLY.values():
        return False
    if net in p.ports or any(net in (col.nmos.gate, col.pmos.gate) for col in p.columns):
        return True
    uses = sum((sd["n"] == net) + (sd["p"] == net) for sd in sds)
    return uses > 1


SPREADS = (0, 120, 240, 360, 480, 600, 720)  # nm added between gates when routing does not fit


def draw_placement(p: Placement, cv: OmwellCanvas = default_canvas) -> Drawing:
    """The most compact spread of the columns whose Metal1 routing fits."""
    error = None
    # Metal1 alone first, in every spread; Metal2 inside a cell only where that fails; once
    # a pin lies under another net's Metal2, Metal2 is kept off every pin bar from then on
    # (keeping only the covered pins moves the cover to another; the negotiation then
    # took minutes per try)
    keep: frozenset = frozenset()
    for use_m2 in (False, True):
        for spread in SPREADS:
            while True:
                try:
                    d = _draw_placement(p, cv, spread, use_m2, keep)
                except RoutingError as err:
                    error = err
                    break
                blocked = _blocked_pins(d)
                if not blocked:
                    return d
                error = RoutingError(f"no Via1 landing on pin {', '.join(blocked)}")
                if keep:
                    break
                keep = frozenset(p.signal_ports)
    raise ConversionError(p.path, p.line, f"{p.name}: {error}")


def _blocked_pins(d: Drawing) -> list[str]:
    """Metal1-only pins without room for a block router's Via1 (checks.via_lands)."""
    metal1: dict[str, list] = {}
    on_metal2 = {net for net, box, layer in d.pins if layer == "Metal2"}
    for net, box, layer in d.pins:
        if layer == "Metal1" and net not in on_metal2 and net not in FRAME_NETS:
            metal1.setdefault(net, []).append(box)
    return sorted(net for net, rects in metal1.items()
                  if not checks.via_lands(rects, d.shapes["Metal2"]))


def _draw_placement(p: Placement, cv: OmwellCanvas, spread: int, use_m2: bool,
                    keep_pins: frozenset = frozenset()) -> Drawing:
    """keep_pins: the pins over whose bars no other net's Metal2 may pass."""
    h, c = cv.height, cv.cont
    gates, sds, width = _columns_x(p, cv, spread)
    d = Drawing(p.name, width, cv)
    draw_frame(d)
    gl, half, e = cv.gate_l, c // 2, cv.cont_poly_enc
    pad_w = c + 2 * cv.m1_endcap

    # rows of the lower half: NMOS contacts, three gate-contact rows, PMOS contacts
    n_row = cv.nmos_top - cv.cont_act_enc - half
    p_row = (cv.pdrain_cont[0] + cv.pdrain_cont[1]) // 2
    g_rows = [(cv.gate_cont[0] + cv.gate_cont[1]) // 2 + k * (cv.m1_width + cv.m1_space)
              for k in range(3)]
    lower = [n_row] + g_rows + [p_row]
    rows = {"L": lower, "U": [h - y for y in lower]}
    P_ROW, GATE_ROWS = len(lower) - 1, (1, 2, 3)
    pitch2 = int(round(cv.M2_PITCH * 1000))
    tracks = list(range(pitch2, width - pitch2 // 2, pitch2))
    gate_x = [g + gl // 2 for g in gates]
    # a gate contact sits on its gate or shifted to keep Metal1 space from a drain line
    shift = cv.m1_space + half - gl // 2 - cv.cont_gate_space
    contact_x = [x + dx for x in gate_x for dx in (-shift, 0, shift)]
    # the rails and bias tracks are everybody's obstacles
    r, (t0, t1) = cv.rail_half, cv.bias_track
    fixed: list = [(WIRE, kdb.Box(0, y0, width, y1), None) for y0, y1 in
                   ((-r, r), (h - r, h + r), (cv.mid - r, cv.mid + r), (t0, t1), (h - t1, h - t0))]
    v = cv.via1
    m2 = {"width": cv.m2_width, "via": v,
          "m1_pad": (v + 2 * cv.m1_endcap, v + 2 * cv.via1_m1_side),  # V1.c1, V1.c on Metal1
          "m2_pad": (cv.m2_width, v + 2 * cv.m1_endcap),  # Metal2 end cap 0.05
          # a Metal2 lane over each bias track: no Metal1 routing lies there to cross
          "lanes": {"L": sum(cv.bias_track) // 2, "U": h - sum(cv.bias_track) // 2}}
    router = Router([sd["cx"] for sd in sds] + gate_x + tracks + contact_x, rows, cv.m1_width,
                    {"Metal1": cv.m1_space, "GatPoly": cv.poly_space, "Metal2": cv.m2_space,
                     "Via1": cv.via1_space}, fixed, tracks=tracks, m2=m2 if use_m2 else None)

    def m1_pad_x(x: int, y: int) -> kdb.Box:
        return kdb.Box(x - pad_w // 2, y - half, x + pad_w // 2, y + half)

    def m1_pad_y(x: int, y: int) -> kdb.Box:
        return kdb.Box(x - half, y - pad_w // 2, x + half, y + pad_w // 2)

    # PMOS width under each x span, for gate contacts clear of the PMOS Activ
    spans = [(gates[i], gates[i] + gl, col.pmos.w) for i, col in enumerate(p.columns)]
    spans += [(sd["x0"], sd["x1"], max(p.columns[k].pmos.w for k in (sd["left"], sd["right"])
                                       if k is not None)) for sd in sds]

    def gate_options(k: int, halves: str, rows_: tuple[int, ...]) -> list:
        options = []
        for dx in (0, -shift, shift):
            x = gate_x[k] + dx
            x0, x1 = x - half - e, x + half + e
            p_w = max(w for a, b, w in spans if a < x1 and b > x0)
            for r in rows_:
                if lower[r] + half + cv.polycont_act_space > cv.mid - p_w // 2:
                    continue
                for hf in halves:
                    y = rows[hf][r]
                    poly = ("GatPoly", kdb.Box(x0, y - half - e, x1, y + half + e))
                    node = router.node(hf, x, r)
                    for pad in (m1_pad_y(x, y), m1_pad_x(x, y)):
                        options.append((node, [(WIRE, pad), poly], "gate"))
        return options

    hubs: dict[str, list[str]] = {}

    def hub(name: str, net: str, conducts: bool, options: list) -> None:
        if not options:
            raise RoutingError(f"{name}: no place for its contact")
        router.add_hub(Hub(name, net, conducts, options))
        hubs.setdefault(net, []).append(name)

    # devices and their poly
    for i, col in enumerate(p.columns):
        gx = gates[i]
        n_bottom = cv.nmos_top - col.nmos.w
        d.mirror_box("Activ", gx, n_bottom, gx + gl, cv.nmos_top)
        d.box("Activ", gx, cv.mid - col.pmos.w // 2, gx + gl, cv.mid + col.pmos.w // 2)
        if not col.split:
            d.box("GatPoly", gx, n_bottom - cv.poly_ext, gx + gl, h - n_bottom + cv.poly_ext)
            fixed.append(("GatPoly", kdb.Box(gx, n_bottom - cv.poly_ext, gx + gl, h - n_bottom + cv.poly_ext),
                          col.nmos.gate))
            continue
        # split gate: NMOS pieces end above their contact row, the PMOS piece below its own
        n_cut = g_rows[0] + half + e
        p_cut = g_rows[2] - half - e
        d.mirror_box("GatPoly", gx, n_bottom - cv.poly_ext, gx + gl, n_cut)
        d.box("GatPoly", gx, p_cut, gx + gl, h - p_cut)
        for y0, y1 in ((n_bottom - cv.poly_ext, n_cut), (h - n_cut, h - n_bottom + cv.poly_ext)):
            fixed.append(("GatPoly", kdb.Box(gx, y0, gx + gl, y1), col.nmos.gate))
        fixed.append(("GatPoly", kdb.Box(gx, p_cut, gx + gl, h - p_cut), col.pmos.gate))

    # gate hubs: adjacent unsplit columns of one gate share a poly strap in the gap
    groups: list[list[int]] = []
    for i, col in enumerate(p.columns):
        prev = p.columns[groups[-1][-1]] if groups else None
        if (prev is not None and not col.split and not prev.split
                and prev.nmos.gate == col.nmos.gate and i not in p.breaks):
            groups[-1].append(i)
        else:
            groups.append([i])
    strap0 = cv.nmos_top + cv.poly_act_space
    strap1 = g_rows[0] - half - e + cv.poly_space
    for group in groups:
        col, k = p.columns[group[0]], group[0]
        if len(group) > 1:
            d.mirror_box("GatPoly", gates[group[0]], strap0, gates[group[-1]] + gl, strap1)
            for y0, y1 in ((strap0, strap1), (h - strap1, h - strap0)):
                fixed.append(("GatPoly", kdb.Box(gates[group[0]], y0, gates[group[-1]] + gl, y1),
                              col.nmos.gate))
        if col.split:
            hub(f"polyN_L{k}", col.nmos.gate, False, gate_options(k, "L", (1,)))
            hub(f"polyN_U{k}", col.nmos.gate, False, gate_options(k, "U", (1,)))
            hub(f"polyP{k}", col.pmos.gate, True, gate_options(k, "LU", (3,)))
        else:
            hub(f"poly{k}", col.nmos.gate, True,
                [o for j in group for o in gate_options(j, "LU", GATE_ROWS)])

    # source/drain columns: supply connections, contact hubs
    for s, sd in enumerate(sds):
        _draw_sd_active(d, p, sd)
        cx = sd["cx"]
        if sd["n"] == "VSS":
            # source strip under the VPW track down to a pad whose Metal1 meets the rail
            cols = [p.columns[k] for k in (sd["left"], sd["right"]) if k is not None]
            n_w_min = min(col.nmos.w for col in cols)
            sx0 = sd["x0"] + (cv.poly_act_space if sd["left"] is not None else 0)
            sx1 = sd["x1"] - (cv.poly_act_space if sd["right"] is not None else 0)
            d.mirror_box("Activ", sx0, cv.nsrc_act_top, sx1, cv.nmos_top - n_w_min)
            d.mirror_box("Activ", cx - half - cv.cont_act_enc, cv.nsrc_act_bottom,
                         cx + half + cv.cont_act_enc, cv.nsrc_act_top)
            for y0 in (cv.nsrc_cont[0], h - cv.nsrc_cont[1]):
                _contact(d, cx, y0)
            d.mirror_box("Metal1", cx - half, 0, cx + half, cv.nsrc_cont[1])
            d.mirror_box("Metal1", cx - half - cv.m1_endcap, cv.nsrc_cont[0],
                         cx + half + cv.m1_endcap, cv.nsrc_cont[1])
        elif _needs_contact(p, sd["n"], sds):
            for hf in "LU":
                y = rows[hf][0]
                hub(f"nsd_{hf}{s}", sd["n"] if hf == "L" else p.upper(sd["n"]), False,
                    [(router.node(hf, cx, 0), [(WIRE, m1_pad_x(cx, y))], "sd")])
        if sd["p"] == "VDD":
            _contact(d, cx, cv.mid - half)
        elif _needs_contact(p, sd["p"], sds):
            hub(f"psd{s}", sd["p"], True,
                [(router.node(hf, cx, P_ROW), [(WIRE, m1_pad_x(cx, rows[hf][P_ROW]))], "sd")
                 for hf in "LU"])

    # every cell pin reaches a Metal2 track in a gate row of either half
    # as a bar over two gate rows, long enough for the Metal1 minimum area and as
    # wide as a Via1's Metal1 pad (V1.c), so a block router lands a via in it
    bar_half = (v + 2 * cv.via1_m1_side) // 2
    for net in p.signal_ports:
        options = []
        for t in tracks:
            for r in GATE_ROWS[:-1]:
                for hf in "LU":
                    y0, y1 = sorted((rows[hf][r], rows[hf][r + 1]))
                    bar = kdb.Box(t - bar_half, y0 - half - 60, t + bar_half, y1 + half + 60)
                    shapes = [(WIRE, bar)]
                    if net in keep_pins:  # the block router's Via1 lands there
                        shapes.append(("Metal2", bar))
                        router.keepouts.add(("Metal2", bar))
                    options.append((router.node(hf, t, r), shapes, "pin"))
        hub(f"pin_{net}", net, False, options)
    routed = router.route(hubs)
    metal = finish(router, routed, int(round(cv.tech.primitives["Metal1"].min_area * 1e6)))

    contacts: list[kdb.Box] = []
    gate_pads: dict[str, kdb.Region] = {}
    for net, r in routed.items():
        for kind, data in r.used:
            if kind == "via":
                x, y = data
                d.box("Via1", x - v // 2, y - v // 2, x + v // 2, y + v // 2)
                continue
            name, node, tag = data
            if tag == "pin":
                continue
            x, y = router.xs[node[1]], router.rows[node[0]][node[2]]
            # a second contact of the net closer than the Cont space sits in the same
            # Metal1 (notches are filled): one is enough, two would break Cnt.b
            near = kdb.Box(x - half, y - half, x + half, y + half).enlarged(cv.cont_space - 1, cv.cont_space - 1)
            if any(near.overlaps(b) for b in contacts):
                continue
            contacts.append(kdb.Box(x - half, y - half, x + half, y + half))
            _contact(d, x, y - half)
            if tag == "gate":
                gate_pads.setdefault(net, kdb.Region()).insert(
                    kdb.Box(x - half - e, y - half - e, x + half + e, y + half + e))
        if net in gate_pads:
            # pads of one gate net closer than the poly space are joined (no notch)
            own = gate_pads[net] + kdb.Region([b for lay, b, o in fixed if lay == "GatPoly" and o == net])
            closed = own.merged().sized(cv.poly_space // 2).sized(-(cv.poly_space // 2))
            d.shapes["GatPoly"] += closed
        d.shapes["Metal1"] += metal[net]["Metal1"]
        d.shapes["Metal2"] += metal[net]["Metal2"]
        if net in p.ports:
            # a port's Metal2 is part of its pin: a block router may connect there too
            for layer in ("Metal1", "Metal2"):
                for poly in metal[net][layer].merged().each():
                    for trap in poly.decompose_trapezoids():
                        d.pin(net, trap.bbox(), layer)
    return d


def _draw_sd_active(d: Drawing, p: Placement, sd: dict) -> None:
    """A source/drain column's Activ; where its two gates differ in width the wider part
    keeps Gat.d from the narrower gate's poly (a dog-bone step)."""
    cv = d.cv
    left = p.columns[sd["left"]] if sd["left"] is not None else None
    right = p.columns[sd["right"]] if sd["right"] is not None else None
    for kind in ("nmos", "pmos"):
        wl = getattr(left, kind).w if left else None
        wr = getattr(right, kind).w if right else None
        widths = [w for w in (wl, wr) if w is not None]
        base = min(widths)
        spans = [(sd["x0"], sd["x1"], base)]
        if wl is not None and wr is not None and wl != wr:
            if wl > wr:
                spans.append((sd["x0"], sd["x1"] - cv.poly_act_space, wl))
            else:
                spans.append((sd["x0"] + cv.poly_act_space, sd["x1"], wr))
        for x0, x1, w in spans:
            if kind == "nmos":
                d.mirror_box("Activ", x0, cv.nmos_top - w, x1, cv.nmos_top)
            else:
                d.box("Activ", x0, cv.mid - w // 2, x1, cv.mid + w // 2)


def draw_tap(cv: OmwellCanvas = default_canvas) -> Drawing:
    """Ties both p-well halves to VPW and the NWell to VNW through real taps.

    Lower ptap sits under the VPW track; the upper ptap reaches VPW by a Metal2
    jumper; the ntap in the PMOS well reaches the VNW track on Metal1.
    """
    h, c, e = cv.height, cv.cont, cv.cont_act_enc
    width = 2 * int(round(cv.SITE_WIDTH * 1000))
    ntap_x0 = cv.edge_margin
    ntap_x1 = ntap_x0 + c + 2 * e
    d = Drawing("omw_tap", width, cv)
    # pSD.d1: the pSD band opens around the ntap
    draw_frame(d, psd_gaps=((ntap_x0 - 30, ntap_x1 + 30),))
    tall = 2 * (c + 2 * e) - 160  # 0.44 um: Activ area >= 0.122 with a 0.30 um width
    # ptap under the VPW track (lower half)
    px1 = width - cv.edge_margin
    px0 = px1 - (c + 2 * e)
    pcx = (px0 + px1) // 2
    t0, t1 = cv.bias_track
    tmid = (t0 + t1) // 2
    d.box("Activ", px0, tmid - tall // 2, px1, tmid + tall // 2)
    _contact(d, pcx, tmid - c // 2)
    psd_h = 700
    psd_x0 = px0 - 30
    psd_x1 = px1 + 30
    d.box("pSD", psd_x0, tmid - psd_h // 2, psd_x1, tmid + psd_h // 2)
    # upper ptap below the VNW track, on Metal2 to the VPW track
    u0 = h - cv.nwell_bottom + cv.iso_space
    d.box("Activ", px0, u0, px1, u0 + tall)
    ucont = u0 + e
    _contact(d, pcx, ucont)
    v = cv.via1
    vy0 = ucont + c // 2 - v // 2
    # the pad grows downward to reach the Metal1 minimum area
    d.box("Metal1", pcx - v // 2 - cv.m1_endcap, vy0 - 120, pcx + v // 2 + cv.m1_endcap, vy0 + v + 10)
    d.box("pSD", psd_x0, u0 - 30, psd_x1, u0 - 30 + psd_h)
    for y in (vy0, tmid - v // 2):
        d.box("Via1", pcx - v // 2, y, pcx + v // 2, y + v)
    d.box("Metal2", pcx - v // 2 - 50, tmid - v // 2 - 50, pcx + v // 2 + 50, vy0 + v + 50)
    # ntap in the PMOS well (upper half, clear of the VDD rail), Metal1 up to the VNW track
    ncx = (ntap_x0 + ntap_x1) // 2
    n0 = cv.mid + cv.rail_half + cv.m1_space + cv.m1_endcap - e
    d.box("Activ", ntap_x0, n0, ntap_x1, n0 + tall)
    _contact(d, ncx, n0 + e)
    d.box("Metal1", ncx - c // 2, n0 + e - cv.m1_endcap, ncx + c // 2, h - t1)
    return d


def draw_fill(name: str, sites: int, cv: OmwellCanvas = default_canvas) -> Drawing:
    """A filler: the frame alone (rails, bias tracks, wells, nBuLay, pSD band)."""
    d = Drawing(name, sites * int(round(cv.SITE_WIDTH * 1000)), cv)
    draw_frame(d)
    return d


def draw_end(cv: OmwellCanvas = default_canvas, name: str = "omw_end") -> Drawing:
    """Closes the NWell ring at a row end: an NWell column over nBuLay on the outer side.
    A Metal2 strap ties its two VSS rails.

    Drawn as a left end (as placers put an ENDCAP unmirrored at a row's start);
    SYMMETRY X Y lets the placer mirror it for the right end.
    """
    h = cv.height
    width = 3 * int(round(cv.SITE_WIDTH * 1000))
    d = Drawing(name, width, cv)
    draw_frame(d)
    inner = cv.iso_space - cv.edge_margin  # nmosi.c from the neighbour's Activ
    d.box("NWell", 0, -cv.ring_half, width - inner, h + cv.ring_half)
    # Metal2 strap joins the two VSS rails, so a row is one VSS net on its own
    v, x1 = cv.via1, int(round(cv.M2_PITCH * 1000)) // 2
    for y in (0, h):
        d.box("Via1", x1 - v // 2, y - v // 2, x1 + v // 2, y + v // 2)
    # as narrow as Metal2 may be (its end caps run along the strap): rows of unequal length
    # put two ends' straps 0.48 apart across a shared rail, and M2.b wants 0.21 between them
    side = (cv.m2_width - v) // 2
    d.box("Metal2", x1 - v // 2 - side, -v // 2 - 50, x1 + v // 2 + side, h + v // 2 + 50)
    if width + cv.edge_margin < cv.nbl_enc:
        raise ConversionError(name, 0, "end cell too narrow for the nBuLay enclosure (nmosi.b)")
    return d
