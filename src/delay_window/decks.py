"""Deck runner"""

import math
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")

# .meas prints its own figures with these remarks after the value
MEAS_REMARKS = re.compile(r"^(\s+(at|targ|trig|from|to)=\s*\S+)*\s*$")

ENVIRONMENT = jinja2.Environment(
    loader=jinja2.FileSystemLoader(TEMPLATES),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    keep_trailing_newline=True,
)


class DeckError(Exception):
    pass


@dataclass
class Run:
    deck: Path
    stdout: str
    returncode: int
    figures: dict = field(default_factory=dict)


def corners(root):
    path = Path(root) / "signoff" / "pd.limits.toml"
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DeckError(f"no corner file at {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise DeckError(f"cannot read {path}: {error}") from None

    found = {}
    for corner in data.get("corner", []):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
        if missing:
            raise DeckError(f"a corner in {path} has no {', '.join(missing)}")
        found[corner["name"]] = dict(corner, params=dict(corner.get("params", {})))
    if not found:
        raise DeckError(f"{path} holds no [[corner]] table")
    return found


def spice_number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DeckError(f"{name} = {value!r} is not a number")
    return f"{value:.12g}"


def header(corner, kit, includes=()):
    name = corner["name"]
    lines = [
        f'.lib "{kit.models_lib()}" {corner["process"]}',
        f".temp {spice_number(name + ' temp', corner['temp'])}",
        f".param vdd={spice_number(name + ' vdd', corner['vdd'])}",
    ]
    params = corner.get("params", {})
    if params:
        lines.append(".param " + " ".join(f"{key}={spice_number(f'{name} {key}', value)}"
                                          for key, value in params.items()))
    for path in includes:
        path = Path(path).resolve()
        if not path.is_file():
            raise DeckError(f"no netlist at {path}")
        lines.append(f'.include "{path}"')
    return "\n".join(lines) + "\n"


def write_deck(folder, deck_text, header_text, name=None):
    if not deck_text.strip():
        raise DeckError("the deck is empty")
    title, _, rest = deck_text.partition("\n")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / (name or "deck.sp")
    path.write_text(title + "\n" + header_text.rstrip("\n") + "\n" + rest)
    return path


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        words = value.split(maxsplit=1)
        remarks = " " + words[1] if len(words) > 1 else ""
        try:
            figure = float(words[0]) if words and MEAS_REMARKS.match(remarks) else None
        except ValueError:
            figure = None
        if figure is None:
            raise DeckError(f"cannot read figure {name} = {value.strip()!r}")
        if not math.isfinite(figure):
            raise DeckError(f"figure {name} is not a finite number: {value.strip()!r}")
        found[name] = figure
    return found


def simulate(deck, ngspice):
    folder = deck.parent
    log = folder / "run.log"

    # one ngspice thread a run, set before the deck is read
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    print(f"running {deck}")
    done = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise DeckError(f"ngspice exited {done.returncode} on {deck}; see {log}")

    try:
        values = figures(done.stdout)
    except DeckError as error:
        raise DeckError(f"{deck}: {error}; see {log}") from None
    return Run(deck, done.stdout, done.returncode, values)


def run(decks, workers=1):
    decks = [Path(deck).resolve() for deck in decks]
    folders = [deck.parent for deck in decks]
    shared = sorted({str(folder) for folder in folders if folders.count(folder) > 1})
    if shared:
        raise DeckError(f"each deck needs its own folder for its run.log: {', '.join(shared)}")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise DeckError(f"ngspice is not on the PATH, so {len(decks)} deck(s) cannot run")
    if not decks:
        return []

    # stop the queued decks at the first failure
    pool = ThreadPoolExecutor(max(1, min(workers, len(decks))))
    try:
        jobs = [pool.submit(simulate, deck, ngspice) for deck in decks]
        return [job.result() for job in jobs]
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def render(template, **context):
    return ENVIRONMENT.get_template(template).render(**context)
