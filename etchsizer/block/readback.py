"""What the flow and the sign-off STA used, read back from their outputs and logs and compared
with spec.yaml: the SDC (clock, delays, limits, derates), Liberty files, OpenRCX rules, period."""
from __future__ import annotations

import re
from pathlib import Path

from .. import spec as S
from .errors import MARK


# --------------------------------------------------------------------------- read-back vs spec
def _close(text: str, want: float) -> bool:
    """A printed number equals the spec value to the precision it was printed with."""
    decimals = len(text.split(".")[1]) if "." in text else 0
    return abs(float(text) - float(want)) < 0.5 * 10 ** -decimals


def sdc_drift(sdc_text: str) -> list:
    """Mismatches between an SDC written by the flow and spec.yaml `block` (sdc, limits, derates)."""
    b = S.spec()["block"]
    sdc, lim = b["sdc"], b["limits"]
    num = r"(-?[0-9.]+(?:[eE][-+]?\d+)?)"
    problems = []

    def one(cmd_re: str, what: str, want):
        hits = re.findall(cmd_re, sdc_text, re.M)
        if not hits:
            problems.append(f"{what}: not in the SDC (spec {want})")
        for got in hits:
            if not _close(got, want):
                problems.append(f"{what}: SDC has {got}, spec {want}")

    clocks = re.findall(r"^create_clock\s.*-period\s+" + num + r".*get_ports\s+\{?(\w+)\}?", sdc_text, re.M)
    if len(clocks) != 1:
        problems.append(f"clock: {len(clocks)} create_clock lines, one expected")
    for period, port in clocks:
        if port != sdc["clock_port"]:
            problems.append(f"clock port: SDC has {port}, spec {sdc['clock_port']}")
        if not _close(period, sdc["clock_period"]):
            problems.append(f"clock period: SDC has {period}, spec {sdc['clock_period']}")
    one(r"^set_input_delay\s+" + num, "input delay", sdc["input_delay"])
    one(r"^set_output_delay\s+" + num, "output delay", sdc["output_delay"])
    one(r"^set_max_transition\s+" + num + r"\s+\[current_design\]", "max_transition", lim["max_transition"])
    one(r"^set_max_capacitance\s+" + num + r"\s+\[current_design\]", "max_capacitance", lim["max_capacitance"])
    one(r"^set_max_fanout\s+" + num + r"\s+\[current_design\]", "max_fanout", lim["max_fanout"])
    derates = re.findall(r"^set_timing_derate\s+-(early|late)\s+" + num, sdc_text, re.M)
    want = {} if b["derates"] in (None, "none") else dict(b["derates"])
    got = {k: v for k, v in derates}
    if set(got) != set(want) or any(not _close(got[k], want[k]) for k in want):
        problems.append(f"derates: SDC has {got or 'none'}, spec {b['derates']}")
    return problems


def flow_drift(run, views) -> list:
    """Mismatches between spec.yaml and what the flow used, read from its logs: the Liberty files
    (the flow corner's kit Liberty and ours), the OpenRCX rules of the corner's RC, no derate file."""
    from . import config as B
    corner = B.flow_corner()["name"]
    report = (run.logs / "6_report.log").read_text()
    problems = []
    rules = re.findall(r"Reading extraction model file (\S+)", report)
    if rules != [str(B.rc_rules(corner))]:
        problems.append(f"RC rules: flow read {rules}, spec {corner} <-> {B.rc_rules(corner).name}")
    libs = re.findall(r"^read_liberty (\S+)", report, re.M)
    want_kit = B.kit_liberty(corner).name
    if sorted(Path(p).name for p in libs) != sorted([want_kit, Path(views.libs[corner]).name]) or \
            str(views.libs[corner]) not in libs:
        problems.append(f"Liberty: flow read {libs}, spec {corner}: {want_kit} and {views.libs[corner]}")
    for log in sorted(run.logs.glob("*.log")):
        if "derate" in log.read_text():
            problems.append(f"derates: {log.name} mentions a derate, spec {S.spec()['block']['derates']}")
    return problems


def sta_drift(timing: list) -> list:
    """Mismatches between each sign-off corner's STA log and the spec's corner pairing and period."""
    from . import config as B
    problems = []
    for t in timing:
        log = Path(t.log).read_text()
        rules = re.findall(r"Reading extraction model file (\S+)", log)
        if rules != [str(B.rc_rules(t.corner))]:
            problems.append(f"STA {t.corner}: RC rules {rules}, spec {B.rc_rules(t.corner).name}")
        libs = re.findall(rf"^{MARK} lib (\S+)", log, re.M)
        if sorted(Path(p).name for p in libs) != sorted(Path(p).name for p in t.liberty) or \
                B.kit_liberty(t.corner).name not in [Path(p).name for p in libs]:
            problems.append(f"STA {t.corner}: Liberty {libs}, spec {B.kit_liberty(t.corner).name} and ours")
        period = re.findall(rf"^{MARK} period (\S+)", log, re.M)
        if len(period) != 1 or not _close(period[0], S.spec()["block"]["sdc"]["clock_period"]):
            problems.append(f"STA {t.corner}: clock period {period}, spec {S.spec()['block']['sdc']['clock_period']}")
    return problems
