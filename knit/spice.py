"""ngspice in batch mode on the IHP SG13G2 kit, one thread, with a .spiceinit of its own beside the deck."""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"


def kit_root() -> Path:
    """The kit's folder under $PDK_ROOT; a missing kit is an error, never a silent default."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set: the IHP SG13G2 kit cannot be found")
    root = Path(pdk_root) / KIT
    if not (root / "libs.tech" / "ngspice" / "models").is_dir():
        raise RuntimeError(f"no {KIT} ngspice models under {root}")
    return root


def models_dir() -> Path:
    return kit_root() / "libs.tech" / "ngspice" / "models"


def spiceinit_text() -> str:
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["* written by knit/spice.py: the kit's OSDI models, one thread"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = osdi / name
        if not path.is_file():
            raise RuntimeError(f"kit model {path} is missing")
        lines.append(f"osdi '{path}'")
    lines.append("set num_threads=1")
    return "\n".join(lines) + "\n"


def run(deck: str, folder: Path, name: str = "run", timeout: int = 900) -> str:
    """Write DECK to FOLDER/NAME.sp, run ngspice -b there, return its log.

    A non-zero exit, a time-out or an ngspice error line raises: a run that failed never
    yields numbers."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    (folder / f"{name}.sp").write_text(deck)
    proc = subprocess.run(
        ["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
        timeout=timeout,
    )
    log = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(log)
    if proc.returncode != 0:
        raise RuntimeError(f"ngspice exited {proc.returncode} on {folder / name}.sp:\n{log[-2000:]}")
    bad = [ln for ln in log.splitlines() if re.search(r"^\s*(Error|ERROR)\b|doAnalyses: TRAN:  Timestep too small|simulation\(s\) aborted", ln)]
    if bad:
        raise RuntimeError(f"ngspice reported errors on {folder / name}.sp: {bad[:5]}")
    return log
