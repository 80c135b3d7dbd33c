# Analog block layouts

import atexit
import math
import os
import shutil
import sys
import tempfile

import gdstk

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402

# The kit's PCell library writes and then deletes a preprocessed module under a fixed name in the temporary
# folder, so two drawings at once (fault builds of several configurations) race on it. Give each run its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="draw-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

OUT = "build/gds"
LAYER = {"GatPoly": 5, "Metal1": 8, "Metal2": 10, "Metal3": 30, "NWell": 31, "Metal4": 50, "Metal5": 67,
         "TopMetal1": 126}
LABEL = 25

# MOS PCell with ng=1, in um: drain and source diffusions 0.3 wide, contact strips at their centres
SD_WIDTH = 0.3
STRIP = 0.15
GATE_START = 0.34
ENDCAP = 0.18

# Below 0.3 um the PCell draws 0.3 um pads for the contacts and its gate starts further in
NARROW_GATE_START = 0.37

VIAS = {
    "via_m1": ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2", "vn_columns": 1, "vn_rows": 2}),
    "via_m2": ("via_stack", {"b_layer": "Metal2", "t_layer": "Metal3", "vn_columns": 1, "vn_rows": 2}),
    "via_m3": ("via_stack", {"b_layer": "Metal3", "t_layer": "Metal4", "vn_columns": 1, "vn_rows": 2}),
    "via_poly": ("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 2, "vn_rows": 1}),
    "via_poly_m2": ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2", "vn_columns": 2, "vn_rows": 1}),
}


def make_devices(block, specs):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"

    # Make each PCell and keep a static copy named for the block
    names = {}
    for key, (pcell, params) in {**VIAS, **specs}.items():
        print(f"draw: {block}: {key} ({pcell})")
        variant = layout.create_cell(pcell, "SG13_dev", params)
        static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
        static.name = f"{block}_{key}"
        names[key] = static.name
    for cell in [cell for cell in layout.each_cell() if cell.is_proxy()]:
        layout.delete_cell(cell.cell_index())

    # Read them back for gdstk
    os.makedirs(os.path.join(OUT, "devices"), exist_ok=True)
    path = os.path.join(OUT, "devices", f"{block}.gds")
    layout.write(path)
    cells = {cell.name: cell for cell in gdstk.read_gds(path).cells}
    return {key: cells[name] for key, name in names.items()}


def pmos(w, l, ng="1"):
    """A thin-oxide PMOS PCell entry."""
    return ("pmos", {"model": "sg13_lv_pmos", "w": w, "l": l, "ng": ng})


def nmos(w, l, ng="1"):
    """A thin-oxide NMOS PCell entry."""
    return ("nmos", {"model": "sg13_lv_nmos", "w": w, "l": l, "ng": ng})


class Block:
    def __init__(self, name, specs=None, devices=None):
        self.cell = gdstk.Cell(name)
        self.devices = devices if devices is not None else make_devices(name, specs)

    def part(self, name):
        """A subcell drawn from this block's devices."""
        return Block(name, devices=self.devices)

    def place(self, part, x, y):
        self.cell.add(gdstk.Reference(part.cell, (x, y)))

    def device(self, key, x, y, rotation=0.0):
        self.cell.add(gdstk.Reference(self.devices[key], (x, y), rotation=rotation))

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=LAYER[layer]))

    def wire(self, layer, points, width=0.3):
        self.cell.add(*gdstk.FlexPath(points, width, ends="extended", layer=LAYER[layer]).to_polygons())

    def label(self, text, layer, x, y):
        self.cell.add(gdstk.Label(text, (x, y), layer=LAYER[layer], texttype=LABEL))

    def stack(self, key, x, y, count, width, length, gate_start=GATE_START):
        """A series stack in one row, neighbours sharing a diffusion, with a poly bridge over the gates."""
        pitch = length + 2 * gate_start - SD_WIDTH
        for index in range(count):
            self.device(key, x + index * pitch, y)
        top = y + max(width, (SD_WIDTH + width) / 2) + ENDCAP
        self.rect("GatPoly", x + gate_start, top - 0.03, x + (count - 1) * pitch + gate_start + length, top + 0.5)
        middle = y + max(width, SD_WIDTH) / 2
        return {
            "first": (x + STRIP, middle),
            "last": (x + count * pitch + STRIP, middle),
            "gate": (x + 1.0, top + 0.25),
            "bridge": (top - 0.03, top + 0.5),
            "pitch": pitch,
            "end": x + count * pitch + SD_WIDTH,
        }

    def gate_via(self, point):
        self.device("via_poly", *point)
        self.device("via_poly_m2", *point)

    def lift(self, point):
        """Stack vias from Metal1 up to Metal3, with enough Metal2 for its minimum area."""
        self.device("via_m1", *point)
        self.device("via_m2", *point)
        x, y = point
        self.rect("Metal2", x - 0.15, y - 0.35, x + 0.15, y + 0.35)

    def gate(self, x1, x2, y_end, pad, metal2=False):
        """Run a gate's poly from its end y_end to a contact at pad, with a via on to Metal2 if asked."""
        x, y = pad
        self.rect("GatPoly", x1, min(y_end, y), x2, max(y_end, y))
        self.rect("GatPoly", min(x1, x - 0.32), y - 0.15, max(x2, x + 0.32), y + 0.15)
        self.device("via_poly", x, y)
        if metal2:
            self.device("via_poly_m2", x, y)
            self.rect("Metal2", x - 0.35, y - 0.15, x + 0.35, y + 0.15)

    def to_track(self, point, track_x, lift=True):
        """Run a point out on Metal2 to a vertical Metal3 track."""
        if lift:
            self.device("via_m1", *point)
        self.wire("Metal2", [point, (track_x, point[1])])
        self.device("via_m2", track_x, point[1])

    def serpentine(self, key, x, y_top, length, count, pitch, links_right):
        """Equal rppd segments along x, joined in series at alternate ends, with a dummy above and below."""
        heads = []
        for index in range(count + 2):
            y = y_top - index * pitch
            self.device(key, x, y, rotation=-math.pi / 2)
            heads.append(((x - 0.28, y - 0.25), (x + length + 0.28, y - 0.25)))
        segments = heads[1:-1]
        for index in range(count - 1):
            side = 1 if (index % 2 == 0) == links_right else 0
            (x_head, y_upper), (_, y_lower) = segments[index][side], segments[index + 1][side]
            self.rect("Metal1", x_head - 0.15, y_lower - 0.23, x_head + 0.15, y_upper + 0.23)
        return segments, (heads[0], heads[-1])

    def write(self):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell, *self.cell.dependencies(True))
        path = os.path.join(OUT, f"{self.cell.name}.gds")
        library.write_gds(path)
        print(f"draw: wrote {path}")


