"""Flattening of a SPICE deck into the kit devices that it simulates, with ngspice's node names."""

import os
import re
from dataclasses import dataclass

KIT_PREFIX = "sky130_fd_pr__"
KIT_CELL = re.compile(r"sky130_(fd|ef)_sc_")

# ngspice joins every node called gnd, in any subcircuit, to node 0.
GROUND = ("0", "gnd")


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    name: str      # ngspice instance path, such as xdut.xcore.xmp
    model: str     # kit subcircuit, such as sky130_fd_pr__pfet_g5v0d10v5
    nodes: list    # flattened node names in the kit's port order (d g s b, a c, c0 c1)

    @property
    def is_mos(self):
        return re.search(r"_[np]fet_", self.model) is not None

    @property
    def is_nmos(self):
        return "_nfet_" in self.model

    @property
    def is_hv(self):
        return self.is_mos and "g5v0d10v5" in self.model

    @property
    def is_lv(self):
        return self.is_mos and "01v8" in self.model


def _lines(path, seen):
    """Logical lines of a deck and of the project files it includes; the kit's own files are skipped."""
    path = os.path.abspath(path)
    if path in seen:
        return
    seen.add(path)
    try:
        with open(path, errors="replace") as stream:
            text = stream.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from None
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    joined = []
    for raw in text.split("\n"):
        line = re.sub(r"(\s\$\s|;).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    control = False
    for line in joined:
        first = line.split()[0].lower()
        if first == ".control":
            control = True
        if control:
            control = first != ".endc"
            continue
        match = re.match(r"""\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            name = os.path.expandvars(match[1])
            target = name if os.path.isabs(name) else os.path.join(os.path.dirname(path), name)
            if not os.path.abspath(target).startswith(kit):
                yield from _lines(target, seen)
            continue
        yield line


def _split_instance(line):
    """(name, nodes, subcircuit) of an X line; parameters are dropped."""
    words = re.split(r"\s+params:|\s+\S+\s*=", line, maxsplit=1, flags=re.I)[0].split()
    if len(words) < 3:
        raise NetlistError(f"unreadable instance line: {line}")
    return words[0].lower(), [word.lower() for word in words[1:-1]], words[-1].lower()


def _parse(path):
    """Subcircuits and top-level instances of a deck and the project files that it includes."""
    subcircuits, top, stack = {}, [], []
    for line in _lines(path, set()):
        first = line.split()[0].lower()
        if first == ".subckt":
            words = re.split(r"\s+params:|\s+\S+\s*=", line, maxsplit=1, flags=re.I)[0].split()
            stack.append(words[1].lower())
            subcircuits[stack[-1]] = ([word.lower() for word in words[2:]], [])
        elif first == ".ends":
            if not stack:
                raise NetlistError(f"{path}: .ends without .subckt")
            stack.pop()
        elif first.startswith("x"):
            (subcircuits[stack[-1]][1] if stack else top).append(_split_instance(line))
    if stack:
        raise NetlistError(f"{path}: subcircuit {stack[-1]} has no .ends")
    return subcircuits, top


def devices(path, cells=()):
    """Every kit device under the deck's top level, flattened.

    cells lists netlists, such as an extracted layout, whose subcircuits replace the deck's own of
    the same name, as the sign-off tool does for a drawn cell.
    """
    subcircuits, top = _parse(path)
    for cell_path in cells:
        replacements, stray = _parse(cell_path)
        if stray or not replacements:
            raise NetlistError(f"{cell_path} must hold subcircuits only")
        subcircuits.update(replacements)
    found = []

    def expand(path_prefix, instances, mapping):
        for name, nodes, model in instances:
            full = path_prefix + name
            flat = ["0" if node in GROUND else mapping.get(node, path_prefix + node) for node in nodes]
            if model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(nodes):
                    raise NetlistError(f"{full} gives {len(nodes)} nodes to {model}, which has {len(ports)} ports")
                expand(full + ".", body, dict(zip(ports, flat)))
            elif model.startswith(KIT_PREFIX) or KIT_CELL.match(model):
                # A kit standard cell that the deck does not define stays one leaf.
                found.append(Device(full, model, flat))
            else:
                raise NetlistError(f"{full} instantiates {model}, which is neither defined nor a kit device")

    expand("", top, {})
    return found
