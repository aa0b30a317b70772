"""ngspice runs of command benches: decks from templates, run folders, printed figures."""

import os
import re
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
OSDI = ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]
STDCELL = "libs.ref/sg13g2_stdcell"
STDCELL_SPICE = f"{STDCELL}/spice/sg13g2_stdcell.spice"

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
VDIG = re.compile(r"^\.param\s+vdig\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


class BenchError(Exception):
    pass


def required(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def header_vdig(header):
    match = VDIG.search(Path(header).read_text())
    if not match:
        raise BenchError(f"{header} sets no vdig")
    return float(match.group(1))


def spiceinit(kit):
    """Start-up file of a run folder: one thread, and the kit's compiled models."""
    osdi = [kit / "libs.tech/ngspice/osdi" / f"{name}.osdi" for name in OSDI]
    for path in osdi:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n" + "".join(f"osdi {path}\n" for path in osdi)


def inline(path, root):
    """Deck text with every $ROOT include pulled in, so ngspice can run it from the run folder."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match and match.group(1).startswith("$ROOT/"):
            lines.append(inline(root / match.group(1)[len("$ROOT/"):], root))
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines)


def deck(template, includes, root, params=None):
    """Title line of the template, then the corner and cell includes, then its body.

    Each entry of params replaces the template's own `.param NAME = VALUE` line, which must
    stand there exactly once.
    """
    title, _, body = inline(template, root).partition("\n")
    for name, value in (params or {}).items():
        pattern = re.compile(rf"^\.param\s+{name}\s*=\s*\S+\s*$", re.MULTILINE | re.IGNORECASE)
        body, count = pattern.subn(f".param {name} = {value}", body)
        if count != 1:
            raise BenchError(f"{template} sets .param {name} {count} times, expected once")
    head = [title] + [f".include {path}" for path in includes]
    return "\n".join(head) + "\n" + body + "\n"


def start_ngspice(folder, files):
    """Write a run folder (deck run.sp and its files) and start ngspice in it."""
    folder.mkdir(exist_ok=True)
    for name, text in files.items():
        (folder / name).write_text(text)
    log = open(folder / "run.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return folder.name, folder, process, log


def finish_ngspice(name, folder, process, log):
    process.wait()
    log.close()
    log_path = folder / "run.log"
    log_text = log_path.read_text()
    if process.returncode != 0:
        raise BenchError(f"ngspice exited with {process.returncode} on {name}, see {log_path}")
    for line in log_text.splitlines():
        if line.startswith("Error") or "failed!" in line or "aborted" in line:
            raise BenchError(f"{name}: {line.strip()} (see {log_path})")
    figures = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    return figures


def run_all(folders):
    """Runs every folder's deck side by side, one ngspice thread each; figures by folder name."""
    runs = [start_ngspice(folder, files) for folder, files in folders.items()]
    results, errors = {}, []
    for run in runs:
        try:
            results[run[0]] = finish_ngspice(*run)
        except BenchError as error:
            errors.append(str(error))
    if errors:
        raise BenchError("; ".join(errors))
    return results


def take(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{source} printed no {', '.join(missing)}")
    return [figures[name] for name in names]
