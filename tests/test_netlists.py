import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
OWN_SUBCIRCUITS = {"bias", "ota", "tgate", "clkgen", "biquad", "coobiq", "coobiq_core", "coobiq_rtl", "sequencer", "sequencer_rtl",
                   "capbank"}
RATIO_SET = {"CA": 32, "CB": 28, "C1": 5, "C2": 3, "C3": 5, "C4": 6}
# top and bottom plate of each array in the biquad
BANK_NETS = ["n1", "a1", "n2", "b2", "r1", "l1", "r2", "l2", "r3", "l3", "r4", "l4", "VSS"]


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


def test_capbank_matches_generator(tmp_path):
    fresh = tmp_path / "capbank.spice"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "cap_arrays.py"), str(fresh)], check=True)
    assert fresh.read_text() == (CIRCUITS / "capbank.spice").read_text()


def test_every_unit_is_its_own_instance():
    text = (CIRCUITS / "capbank.spice").read_text()
    units = [words for words in instances(subcircuit(CIRCUITS / "capbank.spice", "capbank")) if words[3] == "cap_cmim"]
    for array, count in RATIO_SET.items():
        assert sum(words[1:3] == [f"{array}_T", f"{array}_B"] for words in units) == count
    assert all(words[1:3] == ["VSS", "VSS"] or words[1][:-2] == words[2][:-2] for words in units)
    assert len({words[0] for words in units}) == len(units)
    assert " m=" not in text


def test_biquad_holds_one_bank():
    body = subcircuit(CIRCUITS / "biquad.spice", "biquad")
    banks = [words for words in instances(body) if words[-1] == "capbank"]
    assert len(banks) == 1 and banks[0][1:-1] == BANK_NETS
    assert not any(words[-1].startswith("cap_array") for words in instances(body))
