import math
import os
import re
import select
import shutil
import signal
import subprocess
import time
from pathlib import Path

import numpy as np

from meas import MeasError

ERROR_PATTERNS = [
    re.compile(r"\berror\s*:", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"unable to open", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"is not available or has zero length", re.IGNORECASE),
    re.compile(r"undefined parameter", re.IGNORECASE),
    re.compile(r"no simulations run", re.IGNORECASE),
    re.compile(r"no such file or directory", re.IGNORECASE),
    re.compile(r"interrupted due to error", re.IGNORECASE),
    re.compile(r"failed!"),
    re.compile(r"^\s*FATAL:"),          # co-simulated logic stopped; ngspice runs on with its outputs held
]

FAILED_MEASURE = [
    re.compile(r"^\s*\.?meas(?:ure)?\s+\S+\s+(\S+).*failed!", re.IGNORECASE),
    re.compile(r"error\s*:\s*measure\s+(\S+)", re.IGNORECASE),
]

VALUE_LINE = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S+)")
THREADS = re.compile(r"^\s*set\s+num_threads\s*=\s*1\s*$", re.IGNORECASE | re.MULTILINE)

KIT_MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
IDEAL_ELEMENTS = set("befghswa")


# RUN

ACCEPTED = re.compile(r"^\s*Accepted timepoints\s*=\s*(\d+)", re.MULTILINE)
ENDC = re.compile(r"^\s*\.endc\b", re.IGNORECASE | re.MULTILINE)

# Every run of this process, for the CPU lines a bench prints
RUNS = []


def _with_usage(deck_text):
    """The deck with 'rusage all' before its last .endc, so the log counts the accepted time points."""
    if re.search(r"^\s*rusage\b", deck_text, re.IGNORECASE | re.MULTILINE):
        return deck_text
    ends = list(ENDC.finditer(deck_text))
    if not ends:
        return deck_text
    at = ends[-1].start()
    return deck_text[:at] + "rusage all\n" + deck_text[at:]


def _wait(process, timeout_s):
    """Wait for ngspice alone, returning its exit code and its own CPU seconds."""
    deadline = time.monotonic() + timeout_s
    pause = 0.01
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid == process.pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return process.returncode, usage.ru_utime + usage.ru_stime
        if time.monotonic() > deadline:
            raise subprocess.TimeoutExpired(process.args, timeout_s)
        time.sleep(pause)
        pause = min(2 * pause, 0.5)


def finished_log(folder, name, log, code, cpu_s):
    """The log of a run that has ended, once its CPU line is printed and its errors are checked."""
    text = log.read_text(errors="replace")
    points = sum(int(count) for count in ACCEPTED.findall(text))
    RUNS.append((str(folder / name), cpu_s, points))
    print(f"ngspice run {folder.name}/{name}: {cpu_s:.1f} CPU s, {points} accepted time points", flush=True)
    if code != 0:
        raise MeasError(f"{name}: ngspice exited with {code}, log {log}")
    check_errors(text, name, log)
    return text


def check_errors(text, name, log):
    bad = [line.strip() for line in text.splitlines() if any(p.search(line) for p in ERROR_PATTERNS)]
    if bad:
        shown = "\n  ".join(bad[:8])
        raise MeasError(f"{name}: ngspice reported errors, log {log}:\n  {shown}")


def run(deck_text, folder, name, timeout_s=1800):
    if not THREADS.search(deck_text):
        raise MeasError(f"{name}: the deck must carry 'set num_threads=1'")
    executable = shutil.which("ngspice")
    if executable is None:
        raise MeasError("ngspice is not on PATH")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(_with_usage(deck_text))

    # Own session, so a time-out can end ngspice together with anything it spawned
    with open(log, "w") as out:
        process = subprocess.Popen([executable, "-b", deck.name], cwd=folder, stdout=out,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                   start_new_session=True)
        try:
            code, cpu_s = _wait(process, timeout_s)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise MeasError(f"{name}: ngspice timed out after {timeout_s} s, log {log}")

    return finished_log(folder, name, log, code, cpu_s)


