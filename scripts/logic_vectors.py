#!/usr/bin/env python3
"""Vectors for the SAR logic testbench: inputs, comparator offsets, and the model's decisions and code."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import adc  # noqa: E402

VREF = 1.2
LSB = 2 * VREF / 1024
SEED = 11
RANDOM_COUNT = 160
REDUNDANCY_OFFSETS = (14.5, -14.5, 8.5, -8.5)
PER_DECISION = 4

# Least distance of a comparator input from its threshold (LSB)
MARGIN = 0.2


class VectorError(Exception):
    pass


@dataclass
class RecordingComparator(adc.Comparator):
    """The model's comparator, keeping each decision it makes."""

    decisions: list = field(default_factory=list)

    def decide(self, difference, decision):
        higher = bool(super().decide(difference, decision))
        self.decisions.append(higher)
        return higher


@dataclass
class Vector:
    value: float
    offset_lp: float
    offset_ln: float
    code: int
    decisions: list
    label: str


def low_power_count():
    """Decisions that the model takes in low-power mode, found from a large low-power offset."""
    side = adc.ideal_side()
    comparator = RecordingComparator(offset_lp=10.0, offset_ln=0.0)
    adc.convert(-0.25 * LSB, side, side, VREF, comparator)
    count = comparator.decisions.index(False) if False in comparator.decisions else len(comparator.decisions)
    if count == 0 or any(comparator.decisions[count:]):
        raise VectorError(f"low-power decisions are not the first ones: {comparator.decisions}")
    return count


def exact_decisions(value, offset_lp, offset_ln, low_power):
    """Decisions on the residue in LSB, with the smallest distance from a threshold."""
    residue, decisions, closest = value, [], float("inf")
    for index in range(len(adc.OUTPUT_WEIGHTS)):
        seen = residue + (offset_lp if index < low_power else offset_ln)
        closest = min(closest, abs(seen))
        higher = seen > 0
        decisions.append(higher)
        if index < len(adc.HALF_UNITS):
            residue += -2 * adc.HALF_UNITS[index] if higher else 2 * adc.HALF_UNITS[index]
        elif index == len(adc.HALF_UNITS):
            residue += -1 if higher else 1
    return decisions, closest


def model_vector(value, offset_lp, offset_ln, label, low_power):
    side = adc.ideal_side()
    comparator = RecordingComparator(offset_lp=offset_lp * LSB, offset_ln=offset_ln * LSB)
    code = int(adc.convert(value * LSB, side, side, VREF, comparator))
    decisions = comparator.decisions
    if len(decisions) != len(adc.OUTPUT_WEIGHTS):
        raise VectorError(f"{label} {value}: the model made {len(decisions)} decisions")
    if code != sum(weight for weight, higher in zip(adc.OUTPUT_WEIGHTS, decisions) if higher):
        raise VectorError(f"{label} {value}: the model's code {code} is not the sum of its weights")
    exact, closest = exact_decisions(value, offset_lp, offset_ln, low_power)
    if closest < MARGIN:
        raise VectorError(f"{label} {value}: a decision lies {closest} LSB from its threshold")
    if exact != decisions:
        raise VectorError(f"{label} {value}: the model's decisions differ from the residue's")
    return Vector(value, offset_lp, offset_ln, code, decisions, label)


def ideal_code(value):
    return int(np.clip(np.floor(value) + 512, 0, 1023))


def edge_vectors(low_power):
    values = (-600.25, -520.75, -512.25, -511.75, -511.25, -510.75, -509.25,
              509.25, 510.25, 510.75, 511.25, 511.75, 512.25, 520.75, 600.25)
    vectors = [model_vector(value, 0.0, 0.0, "edge", low_power) for value in values]
    vectors += [model_vector(value, offset, 0.0, "edge", low_power)
                for value in (-511.75, -510.75, 510.25, 511.25) for offset in (14.5, -14.5)]
    codes = {vector.code for vector in vectors}
    if not {0, 1, 1022, 1023} <= codes:
        raise VectorError(f"the edge vectors miss a code at an end of the range: {sorted(codes)}")
    return vectors


