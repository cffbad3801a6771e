# ==============================================================================
# shared.py    a run that several benches need, made once per identical deck
# ==============================================================================
# trimmed, thd and noise each trim the same die at 27 C and 1.8 V, and count
# and the test-mode benches each need the AC centre frequency at code 16. The
# first bench to ask makes the run; the others wait for it and read its
# result. A result is keyed by the deck's text with every included file's
# contents in place of its path, so two benches share a run only when ngspice
# would be given the same circuit, models, seed and commands.
import fcntl
import hashlib
import json
import os
import re
import sys

INCLUDE = re.compile(r"^\s*\.include\s+[\"']?([^\"'\s]+)", re.I)


def file_digest(path):
    digest = hashlib.sha256()
    try:
        with open(path, "rb") as handle:
            for block in iter(lambda: handle.read(1 << 20), b""):
                digest.update(block)
    except OSError as error:
        raise OSError(f"cannot read {path} for a shared run's key: {error}") from None
    return digest.hexdigest()


def netlist_digest(path):
    """Digest of a netlist's lines without its comment lines (signoff names the bench in one)."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if not line.lstrip().startswith("*")]
    except OSError as error:
        raise OSError(f"cannot read {path} for a shared run's key: {error}") from None
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def key(text, run_dir, files=()):
    """Digest of a deck with its first-level includes read, and of other files it depends on."""
    digest = hashlib.sha256()
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            digest.update(b".include " + netlist_digest(os.path.join(run_dir, match.group(1))).encode())
        else:
            digest.update(line.encode())
        digest.update(b"\n")
    for path in files:
        digest.update(file_digest(path).encode())
    return digest.hexdigest()[:24]


def once(folder, kind, digest, make):
    """make() -> JSON-able result, run once per (kind, digest); later callers read the result.

    A caller that finds the run in progress waits for it. A run that failed
    leaves no result, and the next caller makes it again.
    """
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{kind}-{digest}.json")
    with open(path + ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if os.path.exists(path):
            with open(path) as handle:
                stored = json.load(handle)
            print(f"{kind}: result of the identical run in {stored['made_in']}", file=sys.stderr)
            return stored["result"]
        result = make()
        stored = {"made_in": os.environ.get("SIGNOFF_DIR", os.getcwd()), "result": result}
        with open(path + ".part", "w") as handle:
            json.dump(stored, handle)
        os.replace(path + ".part", path)
        return result
