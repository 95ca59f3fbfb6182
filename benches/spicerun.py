"""Running plain ngspice decks at the run's corner, for the command benches."""
import fcntl
import functools
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import threading

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import pllmeas  # noqa: E402
import ringfit  # noqa: E402


class BenchError(RuntimeError):
    """A simulation or a measurement that did not give its figure."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: this bench runs under signoff")
    return value


# corner
HEADER = env("SIGNOFF_HEADER")
NETLIST = env("SIGNOFF_NETLIST")
RUN = env("SIGNOFF_DIR")
CORNER = env("SIGNOFF_CORNER")
VDD = float(env("SIGNOFF_VDD"))
RSCALE = float(env("SIGNOFF_RSCALE"))
CSCALE = float(env("SIGNOFF_CSCALE"))
S = VDD / 0.7                    # ladder levels are ratiometric to VDD
VMID = 0.35 * S                  # VCTRL's and SUM's reference (contract)
VREF_NOM = 0.55 * S
VL, VWC, VH = ringfit.window(VDD)

FREF = 250e6
TREF = 1 / FREF
F24 = 6.0            # GHz, N = 24
F30 = 7.5            # GHz, N = 30
STEP_SCALE = float(os.environ.get("LOOP_STEP_SCALE", "1"))   # 0.5 for the half-step comparison

LEVELS = ["osc_block.spice", "pll_core.spice", "ring_beh.spice"]


def fig(name, value, fmt=".6g"):
    print(f"{name} = {value:{fmt}}", flush=True)


# deck text


def library_texts():
    texts = [open(NETLIST).read()]
    texts += [open(os.path.join(ROOT, "spice", f)).read() for f in LEVELS]
    return texts


def merge_parallel(text):
    """The cells with each set of transistors that share every terminal, model and size as one
    instance with m = their count. Without mismatch that is the same circuit: the same currents,
    charges and noise, at fewer model evaluations."""
    out, body = [], None
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            out.append(line)
            body = []
        elif tok and tok[0].lower() == ".ends" and body is not None:
            if any(l.lstrip().startswith("+") for l in body):
                out += body
            else:
                count, order = {}, []
                for l in body:
                    t = l.split()
                    if t and t[0][0] in "Nn" and not any(x.lower().startswith("m=") for x in t[1:]):
                        key = tuple(t[1:])
                        if key not in count:
                            order.append((key, l))
                            count[key] = 0
                        count[key] += 1
                    else:
                        order.append((None, l))
                out += [l if key is None or count[key] == 1 else f"{l} m={count[key]}" for key, l in order]
            out.append(line)
            body = None
        elif body is not None:
            body.append(line)
        else:
            out.append(line)
    return "\n".join(out) + "\n"


# The decks at a corner carry no mismatch, so they read the cells with parallel transistors merged
# (a copy in the run folder); bench pump draws an offset for each instance and reads the cells as
# drawn. Devices are counted as drawn.
NETLIST_M = os.path.join(RUN, "cells_m.spice")
with open(NETLIST_M, "w") as _f:
    _f.write("* written by benches/spicerun.py from cells.spice: each cell's transistors that share "
             "every\n* terminal, model and size as one instance with m = their count\n" +
             merge_parallel(open(NETLIST).read()))


# A deck reads the cells with the converter's and the integrator's trim increments in groups: the
# increments whose T pins follow the same source (held on, held off, or switched alike in a trim
# search) as one, with its transistors at m = their count and its capacitors summed. Within a group
# the increments differ only in their capacitor, and every plate sits on its switch (on) or its tie
# (off), so they move together. The increments' nodes and transistors merged away stay in the deck's
# node lists as copies of their group's first: their .ic and .nodeset lines go, their probes read
# that increment, and an operating point's listing prints them with its values.
TRIM_CELLS = ("f2v", "integ")
_VT_LINE = re.compile(r"(?im)^vt(\d+)\s+t(\d+)\s+0\s+(.+?)\s*$")
_NODE = r"[\w.#]+"


def _trim_groups(text, cell, drive):
    """The cell's body with the trim increments grouped by `drive` (T pin k's source's group at k - 1)
    and each group as one, and the maps (lower case) of the increments' nodes and transistors merged
    away to their group's first."""
    m = re.search(rf"(?ims)^(\.subckt {cell}\s.*?$)(.*?)^(\.ends\b.*?)$", text)
    if not m:
        raise BenchError(f"cell {cell} not in the merged netlist")
    ports = {p.upper() for p in m.group(1).split()[2:]}
    tports = {p: int(p[1:]) for p in ports if re.fullmatch(r"T\d+", p)}
    lines = [l for l in m.group(2).splitlines() if l.strip()]
    if any(l.lstrip().startswith("+") for l in lines):
        raise BenchError(f"cell {cell}: continuation lines")
    touch = {}
    for i, l in enumerate(lines):
        t = l.upper().split()
        terms = t[1:5] if t[0][0] == "N" else t[1:3] if t[0][0] == "C" else []
        for n in set(terms):
            touch.setdefault(n, []).append(i)
    units = {}
    for node, idx in touch.items():
        rows = [lines[i].upper().split() for i in idx]
        gates = {r[2] for r in rows if r[0][0] == "N"}
        if (node in ports or len(gates) != 1 or not gates <= set(tports)
                or any(r[0][0] == "N" and r[2] == node for r in rows)):
            continue
        sig = []
        for r in rows:
            if r[0][0] == "N" and not any(x.startswith("M=") for x in r[5:]):
                sig.append(("N", tuple("@" if x == node else "T" if x in tports else x for x in r[1:5]),
                            tuple(r[5:])))
            elif r[0][0] == "C" and len(set(r[1:3])) == 2 and all(x == "M=1" for x in r[4:]):
                sig.append(("C", tuple("@" if x == node else x for x in r[1:3]), ()))
            else:
                break
        else:
            order = sorted(range(len(idx)), key=lambda j: sig[j])
            units[node] = (tports[gates.pop()], tuple(sig[j] for j in order), [idx[j] for j in order])
    groups = {}
    for node, (k, sig, idx) in units.items():
        groups.setdefault((sig, drive[k - 1]), []).append((k, node, idx))
    drop, new, node_map, dev_map = set(), {}, {}, {}
    for members in groups.values():
        if len(members) < 2:
            continue
        members.sort()
        _, first, first_idx = members[0]
        for pos, i in enumerate(first_idx):
            t = lines[i].split()
            if t[0][0] in "Nn":
                new[i] = f"{lines[i]} m={len(members)}"
                for _, _, idx in members[1:]:
                    dev_map[lines[idx[pos]].split()[0].lower()] = t[0].lower()
            else:
                vals = "+".join(f"({lines[idx[pos]].split()[3].strip('{}')})" for _, _, idx in members)
                new[i] = " ".join(t[:3] + ["{" + vals + "}"] + t[4:])
        for _, node, idx in members[1:]:
            node_map[node.lower()] = first.lower()
            drop.update(idx)
        # an operating point's node shunt, which sits on every node and on each transistor's two
        # internal channel nodes, for each increment merged away
        shunts = {first: len(members) - 1}
        for i in first_idx:
            t = lines[i].split()
            if t[0][0] in "Nn":
                for x in (t[1], t[3]):
                    shunts[x] = shunts.get(x, 0) + len(members) - 1
        new[first_idx[-1]] = "\n".join([new.get(first_idx[-1], lines[first_idx[-1]])] + [
            f"Gsh_{first}_{x} {x} 0 {x} 0 {{trim_gshunt*{n}}}" for x, n in shunts.items()
            if x.upper() not in ("VSS", "0")])
    body = [new.get(i, l) for i, l in enumerate(lines) if i not in drop]
    return m, body, node_map, dev_map


