"""Kit header, block netlist and run folder shared by the loop and model benches."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
BLOCKS = ["bias", "screfi", "follower", "pfd", "cp", "loop_filter", "coil", "vco", "iqdiv", "buf1",
          "obuf", "half", "c2c", "tspc4", "calpump", "calfollower", "ccal", "wincmp"]
CORNERS = {
    "tt": ("tt", "typ", 27, 1.2),
    "ss_lv_hot": ("ss", "wcs", 125, 1.14),
    "ff_hv_cold": ("ff", "bcs", -40, 1.26),
}

# d_cosim reports a co-simulation that has fallen out of step, whose results are then wrong.
FAILED = r"(?m)^\s*(Error|ERROR)\b|Timestep too small|aborted|behind vtime|impossible delay|event is in the past"


def kit_header(corner):
    """Models, temperature and supply for runs outside signoff, matching its three corners."""
    if corner not in CORNERS:
        raise ValueError(f"no corner named {corner}")
    process, passive, temp, vdd = CORNERS[corner]
    models = KIT / "models"
    lines = [f".lib {models}/cornerMOSlv.lib mos_{process}", f".lib {models}/cornerRES.lib res_{passive}",
             f".lib {models}/cornerCAP.lib cap_{passive}", f".lib {models}/cornerHBT.lib hbt_{passive}",
             ".option method=trap", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


class Setup:
    """Header, block netlist and run folder of one corner, from signoff or made here.

    extra_cells maps a block to the netlist text that stands in for ip/<block>.sp outside signoff.
    """

    def __init__(self, folder, corner="tt", extra_cells=None):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.corner = corner
        if os.environ.get("SIGNOFF_HEADER"):
            self.header = f'.include "{os.environ["SIGNOFF_HEADER"]}"\n'
            self.netlist = f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n'
            self.env = dict(os.environ)
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            return
        extra_cells = extra_cells or {}
        (self.folder / "header.spice").write_text(kit_header(corner))
        cells = [extra_cells.get(block) or (ROOT / "ip" / f"{block}.sp").read_text() for block in BLOCKS]
        (self.folder / "cells.spice").write_text("\n".join(cells))
        self.header = f'.include "{self.folder / "header.spice"}"\n'
        self.netlist = f'.include "{self.folder / "cells.spice"}"\n'
        init = self.folder / "init"
        init.mkdir(exist_ok=True)
        (init / ".spiceinit").write_text((KIT / ".spiceinit").read_text() + "\nset num_threads=1\n")
        self.env = dict(os.environ, SPICE_USERINIT_DIR=str(init), PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parents[2]))
        self.vdd = CORNERS[corner][3]

    def run(self, name, body):
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"{name}\n{self.header}{self.netlist}{body}\n.end\n")
        log = self.folder / f"{name}.log"
        # ngspice buffers its stdout in blocks and its notes on stderr not at all, so a note could split a
        # printed row in the shared log. Line buffering keeps every row whole.
        with open(log, "w") as stream:
            done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=self.folder, env=self.env,
                                  stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        return checked(deck, log, done.returncode)

    def start(self, name, body):
        """Start a deck in pipe mode. Its control block ends at a stop, and later commands go to Session.send."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"{name}\n{self.header}{self.netlist}{body}\n.end\n")
        env = dict(self.env, PYTHONPATH=os.pathsep.join(filter(None, [str(ROOT), self.env.get("PYTHONPATH")])))
        return Session(deck, self.folder / f"{name}.log", env)


def checked(deck, log, returncode):
    text = log.read_text(errors="replace")
    if returncode != 0 or re.search(FAILED, text):
        raise RuntimeError(f"ngspice failed on {deck}; see {log}")
    return text


class Session:
    """One ngspice in pipe mode (pll.pipe), which reads each command from stdin once its last run has stopped.

    A look-ahead is a copy of the stopped run, forked with the same state, which takes its own commands and
    log and leaves the run itself where it was.
    """

    def __init__(self, deck, log, env):
        self.deck, self.log = deck, log
        with open(log, "w") as stream:
            self.process = subprocess.Popen([sys.executable, "-m", "pll.pipe", deck.name], cwd=deck.parent, env=env,
                                            stdout=subprocess.PIPE, stderr=stream, stdin=subprocess.PIPE, text=True)

    def send(self, *commands):
        try:
            self.process.stdin.write("".join(f"{command}\n" for command in commands))
            self.process.stdin.flush()
        except (OSError, ValueError):
            self.process.wait()
            checked(self.deck, self.log, self.process.returncode or 1)

    def ahead(self, name, *commands):
        """Run `commands` on a copy of the run as it stands, wait for it and return its checked log."""
        self.send(f"@ahead {name}", *commands, "@end")
        reply = self.process.stdout.readline().split()
        log = self.deck.parent / f"{name}.log"
        if len(reply) != 2 or reply[0] != name:
            self.process.wait()
            checked(self.deck, self.log, self.process.returncode or 1)
            raise RuntimeError(f"the look-ahead {name} of {self.deck} gave no answer; see {self.log}")
        return checked(self.deck.with_name(f"{name}.sp"), log, int(reply[1]))

    def finish(self, *commands):
        """Send the last commands and quit, then wait for the process and check its log."""
        self.send(*commands, "quit")
        try:
            self.process.stdin.close()
        except OSError:
            pass
        return checked(self.deck, self.log, self.process.wait())

    def stop(self):
        """End the process if it is still running, as after a failure elsewhere."""
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        for stream in (self.process.stdin, self.process.stdout):
            try:
                stream.close()
            except OSError:
                pass


def side_by_side(tasks):
    """Call each of a dict of functions on a thread of its own; each runs its own ngspice on one thread."""
    with ThreadPoolExecutor(max_workers=len(tasks)) as pool:
        futures = {name: pool.submit(task) for name, task in tasks.items()}
        return {name: future.result() for name, future in futures.items()}
