"""Block simulations of the model, run in ngspice through signoff's header and netlist."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))
from measure import RecordError, read_records  # noqa: E402

DECKS = ROOT / "model" / "decks"
STAGE_CORE = ROOT / "circuits" / "stage_core.spice"
CMFB = ROOT / "circuits" / "sc_cmfb.spice"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
SIZED_CAPACITORS = {
    STAGE_CORE: ("cs_p", "cf_p", "os_p", "cs_n", "cf_n", "os_n"),
    CMFB: ("inject_p", "inject_n"),
}


class SimulationError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: the model runs inside a signoff command bench")
    return value


def capacitor_sizes(files=None):
    """w and l of the stage's sampling, feedback, auto-zero and injection capacitors, as deck parameters."""
    sizes = {}
    for path, names in (files or SIZED_CAPACITORS).items():
        for line in Path(path).read_text().splitlines():
            fields = line.split()
            if not fields or not fields[0].lower().startswith("x"):
                continue
            name = fields[0][1:].lower()
            if name not in names:
                continue
            if "cap_cmim" not in fields:
                raise SimulationError(f"{fields[0]} in {path} is not a cap_cmim")
            values = dict(field.split("=", 1) for field in fields if "=" in field)
            for key in ("w", "l"):
                if key not in values:
                    raise SimulationError(f"{fields[0]} in {path} has no {key}")
                sizes[f"{name}_{key}"] = values[key]
        missing = [name for name in names if f"{name}_w" not in sizes]
        if missing:
            raise SimulationError(f"{path} lacks the capacitors {', '.join(missing)}")
    return sizes


def forced_core(path=STAGE_CORE):
    """stage_core with its decisions QH and QBL as leading ports, driven by the bench.

    The comparators stay, with the same input load and kick, and their decision outputs go
    to nets of their own (QH_FREE, QBL_FREE).
    """
    text = Path(path).read_text()
    header = re.compile(r"^\.subckt\s+stage_core\b", re.M | re.I)
    footer = re.compile(r"^\.ends\s+stage_core\b", re.M | re.I)
    if len(header.findall(text)) != 1 or len(footer.findall(text)) != 1:
        raise SimulationError(f"{path} has no single stage_core subcircuit")
    text = footer.sub(".ends stage_core_forced", header.sub(".subckt stage_core_forced QH QBL", text))
    lines = text.splitlines()
    for instance, index, net in (("xcmp_high", 10, "QH"), ("xcmp_low", 11, "QBL")):
        found = [number for number, line in enumerate(lines) if line.lower().split()[:1] == [instance]]
        if len(found) != 1:
            raise SimulationError(f"{path} has {len(found)} instances {instance}, one expected")
        fields = lines[found[0]].split()
        if len(fields) < 15 or fields[-1].lower() != "strongarm" or fields[index] != net:
            raise SimulationError(f"{fields[0]} in {path} does not drive {net} as a strongarm output")
        fields[index] = net + "_FREE"
        lines[found[0]] = " ".join(fields)
    return "\n".join(lines) + "\n"


def defined_subcircuits(text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def kit_cells(names, library):
    """Subcircuit text of the named standard cells from the kit's netlist."""
    text = Path(library).read_text()
    blocks = []
    for name in sorted(names):
        match = re.search(rf"^\.subckt\s+{re.escape(name)}\b.*?^\.ends.*?$", text, re.M | re.S | re.I)
        if not match:
            raise SimulationError(f"standard cell {name} is not in {library}")
        blocks.append(match.group(0))
    return "\n\n".join(blocks) + "\n"


def included_text(deck_text):
    """The deck and the project files it includes, for the cell names they use."""
    texts = [deck_text]
    for path in re.findall(r"^\s*\.include\s+(\S+)", deck_text, re.M | re.I):
        candidate = ROOT / path
        if candidate.is_file():
            texts.append(candidate.read_text())
    return "\n".join(texts)


def run(deck, name, parameters=None):
    """Run model/decks/DECK in its own folder under $SIGNOFF_DIR and return its output lines."""
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    folder = Path(environment("SIGNOFF_DIR")) / name
    folder.mkdir(parents=True, exist_ok=True)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

    source = (DECKS / deck).read_text()
    title, _, body = source.partition("\n")
    if not title.strip() or title.startswith("."):
        raise SimulationError(f"{deck} has no title line")

    # standard cells that the deck uses and the netlist lacks
    have = defined_subcircuits(netlist.read_text())
    used = {cell.lower() for cell in re.findall(r"\bsg13g2_\w+", included_text(source) + STAGE_CORE.read_text())}
    used = {cell for cell in used if not cell.startswith(("sg13g2_lv", "sg13g2_hv"))}
    missing = used - have
    library = pdk / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    (folder / "kit_cells.spice").write_text(kit_cells(missing, library) if missing else "\n")

    if "stage_core_forced" in body:
        (folder / "stage_core_forced.spice").write_text(forced_core())
    lines = [title, f".include {header}", f".include {netlist}", ".include kit_cells.spice"]
    for key, value in (parameters or {}).items():
        lines.append(f".param {key}={value}")
    (folder / "run.sp").write_text("\n".join(lines) + "\n" + body)

    osdi = "\n".join(f"osdi {pdk / 'libs.tech' / 'ngspice' / 'osdi' / model}" for model in OSDI)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"{osdi}\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")

    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {deck}; see {folder / 'run.log'}")
    output = (result.stdout + result.stderr).splitlines()
    for line in output:
        lowered = line.lower()
        failed_measure = "meas" in lowered and "fail" in lowered
        if lowered.startswith("error") or failed_measure or "aborted" in lowered or "timestep too small" in lowered:
            raise SimulationError(f"{deck}: {line.strip()}; see {folder / 'run.log'}")
    return output


def records(lines, tag, minimum=1):
    """key=value records printed as `TAG: ...`; a garbled, missing or non-finite field fails."""
    try:
        found = read_records(lines, tag)
    except RecordError as problem:
        raise SimulationError(str(problem)) from None
    if len(found) < minimum:
        raise SimulationError(f"{len(found)} '{tag}:' records, at least {minimum} needed")
    return found
