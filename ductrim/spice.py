# ----------------------------------------------------------------------------
# spice.py: ngspice runs at the project's corners
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
LIMITS    = ROOT / "signoff" / "ductrim.limits.toml"
CROSSINGS = ROOT / "benches" / "crossings.toml"
MODELS    = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
OSDI      = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi"


class SimulationError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# corners
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str = "typ"
    cap:     str = "typ"
    hbt:     str = "typ"


def corners(path=LIMITS):
    """The corners of a configuration file, by name; the locked ones unless told."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: Corner(**entry) for entry in table["corner"]}


def header(corner, seed=None):
    """Model sections, seed, temperature and supply of one run; a seed draws mismatch."""
    tail = "_mismatch" if seed is not None else ""
    lines = [
        f"* {corner.name}" + (f" sample {seed}" if seed is not None else ""),
        f".lib {MODELS}/cornerMOSlv.lib mos_{corner.process}{tail}",
        f".lib {MODELS}/cornerMOShv.lib mos_{corner.process}{tail}",
        f".lib {MODELS}/cornerRES.lib res_{corner.res}{tail}",
        f".lib {MODELS}/cornerCAP.lib cap_{corner.cap}{tail}",
        f".lib {MODELS}/cornerHBT.lib hbt_{corner.hbt}{tail}",
        f".lib {MODELS}/cornerDIO.lib dio_{corner.process}",
        f".option seed={seed or 1}",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd}",
    ]
    return os.path.expandvars("\n".join(lines)) + "\n"


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------
_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
_ERROR  = re.compile(r"^\s*(Error|ERROR|Fatal|error:)|Timestep too small|simulation\(s\) aborted|"
                     r"Unable to open input file|no such command|Undefined parameter")


def spiceinit(folder):
    pdk = os.path.expandvars(OSDI)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(Path(pdk).glob("*.osdi"))]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name="run", minutes=20):
    """Run one deck in its folder and return the log; any error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ)
    if "SIGNOFF_DIR" not in environment:
        spiceinit(folder)
        environment["SPICE_USERINIT_DIR"] = str(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path}: no result after {minutes} minutes") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if _ERROR.search(line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{path}: " + ("; ".join(bad[:3]) or f"ngspice exit {done.returncode}"))
    return log


def figures(log):
    """The 'name = number' lines of a log."""
    found = {}
    for line in log.splitlines():
        match = _FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found
