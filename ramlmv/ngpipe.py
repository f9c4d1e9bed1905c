"""ngspice driven through its pipe mode: stop a transient, read it, alter sources, resume.

The trim needs this: its second code is chosen from the LO measured at the first, within one
run after a single start-up (design review R5, R10).
"""
import re
import subprocess

ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|timestep too small|no such command|"
                    r"Unable to open|Undefined parameter|could not find a valid modelname", re.M)
MARK = "@@ramlmv-done@@"


class SimError(RuntimeError):
    pass


class NgPipe:
    def __init__(self, deck, cwd, log):
        self.log = open(log, "w")
        self.p = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=cwd, stdin=subprocess.PIPE,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.cmd("echo deck loaded", check=True)

    def cmd(self, line, check=True):
        """Send one command; return what ngspice printed for it. Errors raise SimError."""
        if self.p.poll() is not None:
            raise SimError(f"ngspice has ended (exit {self.p.returncode}) before '{line}'")
        self.p.stdin.write(line + "\n" + f"echo {MARK}\n")
        self.p.stdin.flush()
        out = []
        for text in self.p.stdout:
            self.log.write(text)
            if MARK in text and "echo" not in text:
                break
            out.append(text)
        else:
            raise SimError(f"ngspice ended during '{line}'")
        self.log.flush()
        got = "".join(out)
        if check and ERRORS.search(got):
            raise SimError(f"ngspice reported an error during '{line}': "
                           + "; ".join(m.group(0).strip() for m in ERRORS.finditer(got))[:300])
        return got

    def stats(self):
        """The simulator's own count of the run so far (rusage): all time points tried ('steps',
        the rejected ones included), the rejected ones, and its analysis time in seconds, as
        floats; a missing line raises SimError."""
        got = self.cmd("rusage all")
        out = {}
        for key, pat in (("steps", r"Transient timepoints\s*=\s*(\d+)"),
                         ("rejected", r"Rejected timepoints\s*=\s*(\d+)"),
                         ("analysis_s", r"Total analysis time \(seconds\)\s*=\s*([\d.]+)")):
            mt = re.search(pat, got)
            if not mt:
                raise SimError(f"rusage printed no '{key}' line")
            out[key] = float(mt.group(1))
        return out

    def close(self):
        try:
            if self.p.poll() is None:
                self.p.stdin.write("quit\n")
                self.p.stdin.flush()
                self.p.wait(timeout=30)
        except (BrokenPipeError, subprocess.TimeoutExpired):
            self.p.kill()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