_TRIM_FILES = {}
_TRIM_LOCK = threading.Lock()


def trim_cells(drive):
    """The merged cells with the trim increments grouped by `drive` (written once a run), and for
    each trim cell the maps of what went."""
    with _TRIM_LOCK:
        if drive not in _TRIM_FILES:
            text = open(NETLIST_M).read()
            maps = {}
            for cell in TRIM_CELLS:
                m, body, node_map, dev_map = _trim_groups(text, cell, drive)
                if not node_map and len(set(drive)) < 15:
                    raise BenchError(f"cell {cell}: no trim increments found to group")
                text = text[:m.start(2)] + "\n" + "\n".join(body) + "\n" + text[m.end(2):]
                maps[cell] = (node_map, dev_map)
            groups = "-".join(map(str, drive))
            path = os.path.join(RUN, f"cells_m_trim_{''.join(chr(97 + g) for g in drive)}.spice")
            with open(path, "w") as f:
                f.write(f"* written by benches/spicerun.py from cells.spice: the merged cells with the trim "
                        f"increments\n* grouped by their T pins' sources (T1..T15: {groups})\n" + text)
            _TRIM_FILES[drive] = (path, maps)
        return _TRIM_FILES[drive]


def trim_drive(text):
    """The group of each T pin's source, T1 first (pins on the same source text share one), for a
    deck with a source on each of t15..t1 at its top, else None."""
    levels = {}
    for k, node, src in _VT_LINE.findall(text):
        if k != node or int(k) in levels:
            return None
        levels[int(k)] = src
    if sorted(levels) != list(range(1, 16)):
        return None
    order = list(dict.fromkeys(levels[k] for k in range(1, 16)))
    return tuple(order.index(levels[k]) for k in range(1, 16))


