#!/usr/bin/env python3
# ==============================================================================
# model_bench.py  Block runs, the model on their parameters, and transistors
# ==============================================================================
"""Runs the block simulations of the read path and the header at one corner,
writes the model parameters into the run folder, runs the model in Icarus on
them, and compares its read access with one read of the whole macro on
transistors. Started by signoff with SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST and the corner's settings in the environment."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kit_verilog                                      # noqa: E402
import model_measure as measure                         # noqa: E402
import model_stimulus                                   # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
GUESSES = ROOT / "benches" / "model" / "nodeset"
WORD = 0x5555
ROWS = 16
COLUMNS = 16

# Integration settings of each run, chosen by the check against gear at
# reltol 1e-4 recorded in the model document. The small block runs keep the
# header's own gear setting.
OPTIONS = {
    "front":   "method=trap reltol=5e-4 klu",
    "sense":   "method=trap reltol=5e-4 klu",
    "header":  "method=trap reltol=5e-4 klu",
    "macro":   "method=trap reltol=3e-4 klu",
}
GEAR = "method=gear reltol=1e-4 klu"

# cell currents of the two sense runs, as shares of I_CELL
CURRENT_SMALL = 0.6
CURRENT_LARGE = 1.4

# swing of the bitline charge run, as a share of the precharge level
CHARGE_SWING = 0.4


# ==============================================================================
# Netlists
# ==============================================================================

def levels_netlist(out):
    """The hand-written levels above the leaves in one file, with their
    includes of leaves and of the array dropped, since those come from
    $SIGNOFF_NETLIST. The top level is also given as periphery_block, the
    macro without its power control, for the block runs."""
    text = []
    for name in ("column_io", "row_decoder", "timing_control", "power_control", "input_registers", "sram16x16"):
        path = ROOT / "spice" / f"{name}.sp"
        for line in path.read_text().splitlines():
            include = re.match(r"\s*\.include\s+(\S+)", line, re.I)
            if include:
                target = (path.parent / include.group(1)).resolve()
                if "xschem" in target.parts or target.name == "sram_array.sp" or target.parent == path.parent:
                    continue
                line = f".include {target}"
            text.append(line)
    top = "\n".join(text)
    text.append(periphery_block(top))
    Path(out).write_text("\n".join(text) + "\n")


def periphery_block(levels):
    """sram16x16 with its power control replaced by the header alone, so that
    SLEEP, CLAMP and READY become inputs."""
    match = re.search(r"^\.subckt sram16x16 (.*?)$(.*?)^\.ends sram16x16", levels, re.M | re.S)
    if not match:
        raise measure.MeasureError("no sram16x16 subcircuit in spice/sram16x16.sp")
    ports = match.group(1).split()
    for port in ("PD", "RST_N", "READY"):
        ports.remove(port)
    ports[ports.index("VDD"):ports.index("VDD")] = ["SLEEP", "CLAMP", "READY"]
    body = []
    for line in match.group(2).splitlines():
        if re.match(r"\s*xpower\s", line, re.I):
            if not re.search(r"\bpower_control\s*$", line):
                raise measure.MeasureError("the power control instance of sram16x16 is not the one expected")
            line = "xheader SLEEP VDD VDDP VSS header"
        body.append(line)
    if "xheader SLEEP VDD VDDP VSS header" not in body:
        raise measure.MeasureError("no power control instance in sram16x16")
    return "\n".join([f".subckt periphery_block {' '.join(ports)}", *body, ".ends periphery_block"])


class Deck:
    """One ngspice run in the run folder."""

    def __init__(self, run, name, title, options=None):
        self.run = run
        self.name = name
        self.lines = [f"* {name}  {title}",
                      f".include {run.header}",
                      f".include {run.stdcells}",
                      f".include {run.netlist}",
                      f".include {run.levels}"]
        if options:
            self.lines.append(f".option {options}")
        self.lines.append(".option num_threads=1")
        self.nodesets = {}
        self.own_guesses = True
        self.seconds = 0.0

    def add(self, *lines):
        self.lines.extend(lines)

    def guesses(self, source, mapping):
        """Operating-point guesses from a nodeset file of the whole-macro
        benches, with each node renamed by the first matching prefix of
        mapping (old, new). Nodes that this deck does not hold are dropped
        after a first parse, since ngspice stops on a nodeset of a missing node."""
        path = source if Path(source).is_absolute() else ROOT / "benches" / "nodeset" / source
        for line in Path(path).read_text().splitlines():
            match = re.match(r"\.nodeset v\(([^)]+)\)=(.*)$", line)
            if not match:
                continue
            node = match.group(1)
            for old, new in mapping:
                if node.startswith(old):
                    node = new + node[len(old):]
                    break
            self.nodesets[node] = match.group(2)

    def simulate(self, names=()):
        fixed = {node.lower() for line in self.lines if line.lower().startswith(".ic")
                 for node in re.findall(r"v\(([^)]+)\)", line)}
        own = GUESSES / f"{self.name}.inc"
        if self.run.write_guesses and self.own_guesses:
            write_guesses(self, own, fixed)
        if own.is_file() and not self.run.write_guesses:
            # the deck's own guesses hold only its nodes, so no second parse is needed
            self.nodesets = {}
            self.guesses(own, [])
        self.nodesets = {node: value for node, value in self.nodesets.items() if node.lower() not in fixed}
        self.seconds = 0.0
        text = self.execute(self.lines)
        self.run.cpu[self.name] = self.seconds
        return measure.parse_measures(text, names)

    def execute(self, lines, suffix=""):
        """Runs the deck with its guesses. A guess on a node that the deck
        does not hold stops ngspice, so such guesses are dropped after the
        first parse and the deck is run again."""
        deck = self.run.folder / f"{self.name}{suffix}.sp"
        log = self.run.folder / f"{self.name}{suffix}.log"
        for attempt in range(2):
            guesses = [f".nodeset v({node})={value}" for node, value in self.nodesets.items()]
            deck.write_text("\n".join(lines + guesses + [".end", ""]))
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.run.folder, capture_output=True, text=True)
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            self.seconds += after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
            text = result.stdout + result.stderr
            log.write_text(text)
            missing = {node.lower() for node in re.findall(r"Nodeset on non-existent node - (\S+), ignored", text)}
            if not missing or attempt:
                break
            self.nodesets = {node: value for node, value in self.nodesets.items() if node.lower() not in missing}
        if result.returncode != 0 or re.search(r"^\s*Error\b|simulation\(s\) aborted|Timestep too small", text, re.M | re.I):
            raise measure.MeasureError(f"ngspice failed on {deck.name}, see {log}")
        return text


def write_guesses(deck, out, fixed):
    """Solves the deck's operating point and writes every node other than
    those set by .ic as a share of the supply."""
    lines = [line for line in deck.lines if not line.lower().startswith((".tran", ".meas", ".save", ".control", ".endc"))]
    if any(line.lower().startswith(".control") for line in deck.lines):
        return
    values = deck.run.folder / f"{deck.name}_op.txt"
    deck.execute(lines + [".control", "op", f"print all > {values.name}", ".endc"], "_op")
    guesses = []
    for line in values.read_text().splitlines():
        match = re.match(rf"\s*([^\s#=]+)\s*=\s*({measure.NUMBER})\s*$", line)
        if not match or match.group(1).lower() in fixed:
            continue
        share = float(match.group(2)) / deck.run.vdd
        guesses.append(f".nodeset v({match.group(1)})={{vdd*{share:.4f}}}" if abs(share) >= 1e-4
                       else f".nodeset v({match.group(1)})=0")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join([f"* {out.name}  generated by benches/model/model_bench.py --write-guesses at "
                               f"{deck.run.corner}, do not edit", *guesses, ""]))


# ------------------------------------------------------------------------------
# Shared pieces of the decks
# ------------------------------------------------------------------------------

def supplies():
    return ["vvdd vdd_src 0 {vdd}", "rvdd vdd_src vdd 0.5",
            "vvdda vdda_src 0 {vdda}", "rvdda vdda_src vdda 0.5",
            "vdrv vdrv 0 {vdd}"]


def driver(node, level, supply="vdrv", cell="sg13g2_buf_1"):
    """A static control level through a kit buffer."""
    return [f"v{node}_in {node}_in 0 {level}", f"xb{node} {node} {node}_in {supply} 0 {cell}"]


def q_loads():
    lines = []
    for column in range(COLUMNS):
        lines.append(f"xlq{column} ql{column} q{column} vdrv 0 sg13g2_inv_1")
        lines.append(f"xcq{column} q{column} 0 cparasitic c=10f")
    return lines


def bit(word, column):
    return (word >> column) & 1


def stored_words(prefix):
    """Row 15 holds WORD, row 0 its inverse, the others WORD."""
    lines = []
    for row in range(ROWS):
        word = WORD ^ 0xFFFF if row == 0 else WORD
        for column in range(COLUMNS):
            value = bit(word, column)
            lines.append(f".ic v({prefix}xc{row}_{column}_q)={{vdda*{value}}} v({prefix}xc{row}_{column}_qb)={{vdda*{1 - value}}}")
    return lines


def bitline_names(prefix=""):
    return ([f"{prefix}bl{column}" for column in range(COLUMNS)]
            + [f"{prefix}blb{column}" for column in range(COLUMNS)])


def array(bitlines, wordlines, rwl="rwl", rbl="rbl"):
    return ["xarray " + " ".join(bitlines + wordlines + [rwl, rbl, "vdda", "0", "sram_array"])]


def low_side(column):
    """The bitline that the stored WORD discharges in column."""
    return f"blb{column}" if bit(WORD, column) else f"bl{column}"


def high_side(column):
    return f"bl{column}" if bit(WORD, column) else f"blb{column}"


# ==============================================================================
# Block runs
# ==============================================================================

def run_front(run):
    """Clock buffer, input flip-flops, timing control and row decoder into the
    extracted word line of row 15 and the replica word line, with the column
    periphery and the header on VDDP. Row 0 is idle in a first short cycle so
    that every address bit changes at the measured edge."""
    deck = Deck(run, "front", "Clock to the word line of row 15 and the replica word line", OPTIONS["front"])
    deck.add(*supplies())
    deck.add("vclk_in clk_in 0 pwl(0 0 0.45n 0 0.55n {vdd} 2.45n {vdd} 2.55n 0 4.95n 0 5.05n {vdd})",
             "xbclk clk clk_in vdrv 0 sg13g2_buf_4",
             "vce_in ce_in 0 pwl(0 0 1.5n 0 1.6n {vdd})",
             "xbce ce ce_in vdrv 0 sg13g2_buf_1",
             "vaddress_in address_in 0 pwl(0 0 1.5n 0 1.6n {vdd})")
    for index in range(4):
        deck.add(f"xba{index} a{index} address_in vdrv 0 sg13g2_buf_1")
    deck.add(*driver("we", 0), *driver("sleep", 0, "vdd"), *driver("clamp", 0, "vdd"), *driver("ready", "{vdd}", "vdd"))
    deck.add("xdut clk ce we a0 a1 a2 a3 " + " ".join(["0"] * COLUMNS) + " "
             + " ".join(f"q{column}" for column in range(COLUMNS)) + " sleep clamp ready vdd vdda 0 periphery_block")
    deck.add(*q_loads(), *stored_words("xdut.xarray."))
    deck.guesses("awake.inc", [("xdut.xpower.xheader.", "xdut.xheader.")])
    deck.add(".meas tran t_wl trig v(clk) val='vdd/2' td=4n rise=1 targ v(xdut.wl15) val='vdd/2' td=4n rise=1",
             ".meas tran t_rwl_10 when v(xdut.rwl)='0.1*vdd' td=4n rise=1",
             ".meas tran t_rwl_90 when v(xdut.rwl)='0.9*vdd' td=4n rise=1",
             ".meas tran t_wl_rwl trig v(xdut.wl15) val='vdd/2' td=4n rise=1 targ v(xdut.rwl) val='vdd/2' td=4n rise=1",
             ".save v(clk) v(xdut.wl15) v(xdut.rwl)",
             ".tran 0.1n 7n 0 0.1n")
    values = deck.simulate(["t_wl", "t_rwl_10", "t_rwl_90", "t_wl_rwl"])
    return {"T_WL_NS": values["t_wl"] * 1e9,
            "T_RWL_NS": (values["t_rwl_90"] - values["t_rwl_10"]) / 0.8 * 1e9}, {"wl15_to_rwl_ps": values["t_wl_rwl"] * 1e12}


def run_replica(run):
    """DC sweeps: the replica detector alone, then the replica cells of the
    extracted array with RWL up, each in a deck of its own so that the
    detector's fine sweep does not solve the array at every point."""
    vpre = run.vdd
    deck = Deck(run, "detector", "Replica detector trip")
    deck.add("vvddp vddp 0 {vdd}", "vclk_d clk_d 0 {vdd}", "vrbl rbl 0 {vdd}",
             "xdetect rbl clk_d 0 done vddp 0 replica_detect",
             "xload done_n done vddp 0 sg13g2_inv_1",
             ".control",
             f"dc vrbl 0 {vpre:.4f} 0.002",
             "wrdata detector.txt v(done)",
             "rusage",
             ".endc")
    deck.simulate()
    sweep, done = measure.read_columns(run.folder / "detector.txt", 1)
    v_trip = measure.crossing(sweep, done, vpre / 2.0)

    deck = Deck(run, "replica", "Replica cell current")
    deck.add("vvdda vdda 0 {vdda}", "vrwl rwl 0 {vdd}", "vbitline bitline 0 {vdd}", "vrbl rbl 0 {vdd}")
    deck.add(*array(["bitline"] * 2 * COLUMNS, ["0"] * ROWS))
    deck.add(*[line.replace(".ic ", ".nodeset ", 1) for line in stored_words("xarray.")])
    deck.add(".control",
             f"dc vrbl {0.3 * vpre:.4f} {vpre + 0.02:.4f} 0.02",
             "wrdata replica_current.txt i(vrbl)",
             "rusage",
             ".endc")
    deck.simulate()
    voltage, current = measure.read_columns(run.folder / "replica_current.txt", 1)
    i_rep = measure.effective_current(voltage, current, v_trip, vpre)
    return {"V_PRE_V": vpre, "V_TRIP_V": v_trip, "I_REP_UA": i_rep * 1e6}