def draw_gm():
    block = Block("fdsm_gm", {
        "m1": nmos("10u", "10u"),
        "m2": nmos("12u", "10u"),
        "m3": nmos("4u", "10u"),
        "m56": pmos("3u", "10u"),
        "r_in": ("rppd", {"w": "0.5u", "l": "108.75u", "b": "0"}),
        "r4": ("rppd", {"w": "0.5u", "l": "105.2u", "b": "0"}),
        "tap_long": ("ptap1", {"w": "120u", "l": "1u"}),
        "tap_row": ("ptap1", {"w": "85u", "l": "1u"}),
        "well_tap": ("ntap1", {"w": "83.34u", "l": "1u"}),
    })
    print("draw: fdsm_gm: placing")

    # M1 alone, left of the rows
    block.device("m1", 0.0, 2.0)
    block.rect("GatPoly", GATE_START, 12.0 + ENDCAP - 0.03, GATE_START + 10.0, 12.68)
    m1 = {"drain": (STRIP, 7.0), "gate": (1.0, 12.43)}
    block.gate_via(m1["gate"])

    # Stacks, NMOS below and PMOS in one well above
    row_x = 11.28
    m2 = block.stack("m2", row_x, 2.0, 8, 12.0, 10.0)
    m3 = block.stack("m3", row_x, 16.5, 8, 4.0, 10.0)
    m6 = block.stack("m56", row_x, 25.0, 8, 3.0, 10.0)
    m5 = block.stack("m56", row_x, 30.0, 8, 3.0, 10.0)
    for stack in (m2, m3, m5, m6):
        block.gate_via(stack["gate"])
    row_end = m2["end"]

    # Tie the substrate and the well
    block.device("tap_long", -10.0, 0.0)
    block.device("tap_row", 11.0, 22.0)
    block.rect("NWell", row_x - 1.0, 24.0, row_end + 1.0, 36.5)
    block.device("well_tap", row_x, 34.5)

    # Join M1's source to M2's top drain (IX)
    block.rect("Metal1", 10.45, 2.0, row_x + 0.23, 12.0)

    # Rails on Metal1
    block.rect("Metal1", row_end - 0.23, 0.5, row_end - 0.07, 2.0)
    block.rect("Metal1", row_end - 0.23, 25.0, row_end - 0.07, 35.0)
    block.rect("Metal1", 95.2, 0.5, 95.5, 22.5)

    # Resistor serpentines below, each between two substrate ties
    r4, r4_dummies = block.serpentine("r4", -7.0, -1.2, 105.2, 16, 1.5, links_right=False)
    block.device("tap_long", -10.0, -29.4)
    r_in, r_in_dummies = block.serpentine("r_in", -7.0, -30.4, 108.75, 16, 1.5, links_right=True)
    block.device("tap_long", -10.0, -58.6)
    block.rect("Metal1", 109.0, -58.5, 109.5, 0.9)

    # Short every dummy to the tie beside it
    for dummy, tie_y in ((r4_dummies[0], 0.1), (r_in_dummies[0], -28.5)):
        for x, y in dummy:
            block.rect("Metal1", x - 0.15, y - 0.23, x + 0.15, tie_y)
    for dummy, tie_y in ((r4_dummies[1], -28.5), (r_in_dummies[1], -57.7)):
        for x, y in dummy:
            block.rect("Metal1", x - 0.15, tie_y, x + 0.15, y + 0.23)

    # Ground R4's low end through its bottom dummy
    (x, y), (_, y_dummy) = r4[-1][1], r4_dummies[1][1]
    block.rect("Metal1", x - 0.15, y_dummy, x + 0.15, y)

    # Gate and drain nets on Metal3 tracks at the left
    track = {"VGN": -1.5, "VB1": -3.0, "VBP": -4.5}
    block.to_track(m1["drain"], track["VGN"])
    block.to_track(m2["gate"], track["VGN"], lift=False)
    block.to_track(m5["first"], track["VGN"])
    block.wire("Metal3", [(track["VGN"], m1["drain"][1]), (track["VGN"], m5["first"][1])])

    block.to_track(m1["gate"], track["VB1"], lift=False)
    block.to_track(m3["first"], track["VB1"])
    block.to_track(m3["gate"], track["VB1"], lift=False)
    block.to_track(m6["first"], track["VB1"])
    block.wire("Metal3", [(track["VB1"], m1["gate"][1]), (track["VB1"], m6["first"][1])])

    block.to_track(m6["gate"], track["VBP"], lift=False)
    block.to_track(m5["gate"], track["VBP"], lift=False)
    block.wire("Metal3", [(track["VBP"], m6["gate"][1]), (track["VBP"], 36.0)])

    # Bring IX from R_in's last segment up the left side
    ix = (row_x - 0.3, 3.0)
    block.device("via_m1", *ix)
    block.device("via_m1", *r_in[-1][0])
    block.wire("Metal2", [r_in[-1][0], (-9.0, r_in[-1][0][1]), (-9.0, ix[1]), ix])

    # Bring VX1 from M3's source down the right side to R4
    block.device("via_m1", *m3["last"])
    block.device("via_m1", *r4[0][1])
    block.wire("Metal2", [m3["last"], (r4[0][1][0], m3["last"][1]), r4[0][1]])

    # Label the ports
    block.label("VIN", "Metal1", *r_in[0][0])
    block.label("IX", "Metal2", -9.0, -10.0)
    block.label("VGN", "Metal3", track["VGN"], 20.0)
    block.label("VBP", "Metal3", track["VBP"], 35.0)
    block.label("VDD", "Metal1", row_x + 40.0, 35.0)
    block.label("VSS", "Metal1", 50.0, 0.5)

    block.write()


# Timing gate width in um, the value that a timing trim changes. Up to 8 um fits under the VBPR track.
TIMING_GATE_W = 5.9


