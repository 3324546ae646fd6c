"""The Omwell canvas: a double-height (2 x 3.78 um) frame on flexcell's StdCellCanvas.

Floorplan of one cell, bottom to top (the upper half mirrors the lower one):

    y = 0      VSS rail (Metal1) over the NWell ring stripe that closes the p-well
               NMOS source pads, reached by Activ strips under the bias track
               bias track: VPW in the lower half, VNW in the upper half (Metal1)
               NMOS channels (isolated p-well over nBuLay)
               gate contacts and input pins
    y = 3.78   VDD rail over one tall PMOS per gate column (shared NWell, VNW)

The p-wells are holes in the NWell (ring stripes at top and bottom, the PMOS
well in the middle); end cells close them at the row ends. nBuLay lies under
every cell, so the kit's LVS sees each p-well as its own net, the body `VPW`.

Rule values come from the PDKMaster technology where it holds them; the
isolated-well rules (nmosi.*, NBL.*) are not in it and are taken from the
SG13G2 layout rules document.
"""
from __future__ import annotations

from functools import cached_property

from c4m.flexcell.canvas import StdCellCanvas
from c4m.pdk.ihpsg13g2 import tech

NM = 1000  # database units per micrometre (1 dbu = 1 nm)


def nm(um: float) -> int:
    return int(round(um * NM))


