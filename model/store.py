import ast
import contextlib
import dataclasses
import fcntl
import hashlib
import inspect
import os
import pathlib
import pickle
import platform
import resource
import subprocess
import tempfile
import time

import numpy as np

from bench import spice

FOLDER = spice.ROOT / "build" / "steps"
DECKS = spice.ROOT / "bench" / "blocks"   # ring.py reads its decks from here as it runs
UNKEYED = ("folder", "pool", "workers")   # where a step runs and how many runs it keeps going at once
POLL = 0.2                                # s between tries of a lock that another bench holds


class StoreError(RuntimeError):
    pass


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# KEY
def encoded(value):
    """A text that stands for a value in a key: equal values give equal texts, and numbers keep every bit."""
    if value is None or isinstance(value, (bool, np.bool_)):
        return repr(None if value is None else bool(value))
    if isinstance(value, (int, np.integer)):
        return f"int {int(value)}"
    if isinstance(value, (float, np.floating)):
        return f"float {float(value)!r}"
    if isinstance(value, (str, bytes)):
        return repr(value)
    if isinstance(value, np.ndarray):
        data = hashlib.sha256(np.ascontiguousarray(value).tobytes()).hexdigest()
        return f"array {value.dtype.str} {value.shape} {data}"
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(encoded(item) for item in value) + "]"
    if isinstance(value, dict):
        items = sorted((encoded(name), encoded(item)) for name, item in value.items())
        return "{" + ", ".join(f"{name}: {item}" for name, item in items) + "}"
    raise StoreError(f"a step's key can't hold a {type(value).__name__}")


def key(step, arguments, inputs, sources):
    text = encoded({"step": step, "arguments": arguments, "inputs": inputs, "sources": sources})
    return hashlib.sha256(text.encode()).hexdigest()


def named_arguments(function, arguments=(), keywords=None):
    bound = inspect.signature(function).bind(*arguments, **(keywords or {}))
    bound.apply_defaults()
    return dict(bound.arguments)


def keyed_arguments(function, arguments=(), keywords=None):
    """The step's arguments by name, defaults filled in, without those that leave its result alone."""
    return {name: value for name, value in named_arguments(function, arguments, keywords).items() if name not in UNKEYED}


def module_file(name, root=spice.ROOT):
    base = pathlib.Path(root, *name.split("."))
    for path in (base.with_suffix(".py"), base / "__init__.py"):
        if path.is_file():
            return path
    return None


def module_sources(name, root=spice.ROOT):
    """Text of a project module and of every project module that it imports, by module name."""
    if module_file(name, root) is None:
        raise StoreError(f"module {name} of a stored step is not a file of the project")
    found, waiting = {}, [name]
    while waiting:
        name = waiting.pop()
        path = module_file(name, root)
        if name in found or path is None:
            continue
        found[name] = path.read_text()
        for node in ast.walk(ast.parse(found[name])):
            if isinstance(node, ast.Import):
                waiting += [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom) and node.module and not node.level:
                waiting += [node.module] + [f"{node.module}.{alias.name}" for alias in node.names]
    return found


def without_comments(text):
    """A netlist without its comment lines: signoff heads each bench's copy with the bench's name, and
    xschem writes the schematic's path into its own."""
    return "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))


def kit_digest(folder=None):
    folder = pathlib.Path(folder or spice.kit_models())
    digest = hashlib.sha256()
    for path in sorted(path for path in folder.rglob("*") if path.is_file()):
        digest.update(f"{path.relative_to(folder)}\n".encode())
        digest.update(path.read_bytes())
    return f"{folder} {digest.hexdigest()}"


def ngspice_version():
    try:
        done = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise spice.SimulationError(f"ngspice --version failed: {error}") from None
    lines = [line.strip("* ") for line in done.stdout.splitlines() if "ngspice-" in line]
    if not lines:
        raise spice.SimulationError("ngspice --version printed no version line")
    return lines[0]


def corner_inputs(corner, netlist):
    """What every step at a corner rests on besides its arguments and the project's code."""
    return {"netlist": without_comments(netlist), "header": without_comments(spice.header(corner)),
            "supplies": spice.supplies(corner), "kit": kit_digest(), "ngspice": ngspice_version(),
            "numpy": np.__version__, "python": platform.python_version()}


