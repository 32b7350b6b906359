import os
import sys

import klayout.db as db

for folder in ("", "pycell4klayout-api/source/python"):
    sys.path.insert(0, os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python", folder))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/preamp.gds"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "salblock": (28, 0), "nwell": (31, 0),
    "extblock": (111, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "metal3_pin": (30, 2), "metal3_text": (30, 25),
}
VIA_BELOW = {"metal2": ("via1", "metal1"), "metal3": ("via2", "metal2"), "metal4": ("via3", "metal3"),
             "metal5": ("via4", "metal4")}

PAD = 0.38    # square landing, meets the minimum metal area
SPACING = 0.18  # between the folds of a resistor
PITCH = 0.6   # between drops and between tracks
VIA = 0.19

# DEVICES
# name, kind, w, l, fingers, gate, source, drain; PMOS bodies are vdd unless listed in BODIES.
# The pairs are split into halves placed common-centroid, the halves in parallel.
MOS = """
amp.pin            pmos 160  0.7 16 in            vdd          amp.fold
startup.clamp      pmos 20   1   4  clamp_high    csa_out      in
return.source      pmos 0.5  8   1  return.turn   vdd          in
source.dummy_left  pmos 1    6   1  vdd           vdd          vdd
source.drive       pmos 1    6   1  source.ogate  vdd          source.set
source.source      pmos 1    6   1  source.ogate  vdd          in
source.dummy_right pmos 1    6   1  vdd           vdd          vdd
amp.left           pmos 4    2   1  amp.left      vdd          amp.left
amp.right          pmos 4    2   1  amp.left      vdd          amp.stage
amp.out            pmos 40   0.3 4  amp.stage     vdd          csa_out
return.tail        pmos 2    1   4  ibias_low     vdd          return.tail
return.dummy_left  pmos 2    2   2  vdd           vdd          vdd
return.out_a       pmos 2    2   2  csa_shift     return.tail  return.drop
return.ref_a       pmos 2    2   2  vbl_shift     return.tail  return.dref
return.ref_b       pmos 2    2   2  vbl_shift     return.tail  return.dref
return.out_b       pmos 2    2   2  csa_shift     return.tail  return.drop
return.dummy_right pmos 2    2   2  vdd           vdd          vdd
return.turn        pmos 2    8   4  return.turn   vdd          return.turn
integrator.tail    pmos 0.15 40  1  ibias_low     vdd          itail
integrator.dummy_left  pmos 0.15 1 1 vdd          vdd          vdd
integrator.out_a   pmos 0.15 1   1  csa_shift     itail        integrator.dout
integrator.ref_a   pmos 0.15 1   1  vbl_shift     itail        integrator.dref
integrator.ref_b   pmos 0.15 1   1  vbl_shift     itail        integrator.dref
integrator.out_b   pmos 0.15 1   1  csa_shift     itail        integrator.dout
integrator.dummy_right pmos 0.15 1 1 vdd          vdd          vdd
integrator.flip    pmos 0.15 40  1  integrator.flip vdd        integrator.flip
integrator.up      pmos 0.15 40  1  integrator.flip vdd        vint
source.base_tail   pmos 0.5  25  1  ibias         vdd          source.btail
source.base_ref    pmos 1    1   1  vbl           source.btail source.bgate
source.base_fb     pmos 1    1   1  source.base   source.btail source.bmirror
source.base_keep   pmos 0.5  25  1  ibias         vdd          source.base
source.vi_load     pmos 1    2   1  source.vmirror vdd         source.vmirror
source.vi_load_out pmos 1    2   1  source.vmirror vdd         source.ogate
source.sink_ref    pmos 0.5  1   1  ibias_low     vdd          source.sink_ref
startup.clamp_ref  pmos 0.5  4   1  clamp_high    vdd          clamp_high
startup.clamp_copy pmos 0.65 1   1  clamp_high    csa_out      startup.high_copy
startup.block      pmos 0.15 1   1  vint          startup.high_copy vint
startup.low_ref    pmos 0.5  25  1  ibias         vdd          startup.clamp_low
startup.low_diode  pmos 0.5  1   1  startup.low_copy vdd       startup.low_copy
startup.low_boost  pmos 0.5  1   1  startup.low_copy vdd       itail
bias.pin           pmos 2    2   1  ibias_pin     vdd          ibias_pin
bias.nref          pmos 2    2   1  ibias         vdd          nbias
bias.casc          pmos 1    2   1  ibias         vdd          bias.ncasc_diode
bias.low           pmos 20   1   4  ibias_low     vdd          ibias_low
bias.vlow          pmos 0.5  25  1  ibias         vdd          vlow
shift.csa_bias     pmos 0.5  25  1  ibias         vdd          csa_shift
shift.vbl_bias     pmos 0.5  25  1  ibias         vdd          vbl_shift
bias.lowrail       pmos 4    1   1  vss           vlow         vss
shift.csa          pmos 2    1   1  csa_out       csa_shift    vss
shift.vbl          pmos 2    1   1  vbl           vbl_shift    vss
return.sink        nmos 0.5  8   1  return.gdrop  vlow         in
source.sink        nmos 0.5  8   1  source.sink_gate vlow      in
startup.clamp_n    nmos 2    1   1  startup.clamp_low startup.clamp_source in
amp.fold           nmos 27   8   4  nfold         vss          amp.fold
amp.cascode        nmos 10   0.5 2  ncasc         amp.fold     amp.left
amp.right_n        nmos 2    8   1  nfold         vss          amp.stage
amp.out_n          nmos 7    8   2  nfold         vss          csa_out
return.drop_load   nmos 2    8   4  return.gdrop  vlow         return.drop
return.drop_follow nmos 0.3  0.3 1  return.drop   return.gdrop vdd
return.drop_sink   nmos 0.5  25  1  nbias         vss          return.gdrop
return.ref_load    nmos 2    8   4  return.gref   vlow         return.dref
return.ref_follow  nmos 0.3  0.3 1  return.dref   return.gref  vdd
return.ref_sink    nmos 0.5  25  1  nbias         vss          return.gref
return.turn_n      nmos 2    8   4  return.gref   vlow         return.turn
integrator.out_n   nmos 0.15 20  1  integrator.gout vlow       integrator.dout
integrator.out_follow nmos 0.3 0.3 1 integrator.dout integrator.gout vdd
integrator.out_sink nmos 0.5 25  1  nbias         vss          integrator.gout
integrator.ref_n   nmos 0.15 20  1  integrator.gref vlow       integrator.dref
integrator.ref_follow nmos 0.3 0.3 1 integrator.dref integrator.gref vdd
integrator.ref_sink nmos 0.5 25  1  nbias         vss          integrator.gref
integrator.down    nmos 0.15 20  1  integrator.gout vlow       vint
integrator.flip_n  nmos 0.15 20  1  integrator.gref vlow       integrator.flip
source.base_load   nmos 1    2   1  source.bmirror vss         source.bmirror
source.base_load_out nmos 1  2   1  source.bmirror vss         source.bgate
source.base_n      nmos 0.5  4   1  source.bgate  vss          source.base
source.vi_tail     nmos 0.15 25  1  nbias         vss          source.vtail
source.vi_set      nmos 2.4  0.15 1 source.set    source.vtail source.vmirror
source.vi_int      nmos 0.15 0.15 1 vint         source.vtail source.ogate
source.sink_load   nmos 2    8   4  source.sink_gate vlow      source.sink_ref
source.sink_follow nmos 0.3  0.3 1  source.sink_ref source.sink_gate vdd
source.sink_sink   nmos 0.5  25  1  nbias         vss          source.sink_gate
startup.clamp_ref_n nmos 0.15 40 1  nbias         vss          clamp_high
startup.low_ref_n  nmos 0.5  4   1  startup.clamp_low vss      startup.clamp_low
startup.clamp_copy_n nmos 0.15 2 1  startup.clamp_low startup.clamp_source startup.low_copy
startup.discharge  nmos 0.15 40  1  nbias         vss          startup.preset
startup.preset     nmos 0.3  1   1  startup.preset vint        vdd
bias.nref_n        nmos 2    2   1  nbias         vss          nbias
bias.fold_ref      nmos 0.5  8   1  bias.nfold_diode vss       bias.nfold_diode
"""
BODIES = {"bias.lowrail": "vlow", "shift.csa": "csa_shift", "shift.vbl": "vbl_shift"}

# name, width, length of a fold, bends, ends
RESISTORS = """
amp.zero      1   9.37  1  csa_out          amp.zero
bias.pin      0.5 95.44 39 ibias_pin        ibias
bias.cascode  0.5 79.36 7  bias.ncasc_diode bias.nfold_diode
bias.nfold    0.5 95.44 39 bias.nfold_diode nfold
bias.ncasc    0.5 95.44 39 bias.ncasc_diode ncasc
source.set    0.5 95.44 39 source.set       source.base
startup.clamp 0.5 95.55 9  startup.clamp_source csa_out
"""

# name, side, end, units, size, top plate, bottom plate; the units of one capacitor are in parallel.
# The left-hand capacitors sit by the input device.
CAPACITORS = """
cf       above left  1 10.3  in            csa_out
miller   above left  1 23    amp.zero      amp.stage
cinj     below left  1 8.6   cal           in
pin      above right 5 73.35 ibias         vdd
filter   above right 5 72.9  source.ogate  vdd
base     above right 1 15    source.bgate  vss
int      below right 5 71.55 vint          vss
nfold    below right 3 66.97 nfold         vss
ncasc    below right 1 58    ncasc         vss
preset   below right 2 57.98 vdd           startup.preset
"""

# Channel tracks from the NMOS row up to the PMOS row. The charge amplifier's input runs between
# two grounded tracks, because a neighbour's coupling to it adds to Cf.
TRACKS = """
vss in vss cal csa_out amp.zero amp.stage amp.fold amp.left nfold ncasc
clamp_high startup.clamp_source startup.clamp_low startup.low_copy startup.high_copy startup.preset
return.turn return.gdrop return.gref return.drop return.dref return.tail
source.ogate source.set source.base source.btail source.bgate source.bmirror source.vmirror source.vtail
source.sink_gate source.sink_ref
integrator.dout integrator.dref integrator.gout integrator.gref integrator.flip
vint itail csa_shift vbl_shift vbl nbias vlow ibias ibias_low ibias_pin
bias.ncasc_diode bias.nfold_diode vdd
""".split()

PORTS = ["in", "cal", "csa_out", "vbl", "ibias_pin", "ibias_low", "vdd", "vss"]

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("preamp")


def shape(layer, x1, y1, x2, y2, trans=None):
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    if trans is not None:
        box = box.transformed(trans)
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)
    return box


