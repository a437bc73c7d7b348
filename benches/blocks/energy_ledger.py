#!/usr/bin/env python3
# Comparator energy ledger
#
# Run from a folder with a .spiceinit that sets ngbehavior=hsa and num_threads=1, such as benches/blocks:
#     python3 energy_ledger.py NETLIST CORNER
# The deck, its data and the ngspice log are written to that folder as energy_ledger_CORNER.*.

import os
import re
import sys
import time
from fnmatch import fnmatchcase
from pathlib import Path
from string import Template

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
from session import batch  # noqa: E402

HERE = Path(__file__).resolve().parent
CORNERS = HERE / "corners.lib"
DELAY_GEN = HERE.parent.parent / "build" / "xschem" / "delay_gen_subckt.spice"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

SUPPLY = "vdd_fia"
WINDOWS = [("100 mV", 10e-9, 30e-9, 0.1), ("0.5 mV", 30e-9, 100e-9, 0.0005)]
TOLERANCE = 0.01

# Node groups, matched against the nets on a branch's element, nearest terminal first.
# Bulk terminals of pfets on the supply always go to the wells.
GROUPS = {
    "outputs": ["fa", "fb", "fa_helper", "fb_helper"],
    "head": ["head"],
    "tail": ["tail"],
    "cr1": ["cr1_top", "cr1_bottom"],
    "cr2": ["cr2_*", "fa_load*", "fb_load*", "trim*"],
}
WELLS = "wells"
OTHER = "other"

FET_ROLES = ["drain", "gate", "source", "bulk"]
FET_NEIGHBOURS = {"drain": ["source", "gate"], "gate": ["drain", "source"], "source": ["drain", "gate"],
                  "bulk": ["drain", "source", "gate"]}

DECK = Template("""westfold-sar comparator: vdd_fia charge by node group at $corner
.lib $corners $corner
.include $cells
.include $delay_gen
.param vcm=0.9

$comparator

* supplies, every vdd_fia branch of the comparator on its own 0 V source
vsupply vdd 0 {vsup}
vfia vdd_fia 0 {vsup}
vground vss 0 0
$sources

* inputs through 200 Ohm onto the array capacitance: 100 mV, 0.5 mV, then +25, -25, +60 and -60 mV
vinput_p input_p 0 pwl(0 {vcm+0.05} 27n {vcm+0.05} 28n {vcm+0.00025} 97n {vcm+0.00025} 98n {vcm+0.0125}
+ 167n {vcm+0.0125} 168n {vcm-0.0125} 237n {vcm-0.0125} 238n {vcm+0.03} 307n {vcm+0.03} 308n {vcm-0.03})
vinput_n input_n 0 pwl(0 {vcm-0.05} 27n {vcm-0.05} 28n {vcm-0.00025} 97n {vcm-0.00025} 98n {vcm-0.0125}
+ 167n {vcm-0.0125} 168n {vcm+0.0125} 237n {vcm+0.0125} 238n {vcm-0.03} 307n {vcm-0.03} 308n {vcm+0.03})
rinput_p input_p inp 200
rinput_n input_n inn 200
carray_p inp 0 {carray}
carray_n inn 0 {carray}

* decision requests and the start handshake
vrequest request 0 pwl(0 0 10n 0 11n {vsup} 25n {vsup} 26n 0 30n 0 31n {vsup} 90n {vsup} 91n 0
+ 100n 0 101n {vsup} 160n {vsup} 161n 0 170n 0 171n {vsup} 230n {vsup} 231n 0
+ 240n 0 241n {vsup} 300n {vsup} 301n 0 310n 0 311n {vsup} 370n {vsup} 371n 0)
xdecided valid vdd_hi request vss vss vdd vdd decided sky130_fd_sc_hd__dfrtp_1
xstart decided request vss vss vdd vdd start sky130_fd_sc_hd__and2b_1
rtie vdd vdd_hi 1k
vlp lp_source 0 {vsup}
rlp lp_source lp_en 1k
vpowerdown pd 0 0

* trim code 16
vtrim4 trim4 0 {vsup}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xcomparator inp inn start lp_en ln_en trig trim4 trim3 trim2 trim1 trim0 outp outn valid vmid vdd_fia vdd vss
$nodes
+ comparator
xdelay start pd ln_en trig vmid vdd vss delay_gen

* logic loads
coutp outp 0 35f
coutn outn 0 35f
cvalid valid 0 10f

.option klu bypass=1

.control
set wr_singlescale
set wr_vecnames
$saves
tran 0.1n 380n
wrdata $data $vectors
.endc

.end
""")


class LedgerError(Exception):
    pass


