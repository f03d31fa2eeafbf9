"""ngspice runs at a corner, inside signoff's command benches or on their own."""

import argparse
import os
import queue
import re
import subprocess
import sys
import threading
import time
from dataclasses import dataclass
from pathlib import Path

from . import corners

ROOT = corners.ROOT
CIRCUITS = ROOT / "circuits"
BENCHES = ROOT / "benches"
TOP_ONLY = {"pll.sp"}
RING = CIRCUITS / "vco.sp"
RING_WIRES = BENCHES / "vco_wires.sp"
EXTRACTED_RING = ROOT / "build" / "pex" / "vco.spice"
RING_LAYOUT = ROOT / "build" / "gds" / "vco.gds"


class SimulationError(RuntimeError):
    pass


def cell_files():
    files = sorted(path for path in CIRCUITS.glob("*.sp") if path.name not in TOP_ONLY)
    if not files:
        raise SimulationError(f"no circuits in {CIRCUITS}")
    return files


@dataclass
class Context:
    """Where a run gets its models and cells."""
    corner: str
    header: str
    netlist: str
    signoff: bool

    @classmethod
    def from_signoff(cls):
        header_path = os.environ.get("SIGNOFF_HEADER")
        netlist_path = os.environ.get("SIGNOFF_NETLIST")
        if not header_path or not netlist_path:
            raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must both be set")
        header = Path(header_path).read_text()
        netlist = Path(netlist_path).read_text()
        return cls(os.environ.get("SIGNOFF_CORNER", "unknown"), header, netlist, True)

    @classmethod
    def for_corner(cls, corner, seed=None, extracted=False):
        """The corner's header and the cells in circuits/, with the extracted ring if asked."""
        files = cell_files()
        if extracted:
            files = [extracted_ring() if path.name == RING.name else path for path in files]
        header = corners.header(corner, seed)
        netlist = "".join(f".include {path}\n" for path in files)
        return cls(corner, header, netlist, False)

    @classmethod
    def from_environment(cls, corner=None, seed=None, extracted=False):
        """signoff's files when it runs us, else the corner's own header."""
        if os.environ.get("SIGNOFF_HEADER"):
            if extracted:
                raise SimulationError("--extracted is for runs outside signoff, which chooses the ring's view itself")
            return cls.from_signoff()
        return cls.for_corner(corner or os.environ.get("CORNER", "tt"), seed, extracted)

    @property
    def temp(self):
        match = re.search(r"^\.temp\s+(\S+)", self.header, re.M)
        if not match:
            raise SimulationError("corner header has no .temp")
        return float(match.group(1))

    @property
    def vdd(self):
        match = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", self.header, re.M)
        if not match:
            raise SimulationError("corner header has no vdd")
        return float(match.group(1))


@dataclass
class Subcircuit:
    name: str
    ports: list
    first: int
    last: int


def logical_lines(text):
    """A netlist's lines with every + continuation joined to the line before it."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text, where="netlist"):
    """The .subckt blocks of a netlist in order, as indices into its logical lines."""
    found = []
    block = None
    for index, line in enumerate(logical_lines(text)):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if len(words) < 2:
                raise SimulationError(f"{where}: a .subckt line without a name at line {index + 1}")
            if block:
                raise SimulationError(f"{where}: .subckt {words[1]} opens inside {block.name} at line {index + 1}")
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            block = Subcircuit(words[1].lower(), ports, index, -1)
        elif keyword == ".ends":
            if block is None:
                raise SimulationError(f"{where}: .ends without a .subckt at line {index + 1}")
            if len(words) > 1 and words[1].lower() != block.name:
                raise SimulationError(f"{where}: .ends {words[1]} closes {block.name} at line {index + 1}")
            block.last = index
            found.append(block)
            block = None
    if block:
        raise SimulationError(f"{where}: .subckt {block.name} has no .ends")
    return found


def inline_includes(netlist):
    """A netlist with each .include line replaced by the text of its file."""
    parts = []
    for line in netlist.splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)", line, re.I)
        if not match:
            parts.append(line)
            continue
        path = Path(match.group(1))
        try:
            parts.append(path.read_text())
        except OSError as error:
            raise SimulationError(f"netlist includes {path}, which cannot be read ({error.strerror})") from None
    return "\n".join(parts) + "\n"


def ring_cell(text, where):
    """The one vco subcircuit of a netlist, with the schematic's ports."""
    rings = [block for block in subcircuits(text, where) if block.name == "vco"]
    if not rings:
        raise SimulationError(f"{where} has no vco subcircuit")
    if len(rings) > 1:
        raise SimulationError(f"{where} has {len(rings)} vco subcircuits, expected 1")
    expected = ring_cell_ports()
    if rings[0].ports != expected:
        raise SimulationError(f"{where}: vco ports are {' '.join(rings[0].ports)}, expected {' '.join(expected)}")
    return rings[0]