# MEASURES

def failed_measures(log_text):
    names = set()
    for line in log_text.splitlines():
        for pattern in FAILED_MEASURE:
            match = pattern.search(line)
            if match:
                names.add(match.group(1).lower())
    return names


def measures(log_text, names):
    if not names:
        raise MeasError("no measure names given")
    failed = failed_measures(log_text)
    found = {}
    for line in log_text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            found.setdefault(match.group(1).lower(), []).append(match.group(2))

    values = {}
    for name in names:
        key = name.lower()
        if key in failed:
            raise MeasError(f"measure {name} failed (ngspice keeps its old value)")
        if key not in found:
            raise MeasError(f"measure {name} is absent from the log")
        text = found[key][-1]
        try:
            value = float(text)
        except ValueError:
            raise MeasError(f"measure {name} has no number: {text!r}") from None
        if not math.isfinite(value):
            raise MeasError(f"measure {name} is {text}")
        values[name] = value
    return values


# WRDATA

def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, names):
    path = Path(path)
    if not names:
        raise MeasError("no vector names given")
    if not path.is_file():
        raise MeasError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [(number, tokens) for number, tokens in enumerate(lines, 1) if tokens]
    if not lines:
        raise MeasError(f"{path}: empty")

    header = None
    if not _is_number(lines[0][1][0]):
        header = [token.lower() for token in lines[0][1]]
        lines = lines[1:]
    if not lines:
        raise MeasError(f"{path}: no data rows")

    width = len(lines[0][1])
    rows = []
    for number, tokens in lines:
        if len(tokens) != width:
            raise MeasError(f"{path}:{number}: {len(tokens)} columns, expected {width}")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise MeasError(f"{path}:{number}: not a number row") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasError(f"{path}: NaN or infinite value")

    # Column layout
    if header is not None:
        if len(header) != width:
            raise MeasError(f"{path}: header has {len(header)} names for {width} columns")
        scale = header[0]
        paired = width % 2 == 0 and all(header[i] == scale for i in range(0, width, 2))
        if paired and width > 2:
            columns = {header[i]: i for i in range(1, width, 2)}
        else:
            if scale in header[1:]:
                raise MeasError(f"{path}: header {header} fits neither wrdata layout")
            columns = {header[i]: i for i in range(1, width)}
            paired = False
        missing = [name for name in names if name.lower() not in columns]
        if missing:
            raise MeasError(f"{path}: no column for {missing}")
        index = {name: columns[name.lower()] for name in names}
    else:
        if width == 1 + len(names):
            paired = False
            index = {name: 1 + i for i, name in enumerate(names)}
        elif width == 2 * len(names):
            paired = True
            index = {name: 1 + 2 * i for i, name in enumerate(names)}
        else:
            raise MeasError(f"{path}: {width} columns do not fit {len(names)} vectors")

    t = data[:, 0]
    if paired:
        for column in range(2, width, 2):
            if not np.array_equal(data[:, column], t):
                raise MeasError(f"{path}: scale column {column + 1} differs from the first")
    if len(t) < 2 or np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise MeasError(f"{path}: time is not monotonic")
    return t, {name: data[:, column].copy() for name, column in index.items()}


# NETLIST CONTENT

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s\$|;", line)[0].rstrip()
        if line.startswith("+"):
            if lines:
                lines[-1] += " " + line[1:]
            continue
        lines.append(line)
    return lines


def _model_name(tokens):
    plain = [token for token in tokens[1:] if "=" not in token and token.lower() != "params:"]
    return plain[-1].lower() if plain else ""