# ENTRIES
@dataclasses.dataclass
class Origin:
    here: bool            # simulated by this process, not read
    cpu_s: float          # where it was simulated
    wall_s: float
    folder: str


def shown(folder):
    if folder is None:
        return "no folder"
    path = pathlib.Path(folder).resolve()
    return str(path.relative_to(spice.ROOT)) if path.is_relative_to(spice.ROOT) else str(path)


@contextlib.contextmanager
def locked(path, step, waiting=None):
    """Hold an exclusive lock on path, waiting while another process holds it. The wait ends with an error
    once this bench has stopped, so a failed bench does not sit out another bench's simulation."""
    with open(path, "a") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            if waiting:
                waiting()
            while True:
                if spice.STOPPED.is_set():
                    raise spice.SimulationError(f"{step} not read from the store: the bench has stopped") from None
                time.sleep(POLL)
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    break
                except BlockingIOError:
                    continue
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def read(path, digest):
    try:
        with open(path, "rb") as handle:
            entry = pickle.load(handle)
    except Exception as error:  # a garbled pickle raises almost any kind of error
        raise StoreError(f"stored step {path} can't be read ({type(error).__name__}: {error}); "
                         "remove it to simulate the step again") from None
    if not isinstance(entry, dict) or entry.get("key") != digest or \
            not {"result", "cpu_s", "wall_s", "folder"} <= entry.keys():
        raise StoreError(f"stored step {path} does not hold the entry of its key; remove it to simulate the step again")
    return entry


def write(path, entry):
    """Write an entry under a temporary name and rename it, so that a process killed on the way leaves none."""
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.stem}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "wb") as stream:
            pickle.dump(entry, stream, protocol=pickle.HIGHEST_PROTOCOL)
            stream.flush()
            os.fsync(stream.fileno())
        os.replace(temporary, path)
    except BaseException:
        with contextlib.suppress(FileNotFoundError):
            os.unlink(temporary)
        raise


# STORE
class Store:
    """Results of block steps on disk, each simulated once by whichever bench asks first."""

    def __init__(self, inputs, folder=FOLDER):
        self.inputs = inputs
        self.folder = pathlib.Path(folder)
        self.sources = {}

    def code(self, module):
        """Project sources that a step's module rests on, read once, when the bench first asks."""
        if module not in self.sources:
            found = module_sources(module) | module_sources(__name__)
            found |= {str(path.relative_to(spice.ROOT)): path.read_text() for path in sorted(DECKS.glob("*.sp"))}
            self.sources[module] = found
        return self.sources[module]

    def key(self, function, arguments=(), keywords=None):
        return key(f"{function.__module__}.{function.__qualname__}", keyed_arguments(function, arguments, keywords),
                   self.inputs, self.code(function.__module__))

    def path(self, function, digest):
        return self.folder / function.__name__ / f"{digest}.pickle"

    def run(self, function, arguments=(), keywords=None, waiting=None):
        """The step's result and where it came from. The first bench to take the key's lock simulates the
        step and stores it; the others wait on the lock and read it. waiting is called when the lock is busy."""
        keywords = keywords or {}
        digest = self.key(function, arguments, keywords)
        path = self.path(function, digest)
        path.parent.mkdir(parents=True, exist_ok=True)
        with locked(path.with_suffix(".lock"), function.__name__, waiting):
            if path.exists():
                entry = read(path, digest)
                return entry["result"], Origin(False, entry["cpu_s"], entry["wall_s"], entry["folder"])

            began, cpu_began = time.time(), cpu_seconds()
            result = function(*arguments, **keywords)
            folder = named_arguments(function, arguments, keywords).get("folder")
            origin = Origin(True, cpu_seconds() - cpu_began, time.time() - began, shown(folder))
            write(path, {"key": digest, "step": function.__qualname__, "result": result, "cpu_s": origin.cpu_s,
                         "wall_s": origin.wall_s, "folder": origin.folder})
            return result, origin
