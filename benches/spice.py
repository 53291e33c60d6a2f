"""Running ngspice on petring's decks: corner headers, one run folder a run, figures out.

Under `signoff` a command bench gets its header ($SIGNOFF_HEADER) and the listed cells
($SIGNOFF_NETLIST) from the tool; `header()` below is only for design runs outside it, and reads
the corners from the locked limits file so that both see the same models, supply and parameters.
Every run is one ngspice process with one thread, in its own folder.
"""
from __future__ import annotations

import codecs
import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "runs"      # run folders of the benches run by hand (in the clone)
# A bench whose parts are independent runs (the model bench's charge-slope points, the ring's
# response and the noise sources of each mode) starts up to WORKERS ngspice runs at once, each one
# thread in its own folder: its wall time falls, its CPU time does not (the sign-off's fault check
# runs the model bench two corners at a time)
WORKERS = 3


def parallel(fn, items, workers=WORKERS):
    """[fn(x) for x in items], up to `workers` at once (threads: each call waits on its ngspice
    process); the results in the order of items, the first exception raised."""
    from concurrent.futures import ThreadPoolExecutor
    items = list(items)
    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(items)))) as ex:
        return list(ex.map(fn, items))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIMITS = ROOT / "signoff" / "petring.limits.toml"
BLOCKS = ["pfd", "cp", "lf", "bias", "v2i", "ring", "ls", "div", "buf"]
MODEL_FILE = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


class SimError(RuntimeError):
    """An ngspice run that failed, aborted or printed an error."""


def corners() -> dict[str, dict]:
    with open(LIMITS, "rb") as f:
        spec = tomllib.load(f)
    return {c["name"]: c for c in spec["corner"]}


def header(corner: str = "tt", temp: float | None = None, **params) -> str:
    """The lines signoff would put in $SIGNOFF_HEADER for this corner (design runs only)."""
    if "SIGNOFF_HEADER" in os.environ and temp is None and not params:
        return Path(os.environ["SIGNOFF_HEADER"]).read_text()
    c = corners()[corner]
    p = dict(c["params"])
    p.update(params)
    lines = [f"* {corner}", f".include {PDK_ROOT}/asap7/models/ngspice/{MODEL_FILE[c['process']]}",
             f".temp {c['temp'] if temp is None else temp}", f".param vdd={c['vdd']}"]
    lines += [f".param {k}={v}" for k, v in p.items()]
    return "\n".join(lines) + "\n"


def cells(names=BLOCKS) -> str:
    """The block subcircuits, read from spice/ (under signoff: $SIGNOFF_NETLIST)."""
    if "SIGNOFF_NETLIST" in os.environ:
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return "\n".join((ROOT / "spice" / f"{n}.sp").read_text() for n in names)


def replace_subckts(text: str, stubs: dict[str, str]) -> str:
    """The cell text with the named subcircuits swapped for bench stubs (each a whole .subckt)."""
    out, skip = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() in stubs:
            skip = True
            out.append(stubs[words[1].lower()].rstrip())
            continue
        if skip:
            if words and words[0].lower().startswith(".ends"):
                skip = False
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def run_folder(given: str | None, prefix: str) -> Path:
    """A bench's run folder: the one given, else $SIGNOFF_DIR, else a new temporary folder."""
    import tempfile
    if given:
        work = Path(given)
    elif "SIGNOFF_DIR" in os.environ:
        work = Path(os.environ["SIGNOFF_DIR"])
    else:
        work = Path(tempfile.mkdtemp(prefix=f"{prefix}-"))
    work.mkdir(parents=True, exist_ok=True)
    return work


def vdd(corner: str = "tt") -> float:
    if "SIGNOFF_VDD" in os.environ:
        return float(os.environ["SIGNOFF_VDD"])
    return float(corners()[corner]["vdd"])


SPICEINIT = """set num_threads=1
set ng_nomodcheck
set numdgt=10
osdi {pdk}/asap7/models/osdi/bsimcmg.osdi
"""

# A run's fail-safe is its own CPU time, never the wall clock, so that a loaded or slower host
# reaches the same verdict, only later. Each bench gives its runs a limit of at least five times
# the longest idle run's CPU here, three times on a host 1.9x slower (the slowest met, README, run
# time), with the reason beside it; a run given none gets CPU_DEFAULT_S.
CPU_DEFAULT_S = 3600     # over 30x the longest run given no limit (the tuning table's ring run, 104 s)

_ERR = re.compile(r"(^|\s)(error|fatal|aborted|timestep too small|singular matrix|"
                  r"doAnalyses: TRAN:|simulation\(s\) aborted)", re.I)
_FIG = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# ngspice's progress in batch mode: the simulated time, carriage-return separated, on stdout
_REF = re.compile(r"\s*Reference value\s*:\s*([-+0-9.eE]+)\s*")