def netlist_is_transistors(text):
    depth = 0
    in_control = False
    kit_devices = 0
    for line in _logical_lines(text):
        line = re.sub(r"\s*=\s*", "=", line)
        tokens = line.split()
        word = tokens[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        if in_control:
            continue
        if word == ".subckt":
            depth += 1
            continue
        if word == ".ends":
            depth -= 1
            continue
        if word.startswith("."):
            continue
        if depth > 0 and word[0] in IDEAL_ELEMENTS:
            raise MeasError(f"ideal element inside a subcircuit: {line}")
        if word[0] in "xm" and _model_name(tokens) in KIT_MOS:
            kit_devices += 1
    if depth != 0:
        raise MeasError("unbalanced .subckt/.ends")
    if kit_devices == 0:
        raise MeasError("no kit MOS device in the netlist")


# RUN IN PIECES

def run_in_pieces(deck_text, folder, name, tran, next_stop, records, first_stop, timeout_s=1800):
    """Run one transient through ngspice's pipe mode, halting it at chosen times.

    tran is (step, stop, largest step) in seconds, and its stop ends the run at the latest. At each halt
    the first of records, a list of (file, vectors) for wrdata, is written and next_stop(time) gives the
    next halt, or None once the run has what it needs. Every record is written at the end. Returns the
    log text.
    """
    executable = shutil.which("ngspice")
    if executable is None:
        raise MeasError("ngspice is not on PATH")
    if re.search(r"^\s*\.control\b", deck_text, re.IGNORECASE | re.MULTILINE):
        raise MeasError(f"{name}: a deck run in pieces takes its commands from the pipe, not .control")
    step, stop_at, largest = (float(value) for value in tran)
    if not 0 < step <= largest < stop_at:
        raise MeasError(f"{name}: transient of {tran!r} is not step, stop, largest step")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    for old in folder.glob(f"{name}.mark*"):
        old.unlink()
    deadline = time.monotonic() + timeout_s

    def write(records_now):
        return [f"wrdata {path} {' '.join(vectors)}" for path, vectors in records_now]

    with open(log, "w") as out:
        process = subprocess.Popen([executable, "-p", deck.name], cwd=folder, stdin=subprocess.PIPE, stdout=out,
                                   stderr=subprocess.STDOUT, text=True, start_new_session=True)

        def send(commands, mark):
            # ngspice reads the next line only when the last has finished, so the marker file comes
            # after the analysis and the records are complete
            marker = folder / f"{name}.mark{mark}"
            process.stdin.write("\n".join(commands + [f"shell touch {marker.name}"]) + "\n")
            process.stdin.flush()
            pause = 0.01
            while not marker.exists():
                if process.poll() is not None:
                    raise MeasError(f"{name}: ngspice ended during the run, log {log}")
                if time.monotonic() > deadline:
                    raise subprocess.TimeoutExpired(process.args, timeout_s)
                time.sleep(pause)
                pause = min(2 * pause, 0.5)

        try:
            commands = ["set num_threads=1", f"stop when time > {first_stop:.6e}",
                        f"tran {step:.4e} {stop_at:.6e} 0 {largest:.4e}"] + write(records[:1])
            mark, halted = 0, first_stop
            while True:
                send(commands, mark)
                mark += 1
                reached = float(read_wrdata(folder / records[0][0], records[0][1])[0][-1])
                if reached >= stop_at * (1 - 1e-9):
                    break
                # An analysis that ngspice gave up on leaves the pipe open, so it must be caught here
                if reached < halted:
                    raise MeasError(f"{name}: the transient stopped at {reached:.4e} s before its halt, log {log}")
                following = next_stop(reached)
                if following is None:
                    break
                if following <= reached:
                    raise MeasError(f"{name}: next halt {following:.4e} s is not after {reached:.4e} s")
                halted = min(following, stop_at)
                commands = ["delete all", f"stop when time > {halted:.6e}", "resume"] + write(records[:1])
            send(write(records) + ["rusage all"], mark)
            process.stdin.write("quit\n")
            process.stdin.close()
            code, cpu_s = _wait(process, max(deadline - time.monotonic(), 10))
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise MeasError(f"{name}: ngspice timed out after {timeout_s} s, log {log}")
        except BaseException:
            if process.poll() is None:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
            raise

    for marker in folder.glob(f"{name}.mark*"):
        marker.unlink()
    return finished_log(folder, name, log, code, cpu_s)


# SESSION

class Session:
    """One ngspice in pipe mode: the deck is read once, and every transient of the bench runs on it."""

    def __init__(self, folder, name, deck_text, timeout_s=1800):
        if not THREADS.search(deck_text):
            raise MeasError(f"{name}: the deck must carry 'set num_threads=1'")
        executable = shutil.which("ngspice")
        if executable is None:
            raise MeasError("ngspice is not on PATH")
        self.folder, self.name = Path(folder), name
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / f"{name}.sp").write_text(deck_text)
        self.log_path = self.folder / f"{name}.log"
        self.log = open(self.log_path, "wb")
        self.deadline = time.monotonic() + timeout_s
        self.pending = b""
        self.steps = 0
        self.closed = False
        self.process = subprocess.Popen([executable, "-p", f"{name}.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, start_new_session=True)

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if kind is None:
            self.close()
        else:
            self._kill()

    def _kill(self):
        if self.process.poll() is None:
            os.killpg(self.process.pid, signal.SIGKILL)
        self.process.wait()
        self.log.close()
        self.closed = True

    def _read(self, until):
        """Output up to the line until, or to the end of the output when until is None."""
        out = self.process.stdout.fileno()
        text = b""
        while True:
            if until is not None:
                lines = self.pending.split(b"\n")
                for index, line in enumerate(lines[:-1]):
                    if line.strip() == until:
                        done = b"\n".join(lines[:index + 1]) + b"\n"
                        self.pending = self.pending[len(done):]
                        return (text + done).decode(errors="replace")
            left = self.deadline - time.monotonic()
            if left <= 0:
                self._kill()
                raise MeasError(f"{self.name}: ngspice timed out, log {self.log_path}")
            ready, _, _ = select.select([out], [], [], min(left, 1.0))
            if not ready:
                continue
            chunk = os.read(out, 1 << 16)
            if not chunk:
                text += self.pending
                self.pending = b""
                if until is not None:
                    self.log.flush()
                    raise MeasError(f"{self.name}: ngspice ended before its step was done, log {self.log_path}")
                return text.decode(errors="replace")
            self.log.write(chunk)
            if until is None:
                text += chunk
            else:
                self.pending += chunk

    def send(self, commands):
        """Run the commands and return ngspice's output for them, failing on any error line."""
        self.steps += 1
        mark = f"{self.name}_step_{self.steps}_done"
        try:
            self.process.stdin.write(("\n".join(commands + [f"echo {mark}"]) + "\n").encode())
            self.process.stdin.flush()
        except BrokenPipeError:
            raise MeasError(f"{self.name}: ngspice is no longer running, log {self.log_path}") from None
        text = self._read(mark.encode())
        self.log.flush()
        check_errors(text, self.name, self.log_path)
        return text

    def advance(self, commands, stop, name, vectors=("v(rout)",)):
        """Run the transient in commands on to stop, and read its record so far."""
        record = self.folder / f"{name}.txt"
        record.unlink(missing_ok=True)
        self.send(["delete all", f"stop when time > {stop:.6g}"] + commands
                  + [f"wrdata {name}.txt {' '.join(vectors)}"])
        t, waves = read_wrdata(record, list(vectors))
        if t[-1] < stop * 0.999:
            raise MeasError(f"{name}: the record stops at {t[-1]:.4g} s, before {stop:.4g} s")
        print(f"ngspice {self.name} to {stop * 1e9:.2f} ns: {len(t)} time points", flush=True)
        return t, waves

    def close(self):
        """End ngspice, count its CPU time and accepted time points, and return its whole log."""
        if self.closed:
            return self.log_path.read_text(errors="replace")
        try:
            self.process.stdin.write(b"rusage all\nquit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self._read(None)
        self.log.close()
        self.closed = True
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        return finished_log(self.folder, self.name, self.log_path, self.process.returncode,
                            usage.ru_utime + usage.ru_stime)