def square(layer, x, y, size, trans=None):
    return shape(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, trans)


def via(lower, upper, x, y):
    """A via stack from metal lower to metal upper with square landings."""
    names = ["metal1", "metal2", "metal3", "metal4", "metal5"]
    square(lower, x, y, PAD)
    for metal in names[names.index(lower) + 1:names.index(upper) + 1]:
        cut, _ = VIA_BELOW[metal]
        square(cut, x, y, VIA)
        square(metal, x, y, PAD)


def kit_cell(name, **parameters):
    cell = layout.create_cell(name, "SG13_dev", {key: value for key, value in parameters.items()})
    if cell is None:
        raise SystemExit(f"the kit has no PCell {name}")
    return cell


def boxes(cell, layer):
    found = {(box.left, box.bottom, box.right, box.top) for box in
             (item.dbbox() for item in cell.shapes(layout.layer(*LAYERS[layer])).each() if not item.is_text())}
    return [db.DBox(*corners) for corners in sorted(found)]


class Row:
    """Devices side by side, their pins dropped to the channel on one metal."""

    def __init__(self, near, drop_metal, origin_y):
        self.near = near            # +1 when the channel lies above the row
        self.drop_metal = drop_metal
        self.origin_y = origin_y
        self.x = 0.0
        self.pins = []              # (net, x, y) in the top cell
        self.wells = []

    def trans(self, x):
        return db.DCplxTrans(1, 0, self.near > 0, x, self.origin_y)

    def pin(self, net, x, y, trans, lower="metal1"):
        point = trans * db.DPoint(x, y)
        via(lower, self.drop_metal, point.x, point.y)
        self.pins.append((net, point.x, point.y))

    def mos(self, kind, w, l, fingers, gate, source, drain):
        cell = kit_cell(kind, w=f"{w}u", l=f"{l}u", ng=fingers)
        strips = boxes(cell, "metal1")
        gates = boxes(cell, "poly")
        left = strips[0].center().x
        gate_x, source_x = left - 1.3, left - 0.65
        x0 = self.x - (gate_x - 0.35)
        trans = self.trans(x0)
        top.insert(db.DCellInstArray(cell.cell_index(), trans))

        # GATE BAR ON THE CHANNEL SIDE
        poly_bottom = min(g.bottom for g in gates)
        bar = poly_bottom - 0.36
        shape("poly", gate_x - 0.15, bar, gates[-1].right, poly_bottom, trans)
        for finger in gates:
            shape("poly", finger.left, bar, finger.right, poly_bottom, trans)
        square("cont", gate_x, bar + 0.18, 0.16, trans)
        square("metal1", gate_x, bar + 0.18, PAD, trans)

        # SOURCE BAR BELOW THE GATE, DRAIN BAR BEYOND THE ACTIVE
        source_top = bar - 0.25
        sources, drains = strips[0::2], strips[1::2]
        shape("metal1", source_x - PAD / 2, source_top - PAD, sources[-1].right, source_top, trans)
        for strip in sources:
            shape("metal1", strip.left, source_top, strip.right, strip.bottom, trans)
        far = max(max(g.top for g in gates), max(s.top for s in strips))
        drain_bottom = far + 0.25
        shape("metal1", drains[0].left, drain_bottom, drains[-1].right, drain_bottom + PAD, trans)
        for strip in drains:
            shape("metal1", strip.left, strip.top, strip.right, drain_bottom, trans)
        drain_x = drains[-1].center().x

        self.pin(gate, gate_x, bar + 0.18, trans)
        self.pin(source, source_x, source_top - PAD / 2, trans)
        self.pin(drain, drain_x, drain_bottom + PAD / 2, trans)
        extent = (trans * db.DBox(gate_x - 0.35, source_top - PAD, cell.dbbox().right, drain_bottom + PAD))
        self.x = x0 + cell.dbbox().right + 0.8
        return extent

    def resistor(self, w, l, bends, first, last):
        """One rppd PCell folded an odd number of times, so that both heads face the channel."""
        cell = kit_cell("rppd", w=f"{w}u", l=f"{l}u", b=bends, ps=f"{SPACING}u")
        heads = sorted(boxes(cell, "metal1"), key=lambda box: box.left)
        x0 = self.x + 0.2
        trans = self.trans(x0)
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        self.pin(first, heads[0].center().x, heads[0].center().y, trans)
        self.pin(last, heads[-1].center().x, heads[-1].center().y, trans)
        self.x = x0 + cell.dbbox().right + 1.0
        return trans * cell.dbbox()


