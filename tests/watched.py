"""A tool run from a test in a session of its own, so that a hung run is killed with anything it started."""

import os
import signal
import subprocess


def run_watched(argv, cwd, seconds, env=None):
    """(return code, stdout, stderr) of the run, or None when it ran seconds without ending and was killed.

    seconds is a failure detector for a hung tool, not a limit on any computation.
    """
    process = subprocess.Popen(argv, cwd=cwd, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               start_new_session=True)
    try:
        stdout, stderr = process.communicate(timeout=seconds)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        return None
    return process.returncode, stdout, stderr
