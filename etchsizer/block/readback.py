"""What the flow and the sign-off STA used, read back from their outputs and logs and compared
with spec.yaml `block`: the SDC (clock, delays, limits, derates), Liberty files, OpenRCX rules,
period. Every figure is compared at the spec's fixed `readback_tolerance`, never at a precision
taken from the text under test; an SDC command or option the spec does not hold is drift too."""
from __future__ import annotations

import re
from pathlib import Path

from .. import spec as S
from .errors import MARK

# SDC commands the spec accounts for -> the options each may carry (True: the option takes a value).
# Anything else (an uncertainty, a load, a false path, a -min delay, a per-port limit) changes
# timing in a way spec.yaml does not state, so it is reported.
SDC_COMMANDS = {
    "current_design": {},
    "create_clock": {"-name": True, "-period": True},
    "set_propagated_clock": {},                 # ORFS adds it after CTS
    "set_input_delay": {"-clock": True, "-add_delay": False},
    "set_output_delay": {"-clock": True, "-add_delay": False},
    "set_max_time_borrow": {},                  # on the clock: every latch it clocks
    "set_max_transition": {},
    "set_max_capacitance": {},
    "set_max_fanout": {},
    "set_timing_derate": {"-early": False, "-late": False},
}
LIMITS = ("max_transition", "max_capacitance", "max_fanout")


def _block(block: dict | None) -> dict:
    return S.spec()["block"] if block is None else block


def off(got, want, block: dict | None = None) -> bool:
    """True if a read-back figure is further from the spec value than the spec's tolerance."""
    try:
        return abs(float(got) - float(want)) > _block(block)["readback_tolerance"]
    except (TypeError, ValueError):
        return True


def derates_wanted(block: dict | None = None) -> dict:
    d = _block(block)["derates"]
    return {} if d in (None, "none") else {k: float(v) for k, v in d.items()}


# --------------------------------------------------------------------------- SDC text -> commands
def _words(line: str) -> list:
    """Tcl words of one command; a [..] or {..} group (nested too) stays one word."""
    words, cur, depth = [], "", 0
    for ch in line:
        depth += (ch in "[{") - (ch in "]}")
        if ch.isspace() and depth == 0:
            if cur:
                words.append(cur)
            cur = ""
        else:
            cur += ch
    return words + ([cur] if cur else [])


def _is_number(word: str) -> bool:
    try:
        float(word)
        return True
    except ValueError:
        return False


def sdc_commands(text: str) -> list:
    """[(command, {option: value or True}, [positional words])] of an SDC text; comments dropped."""
    text = re.sub(r"\\\n", " ", text)
    out = []
    for line in text.splitlines():
        words = _words(line.split("#", 1)[0] if line.lstrip().startswith("#") else line)
        if not words:
            continue
        cmd, opts, args, i = words[0], {}, [], 1
        allowed = SDC_COMMANDS.get(cmd, {})
        while i < len(words):
            w = words[i]
            if w.startswith("-") and not _is_number(w):
                takes_value = allowed.get(w, False)
                opts[w] = words[i + 1] if takes_value and i + 1 < len(words) else True
                i += 2 if takes_value else 1
            else:
                args.append(w)
                i += 1
        out.append((cmd, opts, args))
    return out


# --------------------------------------------------------------------------- SDC vs spec
def sdc_drift(sdc_text: str, block: dict | None = None) -> list:
    """Mismatches between an SDC the flow or the STA wrote and spec.yaml `block`."""
    b = _block(block)
    sdc, lim, clock = b["sdc"], b["limits"], b["sdc"]["clock_port"]
    problems, seen, derates = [], {}, {}

    def number(what, word, want):
        if off(word, want, b):
            problems.append(f"{what}: SDC has {word}, spec {want}")

    for cmd, opts, args in sdc_commands(sdc_text):
        seen[cmd] = seen.get(cmd, 0) + 1
        if cmd not in SDC_COMMANDS:
            problems.append(f"SDC has {cmd}, a constraint spec.yaml does not hold")
            continue
        extra = sorted(set(opts) - set(SDC_COMMANDS[cmd]))
        if extra:
            problems.append(f"{cmd} with {' '.join(extra)}, which spec.yaml does not hold")
        if cmd == "current_design" and args != [b["design"]]:
            problems.append(f"current_design: SDC has {args}, spec {b['design']}")
        elif cmd == "create_clock":
            number("clock period", opts.get("-period"), sdc["clock_period"])
            ports = re.findall(r"get_ports\s+\{?\s*([\w\[\]]+?)\s*\}?\]", " ".join(args)) or args
            if ports != [clock]:
                problems.append(f"clock port: SDC has {ports}, spec {clock}")
        elif cmd in ("set_input_delay", "set_output_delay"):
            kind = cmd.split("_")[1]
            values = [a for a in args if _is_number(a)]
            if len(values) != 1:
                problems.append(f"{kind} delay: SDC has {args}, one value expected")
            for v in values:
                number(f"{kind} delay", v, sdc[f"{kind}_delay"])
            if not re.search(rf"(^|[\s{{]){re.escape(clock)}($|[\s}}\]])", str(opts.get("-clock", ""))):
                problems.append(f"{kind} delay: clock {opts.get('-clock')}, spec {clock}")
        elif cmd == "set_max_time_borrow":
            values = [a for a in args if _is_number(a)]
            on_clock = [a for a in args if re.fullmatch(rf"\[get_clocks\s+\{{?\s*{re.escape(clock)}\s*\}}?\]", a)]
            if len(values) != 1 or len(on_clock) != 1 or len(args) != 2:
                problems.append(f"max_time_borrow: SDC sets {args}, spec one value on the clock {clock}")
            else:
                number("max_time_borrow", values[0], sdc["max_time_borrow"])
        elif cmd.startswith("set_max_"):
            name = cmd[len("set_"):]
            if len(args) != 2 or args[1] != "[current_design]":
                problems.append(f"{name}: SDC sets {args}, spec one value on the design")
            else:
                number(name, args[0], lim[name])
        elif cmd == "set_timing_derate":
            kinds = [k[1:] for k in opts]
            if len(kinds) != 1 or len(args) != 1:
                problems.append(f"derates: SDC has set_timing_derate {' '.join([*opts, *args])}, spec {b['derates']}")
            else:
                derates[kinds[0]] = args[0]
    if seen.get("create_clock", 0) != 1:
        problems.append(f"clock: {seen.get('create_clock', 0)} create_clock lines, one expected")
    required = {"input_delay": sdc["input_delay"], "output_delay": sdc["output_delay"],
                "max_time_borrow": sdc["max_time_borrow"], **lim}
    for name, want in required.items():
        if not seen.get(f"set_{name}"):
            problems.append(f"{name}: not in the SDC (spec {want})")
    want = derates_wanted(b)
    if set(derates) != set(want) or any(off(derates[k], want[k], b) for k in want):
        problems.append(f"derates: SDC has {derates or 'none'}, spec {b['derates']}")
    return problems


