# Shapes in integer nanometres

from dataclasses import dataclass


class BuildError(ValueError):
    pass


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str = None

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise BuildError(f"empty {self.layer} rectangle {self.x0},{self.y0} {self.x1},{self.y1}")

    def moved(self, dx):
        return Rect(self.layer, self.x0 + dx, self.y0, self.x1 + dx, self.y1, self.net)

    def flipped(self, total):
        return Rect(self.layer, total - self.x1, self.y0, total - self.x0, self.y1, self.net)

    def overlaps_x(self, other, space=0):
        return self.x0 < other.x1 + space and other.x0 < self.x1 + space

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0


def box(layer, x0, y0, x1, y1, net=None):
    return Rect(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), net)


def centred(layer, cx, cy, width, height, net=None):
    return Rect(layer, cx - width // 2, cy - height // 2, cx - width // 2 + width, cy - height // 2 + height, net)


def nm(value_um):
    return round(value_um * 1000)


def snap_up(value, step):
    return -(-value // step) * step


def bbox(rects):
    return (min(r.x0 for r in rects), min(r.y0 for r in rects),
            max(r.x1 for r in rects), max(r.y1 for r in rects))
