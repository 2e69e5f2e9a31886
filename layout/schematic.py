import re
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    return float(match[1]) * SCALE.get(match[2], 1.0)


def microns(text):
    return round(value(text) * 1e6, 4)


def read(path="circuits/cdac.spice", cell="cdac"):
    """Ports and devices of one subcircuit: ([port, ...], {name: dict(model, nets, params)})."""
    lines, inside = [], False
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.lower().startswith(".subckt") and line.split()[1] == cell:
            inside = True
        elif inside and line.lower().startswith(".ends"):
            break
        if not inside or not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports = lines[0].split()[2:]
    devices = {}
    for line in lines[1:]:
        words = line.split()
        params = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        model = plain[-1]
        nets = plain[1:-1]
        devices[plain[0]] = dict(model=model, nets=nets, params=params)
    return ports, devices


def devices_all(path):
    """Devices of every subcircuit in one file, named SUBCKT/DEVICE: {name: dict(model, nets, params)}."""
    devices = {}
    for raw in Path(path).read_text().splitlines():
        words = raw.split("$")[0].split()
        if words and words[0].lower() == ".subckt":
            _, found = read(path, words[1])
            devices.update({f"{words[1]}/{name}": device for name, device in found.items()})
    return devices


def mos_cell(model, w, l, ng):
    return f"{model}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")


def cap_cell(w, l):
    return f"cap_cmim_w{w:g}_l{l:g}".replace(".", "p")


def res_cell(model, w, l, b):
    return f"{model}_w{w:g}_l{l:g}_b{b}".replace(".", "p")
