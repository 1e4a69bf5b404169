"""Decks for command benches, built on signoff's header and cell netlist"""

import os
import re
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|-?inf)(?=\s|$)")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector", re.IGNORECASE)


class DeckError(RuntimeError):
    pass


def environment():
    """Header and cell netlist that signoff hands a command bench."""
    paths = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(name)
        if not value:
            raise DeckError(f"{name} is not set: run this through signoff, or give the paths")
        paths[name] = Path(value)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not paths[name].is_file():
            raise DeckError(f"{name} names {paths[name]}, which does not exist")
    return paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"], paths["SIGNOFF_DIR"]


def subckt_names(path):
    """Lower-case names of every subcircuit a netlist defines."""
    return {match.group(1).lower() for line in Path(path).read_text().splitlines() if (match := SUBCKT.match(line))}


def inline(path, drop, root=ROOT, seen=()):
    """Lines of a deck with its includes inlined and the subcircuits named in drop left out."""
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path} does not exist")
    if path.resolve() in seen:
        raise DeckError(f"{path} includes itself")
    lines, skipping = [], None
    for line in path.read_text().splitlines():
        if skipping:
            if ENDS.match(line):
                skipping = None
            continue
        if (match := SUBCKT.match(line)) and match.group(1).lower() in drop:
            skipping = match.group(1)
            continue
        if match := INCLUDE.match(line):
            target = Path(match.group(1).replace("$ROOT", str(root)))
            if not target.is_absolute():
                target = path.parent / target
            lines.append(f"* from {target}")
            lines.extend(inline(target, drop, root, seen + (path.resolve(),)))
            continue
        lines.append(line)
    if skipping:
        raise DeckError(f"{path}: subcircuit {skipping} has no .ends")
    return lines


def flat_cells(netlist):
    """Cells of the netlist that instantiate no other cell of it, as an extracted layout does."""
    text = Path(netlist).read_text().splitlines()
    names = subckt_names(netlist)
    flat, current, nested = set(), None, False
    for line in statements(text):
        if match := SUBCKT.match(line):
            current, nested = match.group(1).lower(), False
        elif ENDS.match(line):
            if current and not nested:
                flat.add(current)
            current = None
        elif current and line[:1].lower() == "x" and instance_cell(line) in names:
            nested = True
    return flat


def statements(lines):
    """Lines with their '+' continuations joined."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def instance_cell(line):
    """Subcircuit name of an X line: its last token that is not a parameter."""
    tokens = [token for token in line.split() if "=" not in token]
    return tokens[-1].lower() if len(tokens) > 1 else None


def rename_drawn(lines, cells):
    """Join the inner path of every top-level instance of a flat cell with '_', as signoff names extracted nets."""
    instances, depth = set(), 0
    for line in statements(lines):
        if SUBCKT.match(line):
            depth += 1
        elif ENDS.match(line):
            depth -= 1
        elif depth == 0 and line[:1].lower() == "x" and instance_cell(line) in cells:
            instances.add(line.split()[0].lower())
    if not instances:
        return lines
    path = re.compile(r"\b(" + "|".join(map(re.escape, sorted(instances))) + r")\.([\w.#]+)", re.IGNORECASE)
    return [path.sub(lambda match: match.group(1) + "." + match.group(2).replace(".", "_"), line) for line in lines]


def compose(deck, header, netlist, output, root=ROOT, title=None):
    """Write a runnable deck: the bench's title, signoff's header and cells, then the bench without its own cells."""
    body = rename_drawn(inline(deck, subckt_names(netlist), root), flat_cells(netlist))
    if not body:
        raise DeckError(f"{deck} is empty")
    first, body = body[0], body[1:]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    text = [title or first, f'.include "{Path(header).resolve()}"', f'.include "{Path(netlist).resolve()}"', *body, ".end", ""]
    Path(output).write_text("\n".join(text))
    return Path(output)


def run(deck, workdir, label=None, timeout=None, echo=None):
    """Run ngspice on a deck in workdir; return its log's printed figures, or raise on any error.

    Log lines that match the pattern echo are copied to stderr as they come, for progress.
    """
    workdir, deck = Path(workdir), Path(deck)
    log = workdir / f"{deck.stem}.log"
    label = label or deck.stem
    echo = re.compile(echo) if echo else None
    print(f"{label}: ngspice {deck.name}", file=sys.stderr, flush=True)
    with open(log, "w") as stream:
        # Line-buffer ngspice, or its progress comes out only when it ends
        command = ["stdbuf", "-oL", "ngspice", "-b", str(deck.resolve())]
        process = subprocess.Popen(command, cwd=workdir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   errors="replace")
        expired = threading.Event()
        timer = threading.Timer(timeout, lambda: (expired.set(), process.kill())) if timeout else None
        if timer:
            timer.start()
        for line in process.stdout:
            stream.write(line)
            if echo and echo.search(line):
                stream.flush()
                print(f"{label}: {line.strip()}", file=sys.stderr, flush=True)
        returncode = process.wait()
        if timer:
            timer.cancel()
    if expired.is_set():
        raise DeckError(f"{label}: ngspice ran past {timeout} s")
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if returncode != 0 or errors:
        raise DeckError(f"{label}: ngspice failed (exit {returncode}): {'; '.join(errors[:3]) or 'see ' + str(log)}")
    return figures(text)


def figures(text):
    """Every 'name = number' line of a log, the last value of each name."""
    found = {}
    for line in text.splitlines():
        if match := FIGURE.match(line):
            found[match.group(1)] = float(match.group(2))
    return found
