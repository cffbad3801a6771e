# ==============================================================================
# session.py    ngspice in pipe mode: a transient that ends once a test is met
# ==============================================================================
# A test-mode transient lasts until the counter is DONE, and DONE comes 10 to
# 30 % before the end of the longest window. The transient pauses at
# checkpoints (ngspice's 'stop when'), the bench reads what it needs, and the
# run resumes or ends there. After a pause ngspice restarts from a short step,
# so the points differ from those of a run without pauses: in a section 1
# run paused three times, z1 moved by up to 5 mV of a growing 50 mV
# oscillation, a shift of its phase by about 8 ns, which leaves the counted
# periods alone. The checkpoints are fixed, so a run repeats exactly.
import os
import re
import subprocess

MARK = "@@session-command-done@@"
NOW = re.compile(r"^t_now = ([-+0-9.eE]+)\s*$", re.M)
# The line after a met stop condition, which check_log would otherwise take
# for a failure. At the first pause of a transient ngspice 45 words it "Too
# many iterations without convergence", though the last point lies past the
# checkpoint and the run resumes from it. Anywhere else that line stays a
# failure.
PAUSE = re.compile(r"^(\s*\d+\s*: condition met: stop .*\n)\s*doAnalyses: "
                   r"(?:pause requested|Too many iterations without convergence)[ \t]*$", re.M)


class SessionError(RuntimeError):
    pass


class Session:
    """One ngspice process in pipe mode on a deck without a control section.

    Every command's output is checked by check(name, text), which raises on a
    failure, and the whole transcript goes to NAME.log in the run folder.
    """

    def __init__(self, name, netlist, run_dir, check):
        self.name, self.run_dir, self.check = name, run_dir, check
        self.transcript = []
        path = os.path.join(run_dir, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(netlist)
        self.proc = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=run_dir, text=True, bufsize=1,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if kind is not None and self.proc.poll() is None:
            self.proc.kill()
        self.proc.wait()
        self._write_log()
        return False

    def _write_log(self):
        with open(os.path.join(self.run_dir, f"{self.name}.log"), "w") as handle:
            handle.write("".join(self.transcript))

    def send(self, *commands):
        """Run commands in order; returns their output once all have run."""
        try:
            for command in commands:
                self.proc.stdin.write(command + "\n")
            self.proc.stdin.write(f"echo {MARK}\n")
            self.proc.stdin.flush()
        except BrokenPipeError:
            raise SessionError(f"{self.name}: ngspice has ended; see {self.name}.log") from None
        lines = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                self.transcript += lines
                raise SessionError(f"{self.name}: ngspice ended in the middle of a command; see {self.name}.log")
            if line.strip() == MARK:
                break
            lines.append(line)
        self.transcript += lines
        text = "".join(lines)
        self.check(self.name, PAUSE.sub(r"\1", text))
        return text

    def now(self):
        """Time of the last point of the current transient, in s."""
        text = self.send("let t_now = time[length(time)-1]", 'echo "t_now = $&t_now"')
        found = NOW.findall(text)
        if len(found) != 1:
            raise SessionError(f"{self.name}: the time of the last point could not be read")
        return float(found[0])

    def transient(self, tran, stop, first, step, ready):
        """Run tran to stop, pausing at first, then every step; end early once ready(now) is true.

        Returns the time at which the transient ended.
        """
        if not (step > 0 and first > 0):
            raise ValueError("checkpoints need a first time and a positive step")
        self.send(f"stop when time > {first:.6e}", tran)
        while True:
            now = self.now()
            if now >= stop * (1 - 1e-9) or ready(now):
                return now
            self.send("delete all", f"stop when time > {now + step:.6e}", "resume")

    def close(self):
        """Quit and require a clean exit."""
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.close()
        except BrokenPipeError:
            pass
        self.transcript.append(self.proc.stdout.read())
        code = self.proc.wait()
        self._write_log()
        if code != 0:
            raise SessionError(f"ngspice failed on {self.name} (exit {code}); see {self.name}.log")
