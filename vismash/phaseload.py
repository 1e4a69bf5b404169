"""Clock-phase loads of the converter, for block benches"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
PHASES = ("phi1", "phi1b", "phi1d", "phi1db", "phi2", "phi2b", "phi2d", "phi2db", "stb")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    """SPICE number with an optional scale suffix, e.g. 0.13u or 1.5e-6."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


class Netlist:
    """Subcircuit definitions: ports and instances (nodes, master, parameters)."""

    def __init__(self, paths):
        self.subcircuits = {}
        current = None
        for path in paths:
            text = Path(path).read_text()
            for line in text.replace("\n+", " ").splitlines():
                words = line.split()
                if not words or words[0].startswith("*"):
                    continue
                keyword = words[0].lower()
                if keyword == ".subckt":
                    current = words[1].lower()
                    ports = [word.lower() for word in words[2:] if "=" not in word]
                    defaults = dict(word.lower().split("=", 1) for word in words[2:] if "=" in word)
                    self.subcircuits[current] = (ports, [], defaults)
                elif keyword == ".ends":
                    current = None
                elif current and keyword.startswith("x"):
                    nodes = [word.lower() for word in words[1:] if "=" not in word]
                    params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                    if nodes:
                        self.subcircuits[current][1].append((keyword, nodes[:-1], nodes[-1], params))

    def leaves(self, top, exclude=()):
        """Flattened MOS and capacitors under top: (block, master, top-level nodes, parameters)."""
        if top not in self.subcircuits:
            raise KeyError(f"no subcircuit {top}")
        found = []

        def walk(name, mapping, prefix, block, context):
            ports, instances, _ = self.subcircuits[name]
            for instance, nodes, master, params in instances:
                values = {key: evaluate(text, context) for key, text in params.items()}
                where = block or instance
                if not block and instance in exclude:
                    continue
                outer = [mapping.get(node, prefix + node) for node in nodes]
                if master in self.subcircuits and master not in MOS:
                    inner_ports, _, defaults = self.subcircuits[master]
                    if len(inner_ports) != len(outer):
                        raise ValueError(f"{instance} of {master}: {len(outer)} nodes for {len(inner_ports)} ports")
                    inner = {key: evaluate(text, {}) for key, text in defaults.items()}
                    inner.update(values)
                    walk(master, dict(zip(inner_ports, outer)), f"{prefix}{instance}.", where, inner)
                else:
                    found.append((where, master, outer, values))

        ports = self.subcircuits[top][0]
        walk(top, {port: port for port in ports}, "", None, {})
        return found


def evaluate(text, context):
    """A parameter value: a number, or a braced expression of numbers and parameters."""
    text = text.strip()
    if not text.startswith("{"):
        return number(text)
    expression = re.sub(r"(?<![\w.])([0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?(?![\w])",
                        lambda match: repr(number(match.group(0))), text.strip("{}"))
    try:
        return float(eval(expression, {"__builtins__": {}}, dict(context)))
    except Exception as error:
        raise ValueError(f"cannot evaluate {text}: {error}") from error


def parameter(params, key, default=None):
    if key not in params:
        if default is None:
            raise KeyError(f"missing {key}")
        return default
    return params[key]


def phase_loads(netlist, top, driver, exclude=()):
    """Gate width by (net, model, l), capacitance by net, for the phase nets of top."""
    gates = defaultdict(float)
    fingers = defaultdict(int)
    capacitance = defaultdict(float)
    for block, master, nodes, params in netlist.leaves(top, exclude=(driver, *exclude)):
        if master in MOS:
            drain, gate, source, _ = nodes
            if gate in PHASES:
                key = (gate, master, round(parameter(params, "l") * 1e9))
                gates[key] += parameter(params, "w") * parameter(params, "m", 1)
                fingers[key] += int(parameter(params, "ng", 1) * parameter(params, "m", 1))
            for node in (drain, source):
                if node in PHASES:
                    raise ValueError(f"{block}: a {master} channel sits on {node}; only gates are modelled")
        elif master == "cparasitic":
            for node in nodes:
                if node in PHASES:
                    capacitance[node] += parameter(params, "c")
        elif master == "cap_cmim":
            if any(node in PHASES for node in nodes):
                raise ValueError(f"{block}: a MIM capacitor sits on a phase net")
    return gates, fingers, capacitance


def write(out, name, gates, fingers, capacitance):
    """One subcircuit: a MOS a phase, model and length, gate on the phase, channel at vch."""
    lines = [f".subckt {name} {' '.join(PHASES)} vch vdd vss"]
    for (net, master, length), width in sorted(gates.items()):
        count = fingers[(net, master, length)]
        bulk = "vss" if master == "sg13_lv_nmos" else "vdd"
        junction = width * 0.34e-6
        perimeter = 2 * (width + count * 0.34e-6)
        lines.append(
            f"xg_{net}_{master[-4:]}_{length} vch {net} vch {bulk} {master} w={width * 1e6:.3f}u "
            f"l={length / 1000:.3f}u ng={count} m=1 as={junction * 1e12:.3f}p ad={junction * 1e12:.3f}p "
            f"ps={perimeter * 1e6:.3f}u pd={perimeter * 1e6:.3f}u")
    for net, value in sorted(capacitance.items()):
        lines.append(f"xw_{net} {net} vss cparasitic c={value * 1e15:.1f}f")
    lines.append(f".ends {name}")
    out.extend(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", default="adc")
    parser.add_argument("--driver", default="xclkgen")
    parser.add_argument("--output", required=True)
    parser.add_argument("netlists", nargs="+")
    args = parser.parse_args(argv)
    try:
        netlist = Netlist(args.netlists)
        out = ["* Clock-phase loads of the converter, less the block that a bench holds",
               "* Generated by python3 -m vismash.phaseload from the converter netlists; do not edit",
               "* Each phase gets the summed gate width of every switch and gate that it drives in the",
               "* converter, a device a model and length, with its channel at vch, and its wire loads.",
               "* Tie vch to a bench level near mid-rail, never to the refs cell, which these channels would load.",
               ""]
        variants = [("phase_load", ()), ("phase_load_int1", ("xint1",)), ("phase_load_int2", ("xint2",)),
                    ("phase_load_flash", ("xflash",)), ("phase_load_quant2", ("xquant2",)),
                    ("phase_load_int1_codes", ("xint1", "xflash", "xquant2")),
                    ("phase_load_int2_quant2", ("xint2", "xquant2"))]
        for name, exclude in variants:
            print(f"phaseload: {name}")
            write(out, name, *phase_loads(netlist, args.top, args.driver, exclude))
            out.append("")
    except (KeyError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