def run_charge_rbl(run, v_trip):
    """Charge drawn by RBL on a ramp from the precharge level to the trip,
    the extracted array with the timing control attached and no access."""
    vpre = run.vdd
    start, length = 1e-9, 0.3e-9
    at_trip = start + length * (vpre - v_trip) / vpre
    deck = Deck(run, "charge_rbl", "Replica bitline capacitance with the timing control")
    deck.add("vvdda vdda 0 {vdda}", "vvdd vdd 0 {vdd}", "vdrv vdrv 0 {vdd}", "vbitline bitline 0 {vdd}")
    deck.add(*driver("clkp", "{vdd}", "vdd", "sg13g2_buf_8"), *driver("ce_q", 0, "vdd"), *driver("we_q", 0, "vdd"),
             *driver("clamp", 0, "vdd"))
    deck.add("xtiming clkp ce_q we_q rbl rwl pre_n wlen_n sae wen clamp vdd 0 timing_control",
             "xtiming_wires clkp ce_q we_q rbl rwl pre_n wlen_n sae wen clamp vdd 0 timing_control_wires")
    deck.add(*array(["bitline"] * 2 * COLUMNS, ["0"] * ROWS))
    deck.add(*stored_words("xarray."))
    deck.guesses("awake.inc", [("xdut.", "")])
    deck.add(f"vrbl rbl 0 pwl(0 {vpre:.4f} {start:.4g} {vpre:.4f} {start + length:.4g} 0)",
             f".meas tran q_rbl integ i(vrbl) from={start:.4g} to={at_trip:.6g}",
             ".tran 0.1n 1.5n 0 0.05n")
    values = deck.simulate(["q_rbl"])
    return {"C_RBL_FF": abs(values["q_rbl"]) / (vpre - v_trip) * 1e15}