@functools.lru_cache(maxsize=None)
def level_cells():
    """The subcircuits of the levels above the leaves, parsed once a run."""
    return pllmeas.circuit_lines("", library_texts()[1:])[0]


def trim_instances(text):
    """{trim cell: the paths (lower case) of its instances in the deck}, through the deck's own
    subcircuits and the levels above the leaves."""
    try:
        own, top = pllmeas.circuit_lines(text, [])
    except ValueError as exc:
        raise BenchError(f"trim groups: {exc}") from None
    cells = {**level_cells(), **own}
    found = {cell: set() for cell in TRIM_CELLS}

    def walk(prefix, lines, depth=0):
        for s in lines:
            if s[0] not in "Xx":
                continue
            name, cell = s.split()[0].lower(), pllmeas.instance_cell(s)
            if cell in found:
                found[cell].add(prefix + name)
            elif cell in cells and depth < 8:
                walk(f"{prefix}{name}.", cells[cell], depth + 1)

    walk("", top)
    return found


def trim_deck(text):
    """(the deck on the cells with its trim increments grouped, a function that completes its log),
    or (the deck, None) where its T pins have no sources of their own or it runs a small-signal
    analysis."""
    include = f".include {NETLIST_M}\n"
    drive = trim_drive(text)
    if drive is None or include not in text or re.search(r"(?im)^\s*\.?(noise|ac|tf|pz)\b", text):
        return text, None
    path, maps = trim_cells(drive)
    paths = trim_instances(text)

    def first(node):
        """The node that stands for a merged-away `node` in this deck, else None."""
        node = node.lower()
        dev = re.fullmatch(r"n\.(.+)\.(\w+)(#\w+)", node)
        for cell, (node_map, dev_map) in maps.items():
            if dev:
                p, d, tail = dev.groups()
                if p in paths.get(cell, ()) and d in dev_map:
                    return f"n.{p}.{dev_map[d]}{tail}"
            else:
                p, _, local = node.rpartition(".")
                if p in paths.get(cell, ()) and local in node_map:
                    return f"{p}.{node_map[local]}"
        return None

    shunt = re.search(r"(?im)^\.option rshunt=(\S+)\s*$", text)
    gshunt = 1 / float(shunt.group(1)) if shunt else 0.0
    out = []
    for line in text.replace(include, f".include {path}\n.param trim_gshunt={gshunt:.6g}\n").splitlines():
        m = re.match(rf"(?i)^\.(?:ic|nodeset) v\(({_NODE})\)=", line)
        if m and first(m.group(1)):
            continue
        m = re.match(rf"(?i)^(meas tran st\d+ find v\()({_NODE})(\).*)$", line)
        if m and first(m.group(2)):
            line = m.group(1) + first(m.group(2)) + m.group(3)
        out.append(line)

    def complete(log):
        if not re.search(r"(?im)^print all\s*$", text):
            return log
        vals = dict(re.findall(rf"(?m)^({_NODE}) = (\S+)\s*$", log))
        extra = []
        for cell, (node_map, dev_map) in maps.items():
            for p in sorted(paths.get(cell, ())):
                for a, b in sorted(node_map.items()):
                    if f"{p}.{b}" in vals and f"{p}.{a}" not in vals:
                        extra.append(f"{p}.{a} = {vals[f'{p}.{b}']}")
                for a, b in sorted(dev_map.items()):
                    for key in sorted(k for k in vals if k.startswith(f"n.{p}.{b}#")):
                        extra.append(f"n.{p}.{a}{key[len(f'n.{p}.{b}'):]} = {vals[key]}")
        if not extra:
            return log
        return log + "\n".join(["* trim increments merged into their group's first: their values"] + extra) + "\n"

    return "\n".join(out) + "\n", complete