def ring_cell_ports():
    schematic = [block for block in subcircuits(RING.read_text(), str(RING)) if block.name == "vco"]
    if len(schematic) != 1:
        raise SimulationError(f"{RING} must hold exactly one vco subcircuit")
    return schematic[0].ports


def wired_netlist(netlist):
    """The netlist with its ring replaced by the schematic and its estimated wire loads.

    The ring's cells are dropped whichever view they are, the extracted flat one or the
    schematic with its stages. The wire loads name nodes inside instance xvco.
    """
    text = inline_includes(netlist)
    ring_cell(text, "the run's netlist")
    names = {block.name for block in subcircuits(RING.read_text(), str(RING))}
    lines = logical_lines(text)
    dropped = set()
    for block in subcircuits(text):
        if block.name in names:
            dropped.update(range(block.first, block.last + 1))
    kept = [line for index, line in enumerate(lines) if index not in dropped]
    if not RING_WIRES.is_file():
        raise SimulationError(f"no ring wire loads at {RING_WIRES}")
    return "\n".join(kept) + f"\n.include {RING}\n.include {RING_WIRES}\n"


def ring_view(netlist):
    """The ring's view in a netlist: the schematic comes with its stage cell, an extraction is flat."""
    names = {block.name for block in subcircuits(inline_includes(netlist))}
    if "vco" not in names:
        raise SimulationError("the run's netlist has no vco subcircuit")
    return "schematic" if "vco_stage" in names else "extracted layout"


def extracted_ring():
    """build/pex/vco.spice from make gds, refused when missing, malformed or older than its sources."""
    rerun = "run make gds"
    if not EXTRACTED_RING.is_file():
        raise SimulationError(f"no extracted ring at {EXTRACTED_RING}; {rerun}")
    if not RING_LAYOUT.is_file():
        raise SimulationError(f"no layout at {RING_LAYOUT} behind {EXTRACTED_RING}")
    extracted_time = EXTRACTED_RING.stat().st_mtime
    for source in (RING, RING_LAYOUT):
        if source.stat().st_mtime > extracted_time:
            raise SimulationError(f"{EXTRACTED_RING} is older than {source}; {rerun}")
    ring_cell(EXTRACTED_RING.read_text(errors="replace"), str(EXTRACTED_RING))
    return EXTRACTED_RING


def view_suffix(extracted):
    """Run folder suffix that keeps runs on the extracted ring apart."""
    return "_extracted" if extracted else ""


def strip_cells(deck):
    """Drop a deck's own includes of cell files, which the context supplies.

    Any other relative include is taken from benches/, where the decks live, because
    the deck itself runs in a run folder.
    """
    names = {path.name for path in cell_files()}
    kept = []
    for line in deck.splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)", line, re.I)
        if match and Path(match.group(1)).name in names and "circuits" in match.group(1):
            continue
        if match and not Path(match.group(1)).is_absolute() and "$" not in match.group(1):
            line = f".include {(BENCHES / match.group(1)).resolve()}"
        kept.append(line)
    return "\n".join(kept) + "\n"


def deck_with_params(path, values):
    """A deck's title and body with the given .param values in place of its own."""
    lines = Path(path).read_text().splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param\b[^\n]*?\s{name}=)(\S+)", re.M)
        body, count = pattern.subn(lambda match: f"{match.group(1)}{value:.6g}", body)
        if count != 1:
            raise SimulationError(f"{Path(path).name} has {count} .param entries for {name}, expected 1")
    return title, body


# Under signoff ngspice reads signoff's own init file. A run of our own reads the kit's
# settings (ngbehavior, model checks) and the same run settings, so both give the same figures.
RUN_SETTINGS = "set num_threads=1\nset norefvalue\nset numdgt=10\n"


def environment(context, run_dir):
    """ngspice's environment for a run in run_dir."""
    if context.signoff:
        return None
    try:
        kit = corners.kit_spinit().read_text()
    except (corners.CornerError, OSError) as error:
        raise SimulationError(str(error)) from error
    (Path(run_dir) / ".spiceinit").write_text(kit.rstrip("\n") + "\n" + RUN_SETTINGS)
    return dict(os.environ, SPICE_USERINIT_DIR=str(Path(run_dir).resolve()))


FATAL = re.compile(r"^.*(?:Error|error:|aborted|Fatal|singular matrix|timestep too small).*$", re.M)


