import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
OWN_SUBCIRCUITS = {"bias", "ota", "tgate", "clkgen", "biquad", "coobiq", "coobiq_core", "coobiq_rtl", "sequencer", "sequencer_rtl",
                   "cap_array_3", "cap_array_5", "cap_array_6", "cap_array_28", "cap_array_32"}
RATIO_SET = {"xca": 32, "xcb": 28, "xc1": 5, "xc2": 3, "xc3": 5, "xc4": 6}


def subcircuit(path, name):
    text = path.read_text()
    found = re.search(rf"(?ims)^\.subckt {name}\b.*?^\.ends", text)
    assert found, f"{path.name} has no subcircuit {name}"
    return found[0]


def instances(text):
    lines = [re.sub(r"\s\$\s.*", "", line) for line in text.splitlines()]
    return [line.split() for line in lines if line[:1].lower() == "x"]


@pytest.mark.parametrize("path", sorted(CIRCUITS.glob("*.spice")), ids=lambda path: path.name)
def test_no_multiplier_on_own_subcircuits(path):
    for words in instances(path.read_text()):
        model = [word for word in words[1:] if "=" not in word][-1]
        assert model in OWN_SUBCIRCUITS or model.startswith(("sg13_lv_", "sg13g2_", "cap_cmim", "rppd")), " ".join(words)
        if model in OWN_SUBCIRCUITS:
            assert not any(word.lower().startswith("m=") for word in words), " ".join(words)


def test_cap_arrays_match_generator(tmp_path):
    fresh = tmp_path / "cap_arrays.spice"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "cap_arrays.py"), str(fresh)], check=True)
    assert fresh.read_text() == (CIRCUITS / "cap_arrays.spice").read_text()


def test_every_unit_is_its_own_instance():
    text = (CIRCUITS / "cap_arrays.spice").read_text()
    for count in (3, 5, 6, 28, 32):
        body = subcircuit(CIRCUITS / "cap_arrays.spice", f"cap_array_{count}")
        units = [words for words in instances(body) if words[-3] == "cap_cmim"]
        assert len(units) == count
        assert len({words[0] for words in units}) == count
    assert " m=" not in text


def test_biquad_ratio_set():
    body = subcircuit(CIRCUITS / "biquad.spice", "biquad")
    arrays = {words[0]: int(words[-1].rsplit("_", 1)[1]) for words in instances(body) if words[-1].startswith("cap_array_")}
    assert arrays == RATIO_SET