def deck_head(title, table=None):
    lines = [f"* {title}", f".include {HEADER}", f".include {NETLIST_M}"]
    lines += [f".include {os.path.join(ROOT, 'spice', f)}" for f in LEVELS]
    if table:
        lines.append(f".include {table}")
    lines.append(".option method=trap")
    return "\n".join(lines) + "\n"


SUPPLY = "Vdd vdd 0 {vdd}\n"

# decks through the PFD: ngspice's default chgtol (10 fC) is above every charge in the detector, so
# the truncation error never shortened the step at its edges (bench pfd's deck)
PFD_OPTIONS = ".option chgtol=1e-18\n"


def trim_pins(code):
    """The thermometer trim: code c = 0..15 sets T1..Tc high, the rest low (contract)."""
    if not 0 <= code <= 15:
        raise BenchError(f"trim code {code} outside 0..15")
    return {k: int(k <= code) for k in range(15, 0, -1)}


TPINS = " ".join(f"t{k}" for k in range(15, 0, -1))


def trim_sources(schedule):
    """T15..T1 following schedule = [(t_start, code), ...], the first at t = 0; 20 ps a change."""
    out = []
    for k in range(15, 0, -1):
        pts = []
        for i, (ts, code) in enumerate(schedule):
            lvl = "{vdd}" if trim_pins(code)[k] else "0"
            if i:
                pts.append(f"{ts:.4e} {prev}")
                pts.append(f"{ts + 20e-12:.4e} {lvl}")
            else:
                pts.append(f"0 {lvl}")
            prev = lvl
        out.append(f"Vt{k} t{k} 0 pwl({' '.join(pts)})" if len(schedule) > 1
                   else f"Vt{k} t{k} 0 {pts[0].split()[1]}")
    return "\n".join(out) + "\n"


def m_sources(m):
    return "".join(f"Vm{k} m{k} 0 {'{vdd}' if (m >> k) & 1 else '0'}\n" for k in (3, 2, 1, 0))


def band_sources(band):
    return "".join(f"Vb{k} b{k} 0 {'{vdd}' if (band >> k) & 1 else '0'}\n" for k in (2, 1, 0))


def cf_estimate(code):
    """Cf at a code, for the converter's mean current on VREF at an operating point only
    (contract: Cf(c) = Cmin*2^(c/15), about 0.9 pF at mid code)."""
    return 0.9e-12 * CSCALE * 2 ** ((code - 7.5) / 15)


# running a deck

_BAD = re.compile(r"\berror\b|aborted|timestep too small|singular matrix|no convergence|"
                  r"iteration limit|gmin stepping failed|source stepping failed", re.I)

SHUNT_1G = ".option rshunt=1e9\n"
SHUNT_2G = ("* this deck's second start: no operating point with the 1 GOhm shunt, so 2 GOhm (at most\n"
            "* 0.35 nA a node)\n.option rshunt=2e9\n")
OP_FAILED = re.compile(r"operating point could not be simulated|Transient op failed|initial timepoint")

CPU = {"decks": 0.0}
_CPU_LOCK = threading.Lock()    # bench loop runs its twin in a second thread


def run_deck(name, text, shunt_retry=True):
    """Write and run one deck; return its log. Any ngspice error fails the bench.

    A deck with the 1 GOhm node shunt whose operating point fails runs once more as NAME_r2g with
    the shunt at 2 GOhm, unless `shunt_retry` is off (a caller with a cheaper next start). The
    operating points of the ring (its metastable one) and of the oscillator block are narrow
    Newton targets: a 0.15 fF load tipped the ring's at tt and osc_block's at ff_cold, and either
    converged with the shunt at 0.5 or 2 GOhm (design failures, ring decks)."""
    try:
        return _run_grouped(name, text)
    except BenchError as exc:
        if not shunt_retry or SHUNT_1G not in text or not OP_FAILED.search(str(exc)):
            raise
        print(f"# {name}: no operating point with the 1 GOhm node shunt (see its log); once more at "
              "2 GOhm", flush=True)
        return _run_grouped(f"{name}_r2g", text.replace(SHUNT_1G, SHUNT_2G))


