import os
import subprocess
import time
from pathlib import Path

RCFILE = "sky130A/libs.tech/magic/sky130A.magicrc"

# Magic reports these without a Tcl error, and goes on
ERRORS = ("layout error", "Unrecognized layer", "Unknown layer", "couldn't be read", "Cannot open", "Can't write")


class LayoutError(Exception):
    pass


def run(cell, script):
    """Write build/layout/CELL.tcl and run Magic on it. Returns the wall time in seconds."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise LayoutError("PDK_ROOT is not set")
    rcfile = Path(pdk) / RCFILE
    if not rcfile.is_file():
        raise LayoutError(f"no Magic startup file at {rcfile}")
    for folder in ("build/layout", "build/mag", "build/gds", "build/lef"):
        Path(folder).mkdir(parents=True, exist_ok=True)
    outputs = [Path(f"build/mag/{cell}.mag"), Path(f"build/gds/{cell}.gds"), Path(f"build/lef/{cell}.lef")]
    for path in outputs:
        path.unlink(missing_ok=True)
    tcl = Path(f"build/layout/{cell}.tcl")
    tcl.write_text(script)
    log = Path(f"build/layout/{cell}.log")

    start = time.monotonic()
    with open(log, "w") as stream:
        try:
            result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(tcl.resolve())],
                                    stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT, timeout=600)
        except subprocess.TimeoutExpired as error:
            raise LayoutError(f"{cell}: Magic ran past {error.timeout} s, see {log}") from error
    seconds = time.monotonic() - start

    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if any(error in line for error in ERRORS)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise LayoutError(f"{cell}: Magic failed ({detail}), see {log}")
    missing = [str(path) for path in outputs if not path.is_file()]
    if missing:
        raise LayoutError(f"{cell}: Magic left no {', '.join(missing)}, see {log}")
    return seconds