class OmwellCanvas(StdCellCanvas):
    # Rules the PDKMaster technology does not carry (SG13G2 layout rules, rev 0.4).
    NMOSI_B_NBL_ENC_ACTIV = 1.24  # nmosi.b nBuLay enclosure of iso-p-well Activ
    NMOSI_C_NWELL_SPACE = 0.39  # nmosi.c NWell space to iso-p-well Activ
    NMOSI_D_RING_WIDTH = 0.62  # nmosi.d NWell-nBuLay ring width
    M1_ENDCAP_ENC_CONT = 0.05  # M1.c1
    PSD_ENC_ACTIV_PWELL = 0.03  # pSD.c1
    PSD_MIN_AREA = 0.25  # pSD.k

    HALF_HEIGHT = 3.78
    SITE_WIDTH = 0.48
    M1_PITCH = 0.42
    M2_PITCH = 0.48

    def __init__(self):
        prims = tech.primitives
        super().__init__(
            tech=tech,
            nmos=prims["sg13g2_lv_nmos"], nmos_min_w=0.30,
            pmos=prims["sg13g2_lv_pmos"], pmos_min_w=0.30,
            cell_height=2 * self.HALF_HEIGHT, cell_horplacement_grid=self.SITE_WIDTH,
            m1_vssrail_width=0.30, m1_vddrail_width=0.30,
            well_edge_height=self.HALF_HEIGHT,
        )
        self._derive()

    def _derive(self) -> None:
        prims = tech.primitives
        active, poly, cont = prims["Activ"], prims["GatPoly"], prims["Cont"]
        metal1, via1, metal2 = prims["Metal1"], prims["Via1"], prims["Metal2"]
        nmos = self.nmos
        self.grid = nm(tech.grid)
        self.gate_l = nm(self.l)
        self.act_space = nm(active.min_space)
        self.act_min_area = active.min_area
        self.act_min_width = nm(active.min_width)
        self.poly_ext = nm(nmos.computed.min_polyactive_extension)  # Gat.c
        self.poly_act_space = nm(tech.computed.min_space(active, poly))  # Gat.d
        self.poly_space = nm(poly.min_space)
        self.cont = nm(cont.width)
        self.cont_space = nm(cont.min_space)
        self.cont_act_enc = nm(cont.min_bottom_enclosure[0].max())  # Cnt.c
        self.cont_poly_enc = nm(cont.min_bottom_enclosure[1].max())  # Cnt.d
        self.cont_gate_space = nm(nmos.computed.min_contactgate_space)  # Cnt.f
        self.polycont_act_space = nm(tech.computed.min_space(cont, active))  # Cnt.e
        self.m1_width = nm(metal1.min_width)
        self.m1_space = nm(metal1.min_space)
        self.m1_endcap = nm(self.M1_ENDCAP_ENC_CONT)
        self.via1 = nm(via1.width)
        self.via1_m1_enc = nm(via1.min_bottom_enclosure[0].max())
        self.via1_m1_side = nm(via1.min_bottom_enclosure[0].min())  # V1.c, opposite sides
        self.via1_m2_enc = nm(via1.min_top_enclosure[0].max())
        self.m2_width = nm(metal2.min_width)
        self.m2_space = nm(metal2.min_space)
        self.via1_space = nm(via1.min_space)
        self.nwell_enc_pact = nm(self.pmos.computed.min_active_well_enclosure.max())  # NW.c
        self.psd_enc_pact = nm(active.min_implant_enclosure[0].max())  # pSD.c
        self.psd_nact_space = nm(tech.computed.min_space(active, prims["pSD"]))  # pSD.d
        self.psd_min_width = nm(prims["pSD"].min_width)
        self.iso_space = nm(self.NMOSI_C_NWELL_SPACE)
        self.ring_half = nm(self.NMOSI_D_RING_WIDTH) // 2
        self.nbl_enc = nm(self.NMOSI_B_NBL_ENC_ACTIV)

    # --- the fixed frame (nm, lower half; the upper half is its mirror) ---
    @cached_property
    def height(self) -> int:
        return nm(2 * self.HALF_HEIGHT)

    @cached_property
    def mid(self) -> int:
        return nm(self.HALF_HEIGHT)

    @cached_property
    def rail_half(self) -> int:
        return nm(self._m1_vssrail_width) // 2

    @cached_property
    def nsrc_act_bottom(self) -> int:
        """Bottom of the NMOS source pads: nmosi.c above the ring stripe."""
        return self.ring_half + self.iso_space

    @cached_property
    def nsrc_cont(self) -> tuple[int, int]:
        bottom = self.nsrc_act_bottom + self.cont_act_enc
        return bottom, bottom + self.cont

    @cached_property
    def nsrc_act_top(self) -> int:
        return self.nsrc_cont[1] + self.cont_act_enc

    @cached_property
    def bias_track(self) -> tuple[int, int]:
        """VPW track (lower half), centred on a Metal1 routing track; VNW is its mirror.

        The source pads below it take their Metal1 end cap sideways, so the track
        sits one Metal1 space above the source contacts.
        """
        pitch = nm(self.M1_PITCH)
        half = nm(0.30) // 2
        centre = self.snap_up(self.nsrc_cont[1] + self.m1_space + half, pitch)
        return centre - half, centre + half

    @cached_property
    def nmos_top(self) -> int:
        """Top of every NMOS channel; drain contacts sit just under it, above the track."""
        cont_bottom = self.bias_track[1] + self.m1_space + self.m1_endcap
        return cont_bottom + self.cont + self.cont_act_enc

    @cached_property
    def nmos_bottom_limit(self) -> int:
        # poly end cap must clear the source pads (Gat.d) and their contacts (Cnt.f)
        return max(self.nsrc_act_top + self.poly_act_space,
                   self.nsrc_cont[1] + self.cont_gate_space) + self.poly_ext

    @cached_property
    def max_nmos_w(self) -> int:
        """Largest NMOS width in one half."""
        return self.nmos_top - self.nmos_bottom_limit

    @cached_property
    def nwell_bottom(self) -> int:
        return self.nmos_top + self.iso_space

    @cached_property
    def pmos_bottom_limit(self) -> int:
        return self.nwell_bottom + self.nwell_enc_pact

    @cached_property
    def pdrain_cont(self) -> tuple[int, int]:
        """PMOS drain contact just below the VDD rail (mirrored above it)."""
        top = self.mid - self.rail_half - self.m1_space
        return top - self.cont, top

    @cached_property
    def min_pmos_w(self) -> int:
        return 2 * (self.mid - (self.pdrain_cont[0] - self.cont_act_enc))

    @cached_property
    def max_pmos_w(self) -> int:
        return 2 * (self.mid - self.pmos_bottom_limit)

    @cached_property
    def gate_cont(self) -> tuple[int, int]:
        """Poly contact in the gap between NMOS and PMOS."""
        gap_mid = (self.nmos_top + self.pmos_bottom_limit) // 2
        bottom = gap_mid - self.cont // 2
        return bottom, bottom + self.cont

    @cached_property
    def nbl_overhang(self) -> int:
        """nBuLay reaches this far past the cell's top and bottom edge (nmosi.b)."""
        return max(0, self.nbl_enc - self.nsrc_act_bottom)

    @cached_property
    def edge_margin(self) -> int:
        """Activ keeps this far from the left and right cell edge (half Act.b)."""
        return (self.act_space + 1) // 2

    @cached_property
    def sd_width_end(self) -> int:
        return self.cont_gate_space + self.cont + self.cont_act_enc

    @cached_property
    def sd_width_inner(self) -> int:
        return 2 * self.cont_gate_space + self.cont

    def snap_up(self, value: int, pitch: int) -> int:
        return -(-value // pitch) * pitch


canvas = OmwellCanvas()