def cpu_guard(seconds: float):
    """A preexec_fn: the kernel stops the process (SIGXCPU, then SIGKILL 5 s later) once its own
    CPU time passes `seconds`. Load beside it slows the process but does not spend its CPU."""
    import math
    import resource
    soft = max(1, math.ceil(seconds))

    def limit():
        resource.setrlimit(resource.RLIMIT_CPU, (soft, soft + 5))
    return limit


def wait_cpu(p: subprocess.Popen) -> float:
    """Wait for p; set its returncode and return its own CPU time (user + system), in s."""
    _, status, usage = os.wait4(p.pid, 0)
    p.returncode = os.waitstatus_to_exitcode(status)
    return usage.ru_utime + usage.ru_stime


def run_tool(argv, cpu_s: float, **kwargs) -> subprocess.CompletedProcess:
    """subprocess.run of another tool under the same rule: each process it starts stops once its
    own CPU time passes cpu_s (a compiler, a simulator); no wall-clock limit. kwargs: subprocess.run's."""
    return subprocess.run(argv, preexec_fn=cpu_guard(cpu_s), **kwargs)


def run(deck: str, workdir: Path | str, name: str = "deck", cpu_s: float | None = None,
        strict: bool = True, progress=None) -> str:
    """Run one deck in workdir with one thread; return the log. Raises SimError on any failure.

    cpu_s: the run's CPU limit in s (default CPU_DEFAULT_S); a run stopped there fails with the
    simulated time it had reached. progress(t): called with ngspice's simulated time as it goes.
    ngspice can abort a transient and still exit 0, so the log is read for errors too. With
    strict=False an error in the log is returned to the caller, who must judge what the run wrote
    (a stopped run or a crash still raises). The log's last line gives the run's CPU time.
    """
    import threading
    limit = CPU_DEFAULT_S if cpu_s is None else cpu_s
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    (wd / ".spiceinit").write_text(SPICEINIT.format(pdk=PDK_ROOT))
    (wd / f"{name}.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    p = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=wd, stdin=subprocess.DEVNULL,
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, env=env,
                         preexec_fn=cpu_guard(limit))
    out, err, reached, failed = [], [], [0.0], []

    def read_out():
        # split on carriage returns too: each progress mark is one piece. The pipe is read to its
        # end whatever the callback does: a reader that stopped would block ngspice, which then
        # spends no CPU and never meets its limit
        decode = codecs.getincrementaldecoder("utf-8")(errors="replace").decode
        buf = ""
        while chunk := p.stdout.read1(65536):
            buf += decode(chunk)
            *pieces, buf = re.split(r"(\r|\n)", buf)
            for piece in pieces:
                m = _REF.fullmatch(piece)
                if m:
                    reached[0] = float(m.group(1))
                    if progress and not failed:
                        try:
                            progress(reached[0])
                        except Exception as e:      # raised once the run is over
                            failed.append(e)
                elif piece != "\r":
                    out.append(piece)
        out.append(buf + decode(b"", final=True))

    def read_err():
        err.append(p.stderr.read().decode(errors="replace"))
    readers = [threading.Thread(target=read_out), threading.Thread(target=read_err)]
    for t in readers:
        t.start()
    cpu = wait_cpu(p)
    for t in readers:
        t.join()
    log = "".join(out) + "".join(err)
    stopped = p.returncode != 0 and cpu >= limit - 0.5
    log += f"\nspice.run: {cpu:.1f} s of CPU, limit {limit:.0f} s\n"
    (wd / f"{name}.log").write_text(log)
    if stopped:
        raise SimError(f"{wd / name}.sp: stopped at its CPU limit of {limit:.0f} s, at "
                       f"{reached[0] * 1e9:.3f} ns of simulated time")
    if failed:
        raise failed[0]
    bad = [l for l in log.splitlines() if _ERR.search(l) and "warning" not in l.lower()]
    crashed = p.returncode not in (0, 1)          # a signal or an abort, never a judged result
    if crashed or (strict and (p.returncode != 0 or bad)):
        raise SimError(f"{wd / name}.sp: exit {p.returncode}; " + " | ".join(bad[:5]))
    return log


def figures(log: str) -> dict[str, float]:
    """`name = number` lines of a log (the form signoff reads), last value of each name."""
    out = {}
    for line in log.splitlines():
        m = _FIG.match(line)
        if m:
            out[m.group(1).lower()] = float(m.group(2))
    return out


def read_wrdata(path: Path | str):
    """Columns of an ngspice `wrdata` file as a numpy array (x y x y ... pairs kept as written)."""
    import numpy as np
    return np.loadtxt(path)


def trim_table(path=ROOT / "rtl" / "petring_regs.sv"):
    """The logic's reset trim table (TRIM_RESET in the RTL): 16 four-bit entries, entry b the pump
    code for band b (DR-1). Read by the model's parameter bench, the spur and the supply benches."""
    m = re.search(r"TRIM_RESET\s*=\s*64'h([0-9a-fA-F_]+)", Path(path).read_text())
    if not m:
        raise RuntimeError(f"spice: no TRIM_RESET in {path}")
    word = int(m.group(1).replace("_", ""), 16)
    return [(word >> (4 * b)) & 0xF for b in range(16)]
