import os
import re
import subprocess
import tempfile
from pathlib import Path

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
CORNERS = {
    "tt": {"mos": "tt", "res": "typ", "cap": "typ", "hbt": "typ", "vdd": 3.3, "temp": 27},
    "slow_cold": {"mos": "ss", "res": "wcs", "cap": "wcs", "hbt": "wcs", "vdd": 3.0, "temp": -40},
    "fast_hot": {"mos": "ff", "res": "bcs", "cap": "bcs", "hbt": "bcs", "vdd": 3.6, "temp": 125},
}


class SimulationError(RuntimeError):
    pass


def model_lines(corner="tt"):
    setting = CORNERS[corner]
    return [
        f".lib {MODELS}/cornerMOShv.lib mos_{setting['mos']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{setting['hbt']}",
        f".lib {MODELS}/cornerRES.lib res_{setting['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{setting['cap']}",
    ]


def spiceinit():
    osdi = sorted(Path(MODELS.parent, "osdi").glob("*.osdi"))
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", *[f"osdi {path}" for path in osdi]]) + "\n"


def run(deck, folder=None, name="deck"):
    """Run a deck in batch mode and return its log, raising on any ngspice error."""
    folder = Path(folder or tempfile.mkdtemp(prefix="pudrix_"))
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, PDK="ihp-sg13g2")

    # under signoff the start-up file that it wrote is kept
    if "SIGNOFF_DIR" not in environment:
        (folder / ".spiceinit").write_text(spiceinit())
        environment["SPICE_USERINIT_DIR"] = str(folder)

    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*(Error|error:|Fatal)|Timestep too small|simulation\(s\) aborted|failed!", line)]
    if result.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed in {folder}: {bad[:3] or result.returncode}")
    return log


def values(log, prefix):
    """Rows printed as 'prefix a b c ...' by echo, as lists of floats."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if words and words[0] == prefix:
            rows.append([float(word) for word in words[1:]])
    if not rows:
        raise SimulationError(f"no rows tagged {prefix}")
    return rows