def run_cell(run):
    """One bitcell of row 15 in the extracted array, each bitline held at the
    precharge level and word line 15 up. The weakest column is taken."""
    deck = Deck(run, "cell", "Bitcell current of row 15")
    deck.add("vvdda vdda 0 {vdda}", "vwl15 wl15 0 {vdd}")
    for name in bitline_names():
        deck.add(f"v{name} {name} 0 {{vdd}}")
    deck.add(*array(bitline_names(), ["0"] * 15 + ["wl15"], rwl="0", rbl="0"))
    deck.add(*stored_words("xarray."))
    names = []
    for column in range(COLUMNS):
        deck.add(f".meas tran i_cell{column} avg i(v{low_side(column)}) from=40p to=60p")
        names.append(f"i_cell{column}")
    deck.add(".tran 1p 60p 0 10p")
    values = deck.simulate(names)
    return {"I_CELL_UA": measure.worst([abs(values[name]) for name in names], largest=False) * 1e6}


def run_charge_bitline(run):
    """Charge into the bitline that a read of WORD discharges, on a ramp of
    CHARGE_SWING with the other bitline floating, the extracted array with
    the column periphery attached. The charge over the split it leaves is the
    capacitance of the split equation; the largest column is taken."""
    vpre = run.vdd
    start, length = 0.5e-9, 0.3e-9
    low = vpre * (1.0 - CHARGE_SWING)
    deck = Deck(run, "charge_bitline", "Bitline capacitance with the column periphery")
    deck.add(*supplies())
    deck.add(*driver("pre_n", "{vdd}", "vdd", "sg13g2_buf_8"), *driver("wen", 0, "vdd"), *driver("sae", 0, "vdd"),
             *driver("clamp", 0, "vdd"), *driver("sleep", 0, "vdd"))
    deck.add(*array(bitline_names(), ["0"] * ROWS, rwl="0", rbl="0"))
    deck.add("xcolumns " + " ".join(bitline_names() + ["0"] * COLUMNS + [f"q{c}" for c in range(COLUMNS)]
                                    + ["pre_n", "wen", "sae", "clamp", "sleep", "vdd", "0", "vdd", "column_io"]),
             "xcolumns_wires " + " ".join(["0"] * COLUMNS + [f"q{c}" for c in range(COLUMNS)]
                                          + ["pre_n", "wen", "sae", "clamp", "sleep", "0", "column_io_wires"]))
    deck.add(*q_loads(), *stored_words("xarray."))
    deck.guesses("awake.inc", [("xdut.", "")])
    names = []
    for column in range(COLUMNS):
        driven, floating = low_side(column), high_side(column)
        deck.add(f"vdrive{column} {driven} 0 pwl(0 {vpre:.4f} {start:.4g} {vpre:.4f} {start + length:.4g} {low:.4f})",
                 f".ic v({floating})={{vdd}}",
                 f".meas tran charge{column} integ i(vdrive{column}) from={start:.4g} to={start + length:.4g}",
                 f".meas tran split{column} find par('v({floating})-v({driven})') at={start + length:.4g}")
        names += [f"charge{column}", f"split{column}"]
    deck.add(".tran 0.1n 0.9n 0 0.05n")
    values = deck.simulate(names)
    capacitance = [abs(values[f"charge{c}"]) / values[f"split{c}"] for c in range(COLUMNS)]
    return {"C_BL_FF": measure.worst(capacitance) * 1e15}


