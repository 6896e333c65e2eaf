"""Batch runs of Magic with the kit's startup file."""

import os
import shutil
import subprocess
from pathlib import Path

from dacrel.geometry import tech

SCRIPTS = Path(__file__).resolve().parent


class MagicError(RuntimeError):
    pass


def run_magic(script, run_dir, layouts):
    """Run one Tcl script in run_dir on the given layouts and return its output."""
    executable = shutil.which("magic")
    if executable is None:
        raise MagicError("magic is not on PATH")
    try:
        rcfile = tech.magicrc_path()
    except tech.TechError as error:
        raise MagicError(str(error)) from None

    environment = dict(os.environ)
    environment["DACREL_LAYOUTS"] = "\n".join(layout.draw_entry() for layout in layouts)
    command = [executable, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(Path(script).resolve())]
    result = subprocess.run(command, cwd=run_dir, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)

    log = Path(run_dir) / f"{Path(script).stem}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        last = (result.stderr.strip() or result.stdout.strip()).splitlines()[-5:]
        raise MagicError(f"magic exited with {result.returncode} running {Path(script).name} "
                         f"in {run_dir} (log {log}): " + " | ".join(last))
    return result.stdout


def clear(run_dir, layouts, suffixes):
    """Create run_dir and remove what an earlier run left there for these layouts."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for layout in layouts:
        for suffix in suffixes:
            (run_dir / f"{layout.name}{suffix}").unlink(missing_ok=True)
    return run_dir
