# Analog block layouts

import math
import os
import sys

import gdstk

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

OUT = "build/gds"
LAYER = {"GatPoly": 5, "Metal1": 8, "Metal2": 10, "Metal3": 30, "NWell": 31}
LABEL = 25

# MOS PCell with ng=1, in um: drain and source diffusions 0.3 wide, contact strips at their centres
SD_WIDTH = 0.3
STRIP = 0.15
GATE_START = 0.34
ENDCAP = 0.18

VIAS = {
    "via_m1": ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2", "vn_columns": 1, "vn_rows": 2}),
    "via_m2": ("via_stack", {"b_layer": "Metal2", "t_layer": "Metal3", "vn_columns": 1, "vn_rows": 2}),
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


class Block:
    def __init__(self, name, specs):
        self.cell = gdstk.Cell(name)
        self.devices = make_devices(name, specs)

    def device(self, key, x, y, rotation=0.0):
        self.cell.add(gdstk.Reference(self.devices[key], (x, y), rotation=rotation))

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=LAYER[layer]))

    def wire(self, layer, points, width=0.3):
        self.cell.add(*gdstk.FlexPath(points, width, ends="extended", layer=LAYER[layer]).to_polygons())

    def label(self, text, layer, x, y):
        self.cell.add(gdstk.Label(text, (x, y), layer=LAYER[layer], texttype=LABEL))

    def stack(self, key, x, y, count, width, length):
        """A series stack in one row, neighbours sharing a diffusion, with a poly bridge over the gates."""
        pitch = length + 2 * GATE_START - SD_WIDTH
        for index in range(count):
            self.device(key, x + index * pitch, y)
        top = y + width + ENDCAP
        self.rect("GatPoly", x + GATE_START, top - 0.03, x + (count - 1) * pitch + GATE_START + length, top + 0.5)
        return {
            "first": (x + STRIP, y + width / 2),
            "last": (x + count * pitch + STRIP, y + width / 2),
            "gate": (x + 1.0, top + 0.25),
            "end": x + count * pitch + SD_WIDTH,
        }

    def gate_via(self, point):
        self.device("via_poly", *point)
        self.device("via_poly_m2", *point)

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
        "m1": ("nmos", {"model": "sg13_lv_nmos", "w": "10u", "l": "10u", "ng": "1"}),
        "m2": ("nmos", {"model": "sg13_lv_nmos", "w": "12u", "l": "10u", "ng": "1"}),
        "m3": ("nmos", {"model": "sg13_lv_nmos", "w": "4u", "l": "10u", "ng": "1"}),
        "m56": ("pmos", {"model": "sg13_lv_pmos", "w": "3u", "l": "10u", "ng": "1"}),
        "r_in": ("rppd", {"w": "0.5u", "l": "114.5u", "b": "0"}),
        "r4": ("rppd", {"w": "0.5u", "l": "103.125u", "b": "0"}),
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
    r4, r4_dummies = block.serpentine("r4", -7.0, -1.2, 103.125, 16, 1.5, links_right=False)
    block.device("tap_long", -10.0, -29.4)
    r_in, r_in_dummies = block.serpentine("r_in", -7.0, -30.4, 114.5, 16, 1.5, links_right=True)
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


BLOCKS = {"fdsm_gm": draw_gm}

if __name__ == "__main__":
    os.makedirs(OUT, exist_ok=True)
    for name in sys.argv[1:] or BLOCKS:
        BLOCKS[name]()
