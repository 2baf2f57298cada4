"""ngspice runs for the bench scripts, at the corner that signoff sets."""

import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    pass


def corner_files():
    """The header (models, temperature, vdd, coil_q) and the cells' netlist that signoff wrote for this run."""
    files = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value or not Path(value).is_file():
            raise SimulationError(f"{name} is not set to a file; run this bench through signoff")
        files.append(Path(value))
    return files


def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SimulationError("SIGNOFF_DIR is not set; run this bench through signoff")
    return Path(folder)


def children_cpu_s():
    """CPU seconds, user and system, of every ngspice run of this process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def vdd():
    return float(os.environ["SIGNOFF_VDD"])


def is_sample():
    """True in a mismatch sample, for which signoff sets SIGNOFF_SEED; the nominal run leaves it empty."""
    return bool(os.environ.get("SIGNOFF_SEED", "").strip())


# ngspice-45 carries on past each of these, often with exit code 0 and a data file. An invalid line or an
# unknown model parameter is dropped with a message ending in "ignored", and an aborted run keeps its rows
FAULTS = ("fatal", "timestep too small", "simulation(s) aborted", "simulation interrupted", "ignored",
          "undefined parameter", "could not find", "parameters for subcircuit type", "formal but")


def is_error(line):
    """True for a line of ngspice's output that voids a run."""
    lowered = line.lower()
    return lowered.lstrip().startswith("error") or any(fault in lowered for fault in FAULTS)


def log_errors(text):
    """The lines of an ngspice log that void its run."""
    return [line.strip() for line in text.splitlines() if is_error(line)]


# KLU in place of ngspice's default sparse solver: the same waveforms to within a few uV on the whole-loop deck,
# in 6 to 15% less CPU time on the loop, sampler and oscillator decks (doc/failures.rst, "Sign-off run time")
SOLVER = "klu"


def options_line(options="", solver=SOLVER):
    """The deck's .options line: the solver, then the run's own options. An empty solver keeps ngspice's own."""
    settings = " ".join(part for part in (solver, options) if part)
    return f".options {settings}" if settings else ""


def save_line(vectors):
    """A save of the written vectors when each is a node voltage or a branch current, else nothing.

    Without it ngspice keeps every node at every step, about a tenth of a whole-loop run's CPU time.
    """
    if vectors and all(re.fullmatch(r"[vi]\([^(),\s]+\)", vector) for vector in vectors):
        return "save " + " ".join(vectors)
    return ""


def deck_text(title, circuit, analysis, vectors, data_file, options="", includes=()):
    header, netlist = corner_files()
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / path}" for path in includes]
    lines += [circuit.strip(), options_line(options), ".control",
              "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", save_line(vectors),
              analysis, f"wrdata {data_file} " + " ".join(vectors), "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run(name, circuit, analysis, vectors, folder=None, options="", includes=()):
    """Run one deck in folder and return its vectors, by the names given, with the scale under 'scale'.

    A missing data file, an ngspice error or a row count of zero raises SimulationError.
    """
    folder = Path(folder or work_folder())
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(name, circuit, analysis, vectors, data.name, options, includes))
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        process = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                 stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    errors = log_errors(log.read_text(errors="replace"))
    if process.returncode != 0 or errors or not data.is_file():
        detail = errors[0] if errors else f"exit code {process.returncode}"
        raise SimulationError(f"ngspice run {name} failed ({detail}); see {log}")
    return read_columns(data, vectors)


def read_columns(path, vectors):
    """wrdata's table with a single scale: a header of names, then the scale and one column a vector."""
    path = Path(path)
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise SimulationError(f"{path} holds no data")
    names = lines[0].split()
    if names[1:] != list(vectors):
        raise SimulationError(f"{path} holds {names[1:]}, not {list(vectors)}")
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} is not a table of numbers: {error}") from None
    if table.shape[1] != len(vectors) + 1:
        raise SimulationError(f"{path} has {table.shape[1]} columns for {len(vectors)} vectors and a scale")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path} holds a value that is not finite")
    # ngspice can write a breakpoint's time twice; the later row is kept
    keep = np.append(np.diff(table[:, 0]) > 0, True)
    table = table[keep]
    result = {"scale": table[:, 0]}
    for index, vector in enumerate(vectors):
        result[vector] = table[:, index + 1]
    return result
