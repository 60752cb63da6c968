#!/usr/bin/env python3
# ==============================================================================
# model_cases.py  Directed cases of the model's unknown-value rules
# ==============================================================================
"""Run every directed case of cases_tb.sv on the model with each sequencer
view and print the failed cases."""

import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "logic"))

from logic_common import ROOT, LogicError, check_icarus, check_views, run_folder  # noqa: E402

import kit_verilog  # noqa: E402

VIEWS = ("rtl", "synthesised")

# case name and the corner file it runs on: the typical one, or a copy with
# one parameter changed so that the rule can be reached at all
CASES = {
    "setup_address":     "typ",
    "hold_data":         "typ",
    "setup_enable_read": "typ",
    "hold_write_enable": "typ",
    "outside_windows":   "typ",
    "pd_setup":          "typ",
    "pd_hold":           "typ",
    "pd_outside":        "typ",
    "gate_window":       "typ",
    "recovery":          "typ",
    "removal":           "typ",
    "removal_outside":   "typ",
    "recovery_outside":  "typ",
    "reset_pulse_short": "typ",
    "reset_unknown":     "typ",
    "reset_in_read":     "typ",
    "short_high_write":  "typ",
    "short_high_read":   "typ",
    "short_high_twice":  "typ",
    "short_low_read":    "typ",
    "asleep_hold":       "typ",
    "asleep_setup":      "typ",
    "drain_hold":        "typ",
    "wake_hold":         "typ",
    "vdd_low":           "typ",
    "vdda_low":          "typ",
    "split_low":         "split_low",
    "vddp_slow":         "vddp_slow",
}

# A cell current of 1 uA leaves a split of a few millivolts, far below the
# sense offset, and a 40 ns header leaves VDDP short at the first access.
VARIANTS = {
    "split_low": ("I_CELL_UA", 1.0),
    "vddp_slow": ("T_VDDP_NS", 40.0),
}


class CaseError(Exception):
    pass


# ------------------------------------------------------------------------------
# Corner files
# ------------------------------------------------------------------------------

def variant_params(text, name, value):
    """The corner file with one localparam set to value."""
    pattern = re.compile(rf"(localparam\s+real\s+{name}\s*=\s*)([-+0-9.eE]+)(\s*;)")
    changed, count = pattern.subn(lambda match: f"{match.group(1)}{value}{match.group(3)}", text)
    if count != 1:
        raise CaseError(f"{name} appears {count} times in the corner file")
    return changed


def write_params(folder, typical):
    """The corner files of the cases, by name."""
    text = typical.read_text()
    files = {"typ": typical.resolve()}
    for variant, (name, value) in VARIANTS.items():
        path = folder / f"{variant}.svh"
        path.write_text(variant_params(text, name, value))
        files[variant] = path.resolve()
    return files


# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

def parse_case(text, name):
    """Failure lines of one case run. The run must end with its own done line,
    whose count must equal the failure lines."""
    done = re.findall(rf"^case {re.escape(name)} done: (\d+) failures$", text, re.M)
    if len(done) != 1:
        raise CaseError(f"case {name} printed no single verdict")
    failed = re.findall(rf"^case {re.escape(name)} fail at (.*)$", text, re.M)
    if int(done[0]) != len(failed):
        raise CaseError(f"case {name} counts {done[0]} failures but printed {len(failed)}")
    notes = re.findall(rf"^case {re.escape(name)}: (.*)$", text, re.M)
    return failed, notes


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log.write("$ " + " ".join(map(str, command)) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise CaseError(f"{Path(command[0]).name} failed (see {log.name}):\n" + (result.stderr or result.stdout)[-2000:])
    return result.stdout


def compile_image(folder, log, model, view_name, view, params, kit):
    image = folder / f"cases_{view_name}_{params.stem}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), f"-I{ROOT / 'model'}",
               f"-DSRAM16X16_PARAMS=\"{params}\"", str(ROOT / "benches" / "model" / "cases_tb.sv"),
               str(model), str(view)] + [str(path) for path in kit]
    run(command, folder, log)
    return image


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--model", type=Path, default=ROOT / "model" / "sram16x16.sv",
                        help="model source, for a run on an older model")
    parser.add_argument("--views", nargs="+", choices=VIEWS, default=list(VIEWS))
    options = parser.parse_args(argv)
    folder = run_folder("model_cases")
    start = resource.getrusage(resource.RUSAGE_CHILDREN)

    failed_runs = 0
    try:
        check_icarus()
        if not options.model.is_file():
            raise CaseError(f"{options.model} is missing")
        for needed in (ROOT / "model" / "pin_timing.svh", ROOT / "model" / "params" / "typ.svh"):
            if not needed.is_file():
                raise CaseError(f"{needed} is missing")
        params = write_params(folder, ROOT / "model" / "params" / "typ.svh")
        kit = kit_verilog.write_copy(folder / "kit_verilog")

        with open(folder / "model_cases.log", "w") as log:
            for view_name, view in zip(options.views, check_views(options.views)):
                images = {name: compile_image(folder, log, options.model.resolve(), view_name, view, path, kit)
                          for name, path in params.items()}
                for name, variant in CASES.items():
                    text = run(["vvp", "-n", str(images[variant]), f"+case={name}"], folder, log)
                    failed, notes = parse_case(text, name)
                    for note in notes:
                        print(f"# {view_name} {name}: {note}")
                    if failed:
                        failed_runs += 1
                        print(f"# {view_name} {name}: FAIL")
                        for line in failed[:3]:
                            print(f"#   {line}")
                    else:
                        print(f"# {view_name} {name}: pass")
    except (CaseError, LogicError, OSError, ValueError) as error:
        print(f"model_cases: {error}", file=sys.stderr)
        return 1

    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (end.ru_utime - start.ru_utime) + (end.ru_stime - start.ru_stime)
    print(f"cases = {len(CASES) * len(options.views)}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"failures = {failed_runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
