# ---------------------------------------------------------------------------
# integrator1.py
# Drawn first integrator: OTA, capacitor array, switches
# ---------------------------------------------------------------------------

import os
import sys

import klayout.db as db

# ===========================================================================
# Layers and rules
# ===========================================================================

LAYER = {
    "nwell": (64, 20), "diff":  (65, 20), "tap":   (65, 44), "poly":  (66, 20),
    "licon": (66, 44), "li":    (67, 20), "mcon":  (67, 44), "met1":  (68, 20),
    "via":   (68, 44), "met2":  (69, 20), "via2":  (69, 44), "met3":  (70, 20),
    "via3":  (70, 44), "met4":  (71, 20), "capm":  (89, 44), "nsdm":  (93, 44),
    "psdm":  (94, 20), "npc":   (95, 20), "lvtn":  (125, 44),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 0.005
PITCH = 0.64        # finger pitch, holds an l = 0.35 gate between contacts
CONTACT = 0.17
MIM = 11.03         # 250 fF unit, as in the schematic
MIM_SPACE = 2.0     # capm 1.34 um from the wide dummy plates (capm.11)


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*number) for key, number in LAYER.items()}
        self.text = {key: layout.layer(*number) for key, number in TEXT.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, name, x, y):
        self.cell.shapes(self.text[layer]).insert(db.DText(name, db.DTrans(db.DVector(snap(x), snap(y)))))

    def place(self, child, x, y):
        self.cell.insert(db.DCellInstArray(child.cell.cell_index(), db.DTrans(db.DVector(x, y))))

    # -----------------------------------------------------------------------
    # Vias
    # -----------------------------------------------------------------------

    def via(self, x, y, lower, upper):
        """Stack of cuts at (x, y) from layer lower up to layer upper."""
        order = ["li", "met1", "met2", "met3", "met4"]
        for bottom, top in zip(order[order.index(lower):order.index(upper)],
                               order[order.index(lower) + 1:order.index(upper) + 1]):
            if bottom == "li":
                self.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
                self.square("mcon", x, y, 0.17)
                self.square("met1", x, y, 0.29)
            elif bottom == "met1":
                self.square("met1", x, y, 0.32)
                self.square("via", x, y, 0.15)
                self.square("met2", x, y, 0.32)
            elif bottom == "met2":
                self.square("met2", x, y, 0.4)
                self.square("via2", x, y, 0.2)
                self.square("met3", x, y, 0.5)
            else:
                self.square("met3", x, y, 0.5)
                self.square("via3", x, y, 0.2)
                self.square("met4", x, y, 0.5)

    # -----------------------------------------------------------------------
    # Wires
    # -----------------------------------------------------------------------

    def hwire(self, layer, x0, x1, y, width):
        self.box(layer, x0, y - width / 2, x1, y + width / 2)

    def vwire(self, layer, x, y0, y1, width):
        self.box(layer, x - width / 2, y0, x + width / 2, y1)

    # -----------------------------------------------------------------------
    # Taps
    # -----------------------------------------------------------------------

    def tap_row(self, x0, x1, y, kind):
        """Substrate (kind "p") or well (kind "n") tap with a metal-1 rail."""
        self.box("tap", x0, y - 0.205, x1, y + 0.205)
        self.box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y - 0.33, x1 + 0.125, y + 0.33)
        count = int((x1 - x0 - 0.24 - CONTACT) / 0.34) + 1
        start = snap((x0 + x1) / 2 - (count - 1) * 0.34 / 2)
        for k in range(count):
            self.square("licon", start + k * 0.34, y, CONTACT)
        self.box("li", start - 0.165, y - 0.085, start + (count - 1) * 0.34 + 0.165, y + 0.085)
        count = int((x1 - x0 - 0.6 - CONTACT) / 0.36) + 1
        start = snap((x0 + x1) / 2 - (count - 1) * 0.36 / 2)
        for k in range(count):
            self.square("mcon", start + k * 0.36, y, CONTACT)
        self.box("met1", x0, y - 0.2, x1, y + 0.2)

    # -----------------------------------------------------------------------
    # Transistors
    # -----------------------------------------------------------------------

    def diffusion(self, centres, y, kind, width, lvt):
        """Diffusion strip spanning y to y + width, contacted up to mcon at each centre."""
        self.box("diff", centres[0] - 0.145, y, centres[-1] + 0.145, y + width)
        implant = "nsdm" if kind == "n" else "psdm"
        self.box(implant, centres[0] - 0.27, y - 0.125, centres[-1] + 0.27, y + width + 0.125)
        if lvt:
            self.box("lvtn", centres[0] - 0.325, y - 0.18, centres[-1] + 0.325, y + width + 0.18)

        # Source and drain contacts
        count = int((width - 0.12 - CONTACT) / 0.34) + 1
        first = snap(y + width / 2 - (count - 1) * 0.34 / 2)
        mcount = int((min((count - 1) * 0.34 + 0.33, width - 0.12) - CONTACT) / 0.36) + 1
        mfirst = snap(y + width / 2 - (mcount - 1) * 0.36 / 2)
        for centre in centres:
            for k in range(count):
                self.square("licon", centre, first + k * 0.34, CONTACT)
            self.box("li", centre - 0.085, first - 0.165, centre + 0.085, first + (count - 1) * 0.34 + 0.165)
            for k in range(mcount):
                self.square("mcon", centre, mfirst + k * 0.36, CONTACT)

    def mos(self, x, y, kind, width, length, fingers, gate_side, lvt=False, pitch=PITCH):
        """Fingers along x with contact columns at x + i * pitch.

        The diffusion spans y to y + width. The gate bar is drawn on
        gate_side ("below" or "above") and carries a metal-1 gate pad at
        the returned point. Returns the column centres and the gate pad.
        """
        columns = [x + i * pitch for i in range(fingers + 1)]
        self.diffusion(columns, y, kind, width, lvt)
        for column in columns:
            self.box("met1", column - 0.13, y, column + 0.13, y + width)

        # Gates and gate bar
        centres = [column + pitch / 2 for column in columns[:-1]]
        if gate_side == "below":
            bar0, bar1 = y - 0.58, y - 0.25
            for centre in centres:
                self.box("poly", centre - length / 2, bar0, centre + length / 2, y + width + 0.13)
        else:
            bar0, bar1 = y + width + 0.25, y + width + 0.58
            for centre in centres:
                self.box("poly", centre - length / 2, y - 0.13, centre + length / 2, bar1)
        middle = (bar0 + bar1) / 2
        self.box("poly", min(centres[0] - length / 2, centres[0] - 0.165), bar0,
                 max(centres[-1] + length / 2, centres[-1] + 0.165), bar1)
        for centre in centres:
            self.square("licon", centre, middle, CONTACT)
        self.box("npc", centres[0] - 0.185, middle - 0.185, centres[-1] + 0.185, middle + 0.185)
        self.box("li", centres[0] - 0.165, middle - 0.085, centres[-1] + 0.165, middle + 0.085)
        gate = (centres[len(centres) // 2], middle)
        self.square("mcon", gate[0], gate[1], CONTACT)
        self.square("met1", gate[0], gate[1], 0.29)
        return columns, gate


    def row(self, x, y, kind, width, length, columns, gates, straps, lines, lvt=False):
        """Fingers with their own gate nets, contacts joined on metal 2.

        columns holds the net of each contact column and gates the net of
        each finger. A column whose net has a strap height in straps gets a
        via there; the others are internal nodes of a stack. Each gate pad
        drops to the metal-2 line of its net at the height in lines.
        """
        pitch = max(length + 0.29, PITCH)
        centres = [x + i * pitch for i in range(len(columns))]
        self.diffusion(centres, y, kind, width, lvt)

        # Source and drain columns
        for centre, net in zip(centres, columns):
            top = straps[net] + 0.16 if net in straps else y + width
            self.box("met1", centre - 0.13, y, centre + 0.13, top)
            if net in straps:
                self.via(centre, straps[net], "met1", "met2")

        # Gates, each with its own contact below the diffusion
        pad = max(length, 0.33)
        middle = y - 0.415
        for centre, net in zip(centres, gates):
            gate = centre + pitch / 2
            self.box("poly", gate - length / 2, y - 0.58, gate + length / 2, y + width + 0.13)
            self.box("poly", gate - pad / 2, y - 0.58, gate + pad / 2, y - 0.25)
            self.square("licon", gate, middle, CONTACT)
            self.box("li", gate - 0.165, middle - 0.085, gate + 0.165, middle + 0.085)
            self.square("mcon", gate, middle, CONTACT)
            self.square("met1", gate, middle, 0.29)
            self.vwire("met1", gate, lines[net] - 0.16, middle, 0.32)
            self.via(gate, lines[net], "met1", "met2")
        self.box("npc", centres[0] + pitch / 2 - 0.185, middle - 0.185,
                 centres[len(gates) - 1] + pitch / 2 + 0.185, middle + 0.185)
        return centres[0] - 0.145, centres[-1] + 0.145


# ===========================================================================
# Switched-capacitor array and switches
# ===========================================================================

def mim_unit(cell, x, y, dummy):
    """One capacitor unit with its lower left capm corner at (x, y)."""
    margin = 0.5 if dummy else 0.14
    cell.box("capm", x, y, x + MIM, y + MIM)
    cell.box("met3", x - margin, y - margin, x + MIM + margin, y + MIM + margin)
    middle_x, middle_y = x + MIM / 2, y + MIM / 2
    for i in range(-2, 3):
        for j in range(-2, 3):
            cell.square("via3", middle_x + 0.4 * i, middle_y + 0.4 * j, 0.2)
    if dummy:
        # Both plates on the supply through via3 in the wide bottom plate
        for k in range(-6, 7):
            cell.square("via3", middle_x + 0.8 * k, y - 0.3, 0.2)
        cell.box("met4", x - 0.5, y - 0.5, x + MIM + 0.5, y + MIM + 0.5)
    else:
        cell.box("met4", middle_x - 1.1, middle_y - 1.1, middle_x + 1.1, middle_y + 1.1)


def transmission_gate(cell, x, y, n_fingers, p_fingers, n_length, p_length, width=2,
                      n_width=None, p_width=None):
    """nfet below, pfet above, contact columns shared between them.

    The even columns form terminal A and the odd ones terminal B. width
    sets the row frame (straps and pfet height), so that narrower fingers
    keep the straps, well and gate lines of their row. Returns the ends of
    both straps and the two gate pads.
    """
    n_width = n_width or width
    p_width = p_width or width
    n_columns, n_gate = cell.mos(x, y, "n", n_width, n_length, n_fingers, "below", lvt=True)
    p_y = y + width + 1.6
    p_columns, p_gate = cell.mos(x, p_y, "p", p_width, p_length, p_fingers, "above", lvt=True)
    strap_a, strap_b = y + width + 0.5, y + width + 1.1
    left, right = p_columns[0] - 0.5, p_columns[-1] + 0.5
    cell.hwire("met2", left - 0.25, right, strap_a, 0.3)
    cell.hwire("met2", left, right + 0.25, strap_b, 0.3)
    for i, column in enumerate(p_columns):
        bottom = y if i < len(n_columns) else strap_a - 0.25
        cell.box("met1", column - 0.13, bottom, column + 0.13, p_y + p_width)
        cell.via(column, strap_a if i % 2 == 0 else strap_b, "met1", "met2")
    return (left, strap_a), (right, strap_b), n_gate, p_gate


def switch(cell, x, y, gate, n_lines, p_lines, width=2):
    """One transmission gate with its gates dropped to the phase lines."""
    name, a, b, n_net, p_net, n_fingers, p_fingers, *widths = gate
    n_width, p_width = widths or (width, width)
    end_a, end_b, n_gate, p_gate = transmission_gate(cell, x, y, n_fingers, p_fingers, 0.15, 0.35, width,
                                                     n_width, p_width)
    cell.vwire("met1", n_gate[0], n_lines[n_net] - 0.16, n_gate[1], 0.32)
    cell.via(n_gate[0], n_lines[n_net], "met1", "met2")
    cell.vwire("met1", p_gate[0], p_gate[1], p_lines[p_net] + 0.16, 0.32)
    cell.via(p_gate[0], p_lines[p_net], "met1", "met2")
    return {a: end_a, b: end_b}, end_b[0] + 1.0


def draw_sc_integrator1(layout):
    sc = Cell(layout, "sc_integrator1")
    pitch = MIM + MIM_SPACE

    # -----------------------------------------------------------------------
    # Floor plan
    # -----------------------------------------------------------------------
    # Rows from the bottom: switches, bus channel, dummy row, channel 0,
    # unit rows 0 and 1, channel 1, dummy row. Left buses carry the top
    # plates, right buses the bottom plates.

    # The two summing nodes are kept at the outer tracks and buses, each
    # beside the top plate that joins it on phase 2, so that they do not
    # couple to each other along the array.
    top_nets = ["OTA_INN", "TOPP", "TOPN", "OTA_INP"]
    bottom_nets = ["DACP", "DACN", "OTA_OUTP", "OTA_OUTN"]
    columns = 10
    array_x = 6.0
    bus_left = {net: 1.0 + 1.2 * k for k, net in enumerate(top_nets)}
    array_right = array_x + columns * pitch - MIM_SPACE
    bus_right = {net: array_right + 1.8 + 1.2 * k for k, net in enumerate(bottom_nets)}

    vdd_rail = 15.6
    channel_y = vdd_rail + 1.4
    track = {"VCMI": channel_y, "VCMO": channel_y}
    for k in range(4):
        track[top_nets[k]] = channel_y + 0.9 * (k + 1)
        track[bottom_nets[k]] = channel_y + 0.9 * (k + 1)
    dummy0_y = channel_y + 0.9 * 4 + 0.25 + 1.2 + 0.14 + 0.2

    # Channel offsets from a row's bottom plate edge
    bottom_offsets = [0.5, 1.2, 1.9, 2.6]
    top_offsets = [3.4, 4.3, 5.2, 6.1]
    channel = 6.35 + 1.2 + 0.28 + 0.2

    row0_y = dummy0_y + MIM + channel
    row1_y = row0_y + pitch
    dummy1_y = row1_y + MIM + channel

    # -----------------------------------------------------------------------
    # Capacitor units
    # -----------------------------------------------------------------------
    # Each row holds two units of each kind, mirrored about its centre, and
    # the second row is the first one rotated by four places, so that Cs1
    # and Ci1 share a centroid on each side.
    rows = [(row0_y, ["CSP", "CIP", "CSN", "CIN", "CIN", "CSN", "CIP", "CSP"], True),
            (row1_y, ["CIN", "CSN", "CIP", "CSP", "CSP", "CIP", "CSN", "CIN"], False)]
    nets = {"CSP": ("TOPP", "DACP"), "CSN": ("TOPN", "DACN"),
            "CIP": ("OTA_INN", "OTA_OUTP"), "CIN": ("OTA_INP", "OTA_OUTN")}
    for y, kinds, downward in rows:
        edge = y - 0.14 if downward else y + MIM + 0.14
        sign = -1 if downward else 1
        for k, kind in enumerate(kinds):
            x = array_x + (k + 1) * pitch
            mim_unit(sc, x, y, False)
            top, bottom = nets[kind]

            # Top plate to its track on metal 3
            top_y = edge + sign * top_offsets[top_nets.index(top)]
            stub = x + MIM / 2 - 0.8
            sc.vwire("met4", stub, y + MIM / 2, top_y, 0.5)
            sc.via(stub, top_y, "met3", "met4")

            # Bottom plate to its track on metal 2
            bottom_y = edge + sign * bottom_offsets[bottom_nets.index(bottom)]
            stub = x + MIM / 2 + 1.5
            sc.vwire("met3", stub, y + MIM / 2, bottom_y, 0.5)
            sc.via(stub, bottom_y, "met2", "met3")

        for k, net in enumerate(top_nets):
            sc.hwire("met3", bus_left[net] - 0.25, array_x + 9 * pitch - MIM_SPACE, edge + sign * top_offsets[k], 0.5)
            sc.via(bus_left[net], edge + sign * top_offsets[k], "met3", "met4")
        for k, net in enumerate(bottom_nets):
            sc.hwire("met2", array_x + pitch, bus_right[net] + 0.2, edge + sign * bottom_offsets[k], 0.4)
            sc.via(bus_right[net], edge + sign * bottom_offsets[k], "met2", "met4")

    # Dummy ring, both plates on VSS through one metal-4 frame
    for k in range(columns):
        mim_unit(sc, array_x + k * pitch, dummy0_y, True)
        mim_unit(sc, array_x + k * pitch, dummy1_y, True)
    for y in (row0_y, row1_y):
        mim_unit(sc, array_x, y, True)
        mim_unit(sc, array_x + (columns - 1) * pitch, y, True)
    for x in (array_x, array_x + (columns - 1) * pitch):
        sc.box("met4", x - 0.5, dummy0_y, x + MIM + 0.5, dummy1_y + MIM)
    for y in (dummy0_y, dummy1_y):
        sc.box("met4", array_x - 0.5, y - 0.5, array_right + 0.5, y + MIM + 0.5)

    # Buses
    top_bus = row1_y + MIM + 0.14 + top_offsets[-1] + 0.25
    for net in top_nets:
        sc.vwire("met4", bus_left[net], track[net] - 0.25, top_bus, 0.5)
        sc.via(bus_left[net], track[net], "met3", "met4")
        if net.startswith("OTA"):
            sc.label("met4", net, bus_left[net], track[net] + 2)
    right_bus = row1_y + MIM + 0.14 + bottom_offsets[-1] + 0.25
    for net in bottom_nets:
        sc.vwire("met4", bus_right[net], track[net] - 0.25, right_bus, 0.5)
        sc.via(bus_right[net], track[net], "met3", "met4")
        sc.label("met4", net, bus_right[net], track[net] + 2)

    # -----------------------------------------------------------------------
    # Switches
    # -----------------------------------------------------------------------
    # Gate lines below the nfets and above the pfets, so that no phase line
    # runs between the switches and the array.
    n_lines = {"PH1D": 1.0, "PH1": 1.6, "PH2": 2.2, "RST": 2.8, "HOLD": 3.4}
    p_lines = {"HOLDB": 11.8, "RSTB": 12.4, "PH2B": 13.0, "PH1B": 13.6, "PH1DB": 14.2}
    # The clamps flank the shorts with their OTA terminal on the side next
    # to the short, and STN is turned round, so that each summing node and
    # each output sees the same nets beside its columns as its partner.
    row_y = 4.5
    gates = [  # name, A, B, n gate, p gate, n fingers, p fingers, n width, p width
        ("STP",  "TOPP",     "VCMI",     "PH1",  "PH1B",  1, 1, 2, 2),
        ("SVP",  "TOPP",     "OTA_INN",  "PH2",  "PH2B",  1, 1, 2, 2),
        ("RIP",  "VCMI",     "OTA_INP",  "HOLD", "HOLDB", 1, 1, 1, 1),
        ("RIN",  "OTA_INP",  "OTA_INN",  "HOLD", "HOLDB", 1, 1, 2, 2),
        ("RIN2", "OTA_INN",  "VCMI",     "HOLD", "HOLDB", 1, 1, 1, 1),
        ("SVN",  "TOPN",     "OTA_INP",  "PH2",  "PH2B",  1, 1, 2, 2),
        ("STN",  "VCMI",     "TOPN",     "PH1",  "PH1B",  1, 1, 2, 2),
        ("RCP",  "VCMO",     "OTA_OUTP", "RST",  "RSTB",  1, 1, 1, 2),
        ("ROU",  "OTA_OUTP", "OTA_OUTN", "HOLD", "HOLDB", 1, 3, 2, 2),
        ("RCN",  "OTA_OUTN", "VCMO",     "RST",  "RSTB",  1, 1, 1, 2),
        ("SIP",  "INP",      "DACP",     "PH1D", "PH1DB", 2, 6, 2, 2),
        ("SIN",  "INN",      "DACN",     "PH1D", "PH1DB", 2, 6, 2, 2),
    ]
    x = array_x + pitch
    left_end = right_start = None
    ends = {}
    inputs = {}
    for gate in gates:
        if gate[0] == "RCP":
            left_end = x
            x = array_x + 4.5 * pitch
            right_start = x
        ports, x = switch(sc, x + 0.9, row_y, gate, n_lines, p_lines)
        for net, (tx, ty) in ports.items():
            if net in ("INP", "INN"):
                sc.label("met2", net, tx, ty)
                inputs[net] = (tx, ty)
                continue
            sc.via(tx, ty, "met2", "met4")
            sc.vwire("met4", tx, ty, track[net] + 0.25, 0.5)
            sc.via(tx, track[net], "met3", "met4")
            ends.setdefault(net, []).append(tx)
    block_right = x

    # Tracks of the bus channel
    for net in top_nets:
        sc.hwire("met3", bus_left[net] - 0.25, max(ends[net]) + 0.25, track[net], 0.5)
    for net in bottom_nets:
        sc.hwire("met3", min(ends[net]) - 0.25, bus_right[net] + 0.25, track[net], 0.5)
    sc.hwire("met3", min(ends["VCMI"]) - 0.25, max(ends["VCMI"]) + 0.25, track["VCMI"], 0.5)
    sc.label("met3", "VCMI", min(ends["VCMI"]), track["VCMI"])
    vcmi = (min(ends["VCMI"]), track["VCMI"])

    # VCMO shares the VCMI height right of the input group and leaves past
    # the bottom-plate buses, where the assembly picks it up on metal 4.
    vcmo = (bus_right["OTA_OUTN"] + 2.0, track["VCMO"])
    sc.hwire("met3", min(ends["VCMO"]) - 0.25, vcmo[0] + 0.25, track["VCMO"], 0.5)
    sc.via(*vcmo, "met3", "met4")
    sc.label("met3", "VCMO", *vcmo)

    # Gate lines, supply rails and wells
    block_left = array_x
    for lines in (n_lines, p_lines):
        for net, y in lines.items():
            sc.hwire("met2", block_left, block_right, y, 0.3)
            sc.label("met2", net, block_left + 0.2, y)
    sc.tap_row(block_left, block_right, 0.3, "p")
    sc.tap_row(block_left, block_right, vdd_rail, "n")
    sc.box("nwell", block_left - 0.3, row_y + 2 + 1.6 - 0.4, block_right + 0.3, vdd_rail + 0.6)
    sc.label("met1", "VSS", block_left + 0.3, 0.3)
    sc.label("met1", "VDD", block_left + 0.3, vdd_rail)

    # Dummy frame to the substrate rail, between the switch groups
    strap = (left_end + right_start) / 2
    sc.vwire("met4", strap, 0.3, dummy0_y, 1.0)
    sc.via(strap, 0.3, "met1", "met4")
    sc.pins = {"left": bus_left, "right": bus_right, "top": top_bus, "right_top": right_bus,
               "lines": {**n_lines, **p_lines, "VSS": 0.3, "VDD": vdd_rail}, "block": block_left,
               "inputs": inputs, "vcmi": vcmi, "vcmo": vcmo}
    return sc


# ===========================================================================
# First OTA
# ===========================================================================

def load_row():
    """Tail and stacked loads on one diffusion, sharing VDD contacts."""
    columns, gates = ["VDD", "VDD"], ["VDD"]
    count = {"P": 1, "N": 1}
    for unit in ["T", "P", "N", "N", "P", "T", "T", "P", "N", "N", "P", "T"]:
        if unit == "T":
            columns += ["TAIL", "VDD"]
            gates += ["VBP", "VBP"]
            continue
        k = count[unit]
        count[unit] += 2
        columns += [f"L{unit}{k}A", f"SRC{unit}", f"L{unit}{k + 1}A", "VDD"]
        gates += ["VBP"] * 4
    return [(columns + ["VDD"], gates + ["VDD"])]


def pair_row(first, second):
    """Input pair row: dummy, two fingers of first, four of second, two of first, dummy."""
    drain = {"INP": "FOLDN", "INN": "FOLDP"}
    columns = ["TAIL", "TAIL", drain[first], "TAIL", drain[second], "TAIL", drain[second],
               "TAIL", drain[first], "TAIL", "TAIL"]
    gates = ["TAIL"] + [first] * 2 + [second] * 4 + [first] * 2 + ["TAIL"]
    return [(columns, gates)]


def sink_row(first, second):
    drain = {"P": "FOLDP", "N": "FOLDN"}
    columns = ["VSS", "VSS", drain[first], "VSS", drain[second], "VSS", "VSS"]
    return [(columns, ["VSS", "CMC", "CMC", "CMC", "CMC", "VSS"])]


# Rows from the bottom: kind, finger width, length, lvt, islands, gate
# lines, straps, well. Every net of a line or strap runs on to its bus.
OTA_ROWS = [
    ("n", 4, 9, True, sink_row("P", "N"), ["CMC", "VSS"], ["VSS", "FOLDP", "FOLDN"], "sub"),
    ("n", 4, 9, True, sink_row("N", "P"), ["CMC", "VSS"], ["VSS", "FOLDP", "FOLDN"], "sub"),
    ("n", 4, 1, False, [(["FOLDP", "OUTP", "FOLDP"], ["VCN"] * 2), (["FOLDN", "OUTN", "FOLDN"], ["VCN"] * 2)],
     ["VCN"], ["FOLDP", "OUTP", "FOLDN", "OUTN"], "sub"),
    ("p", 4, 1, False, load_row(), ["VBP", "VDD"], ["VDD", "TAIL", "SRCP", "SRCN"], "VDD"),
    ("p", 4, 1, True, [(["SRCP", "OUTP", "SRCP", "OUTP", "SRCP"], ["VCP"] * 4),
                       (["SRCN", "OUTN", "SRCN", "OUTN", "SRCN"], ["VCP"] * 4)],
     ["VCP"], ["SRCP", "OUTP", "SRCN", "OUTN"], "VDD"),
    ("p", 10, 0.5, True, pair_row("INP", "INN"), ["INP", "INN", "TAIL"], ["TAIL", "FOLDP", "FOLDN"], "TAIL"),
    ("p", 10, 0.5, True, pair_row("INN", "INP"), ["INP", "INN", "TAIL"], ["TAIL", "FOLDP", "FOLDN"], "TAIL"),
]

OTA_BUSES = ["INP", "INN", "TAIL", "FOLDP", "FOLDN", "SRCP", "SRCN", "OUTP", "OUTN", "CMC",
             "VCN", "VBP", "VCP", "VDD", "VSS", "CMX", "VCMO", "VREF", "PH1", "PH1B", "PH2", "PH2B",
             "RST", "RSTB"]

CMFB_SWITCHES = [
    ("S1A", "OUTP", "RFP", "PH1", "PH1B", 1, 1),
    ("S1B", "CMX", "RBP", "PH1", "PH1B", 1, 1),
    ("S1C", "OUTN", "RFN", "PH1", "PH1B", 1, 1),
    ("S1D", "CMX", "RBN", "PH1", "PH1B", 1, 1),
    ("S2A", "VCMO", "RFP", "PH2", "PH2B", 1, 1),
    ("S2B", "VREF", "RBP", "PH2", "PH2B", 1, 1),
    ("S2C", "VCMO", "RFN", "PH2", "PH2B", 1, 1),
    ("S2D", "VREF", "RBN", "PH2", "PH2B", 1, 1),
    ("RM", "VREF", "CMX", "RST", "RSTB", 1, 1),
]

# Capacitors: top plate, bottom plate, side
CMFB_CAPACITORS = [("OUTP", "CMX", 8.0), ("OUTN", "CMX", 8.0), ("RFP", "RBP", MIM), ("RFN", "RBN", MIM)]
PORTS_OTA1 = ["INP", "INN", "OUTP", "OUTN", "CMX", "CMC", "VCMO", "VBP", "VCP", "VCN", "VREF",
              "PH1", "PH1B", "PH2", "PH2B", "RST", "RSTB", "VDD", "VSS"]


def draw_ota1(layout):
    ota = Cell(layout, "ota1")
    left = 1.0
    wires = {}      # net: [(layer, y, x from)]

    # -----------------------------------------------------------------------
    # Amplifier rows
    # -----------------------------------------------------------------------
    y = 0.3
    wells = {}
    rails = {}
    right = left
    previous = "sub"
    for kind, width, length, lvt, islands, line_nets, strap_nets, well in OTA_ROWS:
        if well != previous:
            # New well 1.27 um from the last one
            y += 2.0
            wells[well] = [y - 0.6, None]
            previous = well

        # Tap rail of the row, within 15 um of every device (LU.2, LU.3)
        row_right = left + sum((len(columns) - 1) * max(length + 0.29, PITCH) + 1.29 for columns, _ in islands)
        ota.tap_row(left - 0.5, row_right - 1.0, y, "p" if kind == "n" else "n")
        wires.setdefault("VSS" if well == "sub" else well, []).append(("met1", y, left - 0.5))
        rails.setdefault("VSS" if well == "sub" else well, y)
        y += 0.9
        lines = {net: y + 0.6 * k for k, net in enumerate(line_nets)}
        diff_y = y + 0.6 * (len(line_nets) - 1) + 0.9
        straps = {net: diff_y + width + 0.5 + 0.6 * k for k, net in enumerate(strap_nets)}
        x = left
        for columns, gates in islands:
            _, end = ota.row(x, diff_y, kind, width, length, columns, gates, straps, lines, lvt)
            x = end + 1.0
        right = max(right, x)
        for net, height in list(lines.items()) + list(straps.items()):
            wires.setdefault(net, []).append(("met2", height, left - 0.3))
        y = diff_y + width + 0.5 + 0.6 * len(strap_nets)
        if well in wells:
            wells[well][1] = y - 0.2
    amplifier_top = y
    for well, (bottom, top) in wells.items():
        ota.box("nwell", left - 1.0, bottom, right + 0.3, top)

    # -----------------------------------------------------------------------
    # Buses
    # -----------------------------------------------------------------------
    bus = {net: right + 1.0 + 0.9 * k for k, net in enumerate(OTA_BUSES)}

    # -----------------------------------------------------------------------
    # Common-mode feedback, right of the buses
    # -----------------------------------------------------------------------
    # Above the amplifier's wires, so that its lines reach their buses
    # without crossing them.
    base = max(bus.values()) + 2.0
    floor = amplifier_top + 1.0
    n_lines = {"PH1": floor + 0.9, "PH2": floor + 1.5, "RST": floor + 2.1}
    p_lines = {"RSTB": floor + 7.4, "PH2B": floor + 8.0, "PH1B": floor + 8.6}
    x = base
    ends = {}
    for gate in CMFB_SWITCHES:
        ports, x = switch(ota, x + 0.9, floor + 2.9, gate, n_lines, p_lines, width=1)
        for net, end in ports.items():
            ends.setdefault(net, []).append(end)
    cmfb_right = x
    substrate_rail = floor + 0.3
    ota.tap_row(base - 0.5, cmfb_right, substrate_rail, "p")
    # OUTP, the lowest track above the rail, is the only output beside the
    # top gate line, so the rail is kept 1.4 um above that line.
    rail = floor + 10.0
    ota.tap_row(base - 0.5, cmfb_right, rail, "n")
    ota.box("nwell", base - 1.0, floor + 2.9 + 1 + 1.2, cmfb_right + 0.3, rail + 0.6)
    for net, height in list(n_lines.items()) + list(p_lines.items()):
        ota.hwire("met2", bus[net] - 0.2, cmfb_right, height, 0.3)
        ota.via(bus[net], height, "met2", "met3")
    for net, height in (("VSS", substrate_rail), ("VDD", rail)):
        ota.hwire("met1", bus[net] - 0.2, base, height, 0.4)
        ota.via(bus[net], height, "met1", "met3")

    # Tracks above the switches, reached by metal-3 risers
    track_nets = ["OUTP", "OUTN", "CMX", "VCMO", "VREF", "RFP", "RBP", "RFN", "RBN"]
    track = {net: rail + 1.0 + 0.6 * k for k, net in enumerate(track_nets)}
    span = {net: [bus[net]] if net in bus else [] for net in track_nets}
    for net, points in ends.items():
        for tx, ty in points:
            ota.via(tx, ty, "met2", "met3")
            ota.vwire("met3", tx, ty, track[net], 0.5)
            ota.via(tx, track[net], "met2", "met3")
            span[net].append(tx)

    # Capacitors right of the switches, plates dropped to the tracks
    x = cmfb_right + 2.0
    floor = max(track.values()) + 1.6
    for top, bottom, side in CMFB_CAPACITORS:
        ota.box("capm", x, floor, x + side, floor + side)
        ota.box("met3", x - 0.14, floor - 0.14, x + side + 0.14, floor + side + 0.14)
        ota.square("via3", x + side / 2, floor + side / 2, 0.2)
        ota.square("via3", x + side / 2 + 0.4, floor + side / 2, 0.2)
        ota.box("met4", x + side / 2 - 0.35, floor + side / 2 - 0.3, x + side / 2 + 0.75, floor + side / 2 + 0.3)
        stub = x + side / 2 - 1.2
        ota.vwire("met4", stub + 0.0, track[top], floor + side / 2 + 0.25, 0.5)
        ota.hwire("met4", stub - 0.25, x + side / 2, floor + side / 2, 0.5)
        ota.via(stub, track[top], "met2", "met4")
        stub = x + side / 2 + 1.2
        ota.vwire("met3", stub, track[bottom], floor, 0.5)
        ota.via(stub, track[bottom], "met2", "met3")
        span[top].append(x + side / 2 - 1.2)
        span[bottom].append(stub)
        x += side + 3.0
    for net in track_nets:
        ota.hwire("met2", min(span[net]) - 0.2, max(span[net]) + 0.2, track[net], 0.4)
        if net in bus:
            ota.via(bus[net], track[net], "met2", "met3")
            wires.setdefault(net, [])

    # -----------------------------------------------------------------------
    # Amplifier wires to their buses
    # -----------------------------------------------------------------------
    extent = {net: [track[net]] if net in track else [] for net in bus}
    extent["VSS"] += [substrate_rail]
    extent["VDD"] += [rail]
    for net in n_lines:
        extent[net] += [n_lines[net]]
    for net in p_lines:
        extent[net] += [p_lines[net]]
    for net, items in wires.items():
        for layer, height, start in items:
            width = 0.4 if layer == "met1" else 0.3
            ota.hwire(layer, start, bus[net] + 0.2, height, width)
            ota.via(bus[net], height, layer, "met3")
            extent[net].append(height)
    for net, heights in extent.items():
        ota.vwire("met3", bus[net], min(heights) - 0.25, max(heights) + 0.25, 0.5)
        if net in PORTS_OTA1:
            ota.label("met3", net, bus[net], (min(heights) + max(heights)) / 2)
    ota.pins = {"bus": bus, "extent": {net: (min(h), max(h)) for net, h in extent.items()},
                "lines": {**n_lines, **p_lines}, "rails": rails, "cmx": track["CMX"],
                "amplifier_top": amplifier_top}
    return ota


# ===========================================================================
# Assembly
# ===========================================================================

def draw_integrator1(layout, sc, ota):
    top = Cell(layout, "integrator1")
    top.place(sc, 0, 0)
    lift = 88.0
    top.place(ota, 0, lift)
    bus = {net: x for net, x in ota.pins["bus"].items()}
    extent = {net: (low + lift, high + lift) for net, (low, high) in ota.pins["extent"].items()}

    # -----------------------------------------------------------------------
    # Summing nodes, metal 4 up the left side
    # -----------------------------------------------------------------------
    # The SUMN run turns above the SUMP run, so that neither crosses the
    # other.
    for sc_net, ota_net, height in (("OTA_INP", "INP", extent["INP"][0]),
                                    ("OTA_INN", "INN", extent["INN"][1])):
        x = sc.pins["left"][sc_net]
        top.vwire("met4", x, sc.pins["top"] - 0.5, height + 0.25, 0.5)
        top.hwire("met4", x - 0.25, bus[ota_net] + 0.25, height, 0.5)
        top.via(bus[ota_net], height, "met3", "met4")

    # -----------------------------------------------------------------------
    # Outputs, metal 4 up the right side
    # -----------------------------------------------------------------------
    for sc_net, ota_net in (("OTA_OUTP", "OUTP"), ("OTA_OUTN", "OUTN")):
        x = sc.pins["right"][sc_net]
        height = extent[ota_net][0]
        top.vwire("met4", x, sc.pins["right_top"] - 0.5, height + 0.25, 0.5)
        top.hwire("met4", bus[ota_net] - 0.25, x + 0.25, height, 0.5)
        top.via(bus[ota_net], height, "met3", "met4")
        top.label("met4", ota_net, x, height - 2.0)

    # -----------------------------------------------------------------------
    # Phases, resets and supplies, metal 3 up the far left
    # -----------------------------------------------------------------------
    # The reset risers run outside VDD, so that the phase risers keep their
    # places and the reset lines stay farthest from the SUMN bus.
    risers = [("VSS", "met1", ota.pins["rails"]["VSS"]), ("PH1", "met2", ota.pins["lines"]["PH1"]),
              ("PH2", "met2", ota.pins["lines"]["PH2"]), ("PH2B", "met2", ota.pins["lines"]["PH2B"]),
              ("PH1B", "met2", ota.pins["lines"]["PH1B"]), ("VDD", "met1", ota.pins["rails"]["VDD"]),
              ("RST", "met2", ota.pins["lines"]["RST"]), ("RSTB", "met2", ota.pins["lines"]["RSTB"])]
    for k, (net, layer, height) in enumerate(risers):
        x = -1.0 - k
        low = sc.pins["lines"][net]
        width = 0.4 if layer == "met1" else 0.3
        top.hwire(layer, x - 0.2, sc.pins["block"] + 0.3, low, width)
        top.via(x, low, layer, "met3")
        top.vwire("met3", x, low, height + lift, 0.5)
        top.via(x, height + lift, layer, "met3")
        end = 0.6 if layer == "met1" else bus[net]
        top.hwire(layer, x - 0.2, end, height + lift, width)
        top.label("met3", net, x, low + 1.0)

    # -----------------------------------------------------------------------
    # Common-mode strap
    # -----------------------------------------------------------------------
    # CMX, the feedback output, drives the sink gates CMC here, outside the
    # OTA, so that the loop bench can open the loop between the two pins.
    height = ota.pins["cmx"] + lift
    top.vwire("met3", bus["CMC"], extent["CMC"][1], height + 0.25, 0.5)
    top.via(bus["CMC"], height, "met3", "met4")
    top.hwire("met4", bus["CMC"] - 0.25, bus["CMX"] + 0.25, height, 0.5)
    top.via(bus["CMX"], height, "met3", "met4")

    # -----------------------------------------------------------------------
    # Common-mode level, metal 4 up the far right
    # -----------------------------------------------------------------------
    # The run turns left in the free band between the amplifier rows and
    # the CMFB, below the CMFB capacitor stubs, and climbs to the VCMO bus.
    x, low = sc.pins["vcmo"]
    height = ota.pins["amplifier_top"] + 0.5 + lift
    top.vwire("met4", x, low - 0.25, height + 0.25, 0.5)
    top.hwire("met4", bus["VCMO"] - 0.25, x + 0.25, height, 0.5)
    top.vwire("met4", bus["VCMO"], height - 0.25, extent["VCMO"][0] + 0.25, 0.5)
    top.via(bus["VCMO"], extent["VCMO"][0], "met3", "met4")

    # -----------------------------------------------------------------------
    # Ports of the sub-cells that are ports here
    # -----------------------------------------------------------------------
    for net in ("VCMO", "VBP", "VCP", "VCN", "VREF"):
        top.label("met3", net, bus[net], sum(extent[net]) / 2)
    for net in ("DACP", "DACN"):
        top.label("met4", net, sc.pins["right"][net], sc.pins["right_top"] - 3.0)
    for net in ("PH1D", "PH1DB", "HOLD", "HOLDB"):
        top.label("met2", net, sc.pins["block"] + 0.2, sc.pins["lines"][net])
    for net, (x, y) in sc.pins["inputs"].items():
        top.label("met2", net, x, y)
    top.label("met3", "VCMI", *sc.pins["vcmi"])
    return top


# ===========================================================================
# Output
# ===========================================================================

def write(cell, path):
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell.cell_index())
    cell.layout.write(path, options)


def main(folder):
    os.makedirs(folder, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    sc = draw_sc_integrator1(layout)
    write(sc, os.path.join(folder, "sc_integrator1.gds"))
    ota = draw_ota1(layout)
    write(ota, os.path.join(folder, "ota1.gds"))
    top = draw_integrator1(layout, sc, ota)
    write(top, os.path.join(folder, "integrator1.gds"))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
