import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from tel import order

CELL = "TEL_DFFR"
RAILS = order.FLIP_FLOPS[CELL]
BENCH = Path("benches/dffr_first_rail_tb.v")
TOP = "dffr_first_rail_tb"
MODEL = Path("verilog/TEL_DFFR.v")
NETLIST = Path("build/extracted/TEL_DFFR.spice")
WORK = Path("build/dffr_model")
SUPPLIES = ("VDD", "VSS")

LAUNCH = re.compile(r"^launch (\d+) bit ([01]) clock (\S+) q (\S+) q_n (\S+)$")
FINISHED = re.compile(r"^finished (\d+)$")
MODULE = re.compile(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;")


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Launch:
    number: int
    bit: int
    clock: float
    q: float | None
    q_n: float | None


def _time(text, number):
    if text == "none":
        return None
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"line {number}: cannot read a time in {text!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"line {number}: time {text!r} is not finite")
    return value


def read_launches(text):
    """Every launch the bench printed, after checking that it finished and printed each one once."""
    launches = []
    finished = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("launch"):
            match = LAUNCH.match(line)
            if not match:
                raise ModelError(f"line {number}: cannot read {line!r}")
            launch, bit, clock, q, q_n = match.groups()
            clock = _time(clock, number)
            if clock is None:
                raise ModelError(f"line {number}: a launch with no CLK rise")
            launches.append(Launch(int(launch), int(bit), clock, _time(q, number), _time(q_n, number)))
        elif line.startswith("finished"):
            match = FINISHED.match(line)
            if not match:
                raise ModelError(f"line {number}: cannot read {line!r}")
            finished = int(match.group(1))
    if finished is None:
        raise ModelError("the bench did not finish; the run is void")
    numbers = [launch.number for launch in launches]
    if finished < 1 or numbers != list(range(1, finished + 1)):
        raise ModelError(f"the bench finished {finished} launches but printed launches {numbers}")
    return launches


def first_rail(launch):
    """The output rail that rose first after the CLK rise, or None for a tie or no rise at all."""
    times = {}
    for rail, moment in (("Q", launch.q), ("Q_N", launch.q_n)):
        if moment is not None and moment < launch.clock:
            raise ModelError(f"launch {launch.number}: {rail} rises at {moment} ns, before the CLK rise at {launch.clock} ns")
        times[rail] = math.inf if moment is None else moment
    if times["Q"] == times["Q_N"]:
        return None
    return "Q" if times["Q"] < times["Q_N"] else "Q_N"


def wrong_first_rails(launches):
    """Launches whose first rail is not the stored bit's, over a sequence that changes the bit both ways."""
    bits = [launch.bit for launch in launches]
    changes = set(zip(bits, bits[1:])) & {(0, 1), (1, 0)}
    if changes != {(0, 1), (1, 0)}:
        raise ModelError(f"the stored sequence {bits} does not change the bit both ways")
    return sum(first_rail(launch) != RAILS[launch.bit] for launch in launches)


def module_ports(text, name, source):
    for match in MODULE.finditer(text):
        if match.group(1) == name:
            return [port.strip() for port in match.group(2).split(",") if port.strip()]
    raise ModelError(f"{source}: no module {name}")


def subckt_ports(text, name, source):
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return [port for port in fields[2:] if port not in SUPPLIES]
    raise ModelError(f"{source}: no .subckt {name}")


def check_ports(model_text, netlist_text, model_source, netlist_source):
    model = module_ports(model_text, CELL, model_source)
    netlist = subckt_ports(netlist_text, CELL, netlist_source)
    if model != netlist:
        raise ModelError(f"{model_source} has ports {' '.join(model)}, {netlist_source} has {' '.join(netlist)} besides its supplies")


def read(path):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None


def simulate(bench, model, work):
    """Compiles the bench with the model and its specify delays, runs it and returns its log."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not installed")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    program = work / f"{TOP}.vvp"
    log = work / f"{TOP}.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", "-s", TOP, "-o", str(program), str(bench), str(model)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        log.write_text(compiled.stdout + compiled.stderr)
        raise ModelError(f"iverilog exited with {compiled.returncode}; see {log}")
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"vvp exited with {result.returncode}; see {log}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="first rail of TEL_DFFR's Verilog model at each launch, against the stored bit")
    parser.add_argument("--model", default=str(MODEL))
    parser.add_argument("--netlist", help="extracted netlist; default: $SIGNOFF_NETLIST, else " + str(NETLIST))
    parser.add_argument("--work", help="folder for the program and its log; default: $SIGNOFF_DIR, else " + str(WORK))
    parser.add_argument("--log", help="read this log instead of running the bench")
    arguments = parser.parse_args(argv)
    try:
        netlist = arguments.netlist or os.environ.get("SIGNOFF_NETLIST") or NETLIST
        check_ports(read(arguments.model), read(netlist), arguments.model, str(netlist))
        if arguments.log:
            text = read(arguments.log)
        else:
            text = simulate(BENCH, arguments.model, arguments.work or os.environ.get("SIGNOFF_DIR") or WORK)
        launches = read_launches(text)
        wrong = wrong_first_rails(launches)
    except ModelError as error:
        print(f"dffr model: {error}", file=sys.stderr)
        return 1
    for launch in launches:
        rail = first_rail(launch) or "neither"
        print(f"launch {launch.number}: {launch.bit} stored, {rail} first")
    print(f"launches = {len(launches)}")
    print(f"wrong_first_rails = {wrong}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
