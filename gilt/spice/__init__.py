"""Batch ngspice runs, one folder and one thread each, with the kit's .spiceinit beside every deck."""

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"

# Lines of an ngspice log that void a run even when it exits with 0
FATAL = re.compile(
    r"^(?!.*\bwarning\b).*("
    r"\berror\b|could not find a valid modelname|no convergence|singular matrix|"
    r"timestep too small|unknown subckt|unable to find definition|iteration limit reached|"
    r"fatal|aborted|cannot open)",
    re.IGNORECASE,
)


class SpiceError(RuntimeError):
    """An ngspice run that failed, with the deck and log that show why."""

    def __init__(self, message, deck=None, log=None):
        where = []
        if deck:
            where.append(f"deck {deck}")
        if log:
            where.append(f"log {log}")
        super().__init__(message + (f" ({', '.join(where)})" if where else ""))
        self.deck = deck
        self.log = log


PRINTED = re.compile(r"^(\S+) = (\S+)$")


def printed(log, deck=None):
    """Values that ngspice printed as `name = value`; a missing log or a printed value that is not a finite
    number fails."""
    path = Path(log)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise SpiceError("the log is missing: the run left no log", deck, path) from None
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SpiceError(f"cannot read '{line.strip()}'", deck, path)
        values[match.group(1)] = value
    return values


def stopped(error):
    """Whether a failed run stopped on a time step, which a run with shunt capacitance may pass."""
    return error.log is not None and Path(error.log).is_file() and \
        "Timestep too small" in Path(error.log).read_text(errors="replace")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    spiceinit = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SpiceError(f"the kit's .spiceinit is missing at {spiceinit}")
    return Path(root)


def workers():
    """Parallel ngspice runs: one per core, each single-threaded."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


@dataclass
class Job:
    folder: Path
    deck: str                  # the deck's text
    outputs: tuple = ()        # files the run must leave, relative to the folder
    name: str = "run.sp"


def run(job, binary="ngspice"):
    """Run one deck in its own folder and return the folder; raise SpiceError on any failure."""
    folder = Path(job.folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck = folder / job.name
    log = folder / (deck.stem + ".log")
    deck.write_text(job.deck)
    if "set num_threads=1" not in job.deck:
        raise SpiceError("the deck does not hold ngspice to one thread (set num_threads=1)", deck)
    shutil.copy(pdk_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1", PDK_ROOT=str(pdk_root()))
    if shutil.which(binary) is None:
        raise SpiceError(f"{binary} is not on PATH", deck)
    with open(log, "w") as stream:
        status = subprocess.run([binary, "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, env=environment).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise SpiceError(f"ngspice exited with {status}", deck, log)
    for line in text.splitlines():
        if FATAL.search(line):
            raise SpiceError(f"ngspice reported '{line.strip()}'", deck, log)
    for output in job.outputs:
        path = folder / output
        if not path.is_file() or path.stat().st_size == 0:
            raise SpiceError(f"the run left no {output}", deck, log)
    return folder


def run_many(jobs, parallel=None):
    """Run jobs on a pool of workers; the first failure is raised once all have ended."""
    jobs = list(jobs)
    with ThreadPoolExecutor(max_workers=parallel or workers()) as pool:
        futures = [pool.submit(run, job) for job in jobs]
        errors = [future.exception() for future in futures]
    failed = [error for error in errors if error is not None]
    if failed:
        raise failed[0]
    return [Path(job.folder) for job in jobs]


def read_raw(path):
    """Every plot of an ngspice raw file (binary or ASCII) as a dict of numpy arrays."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise SpiceError(f"raw file {path} is missing") from None
    plots, offset = [], 0
    while offset < len(data):
        header, names, complex_values, points, count, mode = {}, [], False, None, None, None
        while True:
            end = data.find(b"\n", offset)
            if end < 0:
                raise SpiceError(f"raw file {path} ends inside a header")
            line = data[offset:end].decode("ascii", errors="replace")
            offset = end + 1
            if line.startswith("Flags:"):
                complex_values = "complex" in line
            elif line.startswith("No. Variables:"):
                count = int(line.split(":")[1])
            elif line.startswith("No. Points:"):
                points = int(line.split(":")[1])
            elif line.startswith("Plotname:"):
                header["plot"] = line.split(":", 1)[1].strip()
            elif line.startswith("Variables:"):
                if count is None:
                    raise SpiceError(f"raw file {path} gives no variable count")
                for _ in range(count):
                    end = data.find(b"\n", offset)
                    fields = data[offset:end].decode("ascii").split()
                    offset = end + 1
                    if len(fields) < 3:
                        raise SpiceError(f"raw file {path} has a garbled variable line")
                    names.append(fields[1])
            elif line.startswith("Binary:") or line.startswith("Values:"):
                mode = line[:-1].lower()
                break
        if points is None or not names:
            raise SpiceError(f"raw file {path} has a garbled header")
        width = 2 if complex_values else 1
        if mode == "binary":
            size = points * count * width * 8
            if offset + size > len(data):
                raise SpiceError(f"raw file {path} is truncated: {len(data) - offset} of {size} bytes")
            values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=offset)
            offset += size
        else:
            raise SpiceError(f"raw file {path} is ASCII; write it with filetype=binary")
        values = values.reshape(points, count * width)
        if complex_values:
            values = values[:, 0::2] + 1j * values[:, 1::2]
        plot = {name: values[:, index].copy() for index, name in enumerate(names)}
        plot["_plot"] = header.get("plot", "")
        plots.append(plot)
        while offset < len(data) and data[offset:offset + 1] in (b"\n", b"\r"):
            offset += 1
    if not plots:
        raise SpiceError(f"raw file {path} holds no plot")
    return plots
