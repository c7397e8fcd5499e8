import sys
from pathlib import Path

TANKS = ("ip", "in", "qp", "qn")
SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(ValueError):
    pass


def farads(text):
    text = text.lower()
    if text[-1:] in SUFFIXES:
        return float(text[:-1]) * SUFFIXES[text[-1]]
    return float(text)


def tank_caps(path):
    """Wiring capacitance on each tank node, in fF: to everything, and to vss alone."""
    total = dict.fromkeys(TANKS, 0.0)
    ground = dict.fromkeys(TANKS, 0.0)
    seen = set()
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line[:1] not in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise NetlistError(f"{path}:{number}: capacitor with fewer than two nodes and a value")
        try:
            value = farads(fields[3]) * 1e15
        except ValueError:
            raise NetlistError(f"{path}:{number}: unreadable capacitance {fields[3]!r}") from None
        a, b = fields[1], fields[2]
        for node, other in ((a, b), (b, a)):
            if node in total:
                seen.add(node)
                total[node] += value
                if other in ("vss", "0", "gnd"):
                    ground[node] += value
    missing = [node for node in TANKS if node not in seen]
    if missing:
        raise NetlistError(f"{path}: no capacitance on {', '.join(missing)}")
    return total, ground


def main(path):
    try:
        total, ground = tank_caps(path)
    except (OSError, NetlistError) as error:
        print(error, file=sys.stderr)
        return 2
    print("node   total fF   to vss fF")
    for node in TANKS:
        print(f"{node:<6} {total[node]:9.2f} {ground[node]:11.2f}")
    i_q = max(abs(total["ip"] - total["qp"]), abs(total["in"] - total["qn"]))
    p_n = max(abs(total["ip"] - total["in"]), abs(total["qp"] - total["qn"]))
    print(f"I against Q: {i_q:.2f} fF")
    print(f"p against n: {p_n:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/qvco_core.spice"))