class Branch:
    def __init__(self, element, role, nets, group, index):
        self.element = element
        self.role = role
        self.nets = nets
        self.group = group
        self.node = f"ledger{index}"
        self.source = f"vledger{index}"

    def label(self):
        return f"{self.element} {self.role} ({', '.join(self.nets) or 'no other net'})"


def group_of(nets):
    for net in nets:
        for group, patterns in GROUPS.items():
            if any(fnmatchcase(net, pattern) for pattern in patterns):
                return group
    return OTHER


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_comparator(path):
    """Port list and body of the comparator, wrapping an xschem netlist whose .subckt line is commented."""
    text = path.read_text()
    lines = logical_lines(text)
    for index, line in enumerate(lines):
        words = line.lower().split()
        if words[:2] == [".subckt", "comparator"]:
            body = []
            for inner in lines[index + 1:]:
                if inner.lower().startswith(".ends"):
                    return words[2:], body
                body.append(inner)
            raise LedgerError(f"{path}: .subckt comparator has no .ends")
    header = re.search(r"^\*\*\.subckt\s+comparator\s+(.+)$", text, re.IGNORECASE | re.MULTILINE)
    if not header:
        raise LedgerError(f"{path}: holds neither a .subckt comparator line nor an xschem **.subckt line")
    body = [line for line in lines if line.lower().split()[0] not in (".end", ".ends")]
    return header.group(1).lower().split(), body


def split_element(line, branches):
    """The element line with each supply terminal moved to its own ledger node; new branches are appended."""
    words = line.split()
    name = words[0]
    kind = name[0].lower()
    lowered = [word.lower() for word in words]
    if kind == "x":
        first_parameter = next((index for index, word in enumerate(words) if "=" in word), len(words))
        count = first_parameter - 2
        model = lowered[first_parameter - 1]
    elif kind == "m":
        count, model = 4, lowered[5]
    elif kind in "crld":
        count, model = 2, ""
    else:
        if SUPPLY in lowered:
            raise LedgerError(f"{name}: no rule to split an element of this kind on {SUPPLY}")
        return line
    nodes = lowered[1:1 + count]
    if SUPPLY not in nodes:
        return line

    fet = "fet" in model and count == 4
    roles = FET_ROLES if fet else [f"terminal {index + 1}" for index in range(count)]
    by_role = dict(zip(roles, nodes))
    moved = list(words[1:1 + count])
    for index, (role, node) in enumerate(zip(roles, nodes)):
        if node != SUPPLY:
            continue
        if fet:
            nets = [by_role[other] for other in FET_NEIGHBOURS[role] if by_role[other] != SUPPLY]
        else:
            nets = [other for other in nodes[:index] + nodes[index + 1:] if other != SUPPLY]
        group = WELLS if fet and role == "bulk" and "pfet" in model else group_of(nets)
        branch = Branch(name, role, nets, group, len(branches) + 1)
        branches.append(branch)
        moved[index] = branch.node

    # Keep the model and parameters verbatim, because xschem's quoted expressions hold spaces
    parts = line.split(None, 1 + count)
    return " ".join([name, *moved, *parts[1 + count:]])


def continuation(words, per_line=8):
    return "\n".join("+ " + " ".join(words[start:start + per_line]) for start in range(0, len(words), per_line))


def corner_supply(corner):
    """The corner's supply, which also proves the corner is a section of corners.lib."""
    text = CORNERS.read_text()
    section = re.search(rf"^\.lib\s+{re.escape(corner)}\s*$(.*?)^\.endl", text, re.MULTILINE | re.DOTALL)
    if not section:
        names = re.findall(r"^\.lib\s+(\S+)", text, re.MULTILINE)
        raise LedgerError(f"corner {corner} is not in {CORNERS.name}, which has {', '.join(names)}")
    supply = re.search(r"\bvsup=([0-9.eE+-]+)", section.group(1))
    if not supply:
        raise LedgerError(f"corner {corner} sets no vsup")
    return float(supply.group(1))


def charge(time_axis, current, begin, end):
    inside = (time_axis >= begin) & (time_axis <= end)
    if begin < time_axis[0] or end > time_axis[-1] or np.count_nonzero(inside) < 2:
        raise LedgerError(f"no data in the window {begin * 1e9:g} to {end * 1e9:g} ns")
    return float(np.trapezoid(current[inside], time_axis[inside]))


