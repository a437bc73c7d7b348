# Array weights from a netlist

import os
import re
from pathlib import Path

import numpy as np

from .adc import COMMON, HALF_UNITS, Side

CAPACITOR = "cap_mim_m3_1"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}


class NetlistError(ValueError):
    pass


def number(word):
    match = re.fullmatch(r"['\"{]?([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk]?)[a-z]*['\"}]?", word.strip().lower())
    if not match:
        raise NetlistError(f"'{word}' is no number")
    return float(match[1]) * SCALE[match[2]]


def subcircuit(text, name):
    """Element lines and ports of one subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        raise NetlistError(f"no subcircuit {name}")
    ports = [word for word in match[1].split() if "=" not in word]
    lines = [line.strip() for line in match[2].split("\n") if line.strip() and line.strip()[0] not in "*."]
    return ports, lines


def kit_capacitance(corner_cap="nom", pdk_root=None):
    """Capacitance per area and edge growth of cap_mim_m3_1, from the kit's parameter file of that corner."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    name = {"typ": "nom", "typical": "nom", "": "nom"}.get(corner_cap, corner_cap)
    path = root / "sky130A/libs.tech/combined/continuous" / f"parameters_cap_{name}.spice"
    text = path.read_text()
    values = {}
    for key in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"\.param\s+{key}\s*=\s*\{{([^}}]*)\}}", text)
        if not match:
            raise NetlistError(f"{path} has no {key}")
        base, factor = re.fullmatch(r"\s*([-+\d.e]+)\s*\+\s*corner_factor\s*\*\s*([-+\d.e]+)\s*", match[1]).groups()
        values[key] = float(base) + float(factor)
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6


def kit_mismatch(pdk_root=None):
    """Matching coefficient of cap_mim_m3_1 in um: the relative sigma of a device is this over sqrt(wc * lc * mult)."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"
    model = (root / "models_capacitors.spice").read_text()
    body = re.search(rf"(?ims)^\.subckt\s+sky130_fd_pr__{CAPACITOR}\b(.*?)^\.ends", model)
    if not body or "sw_mm_cmim/sqrt(wc*lc*mult)" not in body[1].replace(" ", ""):
        raise NetlistError(f"{root / 'models_capacitors.spice'} no longer scales the {CAPACITOR} mismatch as sw_mm_cmim/sqrt(wc*lc*mult)")
    match = re.search(r"(?m)^\+?\s*sw_mm_cmim\s*=\s*([-+\d.e]+)", (root / "models_global.spice").read_text())
    if not match:
        raise NetlistError(f"{root / 'models_global.spice'} has no sw_mm_cmim")
    return float(match[1])


def _parameters(words):
    found = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            found[key.lower()] = value
    return found


def _array(text, name):
    """Kit capacitors of the array as (driver port or 'fixed', width, length, count), and the plain capacitance on its top plate."""
    ports, lines = subcircuit(text, name)
    capacitors, transistors, plain = [], [], []
    for line in lines:
        words = line.split()
        model = next((word for word in words[1:] if re.search(r"sky130_fd_pr__\w+", word)), "")
        if CAPACITOR in model:
            values = _parameters(words)
            count = number(values.get("m", values.get("mf", "1")))
            capacitors.append((words[1], words[2], number(values["w"]), number(values["l"]), count))
        elif "fet_01v8" in model:
            transistors.append(words[1:5])
        elif words[0][0].lower() == "c" and len(words) >= 4:
            plain.append((words[1], words[2], number(words[3])))
        elif words[0][0].lower() == "x":
            raise NetlistError(f"{name}: can't follow '{words[0]}' of model {model or words[-1]}")

    def driver_port(net, depth=0):
        if net in ports:
            return net
        if depth > 6:
            raise NetlistError(f"{name}: no driver input found behind {net}")
        gates = {gate for drain, gate, source, _ in transistors if drain == net}
        if len(gates) != 1:
            raise NetlistError(f"{name}: net {net} is driven by {len(gates)} gate nets, expected one inverter")
        return driver_port(gates.pop(), depth + 1)

    top = ports[0]
    found = []
    for plate, bottom, width, length, count in capacitors:
        if plate != top:
            raise NetlistError(f"{name}: a capacitor has its first plate on {plate}, not on {top}")
        found.append(("fixed" if bottom in ("vss", "vref", "0") else driver_port(bottom), width, length, count))
    wire = sum(value for one, two, value in plain if top in (one, two))
    return found, wire


def array_groups(text, name="cdac", corner_cap="nom"):
    """Capacitance hung from each driver input port of the array, and the plain capacitance on its top plate."""
    per_area, growth = kit_capacitance(corner_cap)
    capacitors, wire = _array(text, name)
    groups = {}
    for key, width, length, count in capacitors:
        groups[key] = groups.get(key, 0.0) + per_area * (width + growth) * (length + growth) * count
    return groups, wire


def array_units(text, name="cdac", corner_cap="nom", pdk_root=None):
    """Units behind each driver input port as (count, unit capacitance, relative sigma of one unit), from the kit's corner and matching figure."""
    per_area, growth = kit_capacitance(corner_cap, pdk_root)
    coefficient = kit_mismatch(pdk_root)
    capacitors, _ = _array(text, name)
    units = {}
    for key, width, length, count in capacitors:
        if count != round(count) or count < 1:
            raise NetlistError(f"{name}: a capacitor on {key} has {count:g} units, not a whole number")
        area = (width + growth) * (length + growth)
        units.setdefault(key, []).append((int(round(count)), per_area * area, coefficient / area ** 0.5))
    return units


def side_from_groups(groups, parasitic, levels=None):
    """One array from its groups; parasitic is the top plate's constant parasitic, or its capacitance at each of levels."""
    try:
        a_halves = tuple(groups[f"sw_a{index}"] for index in range(1, len(HALF_UNITS) + 1))
        b_halves = tuple(groups[f"sw_b{index}"] for index in range(1, len(HALF_UNITS) + 1))
        lsb = groups["sw_l"]
    except KeyError as error:
        raise NetlistError(f"the array has no group driven from {error}") from None
    if levels is None:
        return Side(a_halves, b_halves, lsb, sum(groups.values()) + parasitic)
    at_common = float(np.interp(COMMON, levels, parasitic))
    return Side(a_halves, b_halves, lsb, sum(groups.values()) + at_common, tuple(levels), tuple(parasitic))
