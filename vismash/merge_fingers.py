"""Merge the fingers of an extracted netlist"""

import argparse
import re
import sys
from pathlib import Path

MOS_MODEL = re.compile(r"sg13_(lv|hv)_[np]mos$", re.I)
SUMMED = ("w", "as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
UNIT = {"w": ("u", 1e-6), "l": ("u", 1e-6), "ps": ("u", 1e-6), "pd": ("u", 1e-6), "as": ("p", 1e-12), "ad": ("p", 1e-12)}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


class NetlistError(Exception):
    pass


def value(text, where):
    found = NUMBER.match(text.strip())
    if not found:
        raise NetlistError(f"{where}: '{text}' is not a number")
    number, suffix = found.groups()
    return float(number) * SCALE.get((suffix or "").lower(), 1.0)


def written(key, number):
    suffix, scale = UNIT.get(key, ("", 1.0))
    return f"{number / scale:.6g}{suffix}"


def logical_lines(text):
    """Physical lines joined at '+' continuations, each with its first line number."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([number, line])
    return lines


class Mos:
    def __init__(self, words, where):
        self.name = words[0]
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) != 5:
            raise NetlistError(f"{where}: a MOS needs drain, gate, source, bulk and model, found {' '.join(nodes)}")
        self.drain, self.gate, self.source, self.bulk, self.model = nodes
        self.params = {}
        for word in words[1:]:
            if "=" in word:
                key, _, text = word.partition("=")
                if not text:
                    raise NetlistError(f"{where}: parameter {key} has no value")
                self.params[key.lower()] = text
        for key in ("w", "l"):
            if key not in self.params:
                raise NetlistError(f"{where}: {self.name} has no {key}")
        self.numbers = {key: value(self.params[key], where) for key in (*SUMMED, "l") if key in self.params}
        self.fingers = int(round(value(self.params.get("ng", "1"), where)))

    def key(self):
        others = tuple(sorted((key, text) for key, text in self.params.items() if key not in (*SUMMED, "l", "ng")))
        return (self.model.lower(), self.gate, self.bulk, frozenset((self.drain, self.source)),
                round(self.numbers["l"] * 1e9, 3), others)

    def add(self, other):
        """Take in a parallel finger; its drain may be this device's source."""
        flipped = other.drain != self.drain
        for key in SUMMED:
            if key in other.numbers:
                mine = SWAPPED.get(key, key) if flipped else key
                self.numbers[mine] = self.numbers.get(mine, 0.0) + other.numbers[key]
        self.fingers += other.fingers

    def text(self):
        params = dict(self.params)
        for key, number in self.numbers.items():
            params[key] = written(key, number)
        params["ng"] = str(self.fingers)
        order = ["w", "l", "ng", "as", "ad", "ps", "pd"]
        keys = [key for key in order if key in params] + [key for key in params if key not in order]
        return " ".join([self.name, self.drain, self.gate, self.source, self.bulk, self.model,
                         *(f"{key}={params[key]}" for key in keys)])


def merge(text, source="netlist"):
    """The netlist with each set of parallel MOS as one device; every other line unchanged."""
    if not text.strip():
        raise NetlistError(f"{source} is empty")
    out, merged, slots, subcircuits, ends = [], {}, {}, 0, 0
    for number, line in logical_lines(text):
        where = f"{source}:{number}"
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt":
            subcircuits += 1
            merged.clear()
        elif first == ".ends":
            ends += 1
        is_mos = first.startswith("x") and any(MOS_MODEL.match(word) for word in words[1:] if "=" not in word)
        if not is_mos:
            out.append(line)
            continue
        device = Mos(words, where)
        key = device.key()
        if key in merged:
            merged[key].add(device)
            continue
        merged[key] = device
        slots[len(out)] = device
        out.append(None)
    if subcircuits == 0 or subcircuits != ends:
        raise NetlistError(f"{source}: {subcircuits} .subckt and {ends} .ends lines")
    if not slots:
        raise NetlistError(f"{source} holds no MOS")
    for at, device in slots.items():
        out[at] = device.text()
    return "\n".join(out) + "\n", len(slots)


def count_mos(text):
    return sum(1 for _, line in logical_lines(text)
               if line.lower().startswith("x") and any(MOS_MODEL.match(word) for word in line.split()[1:] if "=" not in word))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="extracted netlist, one MOS a finger")
    parser.add_argument("output", type=Path, help="merged netlist")
    args = parser.parse_args(argv)
    try:
        if not args.netlist.is_file():
            raise NetlistError(f"{args.netlist} does not exist")
        text = args.netlist.read_text(errors="replace")
        result, devices = merge(text, str(args.netlist))
    except NetlistError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(result)
    print(f"merge_fingers: {count_mos(text)} MOS in {args.netlist}, {devices} after merging, in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
