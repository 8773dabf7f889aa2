"""Interactive ngspice session over a pipe."""

import re
import subprocess

ERROR_PATTERNS = (
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"is not a command", re.IGNORECASE),
)
SCALAR = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class NgspiceError(RuntimeError):
    pass


def check_output(text):
    """Raise on any line of ngspice output that reports an error."""
    for line in text.splitlines():
        for pattern in ERROR_PATTERNS:
            if pattern.search(line):
                raise NgspiceError(f"ngspice: {line.strip()}")


def parse_scalars(text, names):
    """Return {name: value} for 'name = value' lines printed by ngspice.

    Every name must appear exactly once with a finite number, so a missing,
    repeated or garbled print raises.
    """
    found = {}
    for line in text.splitlines():
        match = SCALAR.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise NgspiceError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise NgspiceError(f"{name} is not a number: {value!r}") from None
        if number != number or number in (float("inf"), float("-inf")):
            raise NgspiceError(f"{name} is not finite: {value!r}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise NgspiceError(f"ngspice printed no value for {', '.join(missing)}")
    return found


class Session:
    """One ngspice process in pipe mode, fed a command at a time.

    Each command is followed by an echo of a numbered marker, and the reply is
    everything printed up to that marker. The models load once per session.
    """

    def __init__(self, deck, cwd, log_path=None):
        self.count = 0
        self.log = open(log_path, "a") if log_path else None
        # Line-buffer ngspice so that each marker arrives as it is printed.
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "-eL", "ngspice", "-p", deck],
            cwd=cwd, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1)
        check_output(self.command("echo session ready"))

    def command(self, *lines):
        self.count += 1
        marker = f"@@reply {self.count}@@"
        text = "\n".join(lines) + f"\necho {marker}\n"
        if self.log:
            self.log.write(text)
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError:
            raise NgspiceError("ngspice has exited") from None
        reply = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise NgspiceError(
                    "ngspice exited before replying:\n" + "".join(reply[-20:]))
            if line.strip() == marker:
                break
            reply.append(line)
        reply = "".join(reply)
        if self.log:
            self.log.write(reply)
            self.log.flush()
        check_output(reply)
        return reply

    def scalars(self, *names):
        """Print the named scalar vectors and return their values."""
        return parse_scalars(self.command(f"print {' '.join(names)}"), names)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        if self.log:
            self.log.close()
        return self.process.returncode

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
        return False
