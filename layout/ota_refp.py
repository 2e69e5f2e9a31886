import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from amplifier import Amplifier

amp = Amplifier("ota_refp")
unit = amp.cell_of("XMB")
pair = amp.cell_of("XM1")
fold = amp.cell_of("XM3")
cascode = amp.cell_of("XM3C")
mirror = amp.cell_of("XM9")
mirror_cascode = amp.cell_of("XM9C")
replica = amp.cell_of("XMPB")
names = {"7": "XM7", "5": "XM5", "B": "XMB", "N": "XMNB"}


def units(order):
    return [amp.tie("VSS", False), amp.dummy(unit, "VSS")] + amp.units(unit, order, names) + [amp.dummy(unit, "VSS"),
                                                                                           amp.tie("VSS", False)]


# output sink, then tail and bias units around the diode, the output sink apart from the tail
amp.channel(start=0.0)
amp.row([amp.tie("VSS", False), amp.device("XM7"), amp.tie("VSS", False)], strap=True)
amp.row(units("5555BN5555"), strap=True)

# the nmos mirror and its cascodes, bias and damping resistors, pmos cascodes and the second stage
amp.row([amp.tie("VSS", False), amp.dummy(mirror, "VSS"), amp.device("XM9"), amp.device("XM10"),
         amp.dummy(mirror, "VSS"), amp.dummy(mirror_cascode, "VSS"), amp.device("XM9C"), amp.device("XM10C"),
         amp.dummy(mirror_cascode, "VSS"), amp.tie("VSS", False), amp.gap(1.0), amp.resistor("XRN"), amp.gap(0.5),
         amp.resistor("XRP"), amp.gap(0.5), amp.resistor("XRD"), amp.gap(1.0), amp.tie("VDD", True),
         amp.dummy(cascode, "VDD"), amp.device("XM3C"),
         amp.device("XMPBC"), amp.device("XM4C"), amp.dummy(cascode, "VDD"), amp.device("XM6"), amp.tie("VDD", True)],
        strap=True)

# input pair AB BA beside the fold sources and their replica, the zero and damping resistors under the caps;
# a substrate tie between the pair's halves, whose 20 um fingers reach too far from the end ties (LU.b)
pair_nets, pair_gates = {"A": "F1", "B": "F2"}, {"A": "INN", "B": "INP"}
fold_nets, fold_gates = {"A": "F1", "B": "F2"}, {"A": "PG", "B": "PG"}
amp.row([amp.tie("VSS", False), amp.dummy(mirror, "VSS"),
         amp.interleaved(pair, "AB", "TAIL", pair_nets, pair_gates), amp.tie("VSS", False),
         amp.interleaved(pair, "BA", "TAIL", pair_nets, pair_gates),
         amp.dummy(mirror, "VSS"), amp.tie("VSS", False), amp.gap(1.0),
         amp.tie("VDD", True), amp.dummy(replica, "VDD"), amp.interleaved(fold, "AB", "VDD", fold_nets, fold_gates),
         amp.tie("VDD", True), amp.interleaved(fold, "BA", "VDD", fold_nets, fold_gates),
         amp.device("XMPB"), amp.dummy(replica, "VDD"), amp.tie("VDD", True), amp.gap(0.5), amp.resistor("XRZ")],
        strap=True)

# caps over the rows, the output cap between the input and Miller caps
amp.caps(["XCIN", "XCD", "XCC"], over=True)

amp.route(labels=["VDD", "VSS", "IBIAS", "INP", "INN", "OUT"])
amp.write()
