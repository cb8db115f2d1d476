"""Ustov deck runs for command benches"""

import os
import re
import subprocess
import sys
import time

# The same settings as signoff's own runs, because the kit's models need ngspice's HSPICE mode
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
set numdgt=10
set num_threads=1
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
ERROR = re.compile(r"error|fatal|not found|singular matrix|timestep too small|aborted", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
MAX_PARALLEL = 3


class RunError(RuntimeError):
    """Raised when a deck fails, so the command exits non-zero."""


def environment():
    """Header, netlist and run folder that signoff gives a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError(f"{', '.join(missing)} not set; run this bench through signoff")
    header, netlist, folder = (os.environ[name] for name in names)
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise RunError(f"{path} does not exist")
    return header, netlist, folder


def subcircuits(path):
    """Names of the subcircuits that a netlist file defines."""
    try:
        with open(path) as handle:
            return {match.group(1).lower() for match in map(SUBCKT.match, handle) if match}
    except OSError as error:
        raise RunError(f"cannot read {path}: {error}") from None


def prepare(deck, folder, name, params=None, root=None):
    """Copy a deck into its own run folder with signoff's header and netlist in place of its cell includes.

    An include that defines a subcircuit the netlist lacks (the channel, the fixture) is copied in,
    with $ROOT set to the project's folder. params replaces the value of each named .param, which must exist in the deck.
    """
    header, netlist, _ = environment()
    root = root or os.getcwd()
    with open(deck) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise RunError(f"{deck} is empty")
    params = dict(params or {})
    cells = subcircuits(netlist)
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            included = os.path.join(root, match.group(1))
            defined = subcircuits(included)
            if defined and defined <= cells:
                continue
            with open(included) as handle:
                body.extend(text.replace("$ROOT", root) for text in handle.read().splitlines())
            continue
        for key in list(params):
            pattern = re.compile(rf"(\.param\b.*\b{key}\s*=\s*)(\S+)", re.IGNORECASE)
            if pattern.search(line):
                line = pattern.sub(lambda match: f"{match.group(1)}{params.pop(key)}", line, count=1)
        body.append(line.replace("$ROOT", root))
    if params:
        raise RunError(f"{deck} has no .param {', '.join(sorted(params))}")
    run_folder = os.path.join(folder, name)
    os.makedirs(run_folder, exist_ok=True)
    with open(os.path.join(run_folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    path = os.path.join(run_folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n")
    return path


def figures(log_text, name):
    """Printed figures of a log, failing on any error line or on a name printed twice with two values."""
    values = {}
    for line in log_text.splitlines():
        if ERROR.search(line) and not FIGURE.match(line):
            raise RunError(f"{name}: {line.strip()}")
        match = FIGURE.match(line)
        if match:
            key, value = match.group(1), float(match.group(2))
            if key in values and values[key] != value:
                raise RunError(f"{name}: {key} printed twice, {values[key]} and {value}")
            values[key] = value
    return values


def run(decks, parallel=MAX_PARALLEL):
    """Run ngspice on each deck path, at most parallel at once, and return each one's figures by name."""
    pending = list(decks)
    running = {}
    results = {}
    try:
        _run(pending, running, results, parallel)
    finally:
        for process, log, _ in running.values():
            process.kill()
            process.wait()
            log.close()
    return results


def _run(pending, running, results, parallel):
    while pending or running:
        while pending and len(running) < parallel:
            path = pending.pop(0)
            name = os.path.splitext(os.path.basename(path))[0]
            log = open(os.path.join(os.path.dirname(path), f"{name}.log"), "w")
            print(f"blockrun: {name} started", flush=True)
            process = subprocess.Popen(["ngspice", "-b", os.path.basename(path)], cwd=os.path.dirname(path),
                                       stdout=log, stderr=subprocess.STDOUT)
            running[name] = (process, log, time.time())
        for name, (process, log, started) in list(running.items()):
            if process.poll() is None:
                continue
            log.close()
            del running[name]
            with open(log.name) as handle:
                text = handle.read()
            if process.returncode != 0:
                raise RunError(f"{name}: ngspice exited with {process.returncode}, see {log.name}")
            results[name] = figures(text, name)
            print(f"blockrun: {name} done in {time.time() - started:.1f} s", flush=True)
        time.sleep(0.2)


def figure(results, deck, name):
    try:
        return results[deck][name]
    except KeyError:
        raise RunError(f"{deck} did not print {name}") from None


if __name__ == "__main__":
    sys.exit("blockrun is a module for the command benches")