def draw_stage(ring):
    """One ring stage from IN to OUT with its tap pair on IN, in a cell of its own."""
    stage = ring.part("fdsm_ring_stage")
    p_row = 6.5

    # Rail switch and starver, NMOS side
    stage.device("sw_n", 0.0, 0.0)
    stage.device("st_n", 2.0, 0.0)
    stage.rect("Metal1", 0.07, -1.0, 0.23, 0.0)
    stage.rect("Metal1", 0.6, 0.1, 2.23, 0.5)
    stage.rect("Metal1", 10.45, 0.0, 10.61, p_row - 0.28)
    stage.gate(0.34, 0.49, 4.15, (0.3, 4.43))
    stage.gate(2.34, 10.34, 0.75, (6.34, 1.03), metal2=True)

    # Rail switch and starver, PMOS side, sharing the diffusion SP
    stage.device("sw_p", 0.0, p_row)
    stage.device("st_p", 0.53, p_row)
    stage.rect("Metal1", 0.07, p_row + 8.0, 0.23, 16.0)
    stage.rect("Metal1", 2.98, p_row - 0.58, 3.14, p_row)
    stage.gate(0.34, 0.49, p_row - 0.15, (0.3, p_row - 0.43))
    stage.gate(0.87, 2.87, p_row + 8.15, (1.87, p_row + 8.43), metal2=True)

    # Timing gate, source and drain on VRAIL
    stage.device("gate_c", 5.0, p_row)
    for x in (5.07, 9.45):
        stage.rect("Metal1", x, p_row + TIMING_GATE_W, x + 0.16, 16.0)
    stage.gate(5.34, 9.34, p_row - 0.15, (7.34, p_row - 0.43))

    # Tap inverters, each with one poly column for both gates
    for x in (12.0, 14.5):
        stage.device("inv_n", x, 0.0)
        stage.device("inv_p", x, p_row)
        stage.rect("Metal1", x + 0.07, -1.0, x + 0.23, 0.0)
        stage.rect("Metal1", x + 0.07, p_row + 1.0, x + 0.23, 16.0)
        stage.rect("Metal1", x + 0.95, 0.0, x + 1.11, p_row + 1.0)
        stage.gate(x + 0.34, x + 0.84, 0.6, (x + 0.09, 5.2))
        stage.rect("GatPoly", x + 0.34, 0.6, x + 0.84, p_row - 0.1)

    # Join OUT: starver drains and the timing gate
    stage.rect("Metal1", 2.98, p_row - 0.58, 10.61, p_row - 0.28)

    # Join IN: switch gates, then over to the first inverter
    stage.rect("Metal1", 0.15, 4.43, 0.45, p_row - 0.43)
    stage.device("via_m1", 0.3, 5.2)
    stage.wire("Metal2", [(0.3, 5.2), (12.09, 5.2)])
    stage.device("via_poly_m2", 12.09, 5.2)

    # Drive the second inverter from the first
    stage.rect("Metal1", 12.95, 5.05, 14.59, 5.35)

    # Pins on Metal3, IN below the node tracks and OUT above them
    stage.device("via_m2", 5.0, 5.2)
    stage.lift((3.06, 12.5))
    return stage


def draw_ring():
    ring = Block("fdsm_ring", {
        "seg": nmos("12u", "10u"),
        "diode_p": pmos("24u", "2u", "3"),
        "diode_n": nmos("1.8u", "8u", "3"),
        "hold_p": pmos("4u", "4u"),
        "hold_n": nmos("4u", "4u"),
        "sw_p": pmos("8u", "0.15u"),
        "sw_n": nmos("4u", "0.15u"),
        "st_p": pmos("8u", "2u"),
        "st_n": nmos("0.6u", "8u"),
        "gate_c": pmos(f"{TIMING_GATE_W}u", "4u"),
        "inv_n": nmos("0.5u", "0.5u"),
        "inv_p": pmos("1u", "0.5u"),
        "tap": ("ptap1", {"w": "85u", "l": "1u"}),
        "well_tap": ("ntap1", {"w": "85u", "l": "1u"}),
    })
    print("draw: fdsm_ring: placing")
    n_row, p_row = 14.9, 21.4
    track_vbn, track_vbpr = n_row + 1.03, p_row + 8.43

    # Copy of M2 below, tied to the substrate above it
    copy = ring.stack("seg", 0.0, 0.0, 8, 12.0, 10.0)
    ring.gate_via(copy["gate"])
    ring.rect("Metal2", copy["gate"][0] - 0.35, copy["gate"][1] - 0.15, copy["gate"][0] + 0.35, copy["gate"][1] + 0.15)
    ring.device("tap", -0.8, 13.2)
    ring.rect("Metal1", copy["end"] - 0.23, 12.0, copy["end"] - 0.07, 13.5)

    # Bring the copy's drain up to VBPR on the left edge
    ring.lift(copy["first"])
    ring.wire("Metal3", [copy["first"], (copy["first"][0], track_vbpr)])
    ring.device("via_m2", copy["first"][0], track_vbpr)

    # NMOS diode and hold capacitor on VBN
    ring.device("diode_n", 0.5, n_row)
    for x in (0.57, 17.33):
        ring.rect("Metal1", x, 14.0, x + 0.16, n_row)
    for x in (8.95, 25.71):
        ring.rect("Metal1", x, n_row, x + 0.16, track_vbn + 0.35)
        ring.device("via_m1", x + 0.08, track_vbn)
    ring.gate(0.84, 25.6, n_row + 0.75, (4.84, track_vbn), metal2=True)
    ring.device("hold_n", 27.5, n_row)
    for x in (27.57, 31.95):
        ring.rect("Metal1", x, 14.0, x + 0.16, n_row)
    ring.gate(27.84, 31.84, n_row + 4.15, (29.84, n_row + 4.43), metal2=True)
    ring.wire("Metal2", [(29.84, n_row + 4.43), (29.84, track_vbn)])

    # PMOS diode on VBPR
    ring.device("diode_p", 1.0, p_row)
    for x in (1.07, 5.83):
        ring.rect("Metal1", x, p_row + 8.0, x + 0.16, 31.0)
    for x in (3.45, 8.21):
        ring.rect("Metal1", x, p_row + 8.0, x + 0.16, track_vbpr + 0.35)
        ring.device("via_m1", x + 0.08, track_vbpr)
    ring.gate(1.34, 8.1, p_row + 8.15, (2.34, track_vbpr), metal2=True)

    # PMOS copy into the NMOS diode
    ring.device("diode_p", 10.0, p_row)
    for x in (10.07, 14.83):
        ring.rect("Metal1", x, p_row + 8.0, x + 0.16, 31.0)
    for x in (12.45, 17.21):
        ring.rect("Metal1", x, p_row - 0.58, x + 0.16, p_row)
    ring.rect("Metal1", 12.45, p_row - 0.58, 17.37, p_row - 0.28)
    ring.wire("Metal1", [(12.53, p_row - 0.43), (12.53, track_vbn)])
    ring.device("via_m1", 12.53, track_vbn)
    ring.gate(10.34, 17.1, p_row + 8.15, (11.34, track_vbpr), metal2=True)

    # PMOS hold capacitor on VBPR
    ring.device("hold_p", 19.5, p_row)
    for x in (19.57, 23.95):
        ring.rect("Metal1", x, p_row + 4.0, x + 0.16, 31.0)
    ring.gate(19.84, 23.84, p_row + 4.15, (21.84, track_vbpr), metal2=True)

    # Three stages in a row, all the same way round
    stage = draw_stage(ring)
    origins = [34.0 + 17.0 * index for index in range(3)]
    for x in origins:
        ring.place(stage, x, n_row)

    # Bias rails across the stages
    ring.wire("Metal2", [(4.84, track_vbn), (origins[-1] + 6.34, track_vbn)])
    ring.wire("Metal2", [(copy["first"][0], track_vbpr), (origins[-1] + 1.87, track_vbpr)])

    # Ring nodes on Metal4 tracks of one length, each between its pins, so every node has the same wire.
    # A VSS track on either side of each node track gives every node the same neighbours.
    tracks = [n_row + 8.2 + 1.6 * index for index in range(3)]
    shields = [n_row + 7.4 + 1.6 * index for index in range(4)]
    left, right = origins[0] + 3.06 - 0.3, origins[-1] + 5.0 + 0.3
    for y in tracks:
        ring.wire("Metal4", [(left, y), (right, y)])
    for y in shields:
        ring.wire("Metal4", [(left - 1.5, y), (right + 0.3, y)])
        ring.device("via_m3", left - 1.2, y)
    ring.lift((left - 1.2, 13.7))
    ring.wire("Metal3", [(left - 1.2, 13.7), (left - 1.2, shields[-1])])
    for index, x in enumerate(origins):
        pin_in, pin_out = (x + 5.0, n_row + 5.2), (x + 3.06, n_row + 12.5)
        for (px, py), y in ((pin_in, tracks[index]), (pin_out, tracks[(index + 1) % 3])):
            ring.wire("Metal3", [(px, py), (px, y)])
            ring.device("via_m3", px, y)

    # Well over every PMOS, tied to VRAIL along the top
    ring.rect("NWell", -0.9, p_row - 0.8, 84.6, 31.94)
    ring.device("well_tap", -0.8, 30.7)

    # Label the ports
    x = origins[0]
    for name, px in (("P", 13.03), ("N", 15.53)):
        ring.rect("Metal1", x + px - 0.08, n_row + 2.0, x + px + 0.08, n_row + 3.0)
        ring.label(name, "Metal1", x + px, n_row + 2.5)
    ring.label("VGN", "Metal2", *copy["gate"])
    ring.label("VRAIL", "Metal1", 42.0, 31.2)
    ring.label("VSS", "Metal1", 42.0, 13.7)

    ring.write()


