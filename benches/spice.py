"""Running ngspice from a command bench"""

import math
import os
import pathlib
import re
import subprocess
import threading
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=15\n"
# Words that ngspice's meas prints after a value, each followed by a number
MEAS_WORDS = ("from", "to", "targ", "trig", "at")
LOG_ERRORS = (r"^\s*Error\b", r"\berror:", r"Timestep too small", r"aborted", r"could not find",
              r"Unknown subckt", r"is not available")


class BenchError(RuntimeError):
    pass


def environment():
    """Corner files and settings that signoff hands a command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    settings = {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in names}
    settings["vdd"] = float(settings["vdd"])
    settings["process"] = os.environ.get("SIGNOFF_PROCESS", settings["corner"])
    for name in ("header", "netlist"):
        if not pathlib.Path(settings[name]).is_file():
            raise BenchError(f"{name} file missing: {settings[name]}")
    settings["dir"] = pathlib.Path(settings["dir"])
    return settings


def cell_source(netlist_text, name):
    """'extracted' where the comments above the netlist's subcircuit say it was extracted, else 'schematic'."""
    lines = netlist_text.splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            # signoff puts its own title line between the extraction comment and the subcircuit
            above = number - 1
            while above >= 0 and lines[above].startswith("*"):
                if re.match(rf"\*\s*{re.escape(name)},\s*extracted by", lines[above], re.I):
                    return "extracted"
                above -= 1
            return "schematic"
    raise BenchError(f"the netlist has no subcircuit {name}")


def drop_subcircuits(netlist_text, names):
    """Remove the named .subckt blocks from a netlist."""
    kept, skipping = [], None
    for line in netlist_text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] in names:
            skipping = words[1]
            continue
        if skipping:
            if words and words[0].lower() == ".ends":
                skipping = None
            continue
        kept.append(line)
    if skipping:
        raise BenchError(f"subcircuit {skipping} has no .ends")
    return "\n".join(kept) + "\n"


def write_spiceinit(workdir):
    """The folder's .spiceinit, written whole under a temporary name and renamed into place.

    Runs started side by side in one folder read it while another writes it, and one that read
    it half-written lost ngbehavior=hsa and found no model for a binned transistor.
    """
    target = pathlib.Path(workdir) / ".spiceinit"
    if target.is_file() and target.read_text() == SPICEINIT:
        return
    temporary = target.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    temporary.write_text(SPICEINIT)
    os.replace(temporary, target)


TIMES_LOCK = threading.Lock()
PRINT_LOCK = threading.Lock()


def locked_print(*args, **kwargs):
    """print under one lock, for benches that print from several threads.

    print writes its text and its line end in separate writes, so two threads' lines could
    run together; a figure line run into another is lost to the sign-off's reader.
    """
    with PRINT_LOCK:
        print(*args, **kwargs)


def record_time(workdir, name, wall_s, cpu_s):
    """Append a deck's run time and processor time to the folder's times.tsv, for the CI's timing."""
    with TIMES_LOCK, open(pathlib.Path(workdir) / "times.tsv", "a") as handle:
        handle.write(f"{name}\t{wall_s:.1f}\t{cpu_s:.1f}\n")


def run(workdir, name, deck_text, replaced=(), files=None, retried=()):
    """Write a deck and its data files, run ngspice in batch mode and return its log.

    replaced names subcircuits that the deck defines in place of the netlist's own. ngspice
    keeps the first definition and only warns, so a redefinition of one of them is an error.
    retried names measures that the deck retries with a longer run when they find no edge, so
    their 'out of interval' errors are not the run's; the deck must print a failed reading itself.
    """
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(workdir)
    for filename, text in (files or {}).items():
        (workdir / filename).write_text(text)
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    log = workdir / f"{name}.log"
    started = time.monotonic()
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=workdir,
                                   stdout=handle, stderr=subprocess.STDOUT)
        # wait4 rather than wait, for the run's own processor time; Popen is told the exit code,
        # so it does not treat the reaped process as still running
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = returncode = os.waitstatus_to_exitcode(status)
    record_time(workdir, name, time.monotonic() - started, usage.ru_utime + usage.ru_stime)
    text = log.read_text(errors="replace")
    if returncode != 0:
        raise BenchError(f"ngspice exited {returncode} on {deck}; see {log}")
    checked = text
    if retried:
        names = "|".join(re.escape(measure) for measure in retried)
        checked = re.sub(rf"^\s*Error: measure\s+({names})\s+when\(WHEN\) : out of interval\s*$", "",
                         text, flags=re.IGNORECASE | re.MULTILINE)
    for pattern in LOG_ERRORS:
        found = re.search(pattern, checked, re.IGNORECASE | re.MULTILINE)
        if found:
            raise BenchError(f"ngspice reported '{found.group(0).strip()}' on {deck}; see {log}")
    for subcircuit in replaced:
        if re.search(rf"redefinition of \.subckt {re.escape(subcircuit)}\b", text, re.IGNORECASE):
            raise BenchError(f"{subcircuit} was not replaced in {deck}; see {log}")
    return text


def measured(log_text, name):
    """The last value printed as 'name = number' in an ngspice log.

    A meas line may carry ngspice's 'from= 1e-9 to= 2e-9' or 'targ= ... trig= ...' words after
    the value. A missing name, a value that is not a whole finite number, or other text after it
    is an error, so a garbled line never reads as a figure.
    """
    value = None
    for number, line in enumerate(log_text.splitlines(), 1):
        words = line.split()
        if len(words) < 2 or words[0] != name or words[1] != "=":
            continue
        try:
            if len(words) < 3 or (len(words) - 3) % 2:
                raise ValueError
            value = float(words[2])
            for key, annotation in zip(words[3::2], words[4::2]):
                if not key.endswith("=") or key[:-1] not in MEAS_WORDS:
                    raise ValueError
                float(annotation)
        except ValueError:
            raise BenchError(f"line {number}: unparsed figure: {line.strip()}") from None
        if not math.isfinite(value):
            raise BenchError(f"line {number}: {name} is not a finite number: {line.strip()}")
    if value is None:
        raise BenchError(f"no value for {name}")
    return value


def run_log(argv):
    """Path and text of the deck's run.log, in the folder named on the command line or SIGNOFF_DIR."""
    folder = pathlib.Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if not log.is_file():
        raise BenchError(f"missing {log}")
    return log, log.read_text(errors="replace")


def tagged_lines(text, tag, words):
    """(line number, words) of every log line that starts with tag; each must hold that many words."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        split = line.split()
        if not split or split[0] != tag:
            continue
        if len(split) != words:
            raise BenchError(f"line {number}: unparsed or failed point: {line.strip()}")
        found.append((number, split))
    return found
