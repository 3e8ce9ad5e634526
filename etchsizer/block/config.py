"""What the demonstration block is built from: spec lookups (flow corner, corner <-> RC rules,
kit Liberty), our library's views, and the SDC and ORFS config written from spec.yaml `block`."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .. import spec as S
from .errors import BlockError

REPO = S.REPO
SOURCE = REPO / "block"                 # Verilog, config.mk and SDC templates
VIEWS = REPO / S.spec()["views"]["dir"]      # committed LEF and Liberty
BUILD = S.build_dir() / "block"


# --------------------------------------------------------------------------- spec lookups
def block_spec() -> dict:
    return S.spec()["block"]


def flow_corner() -> dict:
    """The spec corner the flow itself is timed at (the platform's own Liberty corner)."""
    return S.corner(block_spec()["flow_corner"])


def rc_rules(corner_name: str) -> Path:
    """The kit's OpenRCX rules file paired with a corner in the spec (its `rc`: nom, min or max)."""
    return Path(S.kit()["rc_rules"].format(rc=S.corner(corner_name)["rc"]))


def kit_liberty(corner_name: str) -> Path:
    k = S.kit()
    return k["kit_liberty_dir"] / f"{S.corner(corner_name)['kit_liberty']}.lib"


# --------------------------------------------------------------------------- our views
@dataclass
class Views:
    """Paths of our library's views that the flow and the sign-off read."""
    lef: Path
    libs: dict                    # corner name -> Liberty path
    gds: Path

    def check(self) -> "Views":
        missing = [p for p in (self.lef, self.gds, *self.libs.values()) if not Path(p).is_file()]
        if missing:
            raise BlockError(f"missing views {[str(p) for p in missing]} (run `make lib` first)")
        return self


def our_liberty(corner_name: str, views_dir: Path = VIEWS) -> Path:
    """Our Liberty file of a corner (named as etchsizer.views.liberty writes it) in `views_dir`."""
    from ..views import liberty
    return Path(views_dir) / liberty.view_path(corner_name).name


def our_lef(views_dir: Path = VIEWS) -> Path:
    from ..views import lef
    return Path(views_dir) / lef.view_path().name


def default_views(out: Path = BUILD, views_dir: Path = VIEWS) -> Views:
    """LEF and Liberty from views/ (committed), the library GDS drawn from source into OUT."""
    from .. import cells
    from ..layout import stick as layout
    lib = S.spec()["library"]["name"]
    gds = layout.write_library(cells.all_cells(), Path(out).resolve() / "inputs" / f"{lib}.gds")
    views_dir = Path(views_dir).resolve()
    return Views(lef=our_lef(views_dir),
                 libs={c: our_liberty(c, views_dir) for c in S.spec()["corners"]}, gds=gds)


# --------------------------------------------------------------------------- inputs
def _fill(template: Path, fields: dict) -> str:
    text = template.read_text()
    for key, val in fields.items():
        text = text.replace(f"@{key}@", str(val))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BlockError(f"{template.name}: fields not filled: {sorted(set(left))}")
    return text


def derate_lines(derates) -> str:
    """SDC lines for the spec's derates: 'none' writes none; {early: x, late: y} writes both."""
    if derates in (None, "none"):
        return "# derates: none"
    return "\n".join(f"set_timing_derate -{kind} {value}" for kind, value in derates.items())


def sdc_text() -> str:
    b = block_spec()
    sdc, lim = b["sdc"], b["limits"]
    return _fill(SOURCE / "constraint.sdc.in", {
        "DESIGN": b["design"], "CLOCK": sdc["clock_port"], "PERIOD": sdc["clock_period"],
        "INPUT_DELAY": sdc["input_delay"], "OUTPUT_DELAY": sdc["output_delay"],
        "MAX_TIME_BORROW": sdc["max_time_borrow"],
        "MAX_TRANSITION": lim["max_transition"], "MAX_CAPACITANCE": lim["max_capacitance"],
        "MAX_FANOUT": lim["max_fanout"], "DERATES": derate_lines(b["derates"])})


def config_text(views: Views, sdc: Path) -> str:
    b = block_spec()
    return _fill(SOURCE / "config.mk.in", {
        "DESIGN": b["design"], "PLATFORM": b["platform"],
        "VERILOG": SOURCE / f"{b['design']}.v", "SDC": sdc,
        "LEFS": views.lef, "LIBS": views.libs[flow_corner()["name"]], "GDS": views.gds,
        "CORE_UTILIZATION": b["core_utilization"], "PLACE_DENSITY": b["place_density"]})


def write_inputs(views: Views, out: Path) -> tuple[Path, Path]:
    inputs = Path(out) / "inputs"
    inputs.mkdir(parents=True, exist_ok=True)
    sdc = inputs / "constraint.sdc"
    sdc.write_text(sdc_text())
    config = inputs / "config.mk"
    config.write_text(config_text(views, sdc))
    return config, sdc