def transition_vectors(low_power):
    thresholds = (-384, -256, -240, -128, -64, -32, -16, -8, -1, 0, 1, 8, 16, 31, 32, 64,
                  128, 240, 256, 384, 480, 496)
    return [model_vector(threshold + step, 0.0, 0.0, "transition", low_power)
            for threshold in thresholds for step in (-0.25, 0.25)]


def redundancy_vectors(low_power):
    """Inputs whose first wrong decision, made by a low-power offset, the redundancy corrects."""
    vectors = []
    grid = np.random.default_rng(SEED).permutation(np.arange(-511, 511)) + 0.25
    for offset in REDUNDANCY_OFFSETS:
        found = {index: 0 for index in range(low_power)}
        for value in grid:
            if all(count >= PER_DECISION for count in found.values()):
                break
            value = float(value)
            plain, _ = exact_decisions(value, 0.0, 0.0, low_power)
            with_offset, _ = exact_decisions(value, offset, 0.0, low_power)
            if plain == with_offset:
                continue
            first = next(index for index, (a, b) in enumerate(zip(plain, with_offset)) if a != b)
            if first >= low_power or found[first] >= PER_DECISION:
                continue
            vector = model_vector(value, offset, 0.0, f"redundancy{first + 1}", low_power)
            if vector.code != ideal_code(value):
                raise VectorError(f"redundancy {value} offset {offset}: code {vector.code}, ideal {ideal_code(value)}")
            found[first] += 1
            vectors.append(vector)
        if min(found.values()) < 2:
            raise VectorError(f"offset {offset}: too few wrong decisions corrected in {found}")
    return vectors


def beyond_vectors(low_power):
    """A low-power offset beyond the redundancy, so that the model's code is wrong too."""
    values = (-200.25, -100.75, -20.25, 3.25, 47.75, 120.25, 260.75, 333.25)
    vectors = [model_vector(value, sign * 45.5, 0.0, "beyond", low_power)
               for value in values for sign in (1, -1)]
    if sum(vector.code != ideal_code(vector.value) for vector in vectors) < 4:
        raise VectorError("the offsets beyond the redundancy change too few codes")
    return vectors


def random_vectors(low_power):
    rng = np.random.default_rng(SEED)
    vectors = []
    for index in range(RANDOM_COUNT):
        value = np.floor(rng.uniform(-515, 515)) + rng.choice((0.25, 0.75))
        offset_lp = rng.integers(-30, 31) / 2
        offset_ln = rng.integers(-8, 9) / 2 if index % 4 == 0 else 0.0
        vectors.append(model_vector(float(value), float(offset_lp), float(offset_ln), "random", low_power))
    return vectors


def all_vectors():
    low_power = low_power_count()
    vectors = (edge_vectors(low_power) + transition_vectors(low_power) + redundancy_vectors(low_power)
               + beyond_vectors(low_power) + random_vectors(low_power))
    return low_power, vectors


def write(path, low_power, vectors):
    lines = [
        "# SAR logic vectors, generated by scripts/logic_vectors.py from the conversion model",
        "half_units " + " ".join(str(units) for units in adc.HALF_UNITS),
        "output_weights " + " ".join(str(weight) for weight in adc.OUTPUT_WEIGHTS),
        f"low_power {low_power}",
        f"vectors {len(vectors)}",
    ]
    for vector in vectors:
        bits = "".join("1" if higher else "0" for higher in vector.decisions)
        lines.append(f"{vector.value:.2f} {vector.offset_lp:.2f} {vector.offset_ln:.2f} "
                     f"{vector.code} {bits} {vector.label}")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    args = parser.parse_args()
    if len(adc.HALF_UNITS) != 9 or len(adc.OUTPUT_WEIGHTS) != 11:
        sys.exit("logic_vectors: error: the logic has 9 split moves and 11 decisions")
    try:
        low_power, vectors = all_vectors()
    except VectorError as error:
        sys.exit(f"logic_vectors: error: {error}")
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    write(args.output, low_power, vectors)
    labels = {}
    for vector in vectors:
        labels[vector.label] = labels.get(vector.label, 0) + 1
    print(f"logic_vectors: {len(vectors)} vectors, {low_power} low-power decisions: "
          + ", ".join(f"{count} {label}" for label, count in labels.items()))
    print(f"logic_vectors: wrote {args.output}")


if __name__ == "__main__":
    main()
