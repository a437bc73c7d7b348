# Logic testbench vector tests

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import logic_vectors
from logic_vectors import VectorError
from model import adc

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def vectors():
    return logic_vectors.all_vectors()


def decode(decisions):
    return sum(weight for weight, higher in zip(adc.OUTPUT_WEIGHTS, decisions) if higher)


def test_five_low_power_decisions():
    assert logic_vectors.low_power_count() == 5


def test_known_codes():
    low_power = logic_vectors.low_power_count()
    assert logic_vectors.model_vector(100.25, 0.0, 0.0, "t", low_power).code == 612
    assert logic_vectors.model_vector(-100.25, 0.0, 0.0, "t", low_power).code == 411
    # An offset on every decision shifts the code by its value, with its sign
    assert logic_vectors.model_vector(3.25, -4.0, -4.0, "t", low_power).code == 511
    assert logic_vectors.model_vector(3.25, 4.0, 4.0, "t", low_power).code == 519


def test_residue_decisions_follow_the_weights():
    decisions, closest = logic_vectors.exact_decisions(0.25, 0.0, 0.0, 5)
    assert decisions == [True, False, False, False, False, True, False, False, False, False, False]
    assert decode(decisions) == 512
    assert closest == pytest.approx(0.25)
    decisions, _ = logic_vectors.exact_decisions(-0.25, 0.0, 0.0, 5)
    assert decode(decisions) == 511


def test_input_on_a_threshold_is_refused():
    with pytest.raises(VectorError, match="from its threshold"):
        logic_vectors.model_vector(0.1, 0.0, 0.0, "t", 5)
    with pytest.raises(VectorError, match="from its threshold"):
        logic_vectors.model_vector(16.25, -0.1, 0.0, "t", 5)


def test_every_code_is_its_decisions_decoded(vectors):
    _, found = vectors
    assert len(found) > 300
    for vector in found:
        assert decode(vector.decisions) == vector.code


def test_edges_of_the_range(vectors):
    _, found = vectors
    codes = {vector.code for vector in found if vector.label == "edge"}
    assert {0, 1, 1022, 1023} <= codes


def test_redundancy_corrects_a_wrong_early_decision(vectors):
    low_power, found = vectors
    for first in range(1, low_power + 1):
        cases = [vector for vector in found if vector.label == f"redundancy{first}"]
        assert len(cases) >= 8
        for vector in cases:
            plain, _ = logic_vectors.exact_decisions(vector.value, 0.0, 0.0, low_power)
            wrong = [index for index, (a, b) in enumerate(zip(plain, vector.decisions)) if a != b]
            assert wrong and wrong[0] == first - 1
            assert vector.code == int(np.floor(vector.value)) + 512


def test_written_file(tmp_path, vectors):
    low_power, found = vectors
    path = tmp_path / "vectors.txt"
    logic_vectors.write(path, low_power, found)
    lines = path.read_text().splitlines()
    assert lines[1] == "half_units 120 64 32 16 8 8 4 2 1"
    assert lines[2] == "output_weights 480 256 128 64 32 32 16 8 4 2 1"
    assert lines[3] == "low_power 5"
    assert lines[4] == f"vectors {len(found)}"
    value, offset_lp, offset_ln, code, bits, label = lines[5].split()
    assert int(code) == found[0].code and len(bits) == 11 and label == found[0].label


@pytest.mark.parametrize("text, says", [
    (None, "cannot open"),
    ("half_units 120 64\n", "garbled line"),
    ("half_units 120 64 32 16 8 8 4 2 1\noutput_weights 480 256 128 64 32 32 16 8 4 2 1\n"
     "low_power 5\nvectors 2\n0.25 0.00 0.00 512 10000000000 edge\n", "incomplete"),
])
def test_testbench_refuses_a_missing_or_garbled_file(tmp_path, text, says):
    path = tmp_path / "vectors.txt"
    if text is not None:
        path.write_text(text)
    binary = tmp_path / "tb.vvp"
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    assert shutil.which("iverilog") and shutil.which("vvp")
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "tb_sar_logic", "-o", str(binary),
                    str(ROOT / "tests/logic/tb_sar_logic.sv"), str(ROOT / "rtl/sar_delay.sv"),
                    str(ROOT / "rtl/sar_logic.sv"), str(models / "primitives.v"),
                    str(models / "sky130_fd_sc_hd.v")], check=True)
    run = subprocess.run(["vvp", "-n", str(binary), f"+vectors={path}"], capture_output=True, text=True)
    assert says in run.stdout + run.stderr
    assert "passed" not in run.stdout
