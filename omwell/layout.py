"""Draw Omwell cells with klayout.db on the canvas frame (all coordinates in nm)."""
from __future__ import annotations

import klayout.db as kdb

from .canvas import OmwellCanvas, canvas as default_canvas
from .converter import ConversionError, Placement, SUPPLY

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Via1": (19, 0), "Metal2": (10, 0), "NWell": (31, 0), "nBuLay": (32, 0),
    "prBoundary": (189, 4),
}


class Drawing:
    """Shapes per layer, merged on export; labels for pins."""

    def __init__(self, name: str, width: int, cv: OmwellCanvas):
        self.name, self.width, self.cv = name, width, cv
        self.shapes = {layer: kdb.Region() for layer in LAYERS}
        self.pins: list[tuple[str, kdb.Box]] = []

    def box(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> kdb.Box:
        b = kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.shapes[layer].insert(b)
        return b

    def mirror_box(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> None:
        """A shape in the lower half and its mirror in the upper half."""
        h = self.cv.height
        self.box(layer, x0, y0, x1, y1)
        self.box(layer, x0, h - y0, x1, h - y1)

    def pin(self, net: str, box: kdb.Box) -> None:
        self.shapes["Metal1.pin"].insert(box)
        self.pins.append((net, box))

    def to_cell(self, layout: kdb.Layout) -> kdb.Cell:
        cell = layout.create_cell(self.name)
        for layer, region in self.shapes.items():
            if region.is_empty():
                continue
            index = layout.layer(*LAYERS[layer])
            cell.shapes(index).insert(region.merged())
        text = layout.layer(*LAYERS["Metal1.text"])
        for net, box in self.pins:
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


def draw_placement(p: Placement, cv: OmwellCanvas = default_canvas) -> Drawing:
    h, c = cv.height, cv.cont
    # x of each gate column and each source/drain column's active span and contact
    x = cv.edge_margin
    gates: list[int] = []
    sds: list[dict] = []  # {x0, x1, cx, n, p, left_gate, right_gate}
    for i, col in enumerate(p.columns):
        if i == 0 or i in p.breaks:
            if i:
                x = sds[-1]["x1"] + cv.act_space
            sds.append({"x0": x, "x1": x + cv.sd_width_end, "cx": x + cv.sd_width_end - cv.cont_gate_space - c // 2,
                        "n": col.nmos.left, "p": col.pmos.left, "left": None, "right": i})
            x += cv.sd_width_end
        gates.append(x)
        x += cv.gate_l
        last = i == len(p.columns) - 1 or (i + 1) in p.breaks
        width = cv.sd_width_end if last else cv.sd_width_inner
        cx = x + cv.cont_gate_space + c // 2
        sds.append({"x0": x, "x1": x + width, "cx": cx, "n": col.nmos.right, "p": col.pmos.right,
                    "left": i, "right": None if last else i + 1})
        x += width
    width = cv.snap_up(x + cv.edge_margin, int(round(cv.SITE_WIDTH * 1000)))
    d = Drawing(p.name, width, cv)
    draw_frame(d)

    # gates: poly from the lower NMOS end cap through the PMOS to the upper end cap
    for i, col in enumerate(p.columns):
        gx = gates[i]
        n_bottom = cv.nmos_top - col.nmos.w
        d.box("GatPoly", gx, n_bottom - cv.poly_ext, gx + cv.gate_l, h - n_bottom + cv.poly_ext)
        d.mirror_box("Activ", gx, n_bottom, gx + cv.gate_l, cv.nmos_top)
        d.box("Activ", gx, cv.mid - col.pmos.w // 2, gx + cv.gate_l, cv.mid + col.pmos.w // 2)

    for sd in sds:
        cols = [p.columns[k] for k in (sd["left"], sd["right"]) if k is not None]
        n_w = max(col.nmos.w for col in cols)
        p_w = max(col.pmos.w for col in cols)
        d.mirror_box("Activ", sd["x0"], cv.nmos_top - n_w, sd["x1"], cv.nmos_top)
        d.box("Activ", sd["x0"], cv.mid - p_w // 2, sd["x1"], cv.mid + p_w // 2)
        cx, half = sd["cx"], c // 2
        # NMOS side
        if sd["n"] == "VSS":
            sx0 = sd["x0"] + (cv.poly_act_space if sd["left"] is not None else 0)
            sx1 = sd["x1"] - (cv.poly_act_space if sd["right"] is not None else 0)
            d.mirror_box("Activ", sx0, cv.nsrc_act_top, sx1, cv.nmos_top - n_w)
            d.mirror_box("Activ", cx - half - cv.cont_act_enc, cv.nsrc_act_bottom,
                         cx + half + cv.cont_act_enc, cv.nsrc_act_top)
            for y0 in (cv.nsrc_cont[0], h - cv.nsrc_cont[1]):
                _contact(d, cx, y0)
            d.mirror_box("Metal1", cx - half, 0, cx + half, cv.nsrc_cont[1])
            d.mirror_box("Metal1", cx - half - cv.m1_endcap, cv.nsrc_cont[0],
                         cx + half + cv.m1_endcap, cv.nsrc_cont[1])
        # PMOS side
        if sd["p"] == "VDD":
            _contact(d, cx, cv.mid - half)
        elif sd["p"] == sd["n"]:
            top = cv.nmos_top - cv.cont_act_enc
            for y0 in (cv.pdrain_cont[0], h - cv.pdrain_cont[1], top - c, h - top):
                _contact(d, cx, y0)
            # drain line in each half: NMOS drain contact to PMOS drain contact
            y_lo = cv.nmos_top - cv.cont_act_enc - c - cv.m1_endcap
            d.mirror_box("Metal1", cx - half, y_lo, cx + half, cv.pdrain_cont[1])
            d.mirror_box("Metal1", cx - half - cv.m1_endcap, cv.pdrain_cont[0],
                         cx + half + cv.m1_endcap, cv.pdrain_cont[1])
            if sd["n"] in p.ports:
                bar = kdb.Box(cx - half, y_lo, cx + half, cv.pdrain_cont[0])
                for box in _reach_track(d, bar, cv.gate_cont):
                    d.pin(sd["n"], box)
        elif sd["p"] not in SUPPLY.values() or sd["n"] not in SUPPLY.values():
            if not _internal(p, sd):
                raise ConversionError(p.name, 0, f"{p.name}: net {sd['n']}/{sd['p']} needs routing "
                                      "the canvas cannot draw yet")

    # gate contacts and input pins, shifted toward a neighbour without a drain line
    for i, col in enumerate(p.columns):
        if col.gate not in p.ports:
            raise ConversionError(p.name, 0, f"{p.name}: internal gate net {col.gate} needs "
                                  "routing the canvas cannot draw yet")
        gx = gates[i]
        left = next(sd for sd in sds if sd["right"] == i)
        right = next(sd for sd in sds if sd["left"] == i)
        free_left = left["n"] in SUPPLY.values() and left["p"] in SUPPLY.values()
        free_right = right["n"] in SUPPLY.values() and right["p"] in SUPPLY.values()
        # the pin bar keeps M1 space from the drain line on the other side
        if free_left:
            cx = gx + cv.gate_l + cv.cont_gate_space - cv.m1_space - c // 2
        elif free_right:
            cx = gx - cv.cont_gate_space + cv.m1_space + c // 2
        else:
            raise ConversionError(p.name, 0, f"{p.name}: gate {col.gate} has drain lines on both "
                                  "sides; the canvas cannot place its contact yet")
        g0, g1 = cv.gate_cont
        d.box("GatPoly", cx - c // 2 - cv.cont_poly_enc, g0 - cv.cont_poly_enc,
              cx + c // 2 + cv.cont_poly_enc, g1 + cv.cont_poly_enc)
        _contact(d, cx, g0)
        bar0 = cv.bias_track[1] + cv.m1_space
        bar1 = cv.pdrain_cont[0] - cv.m1_space
        bar = d.box("Metal1", cx - c // 2, bar0, cx + c // 2, bar1)
        for box in _reach_track(d, bar, cv.gate_cont):
            d.pin(col.gate, box)
    return d


def _reach_track(d: Drawing, bar: kdb.Box, span: tuple[int, int]) -> list[kdb.Box]:
    """Widen a pin bar over the nearest Metal2 track (x on the M2 pitch) within span."""
    cv = d.cv
    pitch = int(round(cv.M2_PITCH * 1000))
    if -(-bar.left // pitch) * pitch <= bar.right:
        return [bar]  # a track already runs over the bar
    left, right = bar.left // pitch * pitch, -(-bar.right // pitch) * pitch
    track = left if bar.left - left <= right - bar.right else right
    if track < pitch // 2 or track > d.width - pitch // 2:
        track = right if track == left else left
    half = cv.m1_width // 2
    tab = d.box("Metal1", min(bar.left, track - half), span[0], max(bar.right, track + half), span[1])
    return [bar, tab]


def _internal(p: Placement, sd: dict) -> bool:
    """A series node: shared diffusion only, no contact needed."""
    nets = {sd["n"], sd["p"]} - set(SUPPLY.values())
    return all(net not in p.ports for net in nets) and sd["left"] is not None and sd["right"] is not None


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


def draw_end(cv: OmwellCanvas = default_canvas, name: str = "omw_end") -> Drawing:
    """Closes the NWell ring at a row end: an NWell column over nBuLay on the outer side.
    A Metal2 strap ties its two VSS rails.

    Drawn as a right end; SYMMETRY X Y lets the placer mirror it for the left end.
    """
    h = cv.height
    width = 3 * int(round(cv.SITE_WIDTH * 1000))
    d = Drawing(name, width, cv)
    draw_frame(d)
    inner = cv.iso_space - cv.edge_margin  # nmosi.c from the neighbour's Activ
    d.box("NWell", inner, -cv.ring_half, width, h + cv.ring_half)
    # Metal2 strap joins the two VSS rails, so a row is one VSS net on its own
    v, x1 = cv.via1, width - int(round(cv.M2_PITCH * 1000)) // 2
    for y in (0, h):
        d.box("Via1", x1 - v // 2, y - v // 2, x1 + v // 2, y + v // 2)
    d.box("Metal2", x1 - v // 2 - 50, -v // 2 - 50, x1 + v // 2 + 50, h + v // 2 + 50)
    if width + cv.edge_margin < cv.nbl_enc:
        raise ConversionError(name, 0, "end cell too narrow for the nBuLay enclosure (nmosi.b)")
    return d
