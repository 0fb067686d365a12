"""One ngspice batch run in a run folder, with its CPU time."""

import os
import resource
import subprocess


def run_deck(folder, tag, error):
    """Run tag.sp in folder with ngspice -b, its output in tag.log.

    Returns ngspice's exit status, the log's text and the CPU seconds that the run took. Raises error
    when ngspice cannot be started. What in the log voids the run is the caller's to judge."""
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with open(folder / f"{tag}.log", "w") as log:
            status = subprocess.run(["ngspice", "-b", f"{tag}.sp"], cwd=folder, env=environment, stdout=log,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    except OSError as problem:
        raise error(f"{tag}: cannot run ngspice: {problem}") from problem
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return status, (folder / f"{tag}.log").read_text(errors="replace"), cpu
