#!/usr/bin/env python3
# ==============================================================================
# logic_common.py  Views of the sequencer and Icarus runs
# ==============================================================================

import hashlib
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "model"))

import kit_verilog  # noqa: E402

RTL = ROOT / "rtl" / "sequencer.sv"
SYNTHESISED = ROOT / "build" / "sequencer" / "sequencer.v"
FLOW_RESULTS = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "sequencer" / "base"
ROUTED = FLOW_RESULTS / "6_final.v"


class LogicError(Exception):
    pass


# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def check_views(names):
    """Fails unless every named view exists and the routed one is current."""
    paths = {"rtl": RTL, "synthesised": SYNTHESISED, "routed": ROUTED}
    for name in names:
        if not paths[name].is_file():
            raise LogicError(f"{paths[name]} is missing (make build/sequencer/sequencer.spice "
                             f"and make build/flow/flow.done)")
    if "routed" in names:
        flow_input = FLOW_RESULTS / "1_2_yosys.v"
        if not flow_input.is_file() or digest(flow_input) != digest(SYNTHESISED):
            raise LogicError("the routed netlist comes from another synthesised netlist, so it is stale")
    return [paths[name] for name in names]


def run_folder(name):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / name)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

def check_icarus():
    """Icarus 13 or later is needed for the model's real-valued ports, and an
    older one may come first on the path."""
    try:
        result = subprocess.run(["iverilog", "-V"], capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"iverilog cannot be run: {error.strerror}")
    match = re.search(r"Icarus Verilog version (\d+)\.", result.stdout)
    if not match or int(match.group(1)) < 13:
        raise LogicError(f"Icarus Verilog 13 or later is needed, found: {result.stdout.splitlines()[:1]}")


def icarus(folder, name, sources, defines=(), include_dirs=(), plusargs=()):
    """Compiles the sources with the kit cell models and runs them; returns
    the simulation's output. Any error of either step raises."""
    check_icarus()
    kit = kit_verilog.write_copy(folder / "kit_verilog")
    image = folder / f"{name}.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(image)]
    compile_command += [f"-D{define}" for define in defines]
    compile_command += [f"-I{path}" for path in include_dirs]
    compile_command += [str(path) for path in list(sources) + list(kit)]
    run_command = ["vvp", "-n", str(image)] + list(plusargs)
    with open(folder / f"{name}.log", "w") as log:
        for command in (compile_command, run_command):
            log.write("$ " + " ".join(command) + "\n")
            log.flush()
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
            log.write(result.stdout + result.stderr)
            if result.returncode != 0:
                raise LogicError(f"{command[0]} failed for {name} (see {folder / (name + '.log')}):\n"
                                 + (result.stderr or result.stdout)[-2000:])
    return result.stdout
