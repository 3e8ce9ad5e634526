"""The tests' own ngspice runner for independent decks: shares no code with etchsizer.sim, so a
fault in the product's runner or measures cannot hide in the figures it is checked against."""
import os
import re
import subprocess
from pathlib import Path

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


def run(deck: str, folder, name: str) -> dict:
    """Run a deck in `folder` (one thread); every .meas must give a number. {measure: value}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / f"{name}.log").write_text(proc.stdout + proc.stderr)
    got = {m.group(1).lower(): float(m.group(2))
           for m in re.finditer(r"^(\w+)\s+=\s+([-+\d.eE]+)", proc.stdout, re.M)}
    wanted = [w.lower() for w in re.findall(r"^\.meas \w+ (\w+)", deck, re.M)]
    lost = [w for w in wanted if w not in got]
    assert proc.returncode == 0 and not lost, f"{folder}/{name}.log: exit {proc.returncode}, missing {lost}"
    return got