def run_sense(run, params):
    """The timing control driven by a replica bitline ramp of the slope that
    the replica parameters give, into the SAE load of 16 columns, on VDDP
    through the header. The bitlines are discharged as in a read of WORD
    after its inverse, from the word line's time that the model gives, by a
    current that stands in for the cell: CURRENT_SMALL of I_CELL in columns 0
    to 7 and CURRENT_LARGE in 8 to 15, so that the sense amplifier inputs lag
    the bitlines as they do in a read. Each group's split is the one that the
    split equation gives for its current."""
    vpre = params["V_PRE_V"]
    slope = params["I_REP_UA"] / params["C_RBL_FF"]           # V/ns
    t_rbl = params["T_RWL_NS"] / 2.0 + params["C_RBL_FF"] * (vpre - params["V_TRIP_V"]) / params["I_REP_UA"]
    start = 0.5e-9
    fall = vpre / slope * 1e-9
    trip = start + (vpre - params["V_TRIP_V"]) / slope * 1e-9
    word_line = trip - t_rbl * 1e-9
    ramp = params["T_RWL_NS"] * 1e-9
    deck = Deck(run, "sense", "Trip to SAE and SAE to Q at two cell currents", OPTIONS["sense"])
    deck.add(*supplies())
    deck.add(*driver("clkp", "{vdd}", "vddp", "sg13g2_buf_8"), *driver("ce_q", "{vdd}", "vddp"),
             *driver("we_q", 0, "vddp"), *driver("clamp", 0, "vdd"), *driver("sleep", 0, "vdd"))
    deck.add("xheader sleep vdd vddp 0 header")
    deck.add("xtiming clkp ce_q we_q rbl rwl pre_n wlen_n sae wen clamp vddp 0 timing_control",
             "xtiming_wires clkp ce_q we_q rbl rwl pre_n wlen_n sae wen clamp vddp 0 timing_control_wires")
    deck.add(*array(bitline_names(), ["0"] * ROWS))
    deck.add("xcolumns " + " ".join(bitline_names() + ["0"] * COLUMNS + [f"q{c}" for c in range(COLUMNS)]
                                    + ["pre_n", "wen", "sae", "clamp", "sleep", "vddp", "0", "vdd", "column_io"]),
             "xcolumns_wires " + " ".join(["0"] * COLUMNS + [f"q{c}" for c in range(COLUMNS)]
                                          + ["pre_n", "wen", "sae", "clamp", "sleep", "0", "column_io_wires"]))
    deck.add(*q_loads(), *stored_words("xarray."))
    deck.guesses("awake.inc", [("xdut.", "")])
    deck.add(f"vrbl rbl 0 pwl(0 {vpre:.4f} {start:.4g} {vpre:.4f} {start + fall:.6g} 0)")
    names = ["t_sae"]
    deck.add(f".meas tran t_sae trig v(rbl) val={params['V_TRIP_V']:.4f} fall=1 targ v(sae) val='vdd/2' rise=1")
    currents = {}
    for column in range(COLUMNS):
        current = params["I_CELL_UA"] * (CURRENT_SMALL if column < 8 else CURRENT_LARGE)
        currents[column] = current
        value = bit(WORD, column)
        deck.add(f"icell{column} {low_side(column)} 0 pwl(0 0 {word_line - ramp / 2:.6g} 0 {word_line + ramp / 2:.6g} {current:.4f}u)",
                 f".ic v({high_side(column)})={vpre:.4f} v({low_side(column)})={vpre:.4f}",
                 f".ic v(q{column})={{vdd*{1 - value}}} v(xcolumns.xdl{column}.qi)={{vdd*{1 - value}}}"
                 f" v(xcolumns.xdl{column}.qbi)={{vdd*{value}}}",
                 f".meas tran t_q{column} trig v(sae) val='vdd/2' rise=1 targ v(q{column}) val='vdd/2' cross=1")
        names.append(f"t_q{column}")
    deck.add(".save v(rbl) v(sae) " + " ".join(f"v(q{c})" for c in range(COLUMNS)),
             f".tran 0.1n {start + fall + 1.5e-9:.4g} 0 0.05n")
    values = deck.simulate(names)
    t_sae = values["t_sae"] * 1e9
    splits = [currents[c] * (t_rbl + t_sae) / params["C_BL_FF"] for c in (0, 8)]
    t_small = measure.worst(values[f"t_q{c}"] for c in range(8)) * 1e9
    t_large = measure.worst(values[f"t_q{c}"] for c in range(8, 16)) * 1e9
    t_q0, tau = measure.fit_sense(vpre, splits[0], t_small, splits[1], t_large)
    return ({"T_SAE_NS": t_sae, "T_Q0_NS": t_q0, "TAU_SA_NS": tau},
            {"split_small_mv": splits[0] * 1e3, "t_q_small_ns": t_small,
             "split_large_mv": splits[1] * 1e3, "t_q_large_ns": t_large})