# Compensation MOS capacitor at X, width and length in um and fingers, to match the schematic
CX_W, CX_L, CX_NG = 160.0, 20.0, 8


def draw_softrail():
    finger = CX_W / CX_NG
    block = Block("fdsm_softrail", {
        "md": pmos("6u", "10u"),
        "mx": pmos("3u", "10u"),
        "mg": pmos("1.5u", "10u"),
        "mw": nmos("0.15u", "10u"),
        "mf": pmos("8.5u", "4u"),
        "mp": pmos("10u", "0.5u"),
        "mcx": pmos(f"{CX_W:g}u", f"{CX_L:g}u", str(CX_NG)),
        "mnb": nmos("4u", "4u", "2"),
        "mcas": nmos("2u", "1u"),
        "mbn": nmos("2u", "4u"),
        "mbl": nmos("0.8u", "4u"),
        "mcd": nmos("1u", "1u"),
        "mkd": nmos("0.5u", "4u"),
        "rd": ("rppd", {"w": "0.5u", "l": "57.5u", "b": "0"}),
        "cr": ("cmim", {"w": "40u", "l": "40u"}),
        "via_m1_m5": ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2}),
        "via_m1_tm1": ("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2}),
        "tap": ("ptap1", {"w": "67u", "l": "1u"}),
        "well_tap": ("ntap1", {"w": "59u", "l": "1u"}),
        "rail_tap": ("ntap1", {"w": "6u", "l": "1u"}),
        "cx_side": ("ntap1", {"w": "1u", "l": f"{finger - 2.2:g}u"}),
        "cx_edge": ("ntap1", {"w": f"{CX_NG * (CX_L + 0.38) + 0.3 + 3.6:g}u", "l": "1u"}),
    })
    print("draw: fdsm_softrail: placing")
    track = {"F": 46.0, "VCN": 47.5, "VBN": 49.0, "X": 50.5, "VD": 52.0, "VRAIL": 53.5}
    row = 1.7

    # Substrate ties above and below the resistor
    block.device("tap", -1.0, 0.0)
    block.device("tap", -1.0, -29.4)

    # R_D as 16 segments of 57.5 um, its top end on VD and its low end grounded through the lower dummy
    rd, dummies = block.serpentine("rd", 2.0, -1.2, 57.5, 16, 1.5, links_right=False)
    for x, y in dummies[0]:
        block.rect("Metal1", x - 0.15, y - 0.23, x + 0.15, 0.1)
    for x, y in dummies[1]:
        block.rect("Metal1", x - 0.15, -28.5, x + 0.15, y + 0.23)
    (x, y), (_, y_dummy) = rd[-1][1], dummies[1][1]
    block.rect("Metal1", x - 0.15, y_dummy, x + 0.15, y)
    block.rect("Metal1", -0.7, -29.0, -0.3, 0.5)
    block.to_track(rd[0][1], track["VD"])

    # Sink, cascode and bias diodes in one NMOS row on the upper tie
    block.device("mkd", 2.0, row)
    block.device("mcd", 8.0, row)
    block.device("mcas", 11.0, row)
    block.device("mnb", 14.0, row)
    block.device("mbn", 25.0, row)
    block.device("mbl", 31.5, row)
    for x in (2.07, 14.07, 22.83, 25.07, 31.57):
        block.rect("Metal1", x, 0.5, x + 0.16, row)
    block.gate(2.34, 6.34, row + 0.65, (4.34, row + 0.93))
    block.gate(8.34, 9.34, row + 1.15, (8.84, row + 1.43))
    block.gate(11.34, 12.34, row + 2.15, (11.84, row + 2.43))
    block.gate(14.34, 22.72, row + 2.15, (16.34, row + 2.43))
    block.gate(25.34, 29.34, row + 2.15, (27.34, row + 2.43))
    block.gate(31.84, 35.84, row + 0.95, (33.84, row + 1.23))

    # Join K, VCN and VBN in Metal1
    block.rect("Metal1", 6.45, row + 0.5, 6.61, row + 1.08)
    block.rect("Metal1", 4.04, row + 0.78, 8.23, row + 1.08)
    block.rect("Metal1", 9.45, row + 1.0, 9.61, row + 2.58)
    block.rect("Metal1", 8.69, row + 1.43, 8.99, row + 2.58)
    block.rect("Metal1", 8.54, row + 2.28, 12.14, row + 2.58)
    block.rect("Metal1", 29.45, row + 2.0, 29.61, row + 2.58)
    block.rect("Metal1", 16.04, row + 2.28, 33.99, row + 2.58)
    block.rect("Metal1", 33.69, row + 1.23, 33.99, row + 2.58)
    block.rect("Metal1", 35.95, row + 0.8, 36.11, 5.25)

    # Take the row's nets to the tracks on the right, one Metal2 lane each
    block.device("via_m1", 11.15, 1.9)
    block.wire("Metal2", [(11.15, 1.9), (18.53, 1.9)])
    block.to_track((18.53, 1.9), track["F"])
    block.to_track((12.53, 2.65), track["X"])
    block.to_track((29.53, 3.4), track["VBN"])
    block.to_track((10.0, 4.15), track["VCN"])
    block.to_track((36.03, 4.9), track["VRAIL"])

    # Place the droop copy right of the follower, as two rows of six on a tie of their own
    droop_x = 76.0
    block.device("tap", droop_x - 2.0, 0.0)
    block.rect("Metal1", 65.8, 0.3, droop_x - 1.8, 0.7)
    lower = block.stack("mw", droop_x, 1.7, 6, 0.15, 10.0, gate_start=NARROW_GATE_START)
    upper = block.stack("mw", droop_x, 3.5, 6, 0.15, 10.0, gate_start=NARROW_GATE_START)

    # Give every inner diffusion enough Metal1 for its minimum area
    for stack in (lower, upper):
        x, y = stack["first"]
        for index in range(1, 6):
            block.rect("Metal1", x + index * stack["pitch"] - 0.08, y - 0.3, x + index * stack["pitch"] + 0.08, y + 0.3)

    # Join the rows at the right end, ground the lower one and take the upper one to VD
    x, y = lower["last"]
    block.rect("Metal1", x - 0.08, y - 0.13, x + 0.08, upper["last"][1] + 0.13)
    x, y = lower["first"]
    block.rect("Metal1", x - 0.08, 0.5, x + 0.08, y + 0.13)
    block.device("via_m1", *upper["first"])
    block.wire("Metal2", [upper["first"], (track["VD"], upper["first"][1])])
    block.device("via_m2", track["VD"], upper["first"][1])

    # Tie both bridges together in poly past the left end, with the gate contact on the upper one
    link = droop_x - 0.8
    for stack in (lower, upper):
        block.rect("GatPoly", link, stack["bridge"][0], droop_x + NARROW_GATE_START + 0.1, stack["bridge"][1])
    block.rect("GatPoly", link, lower["bridge"][0], link + 0.3, upper["bridge"][1])
    block.gate_via(upper["gate"])
    x, y = upper["gate"]
    block.rect("Metal2", x - 0.35, y - 0.15, x + 0.35, y + 0.15)

    # PMOS stacks from VDD on VBP, each ending on a track
    stacks = {}
    for key, name, y, width in (("mg", "VCN", 10.0, 1.5), ("mx", "VBN", 13.0, 3.0), ("mx", "X", 17.5, 3.0), ("md", "VD", 22.0, 6.0)):
        stacks[name] = block.stack(key, 2.0, y, 4, width, 10.0)
        block.to_track(stacks[name]["last"], track[name])
        point = stacks[name]["gate"]
        block.gate_via(point)
        block.rect("Metal2", point[0] - 0.35, point[1] - 0.15, point[0] + 0.35, point[1] + 0.15)
        block.device("via_m2", *point)
    block.wire("Metal3", [stacks["VCN"]["gate"], stacks["VD"]["gate"]])
    block.rect("Metal1", 2.07, 8.5, 2.23, 31.5)

    # Pass device beside the stacks
    block.device("mp", 57.0, 10.0)
    block.rect("Metal1", 57.07, 8.5, 57.23, 10.0)
    block.gate(57.34, 57.84, 9.85, (58.2, 9.57))
    block.to_track((58.2, 9.57), track["X"], lift=False)
    block.device("via_poly_m2", 58.2, 9.57)
    block.to_track((58.03, 15.0), track["VRAIL"])

    # VDD well and its tie
    block.device("well_tap", 1.0, 8.0)
    block.rect("NWell", 0.7, 7.6, 60.5, 31.5)

    # Replica follower in a well of its own on VRAIL
    block.device("mf", 66.0, 12.0)
    block.rect("NWell", 64.5, 10.5, 72.5, 23.5)
    block.device("rail_tap", 65.5, 21.8)
    block.rect("Metal1", 66.07, 20.5, 66.23, 22.3)
    block.gate(66.34, 70.34, 11.85, (68.34, 11.57))
    block.device("via_poly_m2", 68.34, 11.57)
    block.to_track((68.34, 11.57), track["VD"], lift=False)
    block.to_track((70.53, 13.0), track["F"])
    block.to_track((66.15, 17.0), track["VRAIL"])

    # Compensation capacitor above, tied on all four sides so every finger stays near a tie.
    # The side ties stop short of the others because their buried layers must stay 1.5 um apart,
    # and the well reaches 1 um past every tie so that the buried layer it implies covers theirs.
    x0, y0 = 2.0, 33.0
    pitch = CX_L + 0.38
    width = CX_NG * pitch + 0.3
    block.device("mcx", x0, y0)
    block.device("cx_side", x0 - 1.8, y0 + 1.0)
    block.device("cx_side", x0 + width + 0.8, y0 + 1.0)
    block.device("cx_edge", x0 - 1.8, y0 - 2.0)
    block.device("cx_edge", x0 - 1.8, y0 + finger + 0.8)
    for index in range(CX_NG + 1):
        x = x0 + 0.07 + index * pitch
        block.rect("Metal1", x, y0 + finger, x + 0.16, y0 + finger + 1.2)
    for x in (x0 - 1.5, x0 + width + 1.1):
        block.rect("Metal1", x, y0 - 1.2, x + 0.4, y0 + finger + 1.2)
    block.gate(x0 + 0.34, x0 + width - 0.34, y0 - 0.15, (x0 + 1.0, y0 - 0.43), metal2=True)
    block.to_track((x0 + 1.0, y0 - 0.43), track["X"], lift=False)
    block.rect("NWell", x0 - 3.4, y0 - 3.4, x0 + width + 3.4, y0 + finger + 3.4)

    # Rail capacitor over the loop, bottom plate to the tie and top plate to the VRAIL track
    block.device("cr", 4.0, 8.0)
    block.rect("Metal5", 40.0, 0.2, 41.0, 7.6)
    block.device("via_m1_m5", 40.5, 0.5)
    block.rect("TopMetal1", 43.0, 29.18, 54.32, 30.82)
    block.device("via_m1_tm1", track["VRAIL"], 30.0)

    # Tracks
    for name, (low, high) in {"F": (1.9, 13.0), "VCN": (4.15, 10.75), "VBN": (3.4, 14.5), "X": (2.65, y0 - 0.43),
                              "VD": (-2.95, 25.0), "VRAIL": (4.9, 30.0)}.items():
        block.wire("Metal3", [(track[name], low), (track[name], high)])

    # Label the ports
    block.label("VGN", "Metal2", *upper["gate"])
    block.label("VBP", "Metal3", 3.0, 18.0)
    block.label("VRAIL", "Metal3", track["VRAIL"], 20.0)
    block.label("VDD", "Metal1", 30.0, 8.5)
    block.label("VSS", "Metal1", 30.0, 0.5)

    block.write()