# --------------------------------------------------------------------------- flow logs vs spec
def stage_sdcs(run) -> list:
    """The SDC of every ORFS stage; updated_clks.sdc is ORFS's what-if period, not a constraint used."""
    return [p for p in sorted(run.results.glob("*.sdc")) if p.name != "updated_clks.sdc"]


def flow_drift(run, views, block: dict | None = None) -> list:
    """Mismatches between spec.yaml and what the flow used, read from its logs and stage SDCs: the
    Liberty files (the flow corner's kit Liberty and ours), the OpenRCX rules of the corner's RC,
    every stage's SDC, and no derate anywhere."""
    from . import config as B
    b = _block(block)
    corner = b["flow_corner"]
    report = (run.logs / "6_report.log").read_text()
    problems = []
    rules = re.findall(r"Reading extraction model file (\S+)", report)
    if rules != [str(B.rc_rules(corner))]:
        problems.append(f"RC rules: flow read {rules}, spec {corner} <-> {B.rc_rules(corner).name}")
    libs = re.findall(r"^read_liberty (\S+)", report, re.M)
    kit = [p for p in libs if Path(p).name == B.kit_liberty(corner).name]
    if len(libs) != 2 or len(kit) != 1 or str(views.libs[corner]) not in libs:
        problems.append(f"Liberty: flow read {libs}, spec {corner}: {B.kit_liberty(corner).name} "
                        f"and {views.libs[corner]}")
    sdcs = stage_sdcs(run)
    if "6_final.sdc" not in [p.name for p in sdcs]:
        problems.append("SDC: the flow wrote no 6_final.sdc")
    problems += [f"{p.name}: {d}" for p in sdcs for d in sdc_drift(p.read_text(), b)]
    if not derates_wanted(b):
        for log in sorted(run.logs.glob("*.log")):
            if "derate" in log.read_text():
                problems.append(f"derates: {log.name} mentions a derate, spec {b['derates']}")
    return problems


def sta_drift(timing: list, views, block: dict | None = None) -> list:
    """Mismatches between each sign-off corner's STA log and the spec: the corner's RC rules, the
    corner's kit Liberty and ours, the clock period, and the SDC the STA held (as it wrote it back)."""
    from . import config as B
    from ..views import liberty
    b = _block(block)
    problems = []
    for t in timing:
        log = Path(t.log).read_text()
        rules = re.findall(r"Reading extraction model file (\S+)", log)
        if rules != [str(B.rc_rules(t.corner))]:
            problems.append(f"STA {t.corner}: RC rules {rules}, spec {B.rc_rules(t.corner).name}")
        libs = sorted(re.findall(rf"^{MARK} lib (\S+)", log, re.M))
        ours = Path(views.libs[t.corner])
        if libs != sorted([str(B.kit_liberty(t.corner)), str(ours)]) or \
                ours.name != liberty.view_path(t.corner).name:
            problems.append(f"STA {t.corner}: Liberty {libs}, spec {B.kit_liberty(t.corner).name} "
                            f"and {liberty.view_path(t.corner).name}")
        period = re.findall(rf"^{MARK} period (\S+)", log, re.M)
        if len(period) != 1 or off(period[0], b["sdc"]["clock_period"], b):
            problems.append(f"STA {t.corner}: clock period {period}, spec {b['sdc']['clock_period']}")
        held = re.findall(rf"^{MARK} sdc (\S+)", log, re.M)
        if len(held) != 1 or not Path(held[0]).is_file():
            problems.append(f"STA {t.corner}: no SDC written back ({held})")
        else:
            problems += [f"STA {t.corner}: {d}" for d in sdc_drift(Path(held[0]).read_text(), b)]
    return problems