def main(netlist, corner):
    folder = Path.cwd()
    if not (folder / ".spiceinit").exists():
        raise LedgerError(f"{folder} has no .spiceinit; copy the one from benches/blocks")
    supply = corner_supply(corner)

    # Rewrite the comparator with its supply branches split
    ports, body = read_comparator(netlist)
    if SUPPLY not in ports:
        raise LedgerError(f"{netlist}: the comparator has no {SUPPLY} port")
    branches = []
    rewritten = [split_element(line, branches) for line in body]
    if not branches:
        raise LedgerError(f"{netlist}: nothing connects to {SUPPLY}")
    nodes = [branch.node for branch in branches]
    subcircuit = "\n".join([f".subckt comparator {' '.join(ports)}", continuation(nodes), *rewritten, ".ends comparator"])
    elements = sum(1 for line in body if not line.startswith("."))
    print(f"energy_ledger: {netlist.name}: {elements} elements, {len(branches)} branches on {SUPPLY}", flush=True)

    # Write the deck
    currents = ["i(vfia)"] + [f"i({branch.source})" for branch in branches]
    probes = ["v(start)", "v(valid)", "v(outp)", "v(outn)"]
    vectors = probes + currents
    stem = f"energy_ledger_{corner}"
    deck = DECK.substitute(
        corner=corner, corners=CORNERS, cells=CELLS, delay_gen=DELAY_GEN, comparator=subcircuit,
        sources="\n".join(f"{branch.source} {SUPPLY} {branch.node} 0" for branch in branches),
        nodes=continuation(nodes),
        saves="\n".join("save " + " ".join(vectors[start:start + 8]) for start in range(0, len(vectors), 8)),
        data=f"{stem}.txt", vectors=" ".join(vectors))
    (folder / f"{stem}.sp").write_text(deck)
    (folder / f"{stem}.txt").unlink(missing_ok=True)

    # Simulate
    print(f"energy_ledger: running ngspice at {corner} ({supply:g} V) in {folder}", flush=True)
    started = time.monotonic()
    batch(f"{stem}.sp", folder, f"{stem}.log")
    time_axis, columns = measure.read_wrdata(folder / f"{stem}.txt", vectors)
    print(f"energy_ledger: ngspice took {time.monotonic() - started:.0f} s for {time_axis.size} points", flush=True)
    start, valid, outp, outn, total_current, *branch_currents = columns

    # Check each decision
    for name, begin, end, volts in WINDOWS:
        rise = measure.crossing(time_axis, start, supply / 2, begin)
        decided = measure.crossing(time_axis, valid, supply / 2, rise)
        if decided > end:
            raise LedgerError(f"the {name} decision ends after its window")
        at = time_axis.searchsorted(decided)
        verdict = "correct" if (outp[at] > outn[at]) == (volts > 0) else "wrong"
        print(f"energy_ledger: {name}: decided {(decided - rise) * 1e9:.3f} ns after start, {verdict}", flush=True)

    # Integrate every branch over each window
    groups = list(GROUPS) + [WELLS, OTHER]
    ledger = {group: [0.0] * len(WINDOWS) for group in groups}
    branch_charges = []
    for branch, current in zip(branches, branch_currents):
        charges = [charge(time_axis, current, begin, end) for _, begin, end, _ in WINDOWS]
        branch_charges.append(charges)
        for window, value in enumerate(charges):
            ledger[branch.group][window] += value
    totals = [sum(ledger[group][window] for group in groups) for window in range(len(WINDOWS))]
    drawn = [-charge(time_axis, total_current, begin, end) for _, begin, end, _ in WINDOWS]

    # Report what went to other
    for branch, charges in zip(branches, branch_charges):
        if branch.group == OTHER:
            values = ", ".join(f"{value * 1e15:+.2f} fC" for value in charges)
            print(f"energy_ledger: other: {branch.label()}: {values}")

    # Print the ledger
    header = "".join(f"{name + ' fC':>12}{name + ' fJ':>12}" for name, *_ in WINDOWS)
    print(f"\nenergy_ledger: {netlist.name} at {corner}, {supply:g} V\n{'group':<10}{header}")
    for group in groups + ["total", SUPPLY]:
        values = ledger[group] if group in ledger else totals if group == "total" else drawn
        print(f"{group:<10}" + "".join(f"{value * 1e15:12.2f}{value * supply * 1e15:12.2f}" for value in values))
    print(f"ratio = {measure.energy_ratio(totals[0], totals[1]):.4f}")

    # Check the ledger against the whole supply
    errors = [(total - whole) / whole for total, whole in zip(totals, drawn)]
    passed = all(abs(error) <= TOLERANCE for error in errors)
    details = ", ".join(f"{name} {error * 100:+.3f}%" for (name, *_), error in zip(WINDOWS, errors))
    print(f"energy_ledger: branch sum against i(vfia): {details}, {'within' if passed else 'outside'} {TOLERANCE:.0%}")
    if not passed:
        raise LedgerError("the branches do not add up to the supply")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: energy_ledger.py NETLIST CORNER")
    try:
        main(Path(sys.argv[1]).resolve(), sys.argv[2])
    except (LedgerError, measure.MeasureError, OSError) as error:
        sys.exit(f"energy_ledger: {error}")
