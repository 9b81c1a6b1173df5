"""Run ngspice decks on the IHP SG13G2 kit and read their results.

Every bench goes through run(): it writes the deck into a run folder with a start-up file
that loads the kit's compiled models and holds ngspice to one thread, runs ngspice in batch
mode, and reads the binary raw file back.  A deck that ngspice rejects, a simulation that
stops early, or a raw file that is missing or cut short raises SpiceError: a bench never
turns a failed simulation into a figure.

The corner's model sections come from $SIGNOFF_HEADER and the cells from $SIGNOFF_NETLIST,
both written by signoff for the run; header() and netlist() return their text.
"""

import os
import re
import resource
import subprocess
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"
STDCELL_SPICE = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# Simulated points and wall time of every run in this process, for the bench's cost line
# (design review, finding R10).
LEDGER = {"points": 0, "seconds": 0.0, "runs": 0}
_LEDGER_LOCK = threading.Lock()

# ngspice processes now running (a bench that runs two at once stops the other on a failure)
RUNNING = set()
# scheduling priority (nice) given to every ngspice process this bench starts, or None: the
# loop bench's chain of runs is the longest of a sign-off, and other benches fill the cores
NICE = None
_STOPPED = threading.Event()
_RUN_LOCK = threading.Lock()
# (folder, name) of the decks now running: two runs of one name at once share their files
_NAMES = set()


class SpiceError(RuntimeError):
    """A simulation that did not run to its end, or whose output cannot be read."""