def _run_grouped(name, text):
    text, complete = trim_deck(text)
    log = _run_deck_once(name, text)
    return complete(log) if complete else log


# Decks that several benches run alike at a corner (the ring curves, the dividers' delays, the preset
# search, the FLL's Kosc pair, the oscillator block's trim search): the first bench to reach one
# runs it, and the others take its log and output files. A deck's key is its text with the run
# folder's path taken out, with the project's files that it includes (comment lines aside); the
# store lies beside the sign-off run's bench folders, which signoff empties at every run.
SHARED = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(RUN)))),
                      "shared_decks")
_OUTPUTS = re.compile(r"^\s*(?:wrdata|write)\s+(\S+)", re.M | re.I)
_INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.M | re.I)


def _deck_key(text):
    here = os.path.abspath(RUN) + os.sep
    h = hashlib.sha256(text.replace(here, "$RUN/").encode())
    seen = set()

    def add(path):
        path = os.path.abspath(os.path.join(RUN, path))
        if path in seen or not path.startswith((here, os.path.abspath(ROOT) + os.sep)):
            return
        seen.add(path)
        with open(path) as f:
            body = "".join(l for l in f if not l.startswith("*"))
        h.update(f"\n{path.replace(here, '$RUN/')}\n{body.replace(here, '$RUN/')}".encode())
        for inc in _INCLUDE.findall(body):
            add(inc)

    for inc in _INCLUDE.findall(text):
        add(inc)
    return h.hexdigest()[:24]


