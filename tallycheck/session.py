"""An ngspice process in pipe mode that keeps one circuit, and its models, for many runs."""

import os
import select
import shutil
import subprocess
import threading
import time as clock
from pathlib import Path

from tallycheck import measure, studies

MARKER = "TALLYCHECK_DONE"


class SessionError(Exception):
    pass


class Session:
    """ngspice -p in its own folder, with the kit's start-up settings and one circuit sourced once.

    Each call of run sends control lines and returns what ngspice printed
    for them, or raises if it printed an error, exited or ran past the
    time-out.
    """

    def __init__(self, circuit, folder, init, timeout):
        if shutil.which("ngspice") is None:
            raise SessionError("ngspice is not on PATH")
        self.folder = Path(folder)
        self.timeout = timeout
        self.count = 0
        environment = studies.fresh_folder(self.folder, init)
        (self.folder / "circuit.sp").write_text(circuit)
        self.log = open(self.folder / "run.log", "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p"], cwd=self.folder, env=environment, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.pending = b""
        self.run(["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "source circuit.sp"])

    def run(self, lines):
        self.count += 1
        marker = f"{MARKER}_{self.count}"
        text = ("\n".join(list(lines) + [f"echo {marker}"]) + "\n").encode()

        # Write from a thread of its own: ngspice stops reading while its
        # output is not read, so one thread doing both could wait for ever.
        failed = []
        writer = threading.Thread(target=self.write, args=(text, failed))
        writer.start()
        try:
            output = self.read_until(marker)
        finally:
            writer.join()
        if failed:
            self.close()
            raise SessionError(f"ngspice has exited, see {self.folder / 'run.log'}")
        try:
            measure.check_run(0, output, self.folder / "run.log")
        except measure.MeasureError as error:
            raise SessionError(str(error)) from None
        return output

    def write(self, text, failed):
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except (BrokenPipeError, OSError, ValueError):
            failed.append(True)

    def read_until(self, marker):
        """What ngspice prints up to the marker line, which it echoes once the lines before it are done."""
        deadline = clock.monotonic() + self.timeout
        descriptor = self.process.stdout.fileno()
        ending = marker.encode()
        while True:

            # look for the marker on a line of its own in what has come so far
            lines = self.pending.split(b"\n")
            for number, line in enumerate(lines[:-1]):
                if line.strip() == ending:
                    text = b"\n".join(lines[:number]).decode(errors="replace") + "\n"
                    self.pending = b"\n".join(lines[number + 1:])
                    self.log.write(text)
                    self.log.flush()
                    return text

            # wait for more
            left = deadline - clock.monotonic()
            if left <= 0 or not select.select([descriptor], [], [], left)[0]:
                self.log.write(self.pending.decode(errors="replace"))
                self.process.kill()
                self.close()
                raise SessionError(f"ngspice took over {self.timeout} s, see {self.folder / 'run.log'}")
            data = os.read(descriptor, 65536)
            if not data:
                code = self.process.wait()
                self.log.write(self.pending.decode(errors="replace"))
                raise SessionError(f"ngspice exited {code} before it finished, see {self.folder / 'run.log'}")
            self.pending += data

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
