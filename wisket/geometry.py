import math

from wisket import rules as rule_table


class GeometryError(Exception):
    pass


def snap_up(value, grid):
    return round(math.ceil(round(value / grid, 6)) * grid, 6)


def snap_down(value, grid):
    return round(math.floor(round(value / grid, 6)) * grid, 6)


def snap(value, grid):
    return round(round(value / grid) * grid, 6)


class Geometry:
    def __init__(self, rules=None):
        r = rules or rule_table.load()
        self.rules = r
        g = r.grid
        self.grid = g

        self.site = r.site_width
        self.height = r.row_height
        self.diffusion_half = r.cont_size / 2 + r.activ_cont_enclosure
        self.contact_diffusion = round(2 * self.diffusion_half, 6)
        self.pitch = snap_up(
            max(
                r.gate_length + 2 * r.activ_cont_poly_space + r.cont_size,
                2 * self.diffusion_half + r.activ_space,
                r.gate_length + r.poly_space,
            ),
            g,
        )
        self.landing_half = r.via1_size / 2 + r.metal1_via1_enclosure
        self.landing_end = r.via1_size / 2 + r.metal1_via1_endcap

        # contact rows of each strip, outer edge first
        self.rows = {"n": [], "p": []}
        step = r.cont_size + r.cont_space
        bottom = r.nmos_bottom + r.activ_cont_enclosure
        while bottom + r.cont_size <= r.nmos_top - r.activ_cont_enclosure + 1e-9:
            self.rows["n"].append((round(bottom, 6), round(bottom + r.cont_size, 6)))
            bottom += step
        top = r.pmos_top - r.activ_cont_enclosure
        while top - r.cont_size >= r.pmos_bottom + r.activ_cont_enclosure - 1e-9:
            self.rows["p"].append((round(top - r.cont_size, 6), round(top, 6)))
            top -= step

        # net bars at the inner edge of each strip
        bar_top = self.rows["n"][-1][1] + r.metal1_cont_endcap
        self.bar = {
            "n": (round(bar_top - r.metal1_width, 6), round(bar_top, 6)),
        }
        bar_bottom = self.rows["p"][-1][0] - r.metal1_cont_endcap
        self.bar["p"] = (round(bar_bottom, 6), round(bar_bottom + r.metal1_width, 6))

        # supply columns keep clear of the bars
        self.supply_rows = {
            "n": [row for row in self.rows["n"]
                  if row[1] + r.metal1_cont_endcap + r.metal1_space <= self.bar["n"][0] + 1e-9],
            "p": [row for row in self.rows["p"]
                  if row[0] - r.metal1_cont_endcap - r.metal1_space >= self.bar["p"][1] - 1e-9],
        }
        if not self.supply_rows["n"] or not self.supply_rows["p"]:
            raise GeometryError("a supply column has no room for a contact clear of the net bar")
        self.supply_reach = {
            "n": self.supply_rows["n"][-1][1] + r.metal1_cont_endcap,
            "p": self.supply_rows["p"][-1][0] - r.metal1_cont_endcap,
        }

        # gate contacts in the gap
        middle = snap((r.nmos_top + r.pmos_bottom) / 2, g)
        self.gate_contact = (round(middle - r.cont_size / 2, 6), round(middle + r.cont_size / 2, 6))
        pad = r.cont_size / 2 + r.poly_cont_enclosure
        self.poly_pad_half = pad
        self.strap = (round(middle - pad, 6), round(middle + pad, 6))
        self.link = (self.bar["n"][0], self.bar["p"][1])

        # input pin over two Metal1 tracks in the gap
        lowest = self.supply_reach["n"] + r.metal1_space + self.landing_end
        highest = self.bar["p"][0] - r.metal1_space - self.landing_end
        tracks = [
            round(k * r.metal1_pitch, 6)
            for k in range(1, int(self.height / r.metal1_pitch))
            if lowest - 1e-9 <= k * r.metal1_pitch <= highest + 1e-9
        ]
        if len(tracks) < 2:
            raise GeometryError("the gap between the strips holds fewer than two Metal1 tracks for a pin")
        self.pin_tracks = tracks[:2]
        self.input_pin = (
            round(self.pin_tracks[0] - self.landing_end, 6),
            round(self.pin_tracks[-1] + self.landing_end, 6),
        )

        # pSD reaches only psd_overhang past the cell edge, so a PMOS finger keeps pSD.c from it
        self.edge_margin = max(r.edge_keepout, r.psd_enclosure - r.psd_overhang)
        reach = self.pitch - r.cont_size / 2 - r.metal1_space - self.landing_half
        self.first_column = snap_up(
            max(self.edge_margin + self.diffusion_half, r.metal2_pitch - reach), g
        )

        if self.gate_contact[0] - r.nmos_top < r.poly_cont_activ_space - 1e-9:
            raise GeometryError("the gate contact is too near the NMOS strip")
        if r.pmos_bottom - self.gate_contact[1] < r.poly_cont_activ_space - 1e-9:
            raise GeometryError("the gate contact is too near the PMOS strip")

        # straps of split and one-sided gates keep Gat.d from the strips
        low = r.nmos_top + r.poly_activ_space
        high = r.pmos_bottom - r.poly_activ_space
        self.low_strap = (round(low, 6), round(low + r.gate_length, 6))
        self.high_strap = (round(high - r.gate_length, 6), round(high, 6))
        if self.low_strap[1] - r.nmos_top < r.poly_endcap - 1e-9 or r.pmos_bottom - self.high_strap[0] < r.poly_endcap - 1e-9:
            raise GeometryError("a strap leaves a gate half shorter than its end cap")

        # gate contacts at three heights in the gap
        lowest = r.nmos_top + r.poly_cont_activ_space
        highest = r.pmos_bottom - r.poly_cont_activ_space
        self.contact_levels = {
            "low": (round(lowest, 6), round(lowest + r.cont_size, 6)),
            "middle": self.gate_contact,
            "high": (round(highest - r.cont_size, 6), round(highest, 6)),
        }

        # two Metal1 tracks in the gap, the low gate contacts and one a wire and a space above them
        low = (self.contact_levels["low"][0] + self.contact_levels["low"][1]) / 2
        self.gap_tracks = (round(low, 6), round(low + r.metal1_width + r.metal1_space, 6))
        if self.gap_tracks[1] + r.metal1_width / 2 + r.metal1_space > self.rows["p"][-1][0] - r.metal1_cont_endcap + 1e-9:
            raise GeometryError("the gap between the strips holds fewer than two Metal1 tracks")

        # a split run's end column is widened so that a strap contact fits beside the other strap
        pad = r.cont_size + 2 * r.poly_cont_enclosure
        self.poly_pad = round(pad, 6)
        self.split_room = snap_up(
            max(0.0, 2 * r.poly_space + pad - (2 * r.activ_cont_poly_space + r.cont_size)), g
        )

    def gate_span(self, length):
        r = self.rules
        return max(self.pitch, snap_up(length + 2 * r.activ_cont_poly_space + r.cont_size, self.grid))

    def column_heights(self, slots):
        # a column's diffusion is as high as its highest finger, and high enough for a contact
        heights = {}
        for index, slot in enumerate(slots):
            if slot["type"] != "diffusion":
                continue
            heights[index] = {}
            for side in ("p", "n"):
                widths = [slots[k][side]["width"] for k in (index - 1, index + 1)
                          if 0 <= k < len(slots) and slots[k]["type"] == "gate" and slots[k][side]]
                heights[index][side] = max(widths + [self.contact_diffusion]) if widths else 0.0
        return heights

    def narrow_room(self, slot, column, length, offset):
        # a finger lower than the diffusion of its column keeps Gat.d from the diffusion that stands above it
        r = self.rules
        room = 0.0
        for side in ("p", "n"):
            finger = slot[side]
            if finger and finger["width"] < column[side] - 1e-9:
                have = offset + snap_down((length - finger["length"]) / 2, self.grid)
                room = max(room, self.diffusion_half + r.poly_activ_space - have)
        return snap_up(room, self.grid) if room > 1e-9 else 0.0

    def place(self, slots):
        def pair(slot):
            if slot.get("type") != "gate" or not slot.get("split"):
                return None
            return (slot["p"]["gate"], slot["n"]["gate"])

        def neighbour(index, step):
            other = index + 2 * step
            if 0 <= other < len(slots) and slots[index + step]["type"] == "diffusion":
                return slots[other]
            return {}

        heights = self.column_heights(slots)
        columns, gates = [], []
        x = 0.0
        for index, slot in enumerate(slots):
            if slot["type"] == "diffusion":
                if columns and slots[index - 1]["type"] == "break":
                    x = round(x + self.pitch, 6)
                columns.append(x)
                x = round(x + slot.get("room", 0.0), 6)
            elif slot["type"] == "gate":
                length = max(slot[side]["length"] for side in ("p", "n") if slot[side])
                span = self.gate_span(length)
                offset = snap_down((span - length) / 2, self.grid)
                own = pair(slot)
                left = self.split_room if own and pair(neighbour(index, -1)) != own else 0.0
                right = self.split_room if own and pair(neighbour(index, 1)) != own else 0.0
                if index - 1 in heights:
                    left = max(left, self.narrow_room(slot, heights[index - 1], length, offset))
                if index + 1 in heights:
                    right = max(right, self.narrow_room(slot, heights[index + 1], length, span - length - offset))
                edge = round(x + left + offset, 6)
                gates.append({"left": edge, "length": length})
                x = round(x + left + span + right, 6)
        return columns, gates

    def sites_for(self, first_column, last_column):
        right = first_column + last_column + self.diffusion_half + self.edge_margin
        return math.ceil(round(right / self.site, 6))
