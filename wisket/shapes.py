import math

import klayout.db as db


class DrawError(Exception):
    pass


def nm(value):
    return int(round(value * 1000))


class Box:
    __slots__ = ("left", "bottom", "right", "top")

    def __init__(self, left, bottom, right, top):
        self.left, self.bottom, self.right, self.top = left, bottom, right, top

    def gap(self, other):
        dx = max(other.left - self.right, self.left - other.right, 0)
        dy = max(other.bottom - self.top, self.bottom - other.top, 0)
        if dx == 0 and dy == 0:
            overlap_x = min(self.right, other.right) - max(self.left, other.left)
            overlap_y = min(self.top, other.top) - max(self.bottom, other.bottom)
            if overlap_x >= 0 and overlap_y >= 0:
                return -1
        return math.hypot(dx, dy)

    def db(self):
        return db.Box(self.left, self.bottom, self.right, self.top)
