import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")


class SpiceError(RuntimeError):
    pass


def expand_includes(path):
    """bench include files with $ROOT resolved, inlined"""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", line, re.IGNORECASE)
        if match:
            lines.append(expand_includes(ROOT / match.group(1)))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def deck(title, includes=(), lines=(), body=None):
    """title line, include lines, typed-out lines, then a body file with its own includes inlined"""
    text = [title] + [f".include {path}" for path in includes] + list(lines)
    if body is not None:
        text.append(expand_includes(body))
    return "\n".join(text + [".end", ""])


def spiceinit():
    osdi = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise SpiceError(f"missing kit model {osdi / name}")
        lines.append(f"osdi {osdi / name}")
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    (Path(folder) / ".spiceinit").write_text(spiceinit())


def run(folder, name, text):
    """one deck in batch mode beside its log and the shared .spiceinit; the output, or an error on a
    non-zero exit"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    # line-buffered, so that the solver's notes stay in order with the printed values
    command = ["ngspice", "-b", f"{name}.sp"]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL", "-eL"] + command
    start = time.monotonic()
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    print(f"# {name}: {time.monotonic() - start:.1f} s", file=sys.stderr)
    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exit {result.returncode}, see {log}")
    return result.stdout