def run_header(run):
    """The header turning on into the periphery from a collapsed VDDP, with
    CLAMP high as in the wake-up."""
    deck = Deck(run, "header", "VDDP ramp after SLEEP falls", OPTIONS["header"])
    deck.add(*supplies())
    deck.add("vsleep_in sleep_in 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)", "xbsleep sleep sleep_in vdd 0 sg13g2_buf_1")
    deck.add(*driver("clk", 0), *driver("ce", 0), *driver("we", 0), *driver("address", 0),
             *driver("clamp", "{vdd}", "vdd"), *driver("ready", 0, "vdd"))
    deck.add("xdut clk ce we address address address address " + " ".join(["0"] * COLUMNS) + " "
             + " ".join(f"q{column}" for column in range(COLUMNS)) + " sleep clamp ready vdd vdda 0 periphery_block")
    deck.add(*q_loads(), *stored_words("xdut.xarray."))
    deck.guesses("asleep.inc", [("xdut.xpower.xheader.", "xdut.xheader.")])
    deck.add(".ic v(xdut.vddp)=0 " + " ".join(f"v(xdut.{name})=0" for name in bitline_names()),
             ".meas tran t_vddp trig v(sleep) val='vdd/2' fall=1 targ v(xdut.vddp) val='0.95*vdd' rise=1",
             ".save v(sleep) v(xdut.vddp)",
             ".tran 0.1n 12n 0 0.2n")
    values = deck.simulate(["t_vddp"])
    return {"T_VDDP_NS": values["t_vddp"] * 1e9}