def fatal_lines(log):
    """Lines of an ngspice log that end a run, warnings left out."""
    return [line for line in FATAL.findall(log) if "Warning" not in line]


def compose(context, body, title="agaris run"):
    """A whole deck: title, corner header, cells, then the body."""
    return f"{title}\n{context.header}\n{context.netlist}\n{strip_cells(body)}"


def run(context, body, run_dir, name="run", title=None, timeout=3600):
    """Run one deck in run_dir and return its standard output."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / f"{name}.sp"
    deck.write_text(compose(context, body, title or f"agaris {name}"))
    started = time.time()
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, env=environment(context, run_dir),
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise SimulationError("ngspice not found on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck} timed out after {timeout} s") from error
    log = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(log)
    elapsed = time.time() - started
    fatal = fatal_lines(log)
    if result.returncode != 0 or fatal:
        detail = fatal[0] if fatal else f"exit code {result.returncode}"
        raise SimulationError(f"{deck}: {detail}")
    print(f"  {name}: {elapsed:.1f} s", file=sys.stderr)
    return log


def strip_control(body):
    """A deck's body without its .control block, for a session that sends its own commands."""
    stripped, count = re.subn(r"(?ims)^\s*\.control\b.*?^\s*\.endc\b[^\n]*\n?", "", body)
    if count > 1:
        raise SimulationError(f"deck has {count} .control blocks, expected at most 1")
    return stripped


class Session:
    """One ngspice process fed commands through a pipe, so a transient can stop and resume.

    Each command batch ends with an echo of a marker, and the reply is read up to it.
    """

    def __init__(self, context, body, run_dir, name="run", title=None):
        self.run_dir = Path(run_dir)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.name = name
        deck = self.run_dir / f"{name}.sp"
        deck.write_text(compose(context, strip_control(body), title or f"agaris {name}"))
        env = environment(context, self.run_dir)
        self.log = (self.run_dir / f"{name}.log").open("w")
        self.lines = queue.Queue()
        self.batches = 0
        self.started = time.time()
        try:
            self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=self.run_dir, text=True,
                                            env=env,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, bufsize=1)
        except FileNotFoundError as error:
            self.log.close()
            raise SimulationError("ngspice not found on PATH") from error
        threading.Thread(target=self._read, daemon=True).start()

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, *commands, timeout=600):
        """Send commands, wait for ngspice to finish them, and return what it printed."""
        self.batches += 1
        marker = f"agaris_batch_{self.batches}_done"
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in (*commands, f"echo {marker}")))
            self.process.stdin.flush()
        except (BrokenPipeError, OSError) as error:
            raise SimulationError(f"{self.name}: ngspice has gone ({error})") from error

        # read up to the marker, which ngspice prints on a line of its own
        deadline = time.time() + timeout
        reply = []
        while True:
            try:
                line = self.lines.get(timeout=max(deadline - time.time(), 0.01))
            except queue.Empty:
                self.process.kill()
                self.process.wait()
                self.log.write("".join(reply))
                raise SimulationError(f"{self.name}: no reply to {commands[-1]!r} within {timeout} s") from None
            if line is None:
                self.log.write("".join(reply))
                raise SimulationError(f"{self.name}: ngspice ended while running {commands[-1]!r}")
            if line.strip() == marker:
                break
            reply.append(line)
        text = "".join(reply)
        self.log.write(text)
        self.log.flush()

        fatal = fatal_lines(text)
        if fatal:
            raise SimulationError(f"{self.name}: {fatal[0]}")
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        if not self.log.closed:
            self.log.close()
            print(f"  {self.name}: {time.time() - self.started:.1f} s", file=sys.stderr)

    def __enter__(self):
        return self

    def __exit__(self, *details):
        self.close()


def figures(log):
    """name = number lines of a log, in order."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a bench deck at a corner, outside signoff")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, help="turn mismatch on with this seed")
    parser.add_argument("--extracted", action="store_true",
                        help="simulate the ring's extracted view from build/pex (make gds)")
    parser.add_argument("--run", help="run folder (default runs/DECK_CORNER)")
    args = parser.parse_args(argv)
    deck = Path(args.deck)
    if not deck.is_file():
        sys.exit(f"spice: no deck {deck}")
    lines = deck.read_text().splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    run_dir = Path(args.run or ROOT / "runs" / f"{deck.stem}_{args.corner}{view_suffix(args.extracted)}")
    try:
        context = Context.for_corner(args.corner, args.seed, args.extracted)
        log = run(context, body, run_dir, name=deck.stem, title=title)
    except (SimulationError, corners.CornerError) as error:
        sys.exit(f"spice: {error}")
    sys.stdout.write(log)


if __name__ == "__main__":
    main()
