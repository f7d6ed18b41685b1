import itertools
import math
import os
import queue
import re
import subprocess
import threading
from pathlib import Path


class SimulationError(RuntimeError):
    pass


PROMPT = re.compile(r"^ngspice \d+ -> ")
QUESTION = re.compile(r"y/n \?\s*$")
VALUE = re.compile(r"^\s*([A-Za-z_][\w.#\[\]()]*)\s*=\s*(\S+)")
ERROR = re.compile(
    r"\berror\b|\berr:|failed|singular matrix|timestep too small|aborted|fatal"
    r"|undefined parameter|cannot compute",
    re.IGNORECASE,
)

# a stuck process is a crash, not a slow run: one batch is at most a few
# transients, far under this
BATCH_TIMEOUT_S = 1800
TAIL_LINES = 12


def read_batch(lines, sentinel):
    taken = []
    for line in lines:
        if line.strip() == sentinel:
            return "".join(taken)
        taken.append(line)

    message = f"ngspice output ended before {sentinel}, so the run was cut off"
    errors = error_lines("".join(taken))
    if errors:
        message += "\nngspice reported: " + " | ".join(errors[:6])
    tail = "".join(taken[-TAIL_LINES:]).rstrip()
    raise SimulationError(f"{message}\nlast lines:\n{tail}")


def error_lines(text):
    lines = [
        line.strip()
        for line in text.splitlines()
        if not PROMPT.match(line) and ERROR.search(line)
    ]

    # plain error lines first, since ngspice repeats its warnings many times
    unique = list(dict.fromkeys(lines))
    return sorted(unique, key=lambda line: "error" not in line.lower())


def parse_values(text, names=()):
    errors = error_lines(text)
    if errors:
        raise SimulationError("ngspice reported: " + " | ".join(errors[:6]))

    found = {}
    for line in text.splitlines():
        if PROMPT.match(line):
            continue
        match = VALUE.match(line)
        if match:
            found.setdefault(match[1].lower(), []).append(match[2])

    values = {}
    for name in names:
        tokens = found.get(name.lower())
        if not tokens:
            raise SimulationError(f"ngspice gave no value for {name}")
        if len(tokens) > 1:
            raise SimulationError(f"ngspice gave {len(tokens)} values for {name}: {tokens}")
        try:
            value = float(tokens[0])
        except ValueError:
            raise SimulationError(f"unparsed value for {name}: {tokens[0]!r}") from None
        if not math.isfinite(value):
            raise SimulationError(f"value for {name} is not finite: {tokens[0]!r}")
        values[name] = value
    return values


class Session:
    def __init__(self, deck, ngspice=("ngspice",), log=None, timeout=BATCH_TIMEOUT_S):
        self.deck = Path(deck).resolve()
        self.command = [ngspice] if isinstance(ngspice, str) else list(ngspice)
        self.log_path = Path(log) if log else None
        self.timeout = timeout
        self.process = None
        self.log = None
        self.count = itertools.count()

    def __enter__(self):
        self.start()
        return self

    def __exit__(self, *exc):
        self.close()

    def start(self):
        if self.log_path:
            self.log = open(self.log_path, "w")

        # pipe mode echoes each command after its prompt and flushes per line,
        # so no stdbuf is needed; stderr joins stdout to keep errors in order
        try:
            self.process = subprocess.Popen(
                self.command + ["-p", str(self.deck)],
                stdin=subprocess.PIPE,
                stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT,
                text=True,
                bufsize=1,
                cwd=self.deck.parent,
            )
        except OSError as error:
            raise SimulationError(f"cannot start {self.command[0]}: {error}") from None

        self.lines = queue.Queue()
        reader = threading.Thread(target=self._pump, daemon=True)
        reader.start()

        # load errors such as an unknown subcircuit leave ngspice running
        # without a circuit, so the start-up text is checked too
        self.run(["set num_threads=1"])

    def _pump(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def _received(self):
        while True:
            try:
                line = self.lines.get(timeout=self.timeout)
            except queue.Empty:
                raise SimulationError(
                    f"ngspice gave no output for {self.timeout} s, treated as hung"
                ) from None
            if line is None:
                return
            if self.log:
                self.log.write(line)

            # ngspice asks on stdin whether to run a deck with parameter errors,
            # takes the next commands as answers and then waits for ever. say no
            # and it exits, which shows below as cut-off output
            if QUESTION.search(line):
                self._send("n\n")
            yield line

    def run(self, commands, names=()):
        if self.process is None:
            raise SimulationError("ngspice session is not started")

        sentinel = f"lemixtrim_batch_{os.getpid()}_{next(self.count)}_done"
        script = "".join(f"{command}\n" for command in [*commands, f"echo {sentinel}"])
        self._send(script)

        try:
            text = read_batch(self._received(), sentinel)
        except SimulationError as error:
            status = self._exit_status()
            if status is not None:
                raise SimulationError(f"{error}\nngspice exit status {status}") from None
            raise
        finally:
            if self.log:
                self.log.flush()
        return parse_values(text, names)

    def _send(self, text):
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            # a dead process shows up as cut-off output, with its last lines
            pass

    def _exit_status(self):
        try:
            return self.process.wait(timeout=10)
        except subprocess.TimeoutExpired:
            return None

    def close(self):
        if self.process is not None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, OSError):
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
            self.process = None
        if self.log:
            self.log.close()
            self.log = None
