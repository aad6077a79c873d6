"""Running ngspice in batch mode and reading what it wrote."""

import os
import re
import subprocess

import numpy as np

from . import IsfError

FATAL = re.compile(
    r"(^error|\berror:|simulation interrupted|timestep too small|singular matrix"
    r"|no such vector|unable to find definition|could not find|cannot open|aborted)",
    re.IGNORECASE | re.MULTILINE,
)
TIMEOUT_S = 900


def run(deck, name, folder):
    """Write a deck, run it and return its log. Any sign of failure raises."""
    path = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(path, "w") as handle:
        handle.write(deck)
    try:
        result = subprocess.run(
            ["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S
        )
    except FileNotFoundError as error:
        raise IsfError("ngspice not found on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise IsfError(f"ngspice run {name} timed out after {TIMEOUT_S} s") from error
    text = result.stdout + result.stderr
    with open(log, "w") as handle:
        handle.write(text)
    if result.returncode != 0:
        raise IsfError(f"ngspice run {name} exited with {result.returncode}; see {log}")
    match = FATAL.search(text)
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())]
        raise IsfError(f"ngspice run {name} failed ({line.strip()}); see {log}")
    return text


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = handle.read()
    except OSError as error:
        raise IsfError(f"cannot read simulation output {path}: {error.strerror}") from error
    wanted = [name.lower() for name in names]
    header = [name.lower() for name in header]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise IsfError(f"{os.path.basename(path)} lacks {', '.join(missing)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in rows.splitlines() if line.strip()])
    except ValueError as error:
        raise IsfError(f"unparsable number in {path}: {error}") from error
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise IsfError(f"{path} has no usable rows")
    if not np.all(np.isfinite(data)):
        raise IsfError(f"{path} holds a NaN or infinite value")
    return {name: data[:, header.index(name)] for name in ["time"] * ("time" in header) + wanted}


def read_values(text, prefix):
    """name = value lines that a deck echoed with a common prefix."""
    values = {}
    for match in re.finditer(rf"^{prefix}(\S+)\s*=\s*(\S+)", text, re.MULTILINE):
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise IsfError(f"unparsable number for {match.group(1)}: {match.group(2)}") from error
    return values


def read_noise(text, tags):
    """Frequency, output density and input density of each tagged .noise print.

    Densities are as ngspice prints them, in V/sqrt(Hz).
    """
    results = {}
    blocks = re.split(r"^@@ (\S+)\s*$", text, flags=re.MULTILINE)
    for tag, body in zip(blocks[1::2], blocks[2::2]):
        rows = []
        for line in body.splitlines():
            words = line.split()
            if len(words) == 4 and words[0].isdigit():
                try:
                    rows.append([float(word) for word in words[1:]])
                except ValueError as error:
                    raise IsfError(f"unparsable noise row for {tag}: {line}") from error
            elif rows:
                break
        if rows:
            results[tag] = np.array(rows)
    missing = [tag for tag in tags if tag not in results]
    if missing:
        raise IsfError(f"no .noise result for {', '.join(missing[:5])}")
    for tag in tags:
        if not np.all(np.isfinite(results[tag])):
            raise IsfError(f".noise result for {tag} is not finite")
    return results


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}


def si_value(text):
    """A SPICE number such as 1n, 1.28, 2meg or 4.5e-12."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise IsfError(f"unparsable SPICE number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)