# ==============================================================================
# Whole macro and model
# ==============================================================================

def run_macro(run):
    """One read of row 15 after the opposite word on the whole macro with the
    extracted array, three periods, worst bit."""
    stimulus = run.folder / "macro_stimulus.inc"
    stimulus.write_text(model_stimulus.stimulus(WORD))
    deck = Deck(run, "macro", "Read of row 15 after the opposite word, whole macro", OPTIONS["macro"])
    deck.own_guesses = False
    deck.add(f".include {ROOT / 'benches' / 'bench_io.inc'}",
             f".include {ROOT / 'benches' / 'power_up.inc'}",
             f".include {stimulus}",
             ".save v(clk) " + " ".join(f"v(q{c})" for c in range(COLUMNS)),
             f".tran 0.1n {model_stimulus.STOP_NS}n 0 0.5n")
    names = [f"ta{c}" for c in range(COLUMNS)] + ["errors"]
    values = deck.simulate(names)
    if values["errors"] != 0:
        raise measure.MeasureError(f"the whole macro read {values['errors']:.0f} wrong bits")
    return measure.worst(values[f"ta{c}"] for c in range(COLUMNS)) * 1e9


def run_model(run, params_file, timing_folder=ROOT / "model"):
    """The model in Icarus on the fresh parameters."""
    kit = kit_verilog.write_copy(run.folder / "kit_verilog")
    timing = Path(timing_folder) / "pin_timing.svh"
    if not timing.is_file():
        raise measure.MeasureError(f"{timing} is missing")
    image = run.folder / "model_tb.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), f"-I{timing.parent}",
               f"-DSRAM16X16_PARAMS=\"{params_file}\"", *map(str, kit),
               str(ROOT / "rtl" / "sequencer.sv"), str(ROOT / "model" / "sram16x16.sv"),
               str(ROOT / "benches" / "model" / "model_tb.sv")]
    for step in (command, ["vvp", "-n", str(image), f"+vdd={run.vdd}"]):
        result = subprocess.run(step, cwd=run.folder, capture_output=True, text=True)
        (run.folder / "model.log").open("a").write(" ".join(step) + "\n" + result.stdout + result.stderr)
        if result.returncode != 0:
            raise measure.MeasureError(f"{step[0]} failed, see {run.folder / 'model.log'}")
    values = measure.parse_measures(result.stdout, ["model_access_ns", "model_t_rbl_ns", "model_t_q_ns",
                                                   "model_split_mv", "model_swing_at_trip_mv", "model_failures"])
    if values["model_failures"] != 0:
        raise measure.MeasureError(f"the model read wrong data, see {run.folder / 'model.log'}")
    return values


