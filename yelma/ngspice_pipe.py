"""An ngspice session in pipe mode, for transients that are stopped, read and resumed."""

import re
import subprocess

from yelma.spice import SimulationError

MARKER = "end_of_reply"
MEASURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


def measures(lines):
    """Every `name = value` line of a reply; a value that is not a number is an error."""
    found = {}
    for line in lines:
        match = MEASURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            found[name.lower()] = float(value)
        except ValueError:
            raise SimulationError(f"unreadable value in {line.strip()!r}") from None
    return found


class Session:
    """ngspice -p on one deck; every reply is read up to an echoed marker and logged."""

    def __init__(self, deck, cwd, env, log):
        self.log = open(log, "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=cwd, env=env, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, bufsize=1)
        self.command(["set noaskquit", "set num_threads=1"])

    def command(self, lines):
        """Send lines, return the reply; an error, a failed measure or a lost process fails it."""
        if self.process.poll() is not None:
            raise SimulationError(f"ngspice ended with exit {self.process.returncode}")
        try:
            self.process.stdin.write("\n".join(lines + [f"echo {MARKER}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError("ngspice closed its input") from None
        reply = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SimulationError("ngspice ended before its reply: " + "; ".join(reply[-5:]))
            self.log.write(line)
            text = line.rstrip("\n")
            if text.strip() == MARKER:
                break
            reply.append(text)
        bad = [line for line in reply
               if line.lower().lstrip().startswith(("error", "fatal")) or "failed!" in line
               or "timestep too small" in line.lower() or "simulation(s) aborted" in line]
        if bad:
            raise SimulationError("; ".join(bad[:5]))
        return reply

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()
        return self.process.returncode