def spiceinit_text():
    """The start-up file: the kit's compiled models, one thread, HSPICE-style parameters."""
    lines = ["* written by benches/spice.py", "set num_threads=1", "set ngbehavior=hsa",
             "set filetype=binary"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = OSDI / name
        if not path.exists():
            raise SpiceError(f"kit model {path} is missing")
        lines.append(f"osdi '{path}'")
    return "\n".join(lines) + "\n"


def _env_file(var):
    path = os.environ.get(var)
    if not path:
        raise SpiceError(f"${var} is not set: run the bench through signoff (make bench)")
    p = Path(path)
    if not p.is_file():
        raise SpiceError(f"${var} names {p}, which does not exist")
    return p.read_text()


def header():
    """The corner's model sections, temperature and supplies, as signoff wrote them."""
    return _env_file("SIGNOFF_HEADER")


def netlist():
    """The listed cells' subcircuits (schematic or extracted), as signoff wrote them."""
    return _env_file("SIGNOFF_NETLIST")


def corner():
    """Corner name, temperature (degC), analog and logic supplies (V) of this run."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vdd_logic": float(os.environ["SIGNOFF_VDD_LOGIC"]),
        }
    except KeyError as missing:
        raise SpiceError(f"signoff did not set {missing}") from None


def workdir():
    """The run folder that signoff gives this run ($SIGNOFF_DIR)."""
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise SpiceError("$SIGNOFF_DIR is not set: run the bench through signoff (make bench)")
    p = Path(path)
    p.mkdir(parents=True, exist_ok=True)
    return p


def include_cells(names):
    """.include lines for project cells that signoff does not list (the levels above the leaves)."""
    return "".join(f".include {ROOT / 'cells' / (n + '.spice')}\n" for n in names)


def subckts(text):
    """name -> (ports, device lines) of every .subckt in a netlist, names in lower case.
    Comments (* lines, ; tails) are dropped and + continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    out, cur = {}, None
    for line in lines:
        low = line.lower()
        if low.startswith(".subckt"):
            f = line.split()
            ports = [p for p in f[2:] if "=" not in p]
            cur = f[1].lower()
            out[cur] = (ports, [])
        elif low.startswith(".ends"):
            cur = None
        elif cur is not None:
            out[cur][1].append(line)
    return out


def array_extracted(text):
    """True when the netlist's array is the flat extracted one: no abuf instances in it."""
    sub = subckts(text).get("array")
    if sub is None:
        raise SpiceError("the netlist has no array subcircuit")
    return not any(re.match(r"xb\d\d\s", ln, re.I) for ln in sub[1])


def missing_cells(text, names):
    """The names of NAMES that the netlist TEXT defines no .subckt for."""
    have = subckts(text)
    return [n for n in names if n.lower() not in have]


class Plot:
    """One analysis of a raw file: vectors by lower-case name, plus the scale."""

    def __init__(self, title, name, variables, data):
        self.title = title
        self.name = name
        self.variables = variables
        self.data = data

    def __getitem__(self, key):
        k = key.lower()
        if k not in self.data:
            # ngspice names saved device quantities i(@dev[ids]) or v(@dev[vth]) by their unit
            for alt in (f"i({k})", f"v({k})"):
                if alt in self.data:
                    return self.data[alt]
            raise SpiceError(f"vector {key} is not in plot '{self.name}' "
                             f"(has {', '.join(sorted(self.data)[:12])} ...)")
        return self.data[k]

    def __contains__(self, key):
        k = key.lower()
        return k in self.data or f"i({k})" in self.data or f"v({k})" in self.data

    @property
    def scale(self):
        return self.data[self.variables[0]]

    def __len__(self):
        return len(self.scale)


def read_raw(path):
    """Read an ngspice binary raw file; every plot in it, in order."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"raw file {path} is missing")
    blob = path.read_bytes()
    if not blob:
        raise SpiceError(f"raw file {path} is empty")
    plots = []
    pos = 0
    while pos < len(blob):
        head = {}
        variables = []
        # header lines up to 'Binary:' or 'Values:'
        while True:
            nl = blob.find(b"\n", pos)
            if nl < 0:
                raise SpiceError(f"raw file {path} ends inside a header")
            line = blob[pos:nl].decode("latin-1")
            pos = nl + 1
            if line.startswith("Binary:") or line.startswith("Values:"):
                kind = line[:-1].strip()
                break
            if line.startswith("Variables:"):
                nvars = int(head.get("no. variables", "0"))
                for _ in range(nvars):
                    nl = blob.find(b"\n", pos)
                    if nl < 0:
                        raise SpiceError(f"raw file {path} ends in its variable list")
                    fields = blob[pos:nl].decode("latin-1").split()
                    pos = nl + 1
                    variables.append(fields[1].lower())
                continue
            if ":" in line:
                key, _, value = line.partition(":")
                head[key.strip().lower()] = value.strip()
        if kind != "Binary":
            raise SpiceError(f"raw file {path} is ASCII; the runner writes binary")
        nvars = len(variables)
        npoints = int(head.get("no. points", "0"))
        cplx = "complex" in head.get("flags", "")
        width = 16 if cplx else 8
        size = nvars * npoints * width
        if nvars == 0 or npoints == 0:
            raise SpiceError(f"raw file {path}: plot '{head.get('plotname')}' has no data")
        if pos + size > len(blob):
            raise SpiceError(f"raw file {path} is cut short: {len(blob) - pos} of {size} bytes")
        arr = np.frombuffer(blob[pos:pos + size], dtype=np.complex128 if cplx else np.float64)
        arr = arr.reshape(npoints, nvars)
        pos += size
        if not cplx:
            arr = arr.copy()
        data = {v: arr[:, i] for i, v in enumerate(variables)}
        if variables[0] in ("time", "frequency"):
            data[variables[0]] = np.abs(np.real(data[variables[0]]))
        plots.append(Plot(head.get("title", ""), head.get("plotname", ""), variables, data))
        while pos < len(blob) and blob[pos:pos + 1] in (b"\n", b"\r"):
            pos += 1
    return plots


# Lines of an ngspice log that void a run.
_FATAL = re.compile(r"error|timestep too small|singular matrix|could not find|unknown subckt|too few|"
                    r"unknown model|simulation\(s\) aborted|no such vector|failed", re.I)
# Lines that match the above but report nothing wrong.
_BENIGN = re.compile(r"no error|errors?\s*[:=]\s*0|reltol|^\s*warning", re.I)
# Warnings that void a run all the same: a saved probe that names no device
_ALWAYS = re.compile(r"unrecognized variable", re.I)


def fatal_lines(text):
    """The lines of an ngspice log that say the run failed."""
    return [ln for ln in text.splitlines()
            if _ALWAYS.search(ln) or (_FATAL.search(ln) and not _BENIGN.search(ln))]


def write_spiceinit(folder):
    """The start-up file in folder, whole at every moment: runs side by side in one folder read
    it as they start, and one written in place can be read half written (a run then starts
    without the kit's models)."""
    init = Path(folder) / ".spiceinit"
    text = spiceinit_text()
    if init.is_file() and init.read_text() == text:
        return
    tmp = init.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    tmp.write_text(text)
    os.replace(tmp, init)


def run(deck, name, folder=None, expect_plots=1):
    """Run a deck in batch mode; return (plots, log text).

    The deck is written as folder/name.sp with its own start-up file beside it; results go to
    folder/name.raw.  Raises SpiceError when ngspice exits non-zero, prints an error, writes
    fewer plots than expect_plots, or the raw file cannot be read, and at once when a deck of
    that name is running in that folder.
    """
    folder = Path(folder) if folder else workdir()
    folder.mkdir(parents=True, exist_ok=True)
    key = (str(folder.resolve()), name)
    with _RUN_LOCK:
        if key in _NAMES:
            raise SpiceError(f"{folder / name}.sp is running: two runs of one deck name at once "
                             "would read each other's files")
        _NAMES.add(key)
    try:
        return _run_named(deck, name, folder, expect_plots)
    finally:
        with _RUN_LOCK:
            _NAMES.discard(key)


def _run_named(deck, name, folder, expect_plots):
    write_spiceinit(folder)
    sp = folder / f"{name}.sp"
    raw = folder / f"{name}.raw"
    log = folder / f"{name}.log"
    sp.write_text(deck)
    for stale in (raw, log):
        if stale.exists():
            stale.unlink()
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", str(PDK_ROOT))
    env["PDK"] = "ihp-sg13g2"
    env["OMP_NUM_THREADS"] = "1"
    t0 = time.monotonic()
    # A deck with a .control section writes its own raw file: 'write NAME.raw ...'.
    args = ["ngspice", "-b", "-o", log.name, sp.name]
    if ".control" not in deck.lower():
        args[2:2] = ["-r", raw.name]
    with _RUN_LOCK:
        if _STOPPED.is_set():
            raise SpiceError(f"{sp}: not run, the bench has stopped its simulations")
        proc = subprocess.Popen(args, cwd=folder, env=env, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
        RUNNING.add(proc)
    if NICE is not None:
        try:
            os.setpriority(os.PRIO_PROCESS, proc.pid, NICE)
        except OSError as why:
            print(f"# {sp.name}: priority {NICE} not given ({why}); the run goes on at the "
                  "default", flush=True)
    try:
        out, _ = proc.communicate()
    finally:
        RUNNING.discard(proc)
    dt = time.monotonic() - t0
    text = (log.read_text(errors="replace") if log.exists() else "") + out
    if proc.returncode != 0:
        said = "\n".join(fatal_lines(text)[:8]) or _tail(text)
        raise SpiceError(f"ngspice exited {proc.returncode} on {sp}:\n{said}")
    bad = fatal_lines(text)
    if bad:
        raise SpiceError(f"ngspice reported on {sp}: {bad[0].strip()}\n{_tail(text)}")
    plots = read_raw(raw)
    _check_tstop(deck, plots, sp)
    if len(plots) < expect_plots:
        raise SpiceError(f"{sp}: {len(plots)} plots written, {expect_plots} expected\n"
                         f"{_tail(text)}")
    with _LEDGER_LOCK:
        LEDGER["points"] += sum(len(p) for p in plots)
        LEDGER["seconds"] += dt
        LEDGER["runs"] += 1
    return plots, text


def stop_all():
    """Stop every ngspice process that run() has started and not yet seen end, and start no
    more."""
    with _RUN_LOCK:
        _STOPPED.set()
        for proc in list(RUNNING):
            proc.kill()


_TRAN = re.compile(r"^\s*\.tran\s+(\S+)\s+(\S+)", re.I | re.M)
_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def _number(word):
    m = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkg])?s?", word.strip().lower())
    if not m:
        raise SpiceError(f"cannot read the number {word!r}")
    return float(m.group(1)) * _SUFFIX.get(m.group(2) or "", 1.0)


def _check_tstop(deck, plots, sp):
    """A .tran run (with no .control section) must reach its stop time."""
    if ".control" in deck.lower():
        return
    m = _TRAN.search(deck)
    if not m:
        return
    t_stop = _number(m.group(2))
    for plot in plots:
        if plot.variables[0] == "time":
            reached = float(plot.scale[-1])
            if reached < t_stop * (1 - 1e-9):
                raise SpiceError(f"{sp}: the transient stopped at {reached:.6g} s, before its "
                                 f"stop time {t_stop:.6g} s")


def _tail(text, n=25):
    return "\n".join(text.strip().splitlines()[-n:])


def cost_lines(prefix=""):
    """The bench's cost: simulated points and milliseconds a point (design review, R10)."""
    pts = LEDGER["points"]
    ms = 1000.0 * LEDGER["seconds"] / pts if pts else float("nan")
    # processor time of this process and its ended children: a bench that runs two ngspice
    # sessions at once takes more core time than wall time
    cpu = sum(getattr(resource.getrusage(who), f) for who in
              (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN) for f in ("ru_utime", "ru_stime"))
    return [f"{prefix}sim_points = {pts}", f"{prefix}ms_per_point = {ms:.3f}",
            f"{prefix}sim_runs = {LEDGER['runs']}", f"{prefix}core_minutes = {cpu / 60:.1f}"]
