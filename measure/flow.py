"""Figures of the routed np_timing from the flow's reports and the one-corner timing sessions.

python3 -m measure.flow WORK, where WORK is the flow's WORK_HOME with sta_CORNER.log beside it.
"""

import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
POWER_CORNER = "fast"


class FlowError(ValueError):
    pass


def one(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} matching lines, expected one")
    return found[0]


def timing(text):
    """Worst setup and hold slack in ns, logic cell area and antenna counts of one corner's session."""
    number = r"([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
    return {
        "setup": float(one(rf"^worst slack max {number}\s*$", text, "setup slack")),
        "hold": float(one(rf"^worst slack min {number}\s*$", text, "hold slack")),
        "area": float(one(rf"^logic_area_um2 {number}\s*$", text, "cell area")),
        "antenna_nets": int(one(r"\bFound (\d+) net violations\.", text, "antenna nets")),
        "antenna_pins": int(one(r"\bFound (\d+) pin violations\.", text, "antenna pins")),
    }


def worst(slacks):
    """The smaller slack and its check, from a {check: slack} mapping."""
    if not slacks:
        raise FlowError("no slack to compare")
    name = min(slacks, key=slacks.get)
    return slacks[name], name


def route_drc(report, metrics):
    """Violations left by detailed routing, from its DRC report and its metric, the larger of the two."""
    listed = len(re.findall(r"(?m)^\s*violation type:", report))
    if report.strip() and not listed:
        raise FlowError("the routing DRC report has text but no violation line that can be read")
    data = json.loads(metrics)
    if "detailedroute__route__drc_errors" not in data:
        raise FlowError("the routing metrics give no detailedroute__route__drc_errors")
    return max(listed, int(data["detailedroute__route__drc_errors"]))


def power(report, corner):
    """Total power in mW of one corner from the flow's final report."""
    if "report_power" not in report:
        raise FlowError("the final report has no report_power section")
    sections = re.split(r"(?m)^Corner: (\w+)\s*$", report.split("report_power", 1)[1])
    tables = {name: text.split("=====", 1)[0] for name, text in zip(sections[1::2], sections[2::2])}
    if corner not in tables:
        raise FlowError(f"the final report has no power table for the {corner} corner")
    total = one(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s", tables[corner], f"total power at {corner}")
    try:
        return float(total) * 1e3
    except ValueError:
        raise FlowError(f"total power at {corner} reads {total}") from None


def figures(work):
    work = Path(work)
    results = work / "results/sky130hd/np_timing/base"
    reports = work / "reports/sky130hd/np_timing/base"
    logs = work / "logs/sky130hd/np_timing/base"
    needed = [results / "6_final.odb", reports / "5_route_drc.rpt", logs / "5_2_route.json", reports / "6_finish.rpt"]
    needed += [work / f"sta_{corner}.log" for corner in CORNERS]
    missing = [str(path) for path in needed if not path.exists()]
    if missing:
        raise FlowError(f"missing: {', '.join(missing)}")

    found, antennas, areas = {}, [], []
    for corner in CORNERS:
        session = timing((work / f"sta_{corner}.log").read_text(errors="replace"))
        slack, check = worst({"setup": session["setup"], "hold": session["hold"]})
        found[f"slack_{corner}_ns"] = slack
        found[f"setup_{corner}_ns"] = session["setup"]
        found[f"hold_{corner}_ns"] = session["hold"]
        antennas.append(session["antenna_nets"] + session["antenna_pins"])
        areas.append(session["area"])
    if len(set(areas)) != 1:
        raise FlowError(f"the sessions read different cell areas {areas}")
    drc = route_drc((reports / "5_route_drc.rpt").read_text(errors="replace"), (logs / "5_2_route.json").read_text())
    found["violations"] = drc + max(antennas)
    found["area_um2"] = areas[0]
    found["power_mw"] = power((reports / "6_finish.rpt").read_text(errors="replace"), POWER_CORNER)
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m measure.flow WORK", file=sys.stderr)
        return 2
    try:
        found = figures(argv[0])
    except (FlowError, OSError, json.JSONDecodeError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
