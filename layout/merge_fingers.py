"""Merge the fingers of each extracted transistor into one instance with ng, as the schematic has it."""
import re
import sys
from collections import defaultdict
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
FLOAT_OHMS = "1e15"


class NetlistError(ValueError):
    pass


def number(text):
    text = text.lower()
    if text[-1:] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def node(name):
    return re.sub(r"[/#]", "_", name)


def ports_of(schematic, cell):
    for line in Path(schematic).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise NetlistError(f"{schematic}: no .subckt {cell}")


def joined_lines(path):
    """Lines with their continuations joined, each with the number of its first line."""
    lines = []
    for number_, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number_, line])
    return lines


def read(path):
    """Header ports, transistor fingers, and every other element line, from a flat Magic netlist."""
    ports, fingers, others = None, [], []
    for number_, line in joined_lines(path):
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].lower() == ".ends":
            continue
        where = f"{path}:{number_}"
        if fields[0].lower() == ".subckt":
            ports = fields[2:]
            continue
        if fields[0][0] in "Xx" and len(fields) >= 6 and fields[5] in MOS:
            try:
                values = {key: number(value) for key, value in (item.split("=", 1) for item in fields[6:])}
                finger = dict(d=fields[1], g=fields[2], s=fields[3], b=fields[4], model=fields[5],
                              w=values["w"], l=values["l"], ad=values.get("ad", 0.0), as_=values.get("as", 0.0),
                              pd=values.get("pd", 0.0), ps=values.get("ps", 0.0))
            except (KeyError, ValueError) as error:
                raise NetlistError(f"{where}: unreadable transistor ({error})") from None
            fingers.append(finger)
        elif fields[0][0] in "Cc" and len(fields) == 4 and fields[3] in ("0", "0f"):
            continue
        elif fields[0][0] in "XxCc":
            others.append(fields)
        else:
            raise NetlistError(f"{where}: unexpected line {line.strip()!r}")
    if ports is None:
        raise NetlistError(f"{path}: no .subckt line")
    if not fingers:
        raise NetlistError(f"{path}: no transistors")
    return ports, fingers, others


def merge(fingers):
    """Group fingers that share gate, bulk, model, size and the pair of diffusion nets."""
    groups = defaultdict(list)
    for finger in fingers:
        key = (finger["model"], finger["g"], finger["b"], frozenset((finger["d"], finger["s"])),
               round(finger["w"] * 1e9), round(finger["l"] * 1e9))
        groups[key].append(finger)
    devices = []
    for members in groups.values():
        first = members[0]
        drain, source = first["d"], first["s"]
        area = {drain: 0.0, source: 0.0}
        perimeter = {drain: 0.0, source: 0.0}
        for finger in members:
            area[finger["d"]] += finger["ad"]
            perimeter[finger["d"]] += finger["pd"]
            area[finger["s"]] += finger["as_"]
            perimeter[finger["s"]] += finger["ps"]
        if drain == source:
            area[drain] /= 2
            perimeter[drain] /= 2
        devices.append(dict(first, w=first["w"] * len(members), ng=len(members),
                            ad=area[drain], pd=perimeter[drain], as_=area[source], ps=perimeter[source]))
    return devices


def write(path, cell, ports, devices, others):
    lines = [f"* {cell}: Magic's capacitance extraction with the fingers of each transistor merged "
             "(written by layout/merge_fingers.py)", f".subckt {cell} {' '.join(ports)}"]
    for index, device in enumerate(devices):
        # The kit's model recomputes both junctions when as is zero, so a source with no
        # diffusion of its own gets a negligible area instead.
        source_area = max(device["as_"], 1e-24)
        lines.append(f"XM{index} {node(device['d'])} {node(device['g'])} {node(device['s'])} {node(device['b'])} "
                     f"{device['model']} w={device['w']:.6g} l={device['l']:.6g} ng={device['ng']} "
                     f"ad={device['ad']:.6g} as={source_area:.6g} pd={device['pd']:.6g} ps={device['ps']:.6g} "
                     "pre_layout=0")
    connected = {device[terminal] for device in devices for terminal in "dgsb"}
    floating = set()
    for fields in others:
        if fields[0][0] in "Xx":
            connected.update(item for item in fields[1:-1] if "=" not in item)
    for fields in others:
        if fields[0][0] in "Cc":
            floating.update(name for name in fields[1:3] if name not in connected)
        lines.append(" ".join(node(item) if position in (1, 2, 3) and "=" not in item and fields[0][0] in "Xx"
                              or position in (1, 2) else item for position, item in enumerate(fields)))

    # Resistor bodies are joined only through capacitance, which leaves no DC path.
    for index, name in enumerate(sorted(floating)):
        lines.append(f"Rfloat{index} {node(name)} {ports[-1]} {FLOAT_OHMS}")
    lines.append(f".ends {cell}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(extracted, schematic, out, cell="qvco_core"):
    try:
        ports, fingers, others = read(extracted)
        wanted = ports_of(schematic, cell)
        # Labels on inner nets come out as ports too, and stay inner nets under their own names.
        missing = [port for port in wanted if port not in ports]
        if missing:
            raise NetlistError(f"{extracted}: no port {' '.join(missing)} of {cell} ({' '.join(wanted)})")
        devices = merge(fingers)
        write(out, cell, wanted, devices, others)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 2
    print(f"{len(fingers)} fingers merged into {len(devices)} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:4]))
