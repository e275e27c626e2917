"""Decks of the model's command benches, written and run in one folder."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "np_channel.osdi"

# ngspice prints these when a run is worthless, whatever its exit status
FATAL = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|undefined parameter|too (few|many) parameters|measure.*failed", re.I | re.M)


class RunError(RuntimeError):
    pass


def corner_setup():
    """Header, cell netlist and run folder of this corner, from signoff's environment."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise RunError(f"{', '.join(missing)} not set: run through signoff sim or signoff run")
    return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])


def params():
    """The corner's supplies, as signoff gives them."""
    found = {}
    for name in ("vdd", "hvdd", "hvss"):
        text = os.environ.get(f"SIGNOFF_{name.upper()}")
        if text is None:
            raise RunError(f"SIGNOFF_{name.upper()} not set")
        found[name] = float(text)
    return found


def bench_body(path):
    """A bench deck without its title, its .include of blocks and its .end, as signoff runs it."""
    lines = Path(path).read_text().split("\n")[1:]
    kept = []
    for line in lines:
        if re.match(r"\s*\.include\s+\S*blocks/", line, re.I):
            continue
        if re.match(r"\s*\.end\s*$", line, re.I):
            continue
        kept.append(line)
    return "\n".join(kept)


def channel_wiring():
    """np_channel's subcircuit without its .include lines, so the cells come from the corner's netlist."""
    text = (ROOT / "blocks" / "np_channel.spice").read_text()
    return "\n".join(line for line in text.split("\n") if not re.match(r"\s*\.include\s", line, re.I))


def write_init(folder, osdi=False):
    """ngspice's start-up file for the runs in folder. The model's osdi loads here, before any deck."""
    lines = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set numdgt=10"]
    if osdi:
        if not OSDI.is_file():
            raise RunError(f"{OSDI} is missing: run make model")
        lines.append(f"osdi '{OSDI}'")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck(title, header, netlist, body, supplies):
    """One run deck: title, corner header, cells, body, and the corner's supplies last, since the last .param wins."""
    text = [title]
    if header:
        text.append(f".include {header}")
    if netlist:
        text.append(f".include {netlist}")
    text.append(body)
    text.append(f".param vdd={supplies['vdd']} hvdd={supplies['hvdd']} hvss={supplies['hvss']}")
    text.append(".end")
    return "\n".join(text) + "\n"


def run(folder, name, text, raw=None, osdi=False):
    """Write folder/name.sp, run ngspice there, and return its log. Any error, or a missing raw file, raises."""
    folder = Path(folder)
    write_init(folder, osdi)
    path = folder / f"{name}.sp"
    path.write_text(text)
    if raw:
        (folder / raw).unlink(missing_ok=True)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, stdout=stream,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = FATAL.search(text)
    if done.returncode != 0 or bad:
        reason = bad[0].strip() if bad else f"exit status {done.returncode}"
        raise RunError(f"ngspice {name}: {reason} (see {log})")
    if raw and not (folder / raw).is_file():
        raise RunError(f"ngspice {name} wrote no {raw} (see {log})")
    return text
