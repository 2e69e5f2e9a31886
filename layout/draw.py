import gdstk

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m2": (10, 0), "psd": (14, 0),
    "via1": (19, 0), "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "via3": (49, 0), "m4": (50, 0),
    "via4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0),
}
TEXT = {"m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67, "tm1": 126, "tm2": 134}
METALS = ["m1", "m2", "m3", "m4", "m5"]


def snap(x):
    return round(x / 0.005) * 0.005


class Sheet:
    """Shapes and port labels drawn into one cell on the kit's 5 nm grid."""

    def __init__(self, top):
        self.top = top

    def rect(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                                     layer=LAYER[layer][0], datatype=LAYER[layer][1]))

    def square(self, layer, x, y, half):
        self.rect(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer], texttype=25))

    def via(self, lower, upper, x, y):
        """A stack of 0.19 um vias with 0.39 um pads, from one metal to another."""
        for index in range(METALS.index(lower), METALS.index(upper)):
            self.square(f"via{index + 1}", x, y, 0.095)
            self.square(METALS[index], x, y, 0.195)
            self.square(METALS[index + 1], x, y, 0.195)
