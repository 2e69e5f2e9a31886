import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from amplifier import Amplifier

amp = Amplifier("ota_refn")
unit = amp.cell_of("XMB")
pair = amp.cell_of("XM1")
tail = amp.cell_of("XMPB")
cascode = amp.cell_of("XM3C")
mirror = amp.cell_of("XM9")
mirror_cascode = amp.cell_of("XM9C")
names = {"7": "XM7", "A": "XM3", "B": "XM4", "b": "XMB", "n": "XMNB", "5": "XM5"}


def sink_row(order):
    units = [amp.dummy(unit, "VSS") if key == "d" else amp.unit(unit, names[key]) for key in order]
    amp.row([amp.tie("VSS", False)] + units + [amp.tie("VSS", False)], strap=True)


# output sink, then the ng mirror's 2/12 units: fold sinks and bias units between dummies
amp.channel(start=0.0)
amp.row([amp.tie("VSS", False), amp.device("XM7"), amp.tie("VSS", False)], strap=True)
for order in ("dABABBAd", "dBAbnABd"):
    sink_row(order)

# nmos cascodes, the bias resistors, and the tail mirror as 8/2 units around its diode
amp.row([amp.tie("VSS", False), amp.dummy(cascode, "VSS"), amp.device("XMBC"), amp.device("XM3C"),
         amp.device("XM4C"), amp.device("XMNBC"), amp.dummy(cascode, "VSS"), amp.tie("VSS", False), amp.gap(1.0),
         amp.resistor("XRB"), amp.gap(0.5), amp.resistor("XRN"), amp.gap(1.0),
         amp.tie("VDD", True), amp.dummy(tail, "VDD")] + amp.units(tail, "5555", names)
        + [amp.tie("VDD", True), amp.unit(tail, "XMPB"), amp.tie("VDD", True)] + amp.units(tail, "5555", names)
        + [amp.dummy(tail, "VDD"), amp.tie("VDD", True)])

# input pair in its own well on TAIL, the pmos mirror, the second stage and the zero resistor
drains, gates = {"A": "F1", "B": "F2"}, {"A": "INN", "B": "INP"}
amp.row([amp.tie("TAIL", True), amp.dummy(tail, "TAIL", "TAIL"),
         amp.interleaved(pair, "ABBAB", "TAIL", drains, gates, "TAIL"), amp.tie("TAIL", True),
         amp.interleaved(pair, "AABBA", "TAIL", drains, gates, "TAIL"),
         amp.dummy(tail, "TAIL", "TAIL"), amp.tie("TAIL", True), amp.gap(20.0),
         amp.tie("VDD", True), amp.dummy(mirror, "VDD"), amp.device("XM9"), amp.device("XM10"), amp.dummy(mirror, "VDD"),
         amp.dummy(mirror_cascode, "VDD"), amp.device("XM9C"), amp.device("XM10C"), amp.dummy(mirror_cascode, "VDD"),
         amp.device("XM6"), amp.tie("VDD", True), amp.gap(0.5), amp.resistor("XRZ")])

# caps over the rows, the output cap between the input and Miller caps
amp.caps(["XCIN", "XCD", "XCC"], over=True)

amp.route(labels=["VDD", "VSS", "IBIAS", "INP", "INN", "OUT"])
amp.write()