def _run_deck_once(name, text):
    outputs = _OUTPUTS.findall(text)
    # bench pump's decks, on the cells as drawn with an offset an instance, are never alike
    if any(os.sep in o for o in outputs) or not re.search(rf"(?m)^\.include {re.escape(RUN)}/cells_m", text):
        return _run_deck_here(name, text)
    key = _deck_key(text)
    entry = os.path.join(SHARED, key)
    os.makedirs(SHARED, exist_ok=True)
    with open(os.path.join(SHARED, f"{key}.lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not os.path.isdir(entry):
            log = _run_deck_here(name, text)
            part = f"{entry}.part"
            shutil.rmtree(part, ignore_errors=True)
            os.makedirs(part)
            for o in outputs:
                shutil.copyfile(os.path.join(RUN, o), os.path.join(part, o))
            with open(os.path.join(part, "deck.log"), "w") as f:
                f.write(log)
            with open(os.path.join(part, "source"), "w") as f:
                f.write(f"{RUN}\n{name}\n")
            os.rename(part, entry)
            return log
    with open(os.path.join(RUN, f"{name}.sp"), "w") as f:
        f.write(text)
    with open(os.path.join(entry, "source")) as f:
        src_run, src_name = f.read().splitlines()
    for o in outputs:
        shutil.copyfile(os.path.join(entry, o), os.path.join(RUN, o))
    with open(os.path.join(entry, "deck.log")) as f:
        log = f.read()
    with open(os.path.join(RUN, f"{name}.log"), "w") as f:
        f.write(log)
    print(f"# {name}: the same deck ran as {src_name} in {os.path.relpath(src_run, os.path.dirname(SHARED))}; "
          "its log and output files taken from there")
    print(f"cost_{name}_cpu_s = 0.0", flush=True)
    return log


def _run_deck_here(name, text):
    path = os.path.join(RUN, f"{name}.sp")
    with open(path, "w") as f:
        f.write(text)
    try:
        devices = pllmeas.count_devices(text, library_texts())
    except ValueError as exc:
        raise BenchError(f"deck {name}: {exc}") from None
    out, err = (os.path.join(RUN, f"{name}.{k}") for k in ("stdout", "stderr"))
    with open(out, "w") as fo, open(err, "w") as fe:
        proc = subprocess.Popen(["ngspice", "-b", path], cwd=RUN, stdout=fo, stderr=fe)
        # this child's own CPU
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime
    with _CPU_LOCK:
        CPU["decks"] += cpu
    log = ""
    for fn in (out, err):
        with open(fn, errors="replace") as f:
            log += f.read()
        os.remove(fn)
    with open(os.path.join(RUN, f"{name}.log"), "w") as f:
        f.write(log)
    points = sum(int(m) for m in re.findall(r"No\. of Data Rows\s*:\s*(\d+)", log))
    print(f"devices_{name} = {devices}")
    print(f"cost_{name}_cpu_s = {cpu:.1f}")
    print(f"cost_{name}_points = {points}", flush=True)
    bad = [l for l in log.splitlines() if _BAD.search(l) and "warning" not in l.lower()]
    if proc.returncode != 0 or bad:
        raise BenchError(f"deck {name} failed (exit {proc.returncode}): {bad[:3]}")
    return log


def cost_total(bench):
    """The bench's CPU: the sum of its decks' cost lines."""
    fig(f"cost_{bench}_cpu_s", CPU["decks"], ".1f")


def wr(name):
    try:
        return pllmeas.read_wrdata_named(os.path.join(RUN, name))
    except (OSError, ValueError) as exc:
        raise BenchError(f"{name}: {exc}") from None


# start from an operating point

# the dividers' reset defines their nodes; the shunt stays for the ring's and the bias's narrow
# Newton targets (run_deck)
OP_SHUNT = ("* operating-point deck only: a 1 GOhm shunt on every node (at most 0.7 nA); the transient\n"
            "* that starts from this operating point has no shunt\n.option rshunt=1e9\n")

# A transient that ends in "Timestep too small" runs once more at half its step, where that keeps
# the deck within this many time points (a limit by count: the long decks at half their step would
# take hours of CPU at ff_cold).
RETRY_POINTS = 60000


def mid_nodesets(cell, prefix):
    """.nodeset of every inner node of `cell` (from the netlist) at VDD/2: a neutral first guess
    for its operating point (without it, the ring's fails at some bands at ff_cold)."""
    text = open(NETLIST).read()
    m = re.search(rf"^\.subckt {cell} (.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise BenchError(f"cell {cell} not in the netlist")
    ports = set(m.group(1).upper().split()) | {"VDD", "VSS", "0"}
    nodes = set()
    for line in m.group(2).splitlines():
        t = line.split()
        if not t or t[0][0] in "*.+":
            continue
        if t[0][0] in "NnMm":
            nodes.update(t[1:5])
        elif t[0][0] in "RrCc":
            nodes.update(t[1:3])
    return "".join(f".nodeset v({prefix}{n.lower()})={{vdd/2}}\n"
                   for n in sorted(nodes) if n.upper() not in ports)


_PFD_OP = {}
_PFD_OP_LOCK = threading.Lock()


def pfd_nodesets(prefix):
    """.nodeset lines for the PFD inside a larger deck, from the PFD's own operating point with REF
    and FB high, where its reset leaves UP and DN low (with REF low its operating point fails at
    ss_cold and ff_cold; inside pll_core, unseeded, it fails at ss_cold)."""
    with _PFD_OP_LOCK:
        return _pfd_nodesets(prefix)


def _pfd_nodesets(prefix):
    if not _PFD_OP:
        log = run_deck("pfd_op", deck_head("PFD operating point, REF and FB high") + SUPPLY +
                       "Vref ref 0 {vdd}\nVfb fb 0 {vdd}\nVpreset preset 0 0\nX1 ref fb preset up upb dn dnb vdd 0 pfd\n" + OP_SHUNT +
                       ".control\nset numdgt=15\nop\nprint all\n.endc\n.end\n")
        figs = pllmeas.parse_figures(log)
        _PFD_OP.update({n[3:]: v for n, v in figs.items() if n.startswith("x1.")})
        for n in ("up", "upb", "dn", "dnb"):
            if n not in figs:
                raise BenchError(f"pfd_op: v({n}) missing from the log")
            _PFD_OP["/" + n] = figs[n]
    lines = []
    for n, v in sorted(_PFD_OP.items()):
        node = f"{prefix}{n[1:]}" if n.startswith("/") else f"{prefix}xpfd.{n}"
        lines.append(f".nodeset v({node})={v:.6g}")
    return "\n".join(lines) + "\n"


def start_from_op(name, head, circuit, op_only, tran_only, overrides, t_stop, tmax, save,
                  state=None, state_at=None, retry_points=RETRY_POINTS):
    """Run `circuit` from its operating point: deck NAME_op with `op_only` (holds, resets), then
    deck NAME from it node by node (`.ic`) with `tran_only` in their place and `overrides`
    ({node: V}) over it. Returns the saved vectors. A stopped transient runs once more at half its step where that
    takes at most `retry_points` points.

    `state` ({node: V}, an earlier run's `state_at`) replaces the operating point, and no NAME_op
    runs. With `state_at` (s) every node's voltage at that instant is returned as a third item.

    No `uic`: with it ngspice took the node voltages but not the transistors' charges, and the
    first time point jumped away from them (VTUNE 0.356 to 0.181 V at ss_hot in 0.02 ps)."""
    if state is None:
        log = run_deck(f"{name}_op", head + circuit + op_only + OP_SHUNT +
                       ".control\nset numdgt=15\nop\nprint all\n.endc\n.end\n")
        nodes = {n: v for n, v in pllmeas.parse_figures(log).items() if not n.endswith("#branch")}
        if len(nodes) < 10 or "vdd" not in nodes:
            raise BenchError(f"{name}_op: node voltages missing from the log")
    else:
        nodes = dict(state)
    # nodes that a source of the transient sets (V, or B with V =)
    for line in (circuit + tran_only).splitlines():
        tok = line.split()
        if len(tok) >= 3 and (tok[0][0] in "vV" or re.match(r"(?i)b\S*\s+\S+\s+\S+\s+v\s*=", line)):
            nodes.pop(tok[1].lower(), None)
    nodes.update(overrides)
    ics = "".join(f".ic v({n})={v:.12g}\n" for n, v in sorted(nodes.items()))
    names = sorted(nodes)
    probe = ("".join(f"meas tran st{i} find v({n}) at={state_at:.9e}\n" for i, n in enumerate(names))
             if state_at is not None else "")
    for attempt in range(2):
        try:
            log = run_deck(name, head + circuit + tran_only + ics +
                           f".tran {tmax:.3e} {t_stop:.6e} 0 {tmax:.3e}\n"
                           ".control\nset numdgt=15\nset wr_singlescale\nset wr_vecnames\nrun\n"
                           f"wrdata {name}.txt {' '.join(save)}\n" + probe + ".endc\n.end\n")
            break
        except BenchError as exc:
            if attempt or "timestep too small" not in str(exc).lower():
                raise
            if t_stop / (tmax / 2) > retry_points:
                raise BenchError(f"{name}: the transient stopped short at the {tmax * 1e12:.3f} ps step, "
                                 f"and at half of it the deck would take {t_stop / (tmax / 2):.0f} "
                                 f"points, over the retry's limit of {retry_points}") from None
            # ngspice's words stay in the log: signoff reads an error line on the output as a failed run
            print(f"# {name}: the transient stopped short, its step cut below ngspice's least "
                  f"(see {name}.log); run again at half the step")
            tmax /= 2
            fig(f"retry_{name}_tmax_ps", tmax * 1e12, ".3f")
    if state_at is None:
        return wr(f"{name}.txt")
    got = {int(m.group(1)): float(m.group(2))
           for m in re.finditer(r"^st(\d+)\s*=\s*(\S+)\s*$", log, re.M)}
    if sorted(got) != list(range(len(names))) or not all(math.isfinite(v) for v in got.values()):
        raise BenchError(f"{name}: {len(got)} of {len(names)} node voltages read at "
                         f"{state_at * 1e9:.4f} ns")
    t, sv = wr(f"{name}.txt")
    return t, sv, {n: got[i] for i, n in enumerate(names)}


class _WholeLines:
    """stdout for a bench whose decks run in threads: each thread's lines written whole."""

    def __init__(self, f):
        self.f, self.lock, self.part = f, threading.Lock(), threading.local()

    def write(self, s):
        text = getattr(self.part, "s", "") + s
        head, _, self.part.s = text.rpartition("\n")
        if head:
            with self.lock:
                self.f.write(head + "\n")
        return len(s)

    def flush(self):
        with self.lock:
            self.f.flush()

    def __getattr__(self, name):
        return getattr(self.f, name)


def main(bench, run):
    """A bench's entry: its first line, then `run()`; a BenchError exits non-zero."""
    sys.stdout = _WholeLines(sys.stdout)
    try:
        print(f"{bench} bench at {CORNER}, vdd = {VDD}")
        run()
    except BenchError as exc:
        print(f"{bench} bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
