import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import pex  # noqa: E402

MAGIC = """* sc_core, extracted by Magic
.subckt sc_core P1 G1 L1 VSS
X0 l1 VSS cap_cmim l=23.2u w=23.2u
X1 VSS VSS VSS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=0.13u
X2 l1 G1 P1 VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.85p ps=5.34u w=5u l=0.13u pre_layout=0
X3 P1 G1 l1 VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u
+ w=5u l=0.13u pre_layout=0
X4 VSS VSS cap_cmim l=23.2u w=23.2u
C0 P1 VSS 12.5f
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_fingers_merged_and_dummies_dropped():
    text, count = pex.merge(MAGIC)
    assert count == 1
    rows = devices(text)
    transistors = [row for row in rows if row[5] == "sg13_lv_nmos"]
    assert len(transistors) == 1
    fields = dict(word.split("=") for word in transistors[0][6:])
    assert fields["w"] == "10u"
    assert fields["ng"] == "2"
    assert fields["l"] == "0.13u"
    # without pre_layout=0 the model would add its own overlap estimate to the extracted wiring
    assert fields["pre_layout"] == "0"
    # X2 has l1 as drain, X3 as source, so each side gets one 0.95p and one 0.85p or 0.95p
    assert transistors[0][1] == "P1" and transistors[0][3] == "l1"
    assert pex.value(fields["ad"]) == pytest.approx(0.85e-12 + 0.95e-12)
    assert pex.value(fields["as"]) == pytest.approx(1.9e-12)
    caps = [row for row in rows if row[3] == "cap_cmim"]
    assert [row[1:3] for row in caps] == [["l1", "VSS"]]
    assert "C0 P1 VSS 12.5f" in text


def test_no_subcircuit():
    with pytest.raises(pex.NetlistError):
        pex.merge("X1 a b c d sg13_lv_nmos w=5u l=0.13u ad=0 as=0 pd=0 ps=0\n")


def test_unreadable_value():
    with pytest.raises(pex.NetlistError):
        pex.merge(MAGIC.replace("w=5u l=0.13u pre_layout=0\n", "w=five l=0.13u pre_layout=0\n"))