# DAC unit pitches in x, narrow (dogbone) and 12 um PMOS sharing their end diffusions
UNIT_PITCH = 10.44
WIDE_PITCH = 10.38
ROW_PITCH = 0.7


def dac_bits():
    """Bit of each unit row, by its distance from the reference row (1 to 32), mirrored below from 2."""
    bits = {1: 0}
    for distance in range(2, 33):
        step = distance - 1
        bits[distance] = 5 - ((step & -step).bit_length() - 1)
    return bits


def draw_dac():
    dac = Block("fdsm_dac", {
        "unit": pmos("0.16u", "10u"),
        "wide": pmos("12u", "10u"),
        **{f"steer{bit}": nmos(f"{2 ** bit}u", "0.13u", f"{2 ** bit}")
           for bit in range(6)},
        **{f"dump{bit}": pmos(f"{0.3 * 2 ** bit:.1f}u", "0.13u", f"{2 ** bit}")
           for bit in range(6)},
        "turnaround": nmos("16u", "10u"),
        "r1": ("rppd", {"w": "0.5u", "l": "0.5u", "b": "0"}),
        "well_tap": ("ntap1", {"w": "138u", "l": "1u"}),
        "long_tap": ("ntap1", {"w": "254.5u", "l": "1u"}),
        "diode_tap": ("ntap1", {"w": "115.5u", "l": "1u"}),
        "tap": ("ptap1", {"w": "20u", "l": "1u"}),
        "turnaround_tap": ("ptap1", {"w": "115.5u", "l": "1u"}),
        "v1": ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2", "vn_columns": 1, "vn_rows": 1}),
        "v2": ("via_stack", {"b_layer": "Metal2", "t_layer": "Metal3", "vn_columns": 1, "vn_rows": 1}),
        "pc": ("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1}),
    })
    print("draw: fdsm_dac: placing")

    # Narrow the unit's channel to 0.155 um. The PCell leaves out the contacts of a finger that is no
    # multiple of 10 nm, so it is drawn at 0.16 um and its channel is trimmed by one 5 nm grid step.
    unit = dac.devices["unit"]
    for polygon in unit.polygons:
        (x1, y1), (x2, y2) = polygon.bounding_box()
        if polygon.layer == 1 and abs(y1 - 0.07) < 1e-6 and abs(y2 - 0.23) < 1e-6:
            unit.remove(polygon)
            unit.add(gdstk.rectangle((x1, y1), (x2, 0.225), layer=1))

    def via(point, top="Metal2"):
        dac.device("v1", *point)
        if top == "Metal3":
            dac.device("v2", *point)
            patch("Metal2", point)

    # Pad a lone via out to the layer's minimum area
    def patch(layer, point, height=0.6):
        x, y = point
        dac.rect(layer, x - 0.145, y - height / 2, x + 0.145, y + height / 2)

    pads = [UNIT_PITCH * k for k in range(11)]
    wide_pads = [5.46 + WIDE_PITCH * k for k in range(9)]
    left_rail, right_rail = -10.88, pads[10] + 0.07
    centre = 6.0

    # Second column to the right, for the unit diode and its bias chain
    shift = pads[10] + 12.15

    def unit_row(y, dummy=False, dx=0.0):
        """Nine units in series from pad 0 to VDD at pad 9, with a shorted dummy at either end."""
        dac.device("unit", dx - 10.95, y)
        for k in range(10):
            dac.device("unit", dx + pads[k], y)
        if dummy:
            dac.rect("Metal1", dx + left_rail, y + 0.05, dx + right_rail + 0.16, y + 0.25)
            return
        dac.rect("Metal1", dx + left_rail, y + 0.05, dx - 0.28, y + 0.25)
        dac.rect("Metal1", dx + pads[9] + 0.07, y + 0.05, dx + right_rail + 0.16, y + 0.25)

    def wide_row(y, gate_side, dx=0.0):
        """Eight 12 um units from pad 0 to VDD at pad 8, a shorted dummy either side with its gate contact on gate_side."""
        for k in range(8):
            dac.device("wide", dx + wide_pads[k], y)
        for x in (dx + wide_pads[0] - 10.89, dx + wide_pads[8]):
            dac.device("wide", x, y)
            edge = (y + 12.0, y + 12.65) if gate_side > 0 else (y - 0.65, y)
            dac.rect("GatPoly", x + 0.34, edge[0], x + 10.34, edge[1])
            contact_y = y + 12.45 if gate_side > 0 else y - 0.45
            left = x < dx
            outer = x + 0.15 if left else x + 10.53
            contact_x = x + 0.84 if left else x + 9.84
            dac.device("pc", contact_x, contact_y)
            dac.rect("Metal1", min(outer, contact_x) - 0.08, contact_y - 0.08, max(outer, contact_x) + 0.08, contact_y + 0.08)
            dac.rect("Metal1", outer - 0.08, min(y + 6, contact_y), outer + 0.08, max(y + 6, contact_y))
        dac.rect("Metal1", dx + left_rail, y + 5.9, dx + wide_pads[0] - 0.28, y + 6.1)
        dac.rect("Metal1", dx + wide_pads[8] + 0.07, y + 5.9, dx + right_rail + 0.16, y + 6.1)

    # Reference diode in the middle, its gates joined by a poly bar above it
    wide_row(0.0, 1)
    dac.rect("GatPoly", wide_pads[0] - 0.2, 12.15, wide_pads[7] + 10.34, 12.55)
    iref = (wide_pads[0] + 1.2, 12.35)
    dac.device("pc", *iref)
    dac.rect("Metal1", wide_pads[0] + 0.07, 11.5, wide_pads[0] + 0.23, iref[1] + 0.08)
    dac.rect("Metal1", wide_pads[0] + 0.07, iref[1] - 0.08, iref[0], iref[1] + 0.08)
    via(iref, "Metal3")

    # I0 in two rows either side, joined pad by pad on Metal2
    i0_top, i0_bottom = 39.6, 2 * centre - 39.6 - 12.0
    wide_row(i0_top, 1)
    wide_row(i0_bottom, -1)
    for k in range(8):
        x = wide_pads[k] + 0.15
        via((x, i0_top + 6.0))
        via((x, i0_bottom + 6.0))
        dac.wire("Metal2", [(x, i0_bottom + 6.0), (x, i0_top + 6.0)], width=0.2)

    # Join each I0 row's gates on its outer side and take them up to a VBP track on Metal3
    vbp_x, vbp_ends = 7.5, []
    for bar in ((i0_top + 12.15, i0_top + 12.55), (i0_bottom - 0.55, i0_bottom - 0.15)):
        dac.rect("GatPoly", wide_pads[0] + 0.34, bar[0], wide_pads[7] + 10.34, bar[1])
        point = (vbp_x, (bar[0] + bar[1]) / 2)
        dac.device("pc", *point)
        patch("Metal1", point, 0.4)
        via(point, "Metal3")
        vbp_ends.append(point)
    dac.wire("Metal3", vbp_ends, width=0.2)

    # Unit rows above and below, each bit mirrored about the reference
    bits = dac_bits()
    rows = {bit: [] for bit in range(6)}
    for distance, bit in bits.items():
        upper = 16.5 + ROW_PITCH * (distance - 1)
        rows[bit].append(upper)
        if distance > 1:
            rows[bit].append(2 * centre - upper - 0.3)
    groups = ((16.5, 16.5 + ROW_PITCH * 31), (2 * centre - 16.5 - ROW_PITCH * 31 - 0.3, 2 * centre - 16.5 - ROW_PITCH - 0.3))
    for bit, ys in rows.items():
        for y in ys:
            unit_row(y)
            for k in range(9):
                track = pads[k] + 1.0 + 0.6 * bit
                dac.rect("Metal1", pads[k] + 0.07, y + 0.05, track, y + 0.25)
                via((track, y + 0.15))
        for k in range(9):
            track = pads[k] + 1.0 + 0.6 * bit
            if len(ys) > 1:
                dac.rect("Metal2", track - 0.1, min(ys) + 0.15, track + 0.1, max(ys) + 0.15)
            else:
                patch("Metal2", (track, ys[0] + 0.15))

    def gate_columns(low, high, outer, dx=0.0):
        """Gate columns over a group of unit rows, a VBU bar on the far side and dummy gates tied at the near side."""
        for k in range(9):
            dac.rect("GatPoly", dx + pads[k] + 0.37, low - 0.11, dx + pads[k] + 10.37, high + 0.41)
        if outer > 0:
            bar, near = (high + 0.4, high + 0.8), low - 0.6
        else:
            bar, near = (low - 0.5, low - 0.1), high + 0.9
        dac.rect("GatPoly", dx + pads[0] + 0.37, bar[0], dx + pads[8] + 10.37, bar[1])
        for x1, contact_x, rail in ((-10.58, -10.0, left_rail), (pads[9] + 0.37, pads[10] - 1.0, right_rail)):
            dac.rect("GatPoly", dx + x1, min(low - 0.11, near), dx + x1 + 10.0, max(high + 0.41, near))
            contact_y = near + 0.15 if outer > 0 else near - 0.15
            dac.device("pc", dx + contact_x, contact_y)
            dac.rect("Metal1", dx + min(rail, contact_x) - 0.08, contact_y - 0.08, dx + max(rail, contact_x) + 0.16, contact_y + 0.08)
        point = (dx + 8.5, (bar[0] + bar[1]) / 2)
        dac.device("pc", *point)
        via(point)
        patch("Metal1", point, 0.4)
        return point

    # Gate columns of each group, the two VBU bars joined on Metal2
    vbu_bars = [gate_columns(low, high, outer) for (low, high), outer in zip(groups, (1, -1))]
    dac.wire("Metal2", vbu_bars, width=0.2)

    # Unit diode in 28 rows either side of the copy, with the bits' unit, pads and row pitch. Magic
    # extracts each finger of a multi-finger PCell as a device of its own, so nine ng=56 PCells would
    # give the same 504 devices in a row 585 um long, with neighbours unlike the bits'.
    diode_rows = [16.5 + ROW_PITCH * index for index in range(28)]
    diode_rows += [2 * centre - y - 0.3 for y in diode_rows]
    for y in diode_rows:
        unit_row(y, dx=shift)
        for k in range(9):
            track = shift + pads[k] + 1.0
            dac.rect("Metal1", shift + pads[k] + 0.07, y + 0.05, track, y + 0.25)
            via((track, y + 0.15))
    for k in range(1, 9):
        track = shift + pads[k] + 1.0
        dac.rect("Metal2", track - 0.1, min(diode_rows) + 0.15, track + 0.1, max(diode_rows) + 0.15)
    diode_bars = [gate_columns(diode_rows[0], diode_rows[27], 1, shift), gate_columns(diode_rows[-1], diode_rows[28], -1, shift)]

    # Diode's drain track to both of its bars and down to the turnaround
    drain_x = shift + pads[0] + 1.0
    turnaround_x, turnaround_top = shift + 0.85, -29.8
    dac.wire("Metal2", [diode_bars[0], (drain_x, diode_bars[0][1]), (drain_x, turnaround_top - 0.3)], width=0.2)
    dac.wire("Metal2", [diode_bars[1], (drain_x, diode_bars[1][1])], width=0.2)
    dac.device("v1", drain_x, turnaround_top - 0.3)

    # Join the bits' VBU to the diode's on Metal3
    link = 15.0
    for x in (vbu_bars[0][0], drain_x):
        dac.device("v2", x, link)
    dac.wire("Metal3", [(vbu_bars[0][0], link), (drain_x, link)], width=0.2)

    # Copy of the reference diode between the diode's halves, its gates on a bar above it
    wide_row(0.0, 1, shift)
    dac.rect("GatPoly", shift + wide_pads[0] - 0.2, 12.15, shift + wide_pads[7] + 10.34, 12.55)
    copy_gate = (shift + wide_pads[0] + 1.2, 12.35)
    dac.device("pc", *copy_gate)
    patch("Metal1", copy_gate, 0.4)
    via(copy_gate, "Metal3")
    dac.wire("Metal3", [(vbp_x, copy_gate[1]), copy_gate], width=0.2)

    # NMOS turnaround below the diode in one row of shared diffusions, from C at the VBU end through
    # B1 to B4, the VSS pad and A4 to A1 to K at the VBC end
    for k in range(10):
        dac.device("turnaround", turnaround_x + WIDE_PITCH * k, turnaround_top - 16.0)

    # Cascode gates on Metal3 from the copy's drain, K tied to its own drain
    copy_drain = (shift + wide_pads[0] + 0.15, 1.0)
    via(copy_drain, "Metal3")
    cascode_gates = [(copy_drain[0], turnaround_top + 0.35), (turnaround_x + WIDE_PITCH * 9 + 5.0, turnaround_top + 0.35)]
    for k, gate in zip((0, 9), cascode_gates):
        x = turnaround_x + WIDE_PITCH * k
        dac.rect("GatPoly", x + 0.34, turnaround_top + 0.15, x + 10.34, turnaround_top + 0.6)
        dac.device("pc", *gate)
        patch("Metal1", gate, 0.4)
        via(gate, "Metal3")
    dac.wire("Metal3", [copy_drain, cascode_gates[0], cascode_gates[1]], width=0.2)
    strip = turnaround_x + WIDE_PITCH * 10 + 0.15
    dac.rect("Metal1", strip - 0.08, turnaround_top - 0.5, strip + 0.08, cascode_gates[1][1] + 0.08)
    dac.rect("Metal1", cascode_gates[1][0], cascode_gates[1][1] - 0.08, strip + 0.08, cascode_gates[1][1] + 0.08)

    # VBD bar under A and B, tied to the drain of A1
    bottom = turnaround_top - 16.0
    dac.rect("GatPoly", turnaround_x + WIDE_PITCH + 0.34, bottom - 0.55, turnaround_x + WIDE_PITCH * 8 + 10.34, bottom - 0.15)
    vbd = (turnaround_x + WIDE_PITCH * 8 + 5.0, bottom - 0.35)
    dac.device("pc", *vbd)
    strip = turnaround_x + WIDE_PITCH * 9 + 0.15
    dac.rect("Metal1", strip - 0.08, vbd[1] - 0.08, strip + 0.08, bottom + 0.5)
    dac.rect("Metal1", vbd[0] - 0.13, vbd[1] - 0.08, strip + 0.08, vbd[1] + 0.08)

    # Substrate tie above the turnaround, joined to its VSS pad
    dac.device("turnaround_tap", 106.0, turnaround_top + 0.8)
    strip = turnaround_x + WIDE_PITCH * 5 + 0.15
    dac.rect("Metal1", strip - 0.08, turnaround_top - 0.5, strip + 0.08, turnaround_top + 1.3)
    turnaround_vss = (107.0, turnaround_top + 1.3)
    via(turnaround_vss, "Metal3")

    # Dummy rows at the ends of both arrays, gates joined by a bar and tied to VDD
    top_dummy, bottom_dummy = 54.5, 2 * centre - 54.5 - 0.3
    diode_top = 36.9
    ends = ((top_dummy, 1, 0.0), (bottom_dummy, -1, 0.0), (diode_top, 1, shift), (2 * centre - diode_top - 0.3, -1, shift))
    for y, outer, dx in ends:
        bar = (y + 0.38, y + 0.8) if outer > 0 else (y - 0.5, y - 0.08)
        unit_row(y, dummy=True, dx=dx)
        dac.rect("GatPoly", dx - 10.58, bar[0], dx + pads[9] + 10.37, bar[1])
        contact = (dx + pads[9] + 5.0, (bar[0] + bar[1]) / 2)
        dac.device("pc", *contact)
        dac.rect("Metal1", contact[0] - 0.13, min(y + 0.05, contact[1]), contact[0] + 0.13, max(y + 0.25, contact[1]))

    # Well ties, each 20 um or less from every PMOS, the middle two across both columns
    tap_left = -33.0
    for y in (52.7, 2 * centre - 53.7):
        dac.device("well_tap", tap_left, y)
    for y in (13.3, 2 * centre - 14.3):
        dac.device("long_tap", tap_left, y)
    # Start the diode's own ties 1.5 um clear of the corners where the two wells meet, because the kit
    # derives nBuLay from the well and the ties' drawn nBuLay would leave a notch under NBL.b there
    for y in (diode_top + 1.5, 2 * centre - diode_top - 2.5):
        dac.device("diode_tap", 106.3, y)
    for x in (left_rail, right_rail):
        dac.rect("Metal1", x, bottom_dummy, x + 0.16, top_dummy + 0.3)
    for x in (shift + left_rail, shift + right_rail):
        dac.rect("Metal1", x, 2 * centre - diode_top - 2.5, x + 0.16, diode_top + 2.5)
    dac.rect("NWell", -33.8, bottom_dummy - 1.0, pads[10] + 1.0, top_dummy + 1.0)
    dac.rect("NWell", pads[10] + 1.0, 2 * centre - diode_top - 2.8, shift + pads[10] + 1.0, diode_top + 2.8)

    # Steering and dump switches at the left, one row for each bit
    steer_x, dump_x, ix_x, vss_x = -56.0, -32.0, -57.5, -13.0
    lines = {bit: 1.0 + 2.5 * (bit - 1) for bit in range(1, 6)}
    lines[0] = rows[0][0] + 0.15
    for bit, line in lines.items():
        y, count = line + 0.5, 2 ** bit
        gate_y = y + 1.33
        for key, x, width, odd_x in (("steer", steer_x, 1.0, ix_x), ("dump", dump_x, 0.3, vss_x)):
            dac.device(f"{key}{bit}", x, y)
            strips = [x + 0.51 * index + 0.15 for index in range(count + 1)]
            for strip in strips[::2]:
                dac.rect("Metal1", strip - 0.08, y - 0.6, strip + 0.08, y)
            for strip in strips[1::2]:
                via((strip, y + width / 2))
                patch("Metal1", (strip, y + width / 2), 0.4)
            dac.rect("Metal2", min(odd_x, strips[1]), y + width / 2 - 0.1, max(odd_x, strips[1::2][-1]), y + width / 2 + 0.1)
            dac.rect("GatPoly", x - 0.65, min(y + width + 0.15, y + 1.15), strips[-1] - 0.19, y + 1.5)
            dac.device("pc", x - 0.5, gate_y)
        dac.rect("Metal1", steer_x - 0.63, gate_y - 0.08, dump_x - 0.37, gate_y + 0.08)
        dac.label(f"D{bit}", "Metal1", dump_x - 3.0, gate_y)
        dac.rect("Metal1", steer_x, y - 0.6, dump_x + 0.51 * count + 0.3, y - 0.4)

        # Bring the bit's output from its pad 0 track on Metal3
        via((-35.0, line), "Metal3")
        dac.wire("Metal3", [(-35.0, line), (pads[0] + 1.0 + 0.6 * bit, line)], width=0.2)
        dac.device("v2", pads[0] + 1.0 + 0.6 * bit, line)

    # IX, VSS, IREF and VBP on Metal3 to the left
    dac.wire("Metal2", [(ix_x, -3.0), (ix_x, lines[0] + 0.5 + 0.5)], width=0.2)
    dac.wire("Metal3", [(ix_x, -3.0), (wide_pads[0] + 0.15, -3.0)], width=0.2)
    for x in (ix_x, wide_pads[0] + 0.15):
        dac.device("v2", x, -3.0)
    dac.device("tap", -58.0, -1.8)
    via((-45.0, -1.3), "Metal3")
    dac.wire("Metal3", [(-45.0, -1.3), (vss_x, -1.3)], width=0.2)
    dac.device("v2", vss_x, -1.3)
    dac.wire("Metal2", [(vss_x, -41.0), (vss_x, lines[0] + 0.65)], width=0.2)

    # VSS to the turnaround's tie, under the VBP track's end
    dac.device("v2", vss_x, -41.0)
    dac.wire("Metal3", [(vss_x, -41.0), (turnaround_vss[0], -41.0), turnaround_vss], width=0.2)

    # Tie VBP to IREF through R1, a kit resistor in the substrate
    dac.device("r1", -61.0, 5.0)
    dac.device("v1", -60.75, 5.78)
    dac.device("v1", -60.75, 4.72)
    dac.wire("Metal2", [(-60.75, 5.78), (-60.75, iref[1])], width=0.2)
    dac.device("v2", -60.75, iref[1])
    dac.wire("Metal3", [(-60.75, iref[1]), iref], width=0.2)
    dac.wire("Metal2", [(-60.75, 4.72), (-60.75, -8.0)], width=0.2)
    dac.device("v2", -60.75, -8.0)
    dac.wire("Metal3", [(-60.75, -8.0), (vbp_x, -8.0)], width=0.2)

    # Label the ports
    dac.label("IREF", "Metal1", *iref)
    dac.label("VBP", "Metal1", *vbp_ends[0])
    dac.label("IX", "Metal2", ix_x, 0.0)
    dac.label("VSS", "Metal2", vss_x, 0.0)
    dac.label("VDD", "Metal1", left_rail + 0.08, 20.0)

    dac.write()


BLOCKS = {"fdsm_gm": draw_gm, "fdsm_ring": draw_ring, "fdsm_softrail": draw_softrail, "fdsm_dac": draw_dac}

if __name__ == "__main__":
    os.makedirs(OUT, exist_ok=True)
    for name in sys.argv[1:] or BLOCKS:
        BLOCKS[name]()