def capacitor(side, end, size, top_plate, bottom_plate, left_x, right_x, channel_top, pins):
    """One MIM unit beside the channel, each plate tabbed out to a Metal4 landing on the channel side."""
    if end == "left":
        x = left_x[side] - size - 0.6
        left_x[side] = x - 6.0
    else:
        x = right_x[side] + 0.6
        right_x[side] = x + size + 6.0
    cell = kit_cell("cmim", w=f"{size}u", l=f"{size}u")
    near = +1 if side == "below" else -1
    y = channel_top + 8.0 if side == "above" else -8.0 - size
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, 0, False, x, y)))
    plate_edge = y - 0.6 if side == "above" else y + size + 0.6

    # BOTTOM PLATE
    tab_x = x + 0.5
    shape("metal5", tab_x, plate_edge, tab_x + 1.0, plate_edge + near * 2.0)
    via("metal4", "metal5", tab_x + 0.5, plate_edge + near * 1.6)
    pins.append((bottom_plate, tab_x + 0.5, plate_edge + near * 1.6))

    # TOP PLATE
    # The PCell's TopMetal1 stops short of the MIM edge on some sizes, so the tab starts at the middle.
    tab_x = x + 4.0
    shape("topmetal1", tab_x, y + size / 2, tab_x + 1.64, plate_edge + near * 4.0)
    shape("metal5", tab_x, plate_edge + near * 1.4, tab_x + 1.64, plate_edge + near * 4.0)
    square("topvia1", tab_x + 0.82, plate_edge + near * 2.0, 0.42)
    via("metal4", "metal5", tab_x + 0.82, plate_edge + near * 3.4)
    pins.append((top_plate, tab_x + 0.82, plate_edge + near * 3.4))


