# ------------------------------------------------------------------------------
# runner.py  ngspice runs of the command benches
# ------------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
NGSPICE_ERROR = re.compile(r"(?m)^\s*(?:Error|ERROR|Fatal)\b(?!\s*=)(?!: measure)|Timestep too small|simulation\(s\) aborted|"
                           r"Unable to open|^Undefined parameter|could not find a valid modelname|no such command|"
                           r"Transient op failed|operating point could not|ngspice ended")
RETRYABLE = re.compile(r"Timestep too small|Transient op failed|operating point could not")

# second run
# A run that fails may be run once more on another time grid, never with a
# looser tolerance, and each bench prints how many runs its worst simulation
# needed. A stall sits at one point of one time grid. Halving the largest step alone
# left the grid of a power-up ramp unchanged, so the print step, which sets the
# first step after every breakpoint, moves as well.
SECOND_LARGEST = 0.5
SECOND_PRINT = 0.7


def check_run(output, returncode, name):
    """An error for a run that failed, whatever it printed besides."""
    problem = NGSPICE_ERROR.search(output)
    if returncode != 0 or problem:
        reason = problem[0].strip() if problem else f"exit code {returncode}"
        raise MeasureError(f"ngspice failed in {name}: {reason}")


def compose(deck, header, netlist, after=()):
    """A bench deck with signoff's header, cells and the kit's standard cells after its title line, and the
    lines after its body, ahead of its .end, where a later .param overrides the deck's own.

    The deck's own includes name files from the project's root, which signoff's
    start-up file puts on ngspice's source path.
    """
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise MeasureError(f"{deck} is empty")
    body = lines[1:]
    end = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
    if after and not end:
        raise MeasureError(f"{deck} has no .end line")
    if end:
        body = body[:end[-1]] + list(after) + body[end[-1]:]
    kit = Path(os.environ["PDK_ROOT"], KIT_CELLS)
    return "\n".join([lines[0], header.rstrip("\n"), f'.include "{netlist}"', f'.include "{kit}"', *body]) + "\n"


# ------------------------------------------------------------------------------
# batch runs
# ------------------------------------------------------------------------------
def run_batch(texts, folder, name):
    """Output of the first of the composed decks whose batch run gets through, at most two, and the number
    of runs. Only a stall or a lost operating point lets the second deck run."""
    for attempt, text in enumerate(texts[:2], 1):
        deck = Path(folder) / f"{name}_{attempt}.sp"
        deck.write_text(text)
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True)
        output = done.stdout + done.stderr
        deck.with_suffix(".log").write_text(output)
        if attempt < min(2, len(texts)) and RETRYABLE.search(output):
            continue
        check_run(output, done.returncode, deck.name)
        return output, attempt
    raise MeasureError("no deck was run")


# ------------------------------------------------------------------------------
# sessions
# ------------------------------------------------------------------------------
class Session:
    """One ngspice process in pipe mode, stepped by alterparam and reset.

    A search runs all its transients in one process, which loads the kit once,
    and signoff's mismatch sample stays drawn across the resets.
    """

    def __init__(self, text, folder, name):
        self.folder = Path(folder)
        self.deck = self.folder / f"{name}.sp"
        self.deck.write_text(text)
        self.log = open(self.deck.with_suffix(".log"), "w")
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", self.deck.name], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True)
        self.marks = 0
        self.transients = 0
        self.retries = 0
        self.attempts = 1
        check_run(self.command([]), 0, self.deck.name)

    def command(self, lines):
        """ngspice's output of the lines, read up to an echoed mark."""
        self.marks += 1
        mark = f"@@mark{self.marks}"
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in lines) + f"echo {mark}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise MeasureError(f"ngspice ended in {self.deck.name}") from None
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(output))
                raise MeasureError(f"ngspice ended in {self.deck.name}")
            if line.strip() == mark:
                break
            output.append(line)
        text = "".join(output)
        self.log.write(text)
        self.log.flush()
        return text

    def transient(self, settings, stop, step, measures, temp):
        """One transient after the parameter settings, with the measures read after it.

        A run that stalls or loses its operating point is run once more on the
        second run's time grid.
        """
        for attempt in (1, 2):
            largest, printed = (step, 1e-9) if attempt == 1 else (step * SECOND_LARGEST, 1e-9 * SECOND_PRINT)
            lines = [f"alterparam {name} = {value:.9g}" for name, value in settings.items()]
            lines += ["reset", f"option temp={temp:g}", f"tran {printed:.9g} {stop:.9g} 0 {largest:.9g}", *measures,
                      "destroy all"]
            output = self.command(lines)
            self.transients += 1
            if attempt == 1 and RETRYABLE.search(output):
                self.retries += 1
                self.attempts = 2
                continue
            check_run(output, 0, f"{self.deck.name}, transient {self.transients}")
            return output
        raise MeasureError("no transient was run")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()
