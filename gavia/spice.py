"""Runs the project's decks in ngspice at one corner, outside sign-off, for the block fits."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGURATION = ROOT / "signoff" / "gavia.toml"


class SpiceError(RuntimeError):
    pass


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    folder = Path(root, "ihp-sg13g2", "libs.tech", "ngspice")
    if not folder.is_dir():
        raise SpiceError(f"{folder} does not exist")
    return folder


def leaves():
    """The leaf cells that sign-off simulates, as its configuration lists them."""
    return tomllib.loads(CONFIGURATION.read_text())["library"]["cells"]


def corner_setting(name):
    """A corner of the locked limits, with the passives typical where it names none."""
    limits = ROOT / tomllib.loads(CONFIGURATION.read_text())["include"]
    for corner in tomllib.loads(limits.read_text())["corner"]:
        if corner["name"] == name:
            return {"res": "typ", "cap": "typ", "params": {}} | corner
    raise SpiceError(f"{limits} has no corner {name}")


def header(corner):
    setting = corner_setting(corner)
    models = kit_models() / "models"
    parameters = " ".join(f"{key}={value}" for key, value in {"vdd": setting["vdd"], **setting["params"]}.items())
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{setting['process']}",
        f".lib {models}/cornerRES.lib res_{setting['res']}",
        f".lib {models}/cornerCAP.lib cap_{setting['cap']}",
        f".temp {setting['temp']}",
        f".param {parameters}",
        ".option reltol=1e-4 method=gear",
    ]
    return "\n".join(lines)


def spiceinit(folder):
    osdi = sorted((kit_models() / "osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set xtrtol=7", *(f"osdi {path}" for path in osdi)]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def body(deck, drop=()):
    """The deck without its title and .end, with the project's own includes read in."""
    deck = Path(deck)
    lines = deck.read_text().split("\n")[1:]
    return expand("\n".join(line for line in lines if line.strip().lower() != ".end"), deck.parent, drop=drop)


def expand(text, folder, seen=(), drop=()):
    """Reads the deck's includes in, leaving out those of the cells in drop, which come from elsewhere, and
    names the kit's own files through $PDK_ROOT."""
    text = re.sub(r"\$ROOT\b", str(ROOT), text)
    if "$PDK_ROOT" in text:
        text = text.replace("$PDK_ROOT", str(kit_models().parents[2]))

    def include(match):
        path = (folder / match[2]).resolve()
        if path in seen or (path.parent == ROOT / "circuit" and path.stem in drop):
            return ""
        return expand(path.read_text(), path.parent, (*seen, path), drop)

    return re.sub(r"(?im)^(\.include\s+)(\S+)\s*$", include, text)


def compose(deck, corner, parameters=None):
    cells = "\n".join(f".include {ROOT / 'circuit' / (leaf + '.spice')}" for leaf in leaves())
    overrides = "\n".join(f".param {name}={value}" for name, value in (parameters or {}).items())
    return f"* {Path(deck).stem} at {corner}\n{header(corner)}\n{cells}\n{body(deck, leaves())}\n{overrides}\n.end\n"


def compose_signoff(deck, parameters=None):
    """A deck for a command bench: sign-off's header and cells for this corner, then the deck."""
    names = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value or not Path(value).is_file():
            raise SpiceError(f"{name} does not name a file; run this through a command bench of sign-off")
        names[name] = Path(value).resolve()
    overrides = "\n".join(f".param {name}={value}" for name, value in (parameters or {}).items())
    return (f"* {Path(deck).stem} at {os.environ.get('SIGNOFF_CORNER', '?')}\n{names['SIGNOFF_HEADER'].read_text()}\n"
            f".include {names['SIGNOFF_NETLIST']}\n{body(deck, leaves())}\n{overrides}\n.end\n")


def local_models(text, folder):
    """Icarus finds no compiled logic through an absolute sim_args path, so link it beside the deck."""

    def link(match):
        target = Path(match[2])
        place = folder / target.name
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        return f"{match[1]}{target.name}"

    return re.sub(r'(?im)^(\.model(?=.*ivlng).*sim_args\s*=\s*\[\s*")(/[^"]+)', link, text)


def start(deck, corner, folder, name, parameters=None):
    """Starts ngspice on the deck; corner None takes the corner, header and cells of the sign-off run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if corner is None:
        text = compose_signoff(deck, parameters)
    else:
        spiceinit(folder)
        text = compose(deck, corner, parameters)
    return launch(text, folder, name)


def launch(text, folder, name):
    """Starts ngspice on a composed deck, written to the folder under the name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(local_models(text, folder))
    log = open(folder / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT), folder / f"{name}.log"


def finish(process, log):
    """Waits for ngspice without a time limit of its own; every deck ends at its stop time."""
    code = process.wait()
    text = Path(log).read_text(errors="replace")
    problems = [line for line in text.split("\n") if re.match(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted", line)]
    if code != 0 or problems:
        raise SpiceError(f"{log}: ngspice failed: {(problems or [f'exit code {code}'])[0].strip()}")
    return text