def tap_strip(kind, x1, x2, y, net, row):
    """A substrate or well tap along a row, on one Metal1 rail."""
    shape("activ", x1, y, x2, y + 0.5)
    if kind == "ptap":
        shape("psd", x1 - 0.18, y - 0.18, x2 + 0.18, y + 0.68)
    x = x1 + 0.17
    while x + 0.16 <= x2 - 0.17:
        shape("cont", x, y + 0.17, x + 0.16, y + 0.33)
        x += 0.5
    shape("metal1", x1, y + 0.05, x2, y + 0.45)
    return y + 0.25


def main():
    tracks = {}
    for index, net in enumerate(TRACKS):
        tracks.setdefault(net, []).append(0.5 + index * PITCH)
    channel_top = 0.5 + len(TRACKS) * PITCH

    # PMOS ROW ABOVE THE CHANNEL
    upper = Row(-1, "metal4", channel_top + 2.5)
    devices = [line.split() for line in MOS.strip().splitlines()]
    upper.x = 0.0
    main_well = []
    islands = []
    for name, kind, w, l, fingers, gate, source, drain in devices:
        if kind != "pmos":
            continue
        if name in BODIES:
            upper.x += 2.0
            extent = upper.mos(kind, float(w), float(l), int(fingers), gate, source, drain)
            tap = kit_cell("ntap1", w="1u", l="1u")
            tap_x = upper.x
            top.insert(db.DCellInstArray(tap.cell_index(), db.DCplxTrans(1, 0, False, tap_x, extent.top - 1.0)))
            upper.pin(BODIES[name], tap_x + 0.5, extent.top - 0.5, db.DCplxTrans())
            islands.append(db.DBox(extent.left - 0.4, extent.bottom - 0.4, tap_x + 1.6, extent.top + 0.4))
            upper.x = tap_x + 2.0
        else:
            main_well.append(upper.mos(kind, float(w), float(l), int(fingers), gate, source, drain))
    well = main_well[0]
    for extent in main_well[1:]:
        well += extent
    ntap_y = well.top + 0.6
    vdd_rail = tap_strip("ntap", well.left - 2.0, well.right, ntap_y, "vdd", upper)
    shape("nwell", well.left - 2.4, well.bottom - 0.4, well.right + 0.4, ntap_y + 0.5 + 0.4)
    for island in islands:
        shape("nwell", island.left, island.bottom, island.right, island.top)
    upper.x = max(island.right for island in islands) + 3.0
    resistors = {name: (float(w), float(l), int(bends), first, last)
                 for name, w, l, bends, first, last in (line.split() for line in RESISTORS.strip().splitlines())}
    for name, values in resistors.items():
        if name != "amp.zero":
            upper.resistor(*values)
    upper_end = upper.x

    # NMOS ROW BELOW THE CHANNEL
    lower = Row(+1, "metal2", -2.5)
    low_extents = []
    for name, kind, w, l, fingers, gate, source, drain in devices:
        if kind != "nmos":
            continue
        low_extents.append(lower.mos(kind, float(w), float(l), int(fingers), gate, source, drain))
        if name == "startup.clamp_n":
            low_extents.append(lower.resistor(*resistors["amp.zero"]))
    bottom = min(extent.bottom for extent in low_extents)
    vss_rail = tap_strip("ptap", -2.0, lower.x, bottom - 1.1, "vss", lower)
    lower_end = lower.x

    # CAPACITORS
    left_x = {"above": -2.0, "below": -2.0}
    right_x = {"above": max(upper_end, lower_end) + 4.0, "below": max(upper_end, lower_end) + 4.0}
    cap_pins = []
    for line in CAPACITORS.strip().splitlines():
        name, side, end, units, size, top_plate, bottom_plate = line.split()
        for unit in range(int(units)):
            capacitor(side, end, float(size), top_plate, bottom_plate, left_x, right_x, channel_top, cap_pins)

    # DROPS TO THE TRACKS
    spans = {}

    def land(net, x, y, metal):
        candidates = tracks[net]
        track_y = min(candidates, key=lambda value: abs(value - y))
        width = 0.2
        shape(metal, x - width / 2, y, x + width / 2, track_y)
        lower_metal = "metal3"
        if metal == "metal2":
            via("metal2", "metal3", x, track_y)
        else:
            via("metal3", "metal4", x, track_y)
        spans.setdefault((net, track_y), []).append(x)

    for net, x, y in upper.pins:
        land(net, x, y, "metal4")
    for net, x, y in lower.pins:
        land(net, x, y, "metal2")
    for net, x, y in cap_pins:
        land(net, x, y, "metal4")

    # RAILS TO THE SUPPLY TRACKS
    via("metal1", "metal4", well.left - 1.5, vdd_rail)
    land("vdd", well.left - 1.5, vdd_rail, "metal4")
    via("metal1", "metal2", -1.5, vss_rail)
    land("vss", -1.5, vss_rail, "metal2")

    # Every grounded track meets the others at the channel's left end.
    join_x = -0.5
    vss_tracks = tracks["vss"]
    for track_y in vss_tracks:
        via("metal3", "metal4", join_x, track_y)
        spans.setdefault(("vss", track_y), []).append(join_x)
    shape("metal4", join_x - 0.1, min(vss_tracks), join_x + 0.1, max(vss_tracks))

    # PORTS
    label_x = min(left_x.values()) - 1.0
    for net in PORTS:
        track_y = tracks[net][0]
        spans[(net, track_y)].append(label_x)
        shape("metal3_pin", label_x, track_y - 0.1, label_x + 0.4, track_y + 0.1)
        top.shapes(layout.layer(*LAYERS["metal3_text"])).insert(db.DText(net, label_x + 0.2, track_y))

    for (net, track_y), xs in spans.items():
        xs = sorted(xs)
        shape("metal3", xs[0] - PAD / 2, track_y - 0.1, xs[-1] + PAD / 2, track_y + 0.1)
        # Landings closer than a pad apart would leave a notch between them.
        for first, second in zip(xs, xs[1:]):
            if second - first < PAD + 0.25:
                shape("metal3", first, track_y - PAD / 2, second, track_y + PAD / 2)

    os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
    layout.write(OUTPUT)
    print(f"{OUTPUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")


main()
