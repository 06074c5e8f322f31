"""ngspice in pipe mode on the shared library, with look-ahead runs forked from a stopped transient."""

import ctypes
import os
import sys
from pathlib import Path

LIBRARY = "libngspice.so.0"
AHEAD = "@ahead"
END = "@end"

PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Spice:
    def __init__(self, log):
        self.log = log
        self.ended = None
        self.callbacks = (PRINT(self.printed), STATUS(lambda *_: 0), EXIT(self.exited))
        self.library = ctypes.CDLL(LIBRARY)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]

    def printed(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
                break
        self.log.write(line + "\n")
        return 0

    def exited(self, status, unload, quit, ident, user):
        self.ended = status
        return 0

    def start(self, deck):
        # The library reads .spiceinit from the working folder only, so it starts where the binary would look.
        deck = Path(deck).resolve()
        folder = os.environ.get("SPICE_USERINIT_DIR")
        if folder:
            os.chdir(folder)
        self.library.ngSpice_Init(*self.callbacks, None, None, None, None)
        os.chdir(deck.parent)
        self.command(f"source {deck.name}")

    def command(self, line):
        failed = self.library.ngSpice_Command(line.encode())
        if failed:
            self.log.write(f"Error: pll.pipe: command failed: {line}\n")
        self.log.flush()
        if failed or self.ended is not None:
            finish(self.log, self.ended or 1)


def finish(log, status):
    log.flush()
    os._exit(status)


def ahead(spice, name, commands, reply):
    """Fork the stopped run, give the copy `commands` with its own log, and report its exit status."""
    child = os.fork()
    if child == 0:
        spice.log = open(f"{name}.log", "w")
        try:
            for line in commands:
                spice.command(line)
        except BaseException:
            finish(spice.log, 1)
        finish(spice.log, 0)
    _, status = os.waitpid(child, 0)
    reply.write(f"{name} {os.waitstatus_to_exitcode(status)}\n")
    reply.flush()


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m pll.pipe DECK", file=sys.stderr)
        return 2
    reply, log = sys.stdout, sys.stderr
    spice = Spice(log)
    spice.start(argv[0])

    # COMMANDS FROM STDIN
    block = None
    for raw in sys.stdin:
        line = raw.strip()
        if block is not None:
            if line == END:
                ahead(spice, block[0], block[1:], reply)
                block = None
            else:
                block.append(line)
        elif line.startswith(AHEAD):
            block = [line.split(maxsplit=1)[1]]
        elif line == "quit":
            finish(log, 0)
        elif line:
            spice.command(line)
    finish(log, 0)


if __name__ == "__main__":
    sys.exit(main())