# ==============================================================================
# Main
# ==============================================================================

class Run:
    def __init__(self, folder):
        self.folder = Path(folder).resolve()
        self.corner = environment("SIGNOFF_CORNER")
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.header = Path(environment("SIGNOFF_HEADER")).resolve()
        self.netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        self.stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        self.levels = self.folder / "levels.sp"
        self.cpu = {}
        self.write_guesses = False
        for path in (self.header, self.netlist, self.stdcells):
            if not path.is_file():
                raise measure.MeasureError(f"{path} is missing")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise measure.MeasureError(f"{name} is not set")
    return value


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gear", action="store_true", help="every run at gear, reltol 1e-4, for the settings check")
    parser.add_argument("--write-guesses", action="store_true", help="solve each deck's operating point first and "
                        "write it to benches/model/nodeset as the guesses of later runs")
    options = parser.parse_args()
    if options.gear:
        for name in OPTIONS:
            OPTIONS[name] = GEAR

    run = Run(environment("SIGNOFF_DIR"))
    run.write_guesses = options.write_guesses
    levels_netlist(run.levels)

    params, extra = {}, {}
    front, more = run_front(run)
    params.update(front)
    extra.update(more)
    params.update(run_replica(run))
    params.update(run_charge_rbl(run, params["V_TRIP_V"]))
    params.update(run_cell(run))
    params.update(run_charge_bitline(run))
    sense, more = run_sense(run, params)
    params.update(sense)
    extra.update(more)
    params.update(run_header(run))

    params_file = run.folder / f"{run.corner}.svh"
    measure.write_params(params_file, params, f"generated by benches/model/model_bench.py (make model-params) from the block runs at {run.corner}")
    for name, _ in measure.PARAMETERS:
        print(f"{name.lower()} = {params[name]:.6g}")
    for name, value in extra.items():
        print(f"{name} = {value:.6g}")

    transistor_ns = run_macro(run)
    print(f"transistor_access_ns = {transistor_ns:.4f}")
    for name, seconds in run.cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_total_s = {sum(run.cpu.values()):.1f}")

    model = run_model(run, params_file)
    for name, value in model.items():
        print(f"{name} = {value:.6g}")
    print(f"access_error_pct = {abs(model['model_access_ns'] - transistor_ns) / transistor_ns * 100.0:.3f}")

    committed = ROOT / "model" / "params" / f"{run.corner}.svh"
    if not committed.is_file():
        raise measure.MeasureError(f"{committed} is missing, so params_stale_pct cannot be given")
    print(f"params_stale_pct = {measure.stale_pct(params, measure.read_params(committed)):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
